* hold_gate: passes a VDDA-level control while the mode's hold input is low, forces it low while high
.subckt hold_gate in holdb out outb vdda vss

* outb = NAND(in, holdb)
* Two in series, each twice the shifter buffer's NMOS, so the pull-down matches it.
xnand_n1 outb in stack vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnand_n2 stack holdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnand_p1 outb in vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnand_p2 outb holdb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xclamp_stack stack holdb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ stack at outb's level while forced

* out, as strong as the shifter's own buffer
xout_n out outb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xout_p out outb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* estimated wire load
cw_stack stack vss 1f
cw_outb outb vss 3f
.ends hold_gate
