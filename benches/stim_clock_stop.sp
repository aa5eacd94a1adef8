Errand-Stim whole circuit: CLK stops in a full-scale cathodic phase; the watchdog ends it and releases VM

* Include
.include $ROOT/cells/errand_stim.spice

* Options
.option method=gear
* Devices whose terminals have not moved are not evaluated again: most of the circuit is idle in any
* window of a whole-circuit run.
.option bypass=1
* KLU factors the whole circuit's sparse matrix in well under half the time of the default solver.
.options klu

* Parameters
* The host raises MODE once DONE is up and fires STIM at tstim with AMP and PW set 2 us before.
* The clock stops low at tcut, about ten cycles into the cathodic phase (the accepting edge comes two
* or three edges after STIM, then the 4-cycle lead), and never restarts. The run ends 510 us later.
.param tramp=20u
.param t3v={tramp*3.0/vdd}
.param amp=63
.param pw=80
.param tmode=80u
.param tstim=400u
* The pair waits 3.5 time constants of the electrode (91 us) after the release, so that the double
* layer has settled to the calibrated offset before it is read; from 50 us after the release the
* settling alone moved it by over 1 mV at slow_cold.
.param tset={tstim-2u}
.param tcut={tstim+16.25u}
.param tstop={tcut+510u}
.func bit(x, w) {floor(x/w) - 2*floor(x/(2*w))}
.csparam stop_us={tstop*1e6}
.csparam tmode_us={tmode*1e6}
.csparam tstim_us={tstim*1e6}
.csparam tcut_us={tcut*1e6}

* Supplies
vvdda vdda_source 0 pwl(0 0 {tramp} {vdd})
rvdda vdda_source vdda 0.5
vvlogic vlogic_source 0 pwl(0 0 {tramp} {vlogic})
rvlogic vlogic_source vlogic 1
vvmid vmid_source 0 pwl(0 0 {tramp} {vdd/2})
rvmid vmid_source vmid 10

* Bias, clock, input
ibias 0 ibias_source pwl(0 0 {tramp*2.0/vdd} 10u)
ribias_shunt ibias_source 0 100meg
vibias_sense ibias_source ibias 0
* The host's clock, cut at tcut while it is low: its last pulse is the one that starts before tcut.
* A source left running behind a gate still cuts the time step at every edge it no longer shows.
vclock clock_source 0 pulse(0 {vlogic} {tramp+0.5u} 5n 5n 495n 1u {floor((tcut-tramp-0.5u)/1u)+1})
rclock clock_source clk 50
rinp vmid inp 1k

* Host: MODE, STIM, AMP and PW through 1 kohm
vmode mode_source 0 pwl(0 0 {tmode} 0 {tmode+5n} {vlogic})
rmode mode_source mode 1k
vstim stim_source 0 pwl(0 0 {tstim} 0 {tstim+5n} {vlogic} {tstim+10u} {vlogic} {tstim+10u+5n} 0)
rstim stim_source stim 1k
vamp5 amp5_source 0 pwl(0 0 {tset} 0 {tset+5n} {vlogic*bit(amp, 32)})
ramp5 amp5_source amp5 1k
vamp4 amp4_source 0 pwl(0 0 {tset} 0 {tset+5n} {vlogic*bit(amp, 16)})
ramp4 amp4_source amp4 1k
vamp3 amp3_source 0 pwl(0 0 {tset} 0 {tset+5n} {vlogic*bit(amp, 8)})
ramp3 amp3_source amp3 1k
vamp2 amp2_source 0 pwl(0 0 {tset} 0 {tset+5n} {vlogic*bit(amp, 4)})
ramp2 amp2_source amp2 1k
vamp1 amp1_source 0 pwl(0 0 {tset} 0 {tset+5n} {vlogic*bit(amp, 2)})
ramp1 amp1_source amp1 1k
vamp0 amp0_source 0 pwl(0 0 {tset} 0 {tset+5n} {vlogic*bit(amp, 1)})
ramp0 amp0_source amp0 1k
vpw7 pw7_source 0 pwl(0 0 {tset} 0 {tset+5n} {vlogic*bit(pw, 128)})
rpw7 pw7_source pw7 1k
vpw6 pw6_source 0 pwl(0 0 {tset} 0 {tset+5n} {vlogic*bit(pw, 64)})
rpw6 pw6_source pw6 1k
vpw5 pw5_source 0 pwl(0 0 {tset} 0 {tset+5n} {vlogic*bit(pw, 32)})
rpw5 pw5_source pw5 1k
vpw4 pw4_source 0 pwl(0 0 {tset} 0 {tset+5n} {vlogic*bit(pw, 16)})
rpw4 pw4_source pw4 1k
vpw3 pw3_source 0 pwl(0 0 {tset} 0 {tset+5n} {vlogic*bit(pw, 8)})
rpw3 pw3_source pw3 1k
vpw2 pw2_source 0 pwl(0 0 {tset} 0 {tset+5n} {vlogic*bit(pw, 4)})
rpw2 pw2_source pw2 1k
vpw1 pw1_source 0 pwl(0 0 {tset} 0 {tset+5n} {vlogic*bit(pw, 2)})
rpw1 pw1_source pw1 1k
vpw0 pw0_source 0 pwl(0 0 {tset} 0 {tset+5n} {vlogic*bit(pw, 1)})
rpw0 pw0_source pw0 1k

