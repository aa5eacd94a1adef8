* Errand-Stim top
.include $ROOT/cells/amplifier.spice
.include $ROOT/build/stdcells/sky130_fd_sc_hd__buf_2.spice

.subckt errand_stim vdda vss vlogic vmid ibias clk inp out done mode stim amp5 amp4 amp3 amp2 amp1 amp0
+ pw7 pw6 pw5 pw4 pw3 pw2 pw1 pw0 busy clip

* released amplifier, held in calibration by the shifters' safe state
xamplifier vdda vss vmid ibias inp out vm nb pb tails_ok
+ trim5 trim4 trim3 trim2 trim1 trim0 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0
+ rel relb run runb en enb amplifier

* VM against VMID
xcomparator vm vmid cclk cmp cmpb vdda vss comparator

* reset and ready flags
xpor vdda vss vlogic nb pb tails_ok ready hold por

* current mode: DAC, compliance detector, clock watchdog
xdac out a5 a4 a3 a2 a1 a0 ab5 ab4 ab3 ab2 ab1 ab0 dac_on dac_onb sink sinkb source sourceb nb pb vdda vss
+ stim_dac
xcompliance out out dac_on dac_onb detect nb pb vdda vss compliance
xwatchdog clk b_dac_on hold trip stim_hold clamp_hold nb pb vlogic vdda vss clock_watchdog

* stage enable and VM release, overridden for the pair
* The stage's hold is forced low by stim_hold and the VM clamp by clamp_hold, which follows a trip a
* few us later with no clock: a tripped watchdog first hands the stage back to the search logic's
* enable, with VM still clamped, so that the stage takes OUT back from the phase, then hands VM back
* to the search's release, and the calibrated loop holds OUT at VMID. The POR's hold forces both at
* once.
xgate_en en_search stage_holdb en enb vdda vss hold_gate
xgate_rel rel_search clampb rel relb vdda vss hold_gate

* down to VLOGIC
xdown_cmp cmp cmp_l vlogic vss level_down
xdown_ready ready rst_l vlogic vss level_down
xdown_detect detect detect_l vlogic vss level_down
xdown_trip trip trip_l vlogic vss level_down

* logic: search and stim sequencer
aclock_in [clk rst_l cmp_l mode stim amp5 amp4 amp3 amp2 amp1 amp0 pw7 pw6 pw5 pw4 pw3 pw2 pw1 pw0 detect_l trip_l]
+ [d_clk d_rst_n d_cmp d_mode d_stim d_amp5 d_amp4 d_amp3 d_amp2 d_amp1 d_amp0
+ d_pw7 d_pw6 d_pw5 d_pw4 d_pw3 d_pw2 d_pw1 d_pw0 d_detect d_trip] logic_in
alogic [d_clk d_rst_n d_cmp d_mode d_stim d_amp5 d_amp4 d_amp3 d_amp2 d_amp1 d_amp0
+ d_pw7 d_pw6 d_pw5 d_pw4 d_pw3 d_pw2 d_pw1 d_pw0 d_detect d_trip]
+ [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_rel d_en d_run d_cclk d_done
+ d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_dac_on d_sink d_source d_stage_hold d_clamp d_busy d_clip] errand_logic
alogic_out [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_rel d_en d_run d_cclk d_done
+ d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_dac_on d_sink d_source d_stage_hold d_clamp d_busy d_clip]
+ [l_trim5 l_trim4 l_trim3 l_trim2 l_trim1 l_trim0 l_rel l_en l_run l_cclk l_done
+ l_a5 l_a4 l_a3 l_a2 l_a1 l_a0 l_dac_on l_sink l_source l_stage_hold l_clamp l_busy l_clip] logic_out

