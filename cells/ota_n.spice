* ota_n: NMOS-input OTA that drives the PMOS output device's gate
.subckt ota_n inp inn out diode nb en vdda vss
* out rises with inp; diode is the mirror's diode node, where the parent's R_lim returns. en low
* switches the tail off and parks the pair's sources at vdda, where the pair cannot conduct.

* tail
xtail tail_feed nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58        $ 20 uA from nb
xtail_switch tail en tail_feed vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ about 10 mV at 20 uA
xtail_park tail en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58      $ open while enabled

* input pair
* Bodies at vss: near the top rail the body effect raises the pair's Vgs, and that Vgs is the
* gate-drive ceiling of the PMOS output device.
xinp diode inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58         $ with R_lim, gain 3.4 to 5.4 over corners
xinn out inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58

* mirror load
xdiode diode diode vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=96 l=0.5 as=27.84 ad=27.84 ps=192.58 pd=192.58   $ one unit of MP: Iq = 10 x 10 uA
xmirror out diode vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=96 l=0.5 as=27.84 ad=27.84 ps=192.58 pd=192.58

.ends ota_n
