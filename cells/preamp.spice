* preamp: complementary input pairs with diode loads, replica tails for the ready flag
.subckt preamp plus minus read_p unread_p read_n unread_n ngate vmid tails_ok nb pb vdda vss

* NMOS pair, 20 uA tail
* ten units of the replica's device: a wider device would not track it (narrow-width effect). The
* units are one instance with m and the kit's mult at 10, which is ten units' current and mismatch.
xn_tail ntail ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=10 mult=10 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn_plus read_p plus ntail vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58     $ wide, near weak inversion: gm and matching
xn_minus unread_p minus ntail vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58

* PMOS diode loads, read by the main PMOS
* W/L 1.8: strong inversion keeps their mismatch small at the input. Wider would raise the
* main PMOS's output conductance; narrower, its saturation voltage at the top of the swing.
xp_load_read read_p read_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xp_load_unread unread_p unread_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4.5 as=2.32 ad=2.32 ps=16.58 pd=16.58

* PMOS bleeds, 4 uA each beside the PMOS loads
* The loads carry only about 5 uA, so the main stage runs at half the current for the same
* transconductance: twice the gain. Two devices in series: the upper one takes the drain
* voltage, so the bleed does not move with the load's Vsg over the corners. W 31 rather than
* 32 centres the trim's zero crossing over the corners: the NMOS loads sit lower than the
* PMOS loads, which leaves the main NMOS a little more drain voltage than the main PMOS.
xbleed_p_read_top read_p pb bleed_p_read vdda sky130_fd_pr__pfet_g5v0d10v5 w=31 l=2 as=8.99 ad=8.99 ps=62.58 pd=62.58
xbleed_p_read_bottom bleed_p_read pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=31 l=2 as=8.99 ad=8.99 ps=62.58 pd=62.58
xbleed_p_unread_top unread_p pb bleed_p_unread vdda sky130_fd_pr__pfet_g5v0d10v5 w=31 l=2 as=8.99 ad=8.99 ps=62.58 pd=62.58
xbleed_p_unread_bottom bleed_p_unread pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=31 l=2 as=8.99 ad=8.99 ps=62.58 pd=62.58

* PMOS pair, 20 uA tail
* ten units of the replica's device, 2 uA each from pb, as one instance as above
xp_tail ptail pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 m=10 mult=10 as=2.32 ad=2.32 ps=16.58 pd=16.58
* Bodies at the common source (own well): no body effect, so the tail keeps its headroom at 3.0 V.
xp_plus read_n plus ptail ptail sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58
xp_minus unread_n minus ptail ptail sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58

* NMOS diode loads, read by the main NMOS
* L 2.5 sets the main NMOS's output conductance equal to the main PMOS's: VM sits at VMID, so
* both see VDDA/2 and VDDA moves the offset little.
xn_load_read read_n read_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.2 l=2.5 as=0.93 ad=0.93 ps=7.18 pd=7.18
xn_load_unread unread_n unread_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.2 l=2.5 as=0.93 ad=0.93 ps=7.18 pd=7.18

* NMOS bleeds, 4 uA each beside the NMOS loads, built like the PMOS ones
xbleed_n_read_top read_n nb bleed_n_read vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xbleed_n_read_bottom bleed_n_read nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xbleed_n_unread_top unread_n nb bleed_n_unread vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xbleed_n_unread_bottom bleed_n_unread nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* tail replica branch
* The PMOS tail moves 8 % from 2.7 to 5.0 V (its drain follows VMID). One series branch holds
* both replica tails at their real tails' drain voltages and forces the NMOS tail to carry the
* PMOS tail's current, so both tails move together and the offset does not.
xbp_tail bp_tail pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58     $ one tail unit
xbp_pair branch vmid bp_tail bp_tail sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58  $ pair density
xbn_pair branch vmid bn_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58   $ pair density
xbn_tail bn_tail ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58        $ one tail unit
* follower: the branch sits one Vgs above ngate, inside both pair replicas' saturation window
xfollow vdda branch ngate vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xfollow_sink ngate nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58        $ 2 uA
* Loop compensation: the branch node's own 30 fF put the loop's crossover at 46 MHz, beyond the
* pole that the follower's 2 uA makes against the tails' gates on ngate (22 degrees of margin).
xc_branch branch vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                           $ 1 pF: crossover near 2 MHz

* NMOS tail replica
* Sinks a tail unit's current at the real tail's headroom against 1.5 uA from above: the top
* node falls only while the tail can still carry three quarters of its current.
xrn_tail rn_tail ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58      $ one tail unit
xrn_pair rn_top vmid rn_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58   $ pair density
xrn_ref rn_top pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=2 as=1.74 ad=1.74 ps=12.58 pd=12.58        $ 1.5 uA

* PMOS tail replica
* The PMOS tail has the least headroom (0.3 V at 3.0 V, slow_cold). Its replica pair device runs
* at four times the pair's density, so it loses headroom first, and must still source more
* than 0.9 of a tail unit each (the longer NMOS below): the flag rises near 2.7 V at slow_cold.
* Four units against four sinks: with one of each, the margin's sigma over mismatch was 5 % of
* an 11 % margin, and one run of the 20-run set held the flag low at 3.3 V; with four, 3 %.
xrp_tail rp_tail pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 m=4 mult=4 as=2.32 ad=2.32 ps=16.58 pd=16.58    $ four tail units
xrp_pair rp_bottom vmid rp_tail rp_tail sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xrp_ref rp_bottom nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2.2 m=4 mult=4 as=0.58 ad=0.58 ps=4.58 pd=4.58      $ 1.8 uA each

* ready flag
* Long gates keep the through current small while the flag nodes move slowly with the supply.
xinv_p_p p_starved rp_bottom vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinv_p_n p_starved rp_bottom vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnor_p1 nor_mid rn_top vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnor_p2 ready p_starved nor_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnor_n1 ready rn_top vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnor_n2 ready p_starved vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbuf1_p ready_b ready vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbuf1_n ready_b ready vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbuf2_p tails_ok ready_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbuf2_n tails_ok ready_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* estimated wire load
cw_read_p read_p vss 20f
cw_unread_p unread_p vss 20f
cw_read_n read_n vss 20f
cw_unread_n unread_n vss 20f
cw_ntail ntail vss 20f
cw_ptail ptail vss 20f
cw_branch branch vss 10f
cw_ngate ngate vss 20f
cw_plus plus vss 30f
cw_minus minus vss 30f
.ends preamp
