clock_watchdog with bias, shifter loads and a host clock: stopped low and high, latch, VM's delayed release, reset, idle, POR hold

* Include
.include $ROOT/build/stdcells/sky130_fd_sc_hd__buf_2.spice

* Parameters
* CLK at 1 MHz with 50 ns edges (10 to 90%): 60% high from 1 us, 40% high from 25 us, stopped low
* after the falling edge at 44.4 us; running again from 50 us while still tripped, and stopped high
* after the rising edge at 78 us. arm is high from 5.3 to 55.2 us and from 60.7 to 88 us; the idle
* checks follow with CLK stopped high, then low; the POR holds from 112 to 114 us.
.param edge=62.5n
.param high_long={600n-edge}
.param high_short={400n-edge}
.param arm_edge=1n

* Sources: supplies
vvdda vdda_source 0 {vdd}
rvdda vdda_source vdda 0.5
vvlogic vlogic_source 0 {vlogic}
rvlogic vlogic_source vlogic 1
vwatchdog_sense vdda vdda_watchdog 0

* Sources: bias
ibias 0 ibias_pin 10u
ribias_shunt ibias_pin 0 100meg

* Sources: CLK through 50 ohm, segments in series
vclock_long clock_first 0 pulse(0 {vlogic} 1u {edge} {edge} {high_long} 1u 24)
vclock_short clock_second clock_first pulse(0 {vlogic} 25u {edge} {edge} {high_short} 1u 20)
vclock_again clock_third clock_second pulse(0 {vlogic} 50u {edge} {edge} {high_long} 1u 28)
vclock_held clock_source clock_third pwl(0 0 78u 0 {78u+edge} {vlogic} 100u {vlogic} {100u+edge} 0)
rclock clock_source clk 50

* Sources: arm, the logic's dac_on through a kit buffer on VLOGIC
varm arm_source 0 pwl(0 0 5.3u 0 {5.3u+arm_edge} {vlogic} 55.2u {vlogic} {55.2u+arm_edge} 0
+ 60.7u 0 {60.7u+arm_edge} {vlogic} 88u {vlogic} {88u+arm_edge} 0)
rarm arm_source arm_request 1k
xarm_buffer arm_request 0 0 vlogic vlogic arm sky130_fd_sc_hd__buf_2

* Sources: the preamp's tails flag into the POR, a VDDA-level gate through 1 kohm, low from 112 to 114 us
vtails tails_source 0 pwl(0 {vdd} 112u {vdd} {112u+arm_edge} 0 114u 0 {114u+arm_edge} {vdd})
rtails tails_source tails_ok 1k

* Sources: phase requests, high, so that only the hold turns the shifters off
rrequest vlogic request_in 1k
xrequest_buffer request_in 0 0 vlogic vlogic request sky130_fd_sc_hd__buf_2

* DUT
xbias ibias_pin nb pb vdda 0 bias
xpor vdda 0 vlogic nb pb tails_ok ready por_hold por
xdut clk arm por_hold trip stim_hold clamp_hold nb pb vlogic vdda_watchdog 0 clock_watchdog

* Loads: the mode's ten up shifters on stim_hold (six AMP bits, array on, sink, source, stage hold)
xshift_1 request phase_1 phase_inverted_1 vlogic vdda 0 stim_hold level_up
xshift_2 request phase_2 phase_inverted_2 vlogic vdda 0 stim_hold level_up
xshift_3 request phase_3 phase_inverted_3 vlogic vdda 0 stim_hold level_up
xshift_4 request phase_4 phase_inverted_4 vlogic vdda 0 stim_hold level_up
xshift_5 request phase_5 phase_inverted_5 vlogic vdda 0 stim_hold level_up
xshift_6 request phase_6 phase_inverted_6 vlogic vdda 0 stim_hold level_up
xshift_7 request phase_7 phase_inverted_7 vlogic vdda 0 stim_hold level_up
xshift_8 request phase_8 phase_inverted_8 vlogic vdda 0 stim_hold level_up
xshift_9 request phase_9 phase_inverted_9 vlogic vdda 0 stim_hold level_up
xshift_10 request phase_10 phase_inverted_10 vlogic vdda 0 stim_hold level_up
cphase_1 phase_1 0 50f
cphase_2 phase_2 0 50f
cphase_3 phase_3 0 50f
cphase_4 phase_4 0 50f
cphase_5 phase_5 0 50f
cphase_6 phase_6 0 50f
cphase_7 phase_7 0 50f
cphase_8 phase_8 0 50f
cphase_9 phase_9 0 50f
cphase_10 phase_10 0 50f
* stim_hold's route to the shifters (estimated)
cw_stim_hold stim_hold 0 50f

