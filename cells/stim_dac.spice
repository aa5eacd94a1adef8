* stim_dac: biphasic current DAC, 8 uA a code; one NMOS array, steered to OUT or through a 1:1 PMOS mirror
* Written by cells/stim_dac.py from its size parameters; edit the script, not this file.
.subckt stim_dac out a5 a4 a3 a2 a1 a0 ab5 ab4 ab3 ab2 ab1 ab0 on onb sink sinkb source sourceb
+ nb pb vdda vss

* scheme
* Each unit sinks 8 uA through one of two switches under fixed-gate cascodes: to OUT in the
* cathodic phase, into the PMOS mirror's diode otherwise. The mirror's output goes to OUT through
* its anodic cascode, or to vss (the dummy) through a second one, steered by their gates. No node
* steps between an idle voltage and OUT's, and each pair of steering devices moves on opposite
* edges, so the channel charge that one takes the other gives back.
* A bit of N units is the three devices of stim_unit, each at m=N: the same current as N separate
* units and the same mismatch statistics, in three devices instead of 3N.
* Off (on low), and in an unused bit, every node is held at the rail or bias that its neighbours
* are forced to, by small clamps that are open while the node carries current.

* reference feed: four copies of the bias block's PMOS reference, 40 uA
* The cascode holds the copies' drains one PMOS Vsg from vdda, as at the reference itself; without
* it the copies run at up to 4 V and give 10 % more at fast_hot.
xfeed feed_copy pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 m=4 mult=4 as=11.6 ad=11.6 ps=80.58 pd=80.58   $ 0.25 uA per um at L 2, as in the bias block
xfeed_cascode feed feed_bias feed_copy vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 m=4 mult=4 as=11.6 ad=11.6 ps=80.58 pd=80.58
xfeed_switch reference onb feed vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xfeed_clamp feed on vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ off: at vdda, as the cascodes' sources
xfeed_bias_upper feed_bias_mid feed_bias_mid vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58   $ two reference Vsg below vdda
xfeed_bias_lower feed_bias feed_bias feed_bias_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58
xfeed_bias_mid_clamp feed_bias_mid on vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfeed_bias_switch feed_bias on feed_bias_sink vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xfeed_bias_sink feed_bias_sink nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58   $ 10 uA
xfeed_bias_off feed_bias on vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* reference: five units, as a diode through their own switch and cascode, so that their taps
* sit where the array's do
xreference reference_sink_tap reference vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 m=5 mult=5 as=4.64 ad=4.64 ps=32.58 pd=32.58   $ 40 uA
xreference_switch_out reference_tap on reference_sink_tap vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 m=5 mult=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xreference_switch_idle vss onb reference_sink_tap vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 m=5 mult=5 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ the unit's idle switch: off, it holds the tap at vss
xreference_cascode reference cascode_n reference_tap vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 as=23.2 ad=23.2 ps=160.58 pd=160.58
xreference_off reference onb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ array off between pairs
xreference_tap_clamp reference_tap onb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* NMOS cascode bias
xcascode_n_feed cascode_n_feed pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=32 l=2 as=9.28 ad=9.28 ps=64.58 pd=64.58   $ 8 uA
xcascode_n_switch cascode_n onb cascode_n_feed vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcascode_n_diode cascode_n cascode_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ sets the taps near 0.2 V
xcascode_n_off cascode_n onb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* The OUT cascodes' gates are held, not pulled down, when on falls: their overlap with OUT would
* otherwise put 0.3 pC into the electrode at the end of every anodic phase. A bleed of about 40 nA
* from nb then takes them to vss over 15 us at code 1 (0.5 pF of their own) and longer at higher
* codes, by which time the output stage holds OUT.
xcascode_out_hold cascode_out on cascode_n vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcascode_out_clamp cascode_out onb cascode_out_bleed vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcascode_out_bleed cascode_out_bleed nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ about 40 nA
xcascode_out_hold_cap cascode_out vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16   $ 0.5 pF

