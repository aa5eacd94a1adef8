* clock_watchdog: trips and holds the stimulation off when CLK stops while armed; releases VM later
.subckt clock_watchdog clk arm por_hold trip stim_hold clamp_hold nb pb vlogic vdda vss

* arm into VDDA
* The load is long so that it draws the same 0.1 uA from 3.0 to 5.0 V; with arm low it has no path.
xarm_in idle_sense arm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58        $ 0.7 V overdrive at 1.71 V, ss, cold
xarm_load idle_sense pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58       $ 0.1 uA; clears in 0.1 to 0.2 us
xarmed_n armed idle_sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xarmed_p armed idle_sense vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclear_n clear armed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclear_p clear armed vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* clock into VDDA
* Cross-coupled, as level_up, so it draws no current at either level; parked with both sides high
* while disarmed, which holds both ramps at VDDA.
* CLK is gated by arm on VLOGIC, so a disarmed watchdog sees no clock edge at all: the free-running
* clock then costs the whole circuit's transient nothing here.
xclock_gate_n1 clock_inverted clk clock_gate_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xclock_gate_n2 clock_gate_stack arm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xclock_gate_p1 clock_inverted clk vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ about 0.6 V overdrive at 1.71 V, ss, cold
xclock_gate_p2 clock_inverted arm vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
xclock_gate_clamp clock_gate_stack arm vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ at clock_inverted's level while disarmed
xclock_gated_n clock_gated clock_inverted vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclock_gated_p clock_gated clock_inverted vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
xpull_not_clock shifted_not_clock clock_gated pull_not_clock vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 0.75 V overdrive at 1.71 V, ss, cold
xpull_not_clock_gate pull_not_clock armed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpull_clock shifted_clock clock_inverted pull_clock vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpull_clock_gate pull_clock armed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* Each stack node is tied to its parked drain's level while disarmed.
xpull_not_clock_clamp pull_not_clock armed vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpull_clock_clamp pull_clock armed vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xload_not_clock shifted_not_clock shifted_clock vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ weak against a 5 V gate drive
xload_clock shifted_clock shifted_not_clock vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpark_not_clock shifted_not_clock armed vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpark_clock shifted_clock armed vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclock_high_n clock_high shifted_not_clock vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclock_high_p clock_high shifted_not_clock vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xclock_low_n clock_low shifted_clock vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclock_low_p clock_low shifted_clock vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ramp while CLK is low
* A copy of IBIAS discharges a MIM capacitor from VDDA; the opposite clock level recharges it, so
* a running clock keeps both ramps near VDDA and a clock stopped at either level lets one fall.
* Sixteen units of the bias reference's own size in series give 0.5 uA within 7% over the corners
* and supplies; narrow PMOS copies of pb carry several times their current at 5.0 V.
xlow_reset ramp_low clock_low vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlow_clear ramp_low armed vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlow_gate ramp_low armed low_sink vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlow_sink_1 low_sink nb low_sink_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 0.5 uA
xlow_sink_2 low_sink_1 nb low_sink_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xlow_sink_3 low_sink_2 nb low_sink_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xlow_sink_4 low_sink_3 nb low_sink_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xlow_sink_5 low_sink_4 nb low_sink_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xlow_sink_6 low_sink_5 nb low_sink_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xlow_sink_7 low_sink_6 nb low_sink_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xlow_sink_8 low_sink_7 nb low_sink_8 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xlow_sink_9 low_sink_8 nb low_sink_9 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xlow_sink_10 low_sink_9 nb low_sink_10 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xlow_sink_11 low_sink_10 nb low_sink_11 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xlow_sink_12 low_sink_11 nb low_sink_12 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xlow_sink_13 low_sink_12 nb low_sink_13 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xlow_sink_14 low_sink_13 nb low_sink_14 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xlow_sink_15 low_sink_14 nb low_sink_15 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xlow_sink_16 low_sink_15 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xlow_cap ramp_low vdda sky130_fd_pr__cap_mim_m3_1 w=21 l=21                                                  $ 0.9 pF, 3 us to the threshold

* ramp while CLK is high
xhigh_reset ramp_high clock_high vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhigh_clear ramp_high armed vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhigh_gate ramp_high armed high_sink vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhigh_sink_1 high_sink nb high_sink_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 0.5 uA
xhigh_sink_2 high_sink_1 nb high_sink_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xhigh_sink_3 high_sink_2 nb high_sink_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xhigh_sink_4 high_sink_3 nb high_sink_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xhigh_sink_5 high_sink_4 nb high_sink_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xhigh_sink_6 high_sink_5 nb high_sink_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xhigh_sink_7 high_sink_6 nb high_sink_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xhigh_sink_8 high_sink_7 nb high_sink_8 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xhigh_sink_9 high_sink_8 nb high_sink_9 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xhigh_sink_10 high_sink_9 nb high_sink_10 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xhigh_sink_11 high_sink_10 nb high_sink_11 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xhigh_sink_12 high_sink_11 nb high_sink_12 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xhigh_sink_13 high_sink_12 nb high_sink_13 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xhigh_sink_14 high_sink_13 nb high_sink_14 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xhigh_sink_15 high_sink_14 nb high_sink_15 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xhigh_sink_16 high_sink_15 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xhigh_cap ramp_high vdda sky130_fd_pr__cap_mim_m3_1 w=21 l=21                                                $ 0.9 pF