* Loads: the VM clamp's up shifter on clamp_hold, its request high as in a phase, and the hold gate
* that makes VM's release control from the search's release (high after calibration)
xshift_clamp request clamp clamp_inverted vlogic vdda 0 clamp_hold level_up
xgate_release vdda clamp_inverted release release_inverted vdda 0 hold_gate
cclamp clamp 0 20f
crelease release 0 50f
cw_clamp_hold clamp_hold 0 10f

* Loads: the voltage mode's ten shifters on the POR's hold (estimated)
cpor_hold por_hold 0 100f

* Loads: trip to the logic through the down shifter; CLK pin and the logic's clock inputs (estimated)
xtrip_down trip trip_logic vlogic 0 level_down
ctrip_logic trip_logic 0 5f
cclock_pin clk 0 1p

* Constants for the measures: the control block cannot read parameters
vconst_half const_half 0 {vdd/2}
vconst_low const_low 0 {0.1*vdd}
vconst_high const_high 0 {0.9*vdd}
vconst_half_logic const_half_logic 0 {vlogic/2}
vconst_low_logic const_low_logic 0 {0.1*vlogic}
vconst_high_logic const_high_logic 0 {0.9*vlogic}

* Save
.save v(vdda) v(clk) v(arm) v(por_hold) v(trip) v(stim_hold) v(phase_1) v(trip_logic) i(vwatchdog_sense)
+ v(clamp_hold) v(clamp) v(release) v(xdut.release_ramp)
+ v(xdut.ramp_low) v(xdut.ramp_high) v(xdut.sense_low) v(xdut.sense_high)
+ v(const_half) v(const_low) v(const_high) v(const_half_logic) v(const_low_logic) v(const_high_logic)

* Control
.control
set num_threads=1
tran 1n 117u 0 10n
meas tran half find v(const_half) at=1u
meas tran low find v(const_low) at=1u
meas tran high find v(const_high) at=1u
meas tran half_logic find v(const_half_logic) at=1u
meas tran low_logic find v(const_low_logic) at=1u
meas tran high_logic find v(const_high_logic) at=1u

* last CLK edges before each stop; a measure that does not fire leaves its sentinel
let last_fall = -1
let last_rise = -1
meas tran last_fall when v(clk)=$&half_logic fall=last from=40u to=49u
meas tran last_rise when v(clk)=$&half_logic rise=last from=75u to=99u
if (last_fall lt 0) or (last_rise lt 0)
  echo error: the CLK edges before the stops were not found
  quit 1
end

* host clock as applied: edge 10 to 90%, high time at half VLOGIC in each segment
let clock_edge = -1
let high_long = -1
let high_short = -1
meas tran clock_edge trig v(clk) val=$&low_logic rise=10 targ v(clk) val=$&high_logic rise=10
meas tran high_long trig v(clk) val=$&half_logic rise=10 targ v(clk) val=$&half_logic fall=10
meas tran high_short trig v(clk) val=$&half_logic rise=30 targ v(clk) val=$&half_logic fall=30
if (clock_edge lt 0) or (high_long lt 0) or (high_short lt 0)
  echo error: the clock's edges and duty were not found
  quit 1
end
let clock_edge_ns = clock_edge * 1e9
let duty_high_max_pct = high_long * 1e8
let duty_high_min_pct = high_short * 1e8
echo clock_edge_ns = $&clock_edge_ns
echo duty_high_max_pct = $&duty_high_max_pct
echo duty_high_min_pct = $&duty_high_min_pct

* running clock, armed: no trip, phases on
meas tran running_hold_1 max v(stim_hold) from=1u to=$&last_fall
meas tran running_trip_1 max v(trip) from=1u to=$&last_fall
meas tran running_phase_1 min v(phase_1) from=6u to=$&last_fall
meas tran running_hold_2 max v(stim_hold) from=56u to=$&last_rise
meas tran running_trip_2 max v(trip) from=56u to=$&last_rise
meas tran running_phase_2 min v(phase_1) from=62u to=$&last_rise
meas tran running_release_1 max v(release) from=1u to=$&last_fall
meas tran running_release_2 max v(release) from=56u to=$&last_rise
let quiet_1 = (running_hold_1 lt low) and (running_trip_1 lt low) and (running_phase_1 gt high) and (running_release_1 lt low)
let quiet_2 = (running_hold_2 lt low) and (running_trip_2 lt low) and (running_phase_2 gt high) and (running_release_2 lt low)
let no_false_trip = quiet_1 and quiet_2
echo no_false_trip = $&no_false_trip