* DUT
xdut vdda 0 vlogic vmid ibias clk inp out done mode stim amp5 amp4 amp3 amp2 amp1 amp0
+ pw7 pw6 pw5 pw4 pw3 pw2 pw1 pw0 busy clip errand_stim

* Electrode: lead capacitance, access resistance, double layer
* The sense source carries the whole electrode's current, its lead capacitance included, so a
* phase's charge is the DAC's own over the phase's window.
velectrode_sense out lead 0
clead lead vmid 100p
raccess lead interface 1k
rcharge interface vmid 10k
cdouble interface vmid 100n

* Constants for the measures: the control block cannot read parameters
vconst_half_logic const_half_logic 0 {vlogic/2}
vconst_half_supply const_half_supply 0 {vdd/2}

* Save
.save v(const_half_logic) v(const_half_supply) v(vdda) v(vmid) v(out) v(interface) v(done) v(busy) v(clip)
+ v(clk) v(xdut.sink) v(xdut.source) v(xdut.stim_hold) v(xdut.rel) i(vvdda) i(velectrode_sense)
+ @m.xdut.xdac.xcascode_out5.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xdac.xcascode_out4.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xdac.xcascode_out3.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xdac.xcascode_out2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xdac.xcascode_out1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xdac.xcascode_out0.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xdac.xcascode_idle5.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xdac.xcascode_idle4.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xdac.xcascode_idle3.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xdac.xcascode_idle2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xdac.xcascode_idle1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xdac.xcascode_idle0.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xdac.xreference_cascode.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xdac.xanodic_cascode.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xdac.xdummy_cascode.msky130_fd_pr__pfet_g5v0d10v5[id]

* Control
.control
set num_threads=1
* XSPICE's bridges would cut trtol from 7 to 1 for the whole circuit, which doubles the time points
* without moving a figure of the logic's edges.
set xtrtol=7
set stop = "$&stop_us"
tran 5n {$stop}u 0 100n
rusage all

meas tran half_logic find v(const_half_logic) at=1e-6
meas tran half_supply find v(const_half_supply) at=1e-6
meas tran t_done when v(done)=v(const_half_logic) rise=1
if (t_done < 1e-6) or (t_done > tmode_us * 1e-6)
  echo error: DONE did not rise before MODE
  quit 1
end

* the cathodic phase and the clock's last edge
let t_c_rise = -1
let t_last = -1
let t_trip = -1
meas tran t_c_rise when v(xdut.sink)=v(const_half_supply) rise=1
meas tran t_last when v(clk)=v(const_half_logic) fall=last
if (t_c_rise < tstim_us * 1e-6) or (t_last < t_c_rise) or (t_last > tcut_us * 1e-6)
  echo error: the clock did not stop inside the cathodic phase
  quit 1