* kit buffers on VLOGIC
xbuf_trim5 l_trim5 vss vss vlogic vlogic b_trim5 sky130_fd_sc_hd__buf_2
xbuf_trim4 l_trim4 vss vss vlogic vlogic b_trim4 sky130_fd_sc_hd__buf_2
xbuf_trim3 l_trim3 vss vss vlogic vlogic b_trim3 sky130_fd_sc_hd__buf_2
xbuf_trim2 l_trim2 vss vss vlogic vlogic b_trim2 sky130_fd_sc_hd__buf_2
xbuf_trim1 l_trim1 vss vss vlogic vlogic b_trim1 sky130_fd_sc_hd__buf_2
xbuf_trim0 l_trim0 vss vss vlogic vlogic b_trim0 sky130_fd_sc_hd__buf_2
xbuf_rel l_rel vss vss vlogic vlogic b_rel sky130_fd_sc_hd__buf_2
xbuf_en l_en vss vss vlogic vlogic b_en sky130_fd_sc_hd__buf_2
xbuf_run l_run vss vss vlogic vlogic b_run sky130_fd_sc_hd__buf_2
xbuf_cclk l_cclk vss vss vlogic vlogic b_cclk sky130_fd_sc_hd__buf_2
xbuf_done l_done vss vss vlogic vlogic done sky130_fd_sc_hd__buf_2
xbuf_a5 l_a5 vss vss vlogic vlogic b_a5 sky130_fd_sc_hd__buf_2
xbuf_a4 l_a4 vss vss vlogic vlogic b_a4 sky130_fd_sc_hd__buf_2
xbuf_a3 l_a3 vss vss vlogic vlogic b_a3 sky130_fd_sc_hd__buf_2
xbuf_a2 l_a2 vss vss vlogic vlogic b_a2 sky130_fd_sc_hd__buf_2
xbuf_a1 l_a1 vss vss vlogic vlogic b_a1 sky130_fd_sc_hd__buf_2
xbuf_a0 l_a0 vss vss vlogic vlogic b_a0 sky130_fd_sc_hd__buf_2
xbuf_dac_on l_dac_on vss vss vlogic vlogic b_dac_on sky130_fd_sc_hd__buf_2
xbuf_sink l_sink vss vss vlogic vlogic b_sink sky130_fd_sc_hd__buf_2
xbuf_source l_source vss vss vlogic vlogic b_source sky130_fd_sc_hd__buf_2
xbuf_stage_hold l_stage_hold vss vss vlogic vlogic b_stage_hold sky130_fd_sc_hd__buf_2
xbuf_clamp l_clamp vss vss vlogic vlogic b_clamp sky130_fd_sc_hd__buf_2
xbuf_busy l_busy vss vss vlogic vlogic busy sky130_fd_sc_hd__buf_2
xbuf_clip l_clip vss vss vlogic vlogic clip sky130_fd_sc_hd__buf_2

* up to VDDA: search
xup_trim5 b_trim5 trim5 trimb5 vlogic vdda vss hold level_up
xup_trim4 b_trim4 trim4 trimb4 vlogic vdda vss hold level_up
xup_trim3 b_trim3 trim3 trimb3 vlogic vdda vss hold level_up
xup_trim2 b_trim2 trim2 trimb2 vlogic vdda vss hold level_up
xup_trim1 b_trim1 trim1 trimb1 vlogic vdda vss hold level_up
xup_trim0 b_trim0 trim0 trimb0 vlogic vdda vss hold level_up
xup_rel b_rel rel_search rel_searchb vlogic vdda vss hold level_up
xup_en b_en en_search en_searchb vlogic vdda vss hold level_up
xup_run b_run run runb vlogic vdda vss hold level_up
xup_cclk b_cclk cclk cclkb vlogic vdda vss hold level_up

* up to VDDA: current mode, safe (low) in the POR's hold and when the watchdog trips; the VM clamp's
* a few us after a trip
xup_a5 b_a5 a5 ab5 vlogic vdda vss stim_hold level_up
xup_a4 b_a4 a4 ab4 vlogic vdda vss stim_hold level_up
xup_a3 b_a3 a3 ab3 vlogic vdda vss stim_hold level_up
xup_a2 b_a2 a2 ab2 vlogic vdda vss stim_hold level_up
xup_a1 b_a1 a1 ab1 vlogic vdda vss stim_hold level_up
xup_a0 b_a0 a0 ab0 vlogic vdda vss stim_hold level_up
xup_dac_on b_dac_on dac_on dac_onb vlogic vdda vss stim_hold level_up
xup_sink b_sink sink sinkb vlogic vdda vss stim_hold level_up
xup_source b_source source sourceb vlogic vdda vss stim_hold level_up
xup_stage_hold b_stage_hold stage_hold_high stage_holdb vlogic vdda vss stim_hold level_up
xup_clamp b_clamp clamp_high clampb vlogic vdda vss clamp_hold level_up

* wire loads (estimated)
cw_vm vm vss 20f
cw_cclk cclk vss 10f
cw_rst_l rst_l vss 5f
cw_cmp_l cmp_l vss 5f
cw_detect_l detect_l vss 5f
cw_trip_l trip_l vss 5f

* Bridges sit at the logic's own supply. The 0.1 ns delays stand for the cells' own, which the
* buffers above add again in SPICE.
.model logic_in adc_bridge (in_low=0.9 in_high=0.9 rise_delay=1e-10 fall_delay=1e-10)
.model logic_out dac_bridge (out_low=0 out_high={vlogic} t_rise=1e-10 t_fall=1e-10)
.model errand_logic d_cosim (simulation="$ROOT/build/logic/errand_logic_cosim.so")

.ends
