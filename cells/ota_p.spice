* ota_p: PMOS-input OTA that drives the NMOS output device's gate
.subckt ota_p inp inn out diode pb enb vdda vss
* out rises with inp; diode is the mirror's diode node, where the parent's R_lim returns. enb high
* switches the tail off and parks the pair's sources at vss, where the pair cannot conduct.

* tail
xtail tail_feed pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 as=23.2 ad=23.2 ps=160.58 pd=160.58   $ 20 uA from pb
xtail_switch tail enb tail_feed vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ about 10 mV at 20 uA
xtail_park tail enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58         $ open while enabled

* input pair
* Bodies at vdda: near the bottom rail the body effect raises the pair's Vsg, and that Vsg is
* the gate-drive ceiling of the NMOS output device.
xinp diode inp tail vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58     $ with R_lim, gain 3.1 to 4.3 over corners
xinn out inn tail vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58

* mirror load
xdiode diode diode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.6 as=13.92 ad=13.92 ps=96.58 pd=96.58   $ one unit of MN: Iq = 10 x 10 uA
xmirror out diode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.6 as=13.92 ad=13.92 ps=96.58 pd=96.58

.ends ota_p
