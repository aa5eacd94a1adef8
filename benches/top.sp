Errand-Stim whole circuit: power-up, calibration, release and a 20 mV input step

* Include
.include $ROOT/cells/errand_stim.spice

* Options
* Gear integration keeps the comparator's decisions right near its threshold at these steps.
.option method=gear
* Devices whose terminals have not moved are not evaluated again: most of the circuit is idle in any
* window of a whole-circuit run.
.option bypass=1
* KLU factors the whole circuit's sparse matrix in well under half the time of the default solver.
.options klu

* Parameters
* VDDA, VMID and IBIAS reach their levels at tramp. VLOGIC starts tlogic later and rises over
* tlogic_ramp, so a slow VDDA ramp does not slow the logic supply. The supply passes 3.0 V at t3v on
* its source's own ramp, because at slow_cold the pin settles just below 3.0 V behind the source
* resistance. The step comes 70 us after the last supply is up, and the run ends 10 us after it.
.param tramp=20u
.param tlogic=0
.param tlogic_ramp=20u
.param t3v={tramp*3.0/vdd}
.param tstep={max(tramp, tlogic+tlogic_ramp)+70u}
.param tstop={tstep+10u}
.param step=20m
* IBIAS reaches its 10 uA when VDDA's ramp passes bias_supply. By default it rises with VDDA over the
* whole ramp; the host's stated power-up condition is bias_supply = 2.0 V.
.param bias_supply={vdd}
.param tbias={tramp*min(bias_supply, vdd)/vdd}
* The control block reads these two as vectors, in microseconds, and hands its times to tran and
* meas as strings such as "80u": a computed 8e-05 differs from 80u in the last bit, and that moves
* the window averages in their seventh digit.
.csparam step_us={tstep*1e6}
.csparam stop_us={tstop*1e6}

* Supplies
vvdda vdda_source 0 pwl(0 0 {tramp} {vdd})
rvdda vdda_source vdda 0.5
vvlogic vlogic_source 0 pwl(0 0 {tlogic_ramp} {vlogic}) td={tlogic}
rvlogic vlogic_source vlogic 1
vvmid vmid_source 0 pwl(0 0 {tramp} {vdd/2})
rvmid vmid_source vmid 10

* Bias, clock, input
* CLK comes from a host on VLOGIC, so it starts half a cycle after VLOGIC is up.
ibias 0 ibias_source pwl(0 0 {tbias} 10u)
ribias_shunt ibias_source 0 100meg
vibias_sense ibias_source ibias 0
vclock clock_source 0 pulse(0 {vlogic} {tlogic+tlogic_ramp+0.5u} 5n 5n 495n 1u)
rclock clock_source clk 50
vinp inp_source 0 pwl(0 0 {tramp} {vdd/2} {tstep} {vdd/2} {tstep+5n} {vdd/2+step})
rinp inp_source inp 1k

* Host's current-mode inputs, held low: voltage mode
vhost_low host_low 0 0
rhost_mode host_low mode 1k
rhost_stim host_low stim 1k
rhost_amp5 host_low amp5 1k
rhost_amp4 host_low amp4 1k
rhost_amp3 host_low amp3 1k
rhost_amp2 host_low amp2 1k
rhost_amp1 host_low amp1 1k
rhost_amp0 host_low amp0 1k
rhost_pw7 host_low pw7 1k
rhost_pw6 host_low pw6 1k
rhost_pw5 host_low pw5 1k
rhost_pw4 host_low pw4 1k
rhost_pw3 host_low pw3 1k
rhost_pw2 host_low pw2 1k
rhost_pw1 host_low pw1 1k
rhost_pw0 host_low pw0 1k

* DUT
xdut vdda 0 vlogic vmid ibias clk inp out done mode stim amp5 amp4 amp3 amp2 amp1 amp0
+ pw7 pw6 pw5 pw4 pw3 pw2 pw1 pw0 busy clip errand_stim

* Electrode: access resistance, double layer, lead capacitance
velectrode_sense out electrode 0
raccess electrode interface 1k
rcharge interface vmid 10k
cdouble interface vmid 100n
clead out vmid 100p

* Constants for the measures: the control block cannot read parameters
vconst_t3v const_t3v 0 {t3v}
vconst_half_logic const_half_logic 0 {vlogic/2}

* Save
.save v(const_t3v) v(const_half_logic) v(vdda) v(vmid) v(out) v(inp) v(done) v(xdut.vm) i(vvdda) i(velectrode_sense)
+ v(xdut.trim5) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
+ v(xdut.rel) v(xdut.cclk) v(xdut.en) v(xdut.rst_l)

* Control
.control
set num_threads=1
* XSPICE's bridges would cut trtol from 7 to 1 for the whole circuit, which doubles the time points
* without moving a figure of the logic's edges.
set xtrtol=7
set stop = "$&stop_us"
tran 5n {$stop}u 0 200n
rusage all

