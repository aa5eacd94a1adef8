* level_down: VDDA-level input to VLOGIC, non-inverting
.subckt level_down in out vlogic vss

* first inverter
* Thick oxide takes the full VDDA on its gates; with the input high the PMOS sees
* VDDA - VLOGIC of reverse gate drive and stays off.
xfirst_n mid in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfirst_p mid in vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* output inverter
xout_n out mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xout_p out mid vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58   $ about 0.6 V overdrive at 1.71 V, ss, cold

* estimated wire load
cw_mid mid vss 2f
.ends level_down
