* stim_unit: one 8 uA sink of the stimulation array and its two steering switches
* stim_dac draws a bit of N units as these three devices at m=N; the stim_dac_bits bench checks
* each such bit against N of this cell.
.subckt stim_unit out_tap idle_tap gate sink sinkb vss

* sink
xsink tap gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58            $ 0.5 uA per um at L 2: 8 uA

* steering switches
* A matched pair on opposite edges: the channel charge that one takes from the tap, the other
* gives back. Each drops about 5 mV at 8 uA with the full supply on its gate.
xswitch_out out_tap sink tap vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xswitch_idle idle_tap sinkb tap vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* estimated wire load
cw_tap tap vss 2f
.ends stim_unit
