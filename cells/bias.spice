* bias: IBIAS into the NMOS reference, cascoded copy into the PMOS reference
.subckt bias ibias nb pb vdda vss

* NMOS reference stack
* IBIAS enters at the cascode diode's gate, so the pin sits two Vgs up (about 2.3 V typical).
xref_cascode ibias ibias nb vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.6 pd=20.6   $ 10 uA; sets the copy's drain to nb
xref nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.6 pd=20.6                $ interface: 1 uA per um at L 2

* cascoded copy into the PMOS reference
xcopy_cascode pb ibias copy vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.6 pd=20.6   $ holds copy at nb against VDDA
xcopy copy nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.6 pd=20.6             $ 10 uA, drain matched to the reference
xpref pb pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 as=11.6 ad=11.6 ps=80.6 pd=80.6           $ interface: 0.25 uA per um at L 2

* estimated wire load
cw_nb nb vss 50f
cw_pb pb vdda 50f
cw_copy copy vss 10f
.ends bias