* thresholds
* A PMOS gate against a copy of IBIAS, not a logic threshold, so VDDA does not move the trip.
* Long and narrow, it trips 1.65 to 1.8 V below VDDA at 0.4 uA, within 5% over the corners.
xlow_sense sense_low ramp_low vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 as=0.122 ad=0.122 ps=1.42 pd=1.42
xlow_load_1 sense_low nb low_load_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 0.4 uA
xlow_load_2 low_load_1 nb low_load_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlow_load_3 low_load_2 nb low_load_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlow_load_4 low_load_3 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xhigh_sense sense_high ramp_high vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 as=0.122 ad=0.122 ps=1.42 pd=1.42
xhigh_load_1 sense_high nb high_load_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 0.4 uA
xhigh_load_2 high_load_1 nb high_load_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xhigh_load_3 high_load_2 nb high_load_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xhigh_load_4 high_load_3 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* latch, cleared while disarmed
* untripped = NOT (sense_low OR sense_high OR tripped); clear wins, so the latch reads clear while
* the ramps recharge.
xtripped_p1 tripped_stack clear vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtripped_p2 tripped untripped tripped_stack vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtripped_n1 tripped clear vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtripped_n2 tripped untripped vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtripped_clamp tripped_stack clear vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ at tripped's level while cleared
* tripped heads the stack: its clamps then switch with the latch, never with a slow sense node.
xuntripped_p1 untripped_stack_1 tripped vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
xuntripped_p2 untripped_stack_2 sense_low untripped_stack_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
xuntripped_p3 untripped sense_high untripped_stack_2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
xuntripped_n1 untripped sense_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xuntripped_n2 untripped sense_high vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xuntripped_n3 untripped tripped vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xuntripped_clamp_1 untripped_stack_1 tripped vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ at untripped's level while tripped
xuntripped_clamp_2 untripped_stack_2 tripped vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* trip
xtrip_inverted_n trip_inverted tripped vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtrip_inverted_p trip_inverted tripped vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtrip_n trip trip_inverted vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtrip_p trip trip_inverted vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* stim_hold = por_hold OR trip
xhold_inverted_p1 hold_stack por_hold vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xhold_inverted_p2 hold_inverted trip hold_stack vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xhold_inverted_n1 hold_inverted por_hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhold_inverted_n2 hold_inverted trip vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhold_clamp hold_stack por_hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ at hold_inverted's level in the POR's hold
xstim_hold_n stim_hold hold_inverted vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xstim_hold_p stim_hold hold_inverted vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ ten shifters' hold inputs

* VM's release, delayed from the trip: clamp_hold = por_hold OR (trip, a few us later)
* A trip lets the stage's hold go at once (stim_hold) and the VM clamp's shifter only once a copy
* of IBIAS has taken a MIM capacitor down from VDDA to the sense inverter's threshold, so that the
* stage, enabled with VM clamped, takes OUT back from the phase before the calibrated loop closes.
* The POR's hold empties the capacitor at once, so it forces both together. Held or tripped, the
* ramp sits at VSS; running, at VDDA, and the sink's drain behind its open gate at VSS.
* No feedback onto the ramp: with a pull-down from clamp_hold, the ramp already at VSS with
* clamp_hold high also solves the step across the trip, and the whole circuit's 40 ns step there
* landed on it at fast_hot, releasing VM with the enable.
xrelease_reset release_ramp stim_hold vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ back to VDDA within tens of ns when the trip clears
xrelease_gate release_ramp stim_hold release_sink vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrelease_source release_sink nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1/40 of the 10/2 reference: about 0.2 uA
xrelease_por release_ramp por_hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ the POR's hold: at once
xrelease_cap release_ramp vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14                                           $ 0.4 pF: about 0.5 V a us
* three inverters: a narrow, long one on the slow ramp, then two that sharpen its edge
xrelease_sense_n release_sense release_ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ threshold about 0.47 VDDA; 10 uA through it at most (fast_hot)
xrelease_sense_p release_sense release_ramp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrelease_sharp_n release_sharp release_sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrelease_sharp_p release_sharp release_sense vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xclamp_hold_n clamp_hold release_sharp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclamp_hold_p clamp_hold release_sharp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ one shifter's hold input

* estimated wire load
cw_release_ramp release_ramp vss 5f
cw_release_sink release_sink vss 2f
cw_release_sense release_sense vss 2f
cw_release_sharp release_sharp vss 2f
cw_idle_sense idle_sense vss 3f
cw_armed armed vss 10f
cw_clear clear vss 3f
cw_clock_inverted clock_inverted vss 2f
cw_clock_gate_stack clock_gate_stack vss 1f
cw_clock_gated clock_gated vss 2f
cw_shifted_not_clock shifted_not_clock vss 3f
cw_shifted_clock shifted_clock vss 3f
cw_clock_high clock_high vss 3f
cw_clock_low clock_low vss 3f
cw_ramp_low ramp_low vss 10f
cw_ramp_high ramp_high vss 10f
cw_sense_low sense_low vss 3f
cw_sense_high sense_high vss 3f
cw_tripped tripped vss 3f
cw_untripped untripped vss 3f
cw_trip_inverted trip_inverted vss 3f
cw_hold_inverted hold_inverted vss 3f
.ends clock_watchdog