* PMOS cascode bias
xcascode_p_sink cascode_p_sink nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58   $ 10 uA
xcascode_p_switch cascode_p on cascode_p_sink vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcascode_p_diode cascode_p cascode_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58   $ mirror drains 0.3 to 0.4 V from vdda at full scale
xcascode_p_off cascode_p on vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* bit gates
* AMP is latched for the whole pair, so these switches never move while current flows. An unused
* bit's OUT cascode is held off as well: its units' switches still move with sink, and their
* channel charge, let back into floating taps, would draw 0.06 pC from OUT through a live cascode.
xbit5_on gate5 a5 reference vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbit5_off gate5 ab5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbit4_on gate4 a4 reference vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbit4_off gate4 ab4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbit3_on gate3 a3 reference vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbit3_off gate3 ab3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbit2_on gate2 a2 reference vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbit2_off gate2 ab2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbit1_on gate1 a1 reference vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbit1_off gate1 ab1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbit0_on gate0 a0 reference vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbit0_off gate0 ab0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* bits
* Each bit's taps are clamped so that neither of its cascodes conducts: with the array off,
* out_tap to its OUT cascode's gate (held, then bled) and idle_tap to cascode_n (at vss); in an
* unused bit both to cascode_n, so that its switches move no charge between them and its idle
* cascode draws nothing from the mirror's diode. A used bit's tap behind an open switch, with the
* array on, is left to its cascode, which holds it just below conduction: a clamp there would move
* it further at each edge.
* bit 5: 32 units, cascodes 32 units wide
xbit5 sink_tap5 gate5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 m=32 mult=32 as=4.64 ad=4.64 ps=32.58 pd=32.58   $ 0.5 uA per um at L 2: 8 uA a unit
xbit5_switch_out out_tap5 sink sink_tap5 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 m=32 mult=32 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbit5_switch_idle idle_tap5 sinkb sink_tap5 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 m=32 mult=32 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcascode_out5 out cascode_out5 out_tap5 vss sky130_fd_pr__nfet_g5v0d10v5 w=512 l=2 nf=8 as=148.48 ad=148.48 ps=640.58 pd=640.58
xcascode_out5_on cascode_out5 a5 cascode_out vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcascode_out5_off cascode_out5 ab5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcascode_idle5 idle_join cascode_n idle_tap5 vss sky130_fd_pr__nfet_g5v0d10v5 w=512 l=2 nf=8 as=148.48 ad=148.48 ps=640.58 pd=640.58
xout_tap5_off out_tap5 onb cascode_out5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xout_tap5_unused out_tap5 ab5 cascode_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xidle_tap5_off idle_tap5 onb cascode_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xidle_tap5_unused idle_tap5 ab5 cascode_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* bit 4: 16 units, cascodes 16 units wide
xbit4 sink_tap4 gate4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 m=16 mult=16 as=4.64 ad=4.64 ps=32.58 pd=32.58
xbit4_switch_out out_tap4 sink sink_tap4 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 m=16 mult=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbit4_switch_idle idle_tap4 sinkb sink_tap4 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 m=16 mult=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcascode_out4 out cascode_out4 out_tap4 vss sky130_fd_pr__nfet_g5v0d10v5 w=256 l=2 nf=4 as=74.24 ad=74.24 ps=384.58 pd=384.58
xcascode_out4_on cascode_out4 a4 cascode_out vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcascode_out4_off cascode_out4 ab4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcascode_idle4 idle_join cascode_n idle_tap4 vss sky130_fd_pr__nfet_g5v0d10v5 w=256 l=2 nf=4 as=74.24 ad=74.24 ps=384.58 pd=384.58
xout_tap4_off out_tap4 onb cascode_out4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xout_tap4_unused out_tap4 ab4 cascode_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xidle_tap4_off idle_tap4 onb cascode_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xidle_tap4_unused idle_tap4 ab4 cascode_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* bit 3: 8 units, cascodes 8 units wide
xbit3 sink_tap3 gate3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 m=8 mult=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
xbit3_switch_out out_tap3 sink sink_tap3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 m=8 mult=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbit3_switch_idle idle_tap3 sinkb sink_tap3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 m=8 mult=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcascode_out3 out cascode_out3 out_tap3 vss sky130_fd_pr__nfet_g5v0d10v5 w=128 l=2 nf=2 as=37.12 ad=37.12 ps=256.58 pd=256.58
xcascode_out3_on cascode_out3 a3 cascode_out vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcascode_out3_off cascode_out3 ab3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcascode_idle3 idle_join cascode_n idle_tap3 vss sky130_fd_pr__nfet_g5v0d10v5 w=128 l=2 nf=2 as=37.12 ad=37.12 ps=256.58 pd=256.58
xout_tap3_off out_tap3 onb cascode_out3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xout_tap3_unused out_tap3 ab3 cascode_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xidle_tap3_off idle_tap3 onb cascode_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xidle_tap3_unused idle_tap3 ab3 cascode_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* bit 2: 4 units, cascodes 4 units wide
xbit2 sink_tap2 gate2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 m=4 mult=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
xbit2_switch_out out_tap2 sink sink_tap2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 m=4 mult=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbit2_switch_idle idle_tap2 sinkb sink_tap2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 m=4 mult=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcascode_out2 out cascode_out2 out_tap2 vss sky130_fd_pr__nfet_g5v0d10v5 w=64 l=2 as=18.56 ad=18.56 ps=128.58 pd=128.58
xcascode_out2_on cascode_out2 a2 cascode_out vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcascode_out2_off cascode_out2 ab2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcascode_idle2 idle_join cascode_n idle_tap2 vss sky130_fd_pr__nfet_g5v0d10v5 w=64 l=2 as=18.56 ad=18.56 ps=128.58 pd=128.58
xout_tap2_off out_tap2 onb cascode_out2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xout_tap2_unused out_tap2 ab2 cascode_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xidle_tap2_off idle_tap2 onb cascode_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xidle_tap2_unused idle_tap2 ab2 cascode_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* bit 1: 2 units, cascodes 2 units wide
xbit1 sink_tap1 gate1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 m=2 mult=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xbit1_switch_out out_tap1 sink sink_tap1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 m=2 mult=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbit1_switch_idle idle_tap1 sinkb sink_tap1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 m=2 mult=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcascode_out1 out cascode_out1 out_tap1 vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 as=9.28 ad=9.28 ps=64.58 pd=64.58
xcascode_out1_on cascode_out1 a1 cascode_out vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcascode_out1_off cascode_out1 ab1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcascode_idle1 idle_join cascode_n idle_tap1 vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 as=9.28 ad=9.28 ps=64.58 pd=64.58
xout_tap1_off out_tap1 onb cascode_out1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xout_tap1_unused out_tap1 ab1 cascode_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xidle_tap1_off idle_tap1 onb cascode_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xidle_tap1_unused idle_tap1 ab1 cascode_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* bit 0: 1 unit, cascodes 1 unit wide
xbit0 sink_tap0 gate0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xbit0_switch_out out_tap0 sink sink_tap0 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbit0_switch_idle idle_tap0 sinkb sink_tap0 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcascode_out0 out cascode_out0 out_tap0 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xcascode_out0_on cascode_out0 a0 cascode_out vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcascode_out0_off cascode_out0 ab0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcascode_idle0 idle_join cascode_n idle_tap0 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xout_tap0_off out_tap0 onb cascode_out0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xout_tap0_unused out_tap0 ab0 cascode_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xidle_tap0_off idle_tap0 onb cascode_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xidle_tap0_unused idle_tap0 ab0 cascode_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* idle level
* One NMOS Vgs between the mirror's diode and the idle cascodes' drains, so that at 5 V no cascode
* carries more than about 2.6 V: above that, impact ionisation in the idle cascodes drew 0.6 %
* more from the diode than the array sank (fast_hot).
xidle_level mirror_in mirror_in idle_join vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=1 nf=2 as=58.0 ad=58.0 ps=400.58 pd=400.58
xidle_join_clamp idle_join on vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ off: at vdda, as the mirror's diode above it