* margin against a false trip: the threshold over the ramps' deepest fall below VDDA while CLK runs
let drop_low = v(vdda) - v(xdut.ramp_low)
let drop_high = v(vdda) - v(xdut.ramp_high)
meas tran ramp_low_peak max drop_low from=6u to=$&last_fall
meas tran ramp_high_peak max drop_high from=6u to=$&last_fall
let running_peak = max(ramp_low_peak, ramp_high_peak)
echo running_ramp_peak_v = $&running_peak

* stopped low
let t_trip_low = -1
let t_off_low = -1
let t_sense_low = -1
meas tran t_trip_low when v(stim_hold)=$&half rise=1 from=$&last_fall
meas tran t_off_low when v(phase_1)=$&half fall=1 from=$&last_fall
meas tran t_sense_low when v(xdut.sense_low)=$&half rise=1 from=$&last_fall
if (t_trip_low lt 0) or (t_off_low lt 0) or (t_sense_low lt 0)
  echo error: no trip after CLK stopped low
  quit 1
end
let trip_low_us = (t_trip_low - last_fall) * 1e6
let phases_off_low_us = (t_off_low - last_fall) * 1e6
echo trip_low_us = $&trip_low_us
echo phases_off_low_us = $&phases_off_low_us

* VM's release control, a delay of its own after the trip; it must not come before the trip
let t_release_low = -1
meas tran t_release_low when v(release)=$&half rise=1 from=$&last_fall
if t_release_low lt t_trip_low
  echo error: VM's release control did not rise after the trip, CLK stopped low
  quit 1
end
let release_delay_low_us = (t_release_low - t_trip_low) * 1e6
echo release_delay_low_us = $&release_delay_low_us
meas tran threshold_low find drop_low at=$&t_sense_low
echo threshold_low_v = $&threshold_low
let false_trip_margin = threshold_low / running_peak
echo false_trip_margin = $&false_trip_margin

* latched while CLK runs again from 50 us, until arm falls at 55.2 us
let latch_from = t_trip_low + 0.5e-6
meas tran latched_hold min v(stim_hold) from=$&latch_from to=55.1u
meas tran latched_trip min v(trip) from=$&latch_from to=55.1u
let release_from = t_release_low + 0.5e-6
meas tran latched_release min v(release) from=$&release_from to=55.1u
let latched = (latched_hold gt high) and (latched_trip gt high) and (latched_release gt high)
echo latched = $&latched

* stopped high
let t_trip_high = -1
let t_off_high = -1
meas tran t_trip_high when v(stim_hold)=$&half rise=1 from=$&last_rise
meas tran t_off_high when v(phase_1)=$&half fall=1 from=$&last_rise
if (t_trip_high lt 0) or (t_off_high lt 0)
  echo error: no trip after CLK stopped high
  quit 1
end
let trip_high_us = (t_trip_high - last_rise) * 1e6
let phases_off_high_us = (t_off_high - last_rise) * 1e6
echo trip_high_us = $&trip_high_us
echo phases_off_high_us = $&phases_off_high_us
let t_release_high = -1
meas tran t_release_high when v(release)=$&half rise=1 from=$&last_rise
if t_release_high lt t_trip_high
  echo error: VM's release control did not rise after the trip, CLK stopped high
  quit 1
end
let release_delay_high_us = (t_release_high - t_trip_high) * 1e6
echo release_delay_high_us = $&release_delay_high_us

* reset by arm falling, at 55.2 us and 88 us
let t_clear_1 = -1
let t_clear_2 = -1
meas tran t_clear_1 when v(stim_hold)=$&half fall=1 from=55u
meas tran t_clear_2 when v(stim_hold)=$&half fall=1 from=87.9u
meas tran reset_hold_1 find v(stim_hold) at=57u
meas tran reset_trip_1 find v(trip) at=57u
meas tran reset_phase_1 find v(phase_1) at=57u
meas tran reset_hold_2 find v(stim_hold) at=90u
meas tran reset_trip_2 find v(trip) at=90u
meas tran reset_release_1 find v(release) at=57u
meas tran reset_release_2 find v(release) at=90u
let reset_1 = (t_clear_1 gt 0) and (reset_hold_1 lt low) and (reset_trip_1 lt low) and (reset_phase_1 gt high) and (reset_release_1 lt low)
let reset_2 = (t_clear_2 gt 0) and (reset_hold_2 lt low) and (reset_trip_2 lt low) and (reset_release_2 lt low)
let resets = reset_1 and reset_2
echo resets = $&resets
let t_arm_fall = -1
meas tran t_arm_fall when v(arm)=$&half_logic fall=1 from=55u
if t_arm_fall lt 0
  echo error: arm did not fall
  quit 1
