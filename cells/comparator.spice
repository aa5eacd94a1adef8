* comparator: StrongARM with an SR latch, out high when inp > inn
.subckt comparator inp inn clk out outb vdda vss

* clocked tail
xtail tail clk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58             $ off when idle: no static current
xtail_clamp tail clk vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42      $ idle: tail at the reset drains' level, pair cut off

* input pair
* Area for an offset sigma under 5 mV. Each evaluation draws channel charge from the inputs: about
* 3.5 mV (6 mV at 5 V, 85 C) on the 10 pF of VM, a fixed offset that the integration gain divides.
xinput_p xp inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xinput_n xn inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

* regenerative latch
* Node on_p falls when inp > inn.
xlatch_np on_p on_n xp vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlatch_nn on_n on_p xn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlatch_pp on_p on_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlatch_pn on_n on_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* reset to VDDA while clk is low
* The inner nodes are reset too, so no charge from the last decision remains.
xreset_op on_p clk vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xreset_on on_n clk vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xreset_xp xp clk vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xreset_xn xn clk vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* latch node buffers
* Equal loads on the latch nodes whatever the SR latch holds; a latch hung on them directly would
* load them by its own state. Strong NMOS put the threshold low, below the common-mode dip that
* the latch nodes take before they regenerate.
xset_n set on_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xset_p set on_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xclear_n clear on_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclear_p clear on_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* SR latch of two NOR gates
* Set and clear both low (reset phase) hold the last decision.
xout_n1 out clear vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xout_n2 out outb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xout_p1 out_mid clear vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xout_p2 out outb out_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xoutb_n1 outb set vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xoutb_n2 outb out vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xoutb_p1 outb_mid set vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xoutb_p2 outb out outb_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* estimated wire load
cw_on_p on_p vss 3f
cw_on_n on_n vss 3f
cw_xp xp vss 2f
cw_xn xn vss 2f
cw_set set vss 1f
cw_clear clear vss 1f
cw_out out vss 3f
cw_outb outb vss 3f
.ends comparator