* PMOS mirror, diode side
* Large and long: at code 1 it runs at 8 uA in weak inversion, where its match sets the balance.
* Each side is one device of four copies; the two sides stay separate, so that they mismatch.
xdiode diode_tap mirror_in vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=800 l=4 nf=8 m=4 mult=4 as=232.0 ad=232.0 ps=1000.58 pd=1000.58
xdiode_cascode mirror_in cascode_p diode_tap vdda sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=4 as=116.0 ad=116.0 ps=600.58 pd=600.58
xmirror_off mirror_in on vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdiode_tap_clamp diode_tap on vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* PMOS mirror, output side, steered by its cascodes' gates
* A switch under a fixed-gate cascode left the cascode's source floating just below conduction,
* and at 8 uA the step back to conduction took 0.25 pC from each anodic phase. Here the anodic and
* the dummy cascode share the mirror's drain, which never moves.
xmirror mirror_tap mirror_in vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=800 l=4 nf=8 m=4 mult=4 as=232.0 ad=232.0 ps=1000.58 pd=1000.58
xanodic_cascode out steer_anodic mirror_tap vdda sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=4 as=116.0 ad=116.0 ps=600.58 pd=600.58
xdummy_cascode dummy_drain steer_dummy mirror_tap vdda sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=4 as=116.0 ad=116.0 ps=600.58 pd=600.58
xmirror_tap_clamp mirror_tap on vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ the diode side's twin