end
if t_clear_1 gt 0
  let reset_ns = (t_clear_1 - t_arm_fall) * 1e9
  echo reset_ns = $&reset_ns
else
  echo error: stim_hold did not clear after arm fell
end
* VM clamped again once arm falls: the delay's capacitor is recharged within tens of ns
let t_reclamp = -1
meas tran t_reclamp when v(release)=$&half fall=1 from=55u
if t_reclamp lt t_arm_fall
  echo error: VM's release control did not fall after arm fell
  quit 1
end
let release_clear_ns = (t_reclamp - t_arm_fall) * 1e9
echo release_clear_ns = $&release_clear_ns

* disarmed: CLK stopped high from 88 to 100 us, then low to 111 us
meas tran idle_hold max v(stim_hold) from=89u to=111u
meas tran idle_trip max v(trip) from=89u to=111u
meas tran idle_clamp_hold max v(clamp_hold) from=89u to=111u
let idle_quiet = (idle_hold lt low) and (idle_trip lt low) and (idle_clamp_hold lt low)
echo idle_quiet = $&idle_quiet

* por_hold alone: low until the tails flag falls, then stim_hold follows it up and down
meas tran por_before max v(por_hold) from=1u to=111u
meas tran por_source_on find v(por_hold) at=113.8u
meas tran por_hold_on find v(stim_hold) at=113.8u
meas tran por_trip_on find v(trip) at=113.8u
meas tran por_phase_on find v(phase_1) at=113.8u
meas tran por_hold_off find v(stim_hold) at=116.5u
meas tran por_clamp_hold_on find v(clamp_hold) at=113.8u
meas tran por_clamp_on find v(clamp) at=113.8u
meas tran por_clamp_hold_off find v(clamp_hold) at=116.5u
let por_held = (por_before lt low) and (por_source_on gt high)
let por_forces = (por_hold_on gt high) and (por_trip_on lt low) and (por_phase_on lt low) and (por_hold_off lt low)
let por_clamp = (por_clamp_hold_on gt high) and (por_clamp_on lt low) and (por_clamp_hold_off lt low)
* the POR's hold forces the VM clamp's shifter with the others, not a delay later
let t_por_hold = -1
let t_por_clamp_hold = -1
meas tran t_por_hold when v(stim_hold)=$&half rise=1 from=111u
meas tran t_por_clamp_hold when v(clamp_hold)=$&half rise=1 from=111u
if (t_por_hold lt 0) or (t_por_clamp_hold lt 0)
  echo error: the POR's hold did not raise stim_hold and clamp_hold
  quit 1
end
let por_release_lag_ns = (t_por_clamp_hold - t_por_hold) * 1e9
echo por_release_lag_ns = $&por_release_lag_ns
let por_at_once = abs(por_release_lag_ns) lt 100
let por_hold_passes = por_held and por_forces and por_clamp and por_at_once
echo por_hold_passes = $&por_hold_passes

* supply current of the block
meas tran idle_supply avg i(vwatchdog_sense) from=92u to=110u
meas tran armed_supply avg i(vwatchdog_sense) from=10u to=44u
meas tran tripped_supply avg i(vwatchdog_sense) from=50u to=55u
meas tran clocked_supply avg i(vwatchdog_sense) from=56u to=60u
let idle_ua = idle_supply * 1e6
let idle_clocked_ua = clocked_supply * 1e6
let armed_ua = armed_supply * 1e6
let tripped_ua = tripped_supply * 1e6
echo idle_ua = $&idle_ua
echo armed_ua = $&armed_ua
echo tripped_ua = $&tripped_ua
echo idle_clocked_ua = $&idle_clocked_ua

if (no_false_trip eq 0) or (latched eq 0) or (resets eq 0) or (idle_quiet eq 0) or (por_hold_passes eq 0)
  echo error: a watchdog check failed
end
* analysis time of the run, for the CPU budget
rusage time
.endc
.end
