* level_up: VLOGIC to VDDA, cross-coupled, with a static safe state in hold
.subckt level_up in out outb vlogic vdda vss hold

* input complement on VLOGIC
xinv_n inb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinv_p inb in vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58  $ about 0.6 V overdrive at 1.71 V, ss, cold

* pull-downs
* Only side a needs the hold in series: the hold forces b low, the way pull_b pulls.
xpull_a a in sa vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58           $ 0.75 V overdrive at 1.71 V, ss, cold
xhold_a sa holdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58      $ open in hold, no path from a
xpull_b b inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* cross-coupled loads
* Narrow and long: the pull-down carries about 7x their current at 1.71 V against 5.0 V (ss, cold).
xload_a a b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42       $ weak against a 5 V gate drive
xload_b b a vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42

* safe state in hold
* load_a alone would lift a too, but too slowly while VDDA ramps up: out rose and OUT moved.
xforce_a a holdb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ a high: out low
xforce_b b hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58       $ b low: outb high, load_b off
xclamp_sa sa holdb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ sa at a's level in hold, input high or low

* hold complement
xholdb_n holdb hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xholdb_p holdb hold vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* output buffers
* They keep the switch and DAC loads off the ratioed nodes.
xout_n out a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xout_p out a vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xoutb_n outb b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xoutb_p outb b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* estimated wire load
cw_inb inb vss 2f
cw_a a vss 3f
cw_b b vss 3f
cw_holdb holdb vss 3f
.ends level_up