* dummy's drain at OUT's level
* At 8 uA the cascodes' Vsg depends on their drain voltage (DIBL at L 0.5): with the dummy draining
* to vss, mirror_tap stepped 29 mV up at each swap to the anodic cascode, and the charge of the
* mirror's large drain took 0.07 pC from every anodic phase. An NMOS follower of OUT and a PMOS
* follower of that put the dummy's drain within a few hundred mV of OUT at any code.
xdummy_level_supply dummy_level_top onb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdummy_level_shift dummy_level_top out dummy_level vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58   $ one NMOS Vgs below OUT; gate only on OUT
xdummy_level_switch dummy_level on dummy_level_sink vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdummy_level_sink dummy_level_sink nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ 2 uA
xdummy_follower vss dummy_level dummy_drain vdda sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=2 as=58.0 ad=58.0 ps=400.58 pd=400.58   $ one PMOS Vsg above dummy_level at up to 504 uA
xdummy_keep dummy_drain pb dummy_level_top vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ about 0.1 uA: holds the drain at code 0, with no current in the mirror
xdummy_level_top_clamp dummy_level_top onb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ off: all three at vss
xdummy_level_clamp dummy_level onb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdummy_drain_clamp dummy_drain onb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* PMOS steering lines: cascode bias or vdda
xanodic_pass_p steer_anodic sourceb cascode_p vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xanodic_pass_n steer_anodic source cascode_p vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xanodic_off steer_anodic source vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xdummy_pass_p steer_dummy source cascode_p vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xdummy_pass_n steer_dummy sourceb cascode_p vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xdummy_off steer_dummy sourceb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xcascode_p_hold1 cascode_p vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ takes the anodic gate's charge at each swap
xcascode_p_hold2 cascode_p vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcascode_p_hold3 cascode_p vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcascode_p_hold4 cascode_p vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcascode_p_hold5 cascode_p vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcascode_p_hold6 cascode_p vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcascode_p_hold7 cascode_p vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcascode_p_hold8 cascode_p vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* estimated wire load
* A unit's tap carries 2 fF.
cw_reference reference vss 50f
cw_reference_sink_tap reference_sink_tap vss 10f
cw_gate5 gate5 vss 40f
cw_gate4 gate4 vss 20f
cw_gate3 gate3 vss 10f
cw_gate2 gate2 vss 5f
cw_gate1 gate1 vss 3f
cw_gate0 gate0 vss 2f
cw_sink_tap5 sink_tap5 vss 64f
cw_sink_tap4 sink_tap4 vss 32f
cw_sink_tap3 sink_tap3 vss 16f
cw_sink_tap2 sink_tap2 vss 8f
cw_sink_tap1 sink_tap1 vss 4f
cw_sink_tap0 sink_tap0 vss 2f
cw_out_tap5 out_tap5 vss 20f
cw_idle_tap5 idle_tap5 vss 20f
cw_mirror_in mirror_in vss 60f
cw_diode_tap diode_tap vss 20f
cw_mirror_tap mirror_tap vss 20f
cw_idle_join idle_join vss 20f
cw_steer_anodic steer_anodic vss 10f
cw_steer_dummy steer_dummy vss 10f
cw_cascode_n cascode_n vss 20f
cw_cascode_out cascode_out vss 20f
cw_cascode_p cascode_p vss 20f
cw_feed feed vss 5f
cw_feed_bias feed_bias vss 5f
.ends stim_dac
