* Errand-Stim top
.include $ROOT/cells/amplifier.spice
.include $ROOT/build/stdcells/sky130_fd_sc_hd__buf_2.spice

.subckt errand_stim vdda vss vlogic vmid ibias clk inp out done

* released amplifier, held in calibration by the shifters' safe state
xamplifier vdda vss vmid ibias inp out vm nb pb tails_ok
+ trim5 trim4 trim3 trim2 trim1 trim0 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0
+ rel relb run runb en enb amplifier

* VM against VMID
xcomparator vm vmid cclk cmp cmpb vdda vss comparator

* reset and ready flags
xpor vdda vss vlogic nb pb tails_ok ready hold por

* down to VLOGIC
xdown_cmp cmp cmp_l vlogic vss level_down
xdown_ready ready rst_l vlogic vss level_down

* search logic
aclock_in [clk rst_l cmp_l] [d_clk d_rst_n d_cmp] logic_in
asearch [d_clk d_rst_n d_cmp] [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_rel d_en d_run d_cclk d_done] sar_cal
alogic_out [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_rel d_en d_run d_cclk d_done]
+ [l_trim5 l_trim4 l_trim3 l_trim2 l_trim1 l_trim0 l_rel l_en l_run l_cclk l_done] logic_out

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

* up to VDDA
xup_trim5 b_trim5 trim5 trimb5 vlogic vdda vss hold level_up
xup_trim4 b_trim4 trim4 trimb4 vlogic vdda vss hold level_up
xup_trim3 b_trim3 trim3 trimb3 vlogic vdda vss hold level_up
xup_trim2 b_trim2 trim2 trimb2 vlogic vdda vss hold level_up
xup_trim1 b_trim1 trim1 trimb1 vlogic vdda vss hold level_up
xup_trim0 b_trim0 trim0 trimb0 vlogic vdda vss hold level_up
xup_rel b_rel rel relb vlogic vdda vss hold level_up
xup_en b_en en enb vlogic vdda vss hold level_up
xup_run b_run run runb vlogic vdda vss hold level_up
xup_cclk b_cclk cclk cclkb vlogic vdda vss hold level_up

* wire loads (estimated)
cw_vm vm vss 20f
cw_cclk cclk vss 10f
cw_rst_l rst_l vss 5f
cw_cmp_l cmp_l vss 5f

* Bridges sit at the logic's own supply. The 0.1 ns delays stand for the cells' own, which the
* buffers above add again in SPICE.
.model logic_in adc_bridge (in_low=0.9 in_high=0.9 rise_delay=1e-10 fall_delay=1e-10)
.model logic_out dac_bridge (out_low=0 out_high={vlogic} t_rise=1e-10 t_fall=1e-10)
.model sar_cal d_cosim (simulation="$ROOT/build/sar/sar_cal_cosim.so")

.ends