end
let cycles_into_phase = (t_last - t_c_rise) * 1e6
echo cycles_into_phase = $&cycles_into_phase
meas tran t_trip when v(xdut.stim_hold)=v(const_half_supply) rise=1 from=$&t_last
if t_trip < t_last
  echo error: the watchdog never tripped
  quit 1
end
let trip_us = (t_trip - t_last) * 1e6
echo trip_us = $&trip_us

* DAC current: under 1 % of its value in the phase, from the last edge
* The sink reaches OUT only through the six bits' OUT cascodes, read here by their schematic names.
let dac_current = @m.xdut.xdac.xcascode_out5.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xdac.xcascode_out4.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xdac.xcascode_out3.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xdac.xcascode_out2.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xdac.xcascode_out1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xdac.xcascode_out0.msky130_fd_pr__nfet_g5v0d10v5[id]
let t_before = t_last - 1e-6
meas tran dac_on_phase avg dac_current from=$&t_before to=$&t_last
let dac_limit = 0.01 * abs(dac_on_phase)
let dac_magnitude = abs(dac_current)
let t_off = -1
meas tran t_off when dac_magnitude=$&dac_limit fall=last
if t_off < t_last
  echo error: the DAC current never fell under 1 %
  quit 1
end
* to the run's last time point, in seconds
let t_end = (stop_us - 0.01) * 1e-6
let dac_after = -1
meas tran dac_after max dac_magnitude from=$&t_off to=$&t_end
if dac_after < 0
  echo error: the DAC current after it fell was not measured
  quit 1
end
let dac_off_us = (t_off - t_last) * 1e6
let dac_phase_ua = 1e6 * abs(dac_on_phase)
let dac_after_pct = 100 * dac_after / abs(dac_on_phase)
echo dac_phase_ua = $&dac_phase_ua
echo dac_off_us = $&dac_off_us
echo dac_after_pct = $&dac_after_pct

* The array's whole current: the six bits through either of their cascodes (to OUT, or to the PMOS
* mirror's diode), the reference's five units through theirs, and the mirror's output through
* either of its cascodes (anodic to OUT, or the dummy to VSS).
let array_sink = abs(@m.xdut.xdac.xcascode_out5.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xdac.xcascode_out4.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xdac.xcascode_out3.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xdac.xcascode_out2.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xdac.xcascode_out1.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xdac.xcascode_out0.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xdac.xcascode_idle5.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xdac.xcascode_idle4.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xdac.xcascode_idle3.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xdac.xcascode_idle2.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xdac.xcascode_idle1.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xdac.xcascode_idle0.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xdac.xreference_cascode.msky130_fd_pr__nfet_g5v0d10v5[id])
let array_mirror = abs(@m.xdut.xdac.xanodic_cascode.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xdac.xdummy_cascode.msky130_fd_pr__pfet_g5v0d10v5[id])
let array_current = array_sink + array_mirror
* It must fall under 1 % of the phase current for the last time within 5 us of the last edge, as
* the OUT cascodes' share does, and stay there from that bound to the end of the run. At the trip
* the mirror's output side carries a pulse for about 0.1 us after the OUT cascodes have let go (a
* diagnostic run at typical), so the whole current's own fall comes after t_off; its largest value
* from t_off, and the anodic cascode's (the part of it that reaches OUT), are printed as well.
let array_limit = 0.01 * abs(dac_on_phase)
let t_array_off = -1
meas tran t_array_off when array_current=$&array_limit fall=last
if t_array_off < t_last
  echo error: the array's whole current never fell under 1 %
  quit 1
end
let array_off_us = (t_array_off - t_last) * 1e6
echo array_off_us = $&array_off_us
let t_bound = t_last + 5e-6
let array_after = -1
let array_from_off = -1
meas tran array_after max array_current from=$&t_bound to=$&t_end
meas tran array_from_off max array_current from=$&t_off to=$&t_end
if (array_after < 0) or (array_from_off < 0)
  echo error: the array's whole current was not measured
  quit 1