* release
meas tran t3v find v(const_t3v) at=1e-6
meas tran t_done when v(done)=v(const_half_logic) rise=1
if t_done < 1e-6
  echo error: DONE never rose
  quit 1
end
let cal_time = (t_done - t3v) * 1e6
echo cal_time_us = $&cal_time
meas tran done_supply find v(vdda) at=$&t_done
echo done_supply_v = $&done_supply

* supply at which the logic leaves reset (POR and ready flags), read at the logic's reset input
meas tran t_reset_release when v(xdut.rst_l)=v(const_half_logic) rise=1
meas tran reset_release_supply find v(vdda) at=$&t_reset_release
echo reset_release_supply_v = $&reset_release_supply

* code at release
* On a slow ramp VDDA is still short of {vdd} at DONE, so the VDDA-level bits are read against
* half of VDDA itself, and so is the enable below.
meas tran b5 find v(xdut.trim5) at=$&t_done
meas tran b4 find v(xdut.trim4) at=$&t_done
meas tran b3 find v(xdut.trim3) at=$&t_done
meas tran b2 find v(xdut.trim2) at=$&t_done
meas tran b1 find v(xdut.trim1) at=$&t_done
meas tran b0 find v(xdut.trim0) at=$&t_done
let bit_threshold = done_supply / 2
let high_bits = 32*(b5 gt bit_threshold) + 16*(b4 gt bit_threshold) + 8*(b3 gt bit_threshold)
let code = high_bits + 4*(b2 gt bit_threshold) + 2*(b1 gt bit_threshold) + (b0 gt bit_threshold)
echo code = $&code

* enable edge: the output stage leaves high impedance one cycle before DONE
let half_supply = v(vdda) / 2
meas tran t_enable when v(xdut.en)=half_supply rise=1 from=$&t_reset_release
if t_enable < 1e-6
  echo error: the output stage was never enabled
  quit 1
end
if t_enable > t_done
  echo error: the output stage was enabled after DONE
  quit 1
end

* DONE low until release: its peak up to 100 ns before its edge
let t_before_done = t_done - 100e-9
meas tran done_before_release max v(done) from=0 to=$&t_before_done
echo done_before_release_v = $&done_before_release

* power-up and calibration: peak of OUT - VMID before the enable edge
let out_rel = v(out) - v(vmid)
meas tran pre_max max out_rel from=0 to=$&t_enable
meas tran pre_min min out_rel from=0 to=$&t_enable
let pre_release_peak = 1000 * max(abs(pre_max), abs(pre_min))
echo pre_release_peak_mv = $&pre_release_peak

* release: peak of OUT - VMID and charge into the electrode over 20 us from the enable edge
let t_kick = t_enable + 20e-6
if t_kick > step_us * 1e-6
  echo error: release too late for the kick window
  quit 1
end
meas tran kick_max max out_rel from=$&t_enable to=$&t_kick
meas tran kick_min min out_rel from=$&t_enable to=$&t_kick
let release_peak = 1000 * max(abs(kick_max), abs(kick_min))
echo release_peak_mv = $&release_peak
meas tran charge integ i(velectrode_sense) from=$&t_enable to=$&t_kick
let release_charge = abs(charge) * 1e9
echo release_charge_nc = $&release_charge
let enable_to_done = (t_done - t_enable) * 1e6
echo enable_to_done_us = $&enable_to_done

* offset, quiescent current, gain
let before_step_from_us = step_us - 10
let before_step_to_us = step_us - 0.5
let after_step_from_us = step_us + 5
set before_step_from = "$&before_step_from_us"
set before_step_to = "$&before_step_to_us"
set after_step_from = "$&after_step_from_us"
meas tran offset avg out_rel from={$before_step_from}u to={$before_step_to}u
let offset_signed = 1000 * offset
let offset_magnitude = abs(offset_signed)
echo offset_signed_mv = $&offset_signed
echo offset_mv = $&offset_magnitude
meas tran supply avg i(vvdda) from={$before_step_from}u to={$before_step_to}u
let iq = -1000 * supply
echo iq_ma = $&iq
* The electrode's current moves VMID behind its source resistance, so the gain is taken
* against INP - VMID rather than against the source's step.
let in_rel = v(inp) - v(vmid)
meas tran input_before avg in_rel from={$before_step_from}u to={$before_step_to}u
meas tran input_after avg in_rel from={$after_step_from}u to={$stop}u
meas tran stepped avg out_rel from={$after_step_from}u to={$stop}u
let gain = (stepped - offset) / (input_after - input_before)
echo gain_vv = $&gain

* VM during the search
let vm_rel = v(xdut.vm) - v(vmid)
meas tran vm_high max vm_rel from=$&t_reset_release to=$&t_done
meas tran vm_low min vm_rel from=$&t_reset_release to=$&t_done
let vm_excursion = 1000 * max(abs(vm_high), abs(vm_low))
echo vm_excursion_mv = $&vm_excursion
.endc
.end
