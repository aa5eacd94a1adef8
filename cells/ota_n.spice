* ota_n: NMOS-input OTA that drives the PMOS output device's gate
.subckt ota_n inp inn out diode nb vdda vss
* out rises with inp; diode is the mirror's diode node, where the parent's R_lim returns.

* tail
xtail tail nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58             $ 20 uA from nb

* input pair
* Bodies at vss: near the top rail the body effect raises the pair's Vgs, and that Vgs is the
* gate-drive ceiling of the PMOS output device.
xinp diode inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58         $ with R_lim, gain 3.4 to 5.4 over corners
xinn out inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58

* mirror load
xdiode diode diode vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=96 l=0.5 as=27.84 ad=27.84 ps=192.58 pd=192.58   $ one unit of MP: Iq = 10 x 10 uA
xmirror out diode vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=96 l=0.5 as=27.84 ad=27.84 ps=192.58 pd=192.58

.ends ota_n