end
let array_after_pct = 100 * array_after / abs(dac_on_phase)
let array_from_dac_off_pct = 100 * array_from_off / abs(dac_on_phase)
echo array_after_pct = $&array_after_pct
echo array_from_dac_off_pct = $&array_from_dac_off_pct
let anodic_current = abs(@m.xdut.xdac.xanodic_cascode.msky130_fd_pr__pfet_g5v0d10v5[id])
let anodic_after = -1
meas tran anodic_after max anodic_current from=$&t_off to=$&t_end
let anodic_after_ua = 1e6 * anodic_after
echo anodic_after_ua = $&anodic_after_ua

* VM released a delay after the trip, with no clock: the enabled stage first takes OUT back from the
* phase, then the calibrated loop holds it
let t_release = -1
meas tran t_release when v(xdut.rel)=v(const_half_supply) rise=1 from=$&t_trip
if t_release < t_trip
  echo error: VM was not released after the trip
  quit 1
end
let release_delay_us = (t_release - t_trip) * 1e6
echo release_delay_us = $&release_delay_us
let out_offset = v(out) - v(vmid)
let out_magnitude = abs(out_offset)
let t_window = t_trip + 20e-6
meas tran out_at_trip find out_offset at=$&t_trip
meas tran out_at_release find out_offset at=$&t_release
let out_trip_mv = 1000 * out_at_trip
let out_release_mv = 1000 * out_at_release
echo out_trip_mv = $&out_trip_mv
echo out_release_mv = $&out_release_mv
* At the trip OUT still sits where the phase's current put it (about -0.56 V at typical), so the
* peak is read from the moment the enabled stage has brought OUT back to VMID (its first crossing),
* or from VM's release if that comes first, to 20 us after the trip: any overshoot of the stage's
* take-over, the release's kick and what the calibrated loop then holds.
let t_back = -1
meas tran t_back when v(out)=v(vmid) cross=1 from=$&t_trip to=$&t_window
let t_hold = t_release
if (t_back > t_trip) and (t_back < t_release)
  let t_hold = t_back
end
let out_back_us = (t_hold - t_trip) * 1e6
echo out_back_us = $&out_back_us
let out_peak_trip = -1
let out_peak = -1
meas tran out_peak_trip max out_magnitude from=$&t_trip to=$&t_window
meas tran out_peak max out_magnitude from=$&t_hold to=$&t_window
if (out_peak_trip < 0) or (out_peak < 0)
  echo error: OUT's peak after the trip was not measured
  quit 1
end
let out_peak_from_trip_mv = 1000 * out_peak_trip
let out_peak_mv = 1000 * out_peak
echo out_peak_from_trip_mv = $&out_peak_from_trip_mv
echo out_peak_mv = $&out_peak_mv

* double layer 500 us after the last edge, against its value before the phase
let double_layer = v(interface) - v(vmid)
let t_read = t_last + 500e-6
meas tran dl_before find double_layer at=$&t_c_rise
meas tran dl_peak min double_layer from=$&t_c_rise to=$&t_read
meas tran dl_read find double_layer at=$&t_read
let dl_peak_mv = 1000 * dl_peak
let residual = 1000 * abs(dl_read - dl_before)
echo double_layer_peak_mv = $&dl_peak_mv
echo residual_mv = $&residual

* analog supply current: between MODE and the pair's setup, and late after the trip, with the clock
* stopped and VM released; the idle figure is the larger
let idle_from = (tmode_us + 20) * 1e-6
let idle_to = (tstim_us - 2) * 1e-6
let after_from = t_last + 400e-6
let after_to = t_last + 500e-6
let idle_supply = 1
let after_supply = 1
meas tran idle_supply avg i(vvdda) from=$&idle_from to=$&idle_to
meas tran after_supply avg i(vvdda) from=$&after_from to=$&after_to
if (idle_supply > 0) or (after_supply > 0)
  echo error: the supply current was not measured
  quit 1
end
let idle_before_ma = -1000 * idle_supply
let idle_after_trip_ma = -1000 * after_supply
let idle_ma = max(idle_before_ma, idle_after_trip_ma)
echo idle_before_ma = $&idle_before_ma
echo idle_after_trip_ma = $&idle_after_trip_ma
echo idle_ma = $&idle_ma
.endc
.end
