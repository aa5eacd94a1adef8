Errand-Stim whole circuit: power-up, calibration, current mode, one biphasic pair and its balancing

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
* The host raises MODE once DONE is up, fires STIM at tstim with AMP and PW set 2 us before, and
* changes both in the middle of the gap, where the latched values must hold. The gap's middle is
* taken from the sequence: the accepting edge comes two or three edges after STIM, then the 4-cycle
* lead, PW cathodic cycles and the 8-cycle gap; the control block checks that the change did fall
* in the gap. The run ends tafter after BUSY is due to fall, long enough for the idle current's
* second reading. With pairs = 2 the host fires STIM again about 1.5 us after BUSY falls, with the
* values it set in the gap; tsecond is the latest that can be, with a first pair that did not clip,
* and sets only the run's length.
.param tramp=20u
.param t3v={tramp*3.0/vdd}
.param amp=63
.param pw=80
.param amp_gap=32
.param pw_gap=40
.param tmode=80u
.param tstim=400u
* The pair waits 3.5 time constants of the electrode (91 us) after the release, so that the double
* layer has settled to the calibrated offset before it is read; from 50 us after the release the
* settling alone moved it by over 1 mV at slow_cold.
.param tset={tstim-2u}
.param pairs=1
.param tchange={tstim+(6.5+pw+4)*1u}
.param tsecond={tstim+(529+2*pw)*1u}
.param tlast={pairs > 1 ? tsecond : tstim}
.param pw_last={pairs > 1 ? pw_gap : pw}
.param tafter=10u
.param tstop={tlast+(7+2*pw_last+8+2+512)*1u+tafter}
.func bit(x, w) {floor(x/w) - 2*floor(x/(2*w))}
.csparam stop_us={tstop*1e6}
.csparam change_us={tchange*1e6}
.csparam host_changes={abs(amp_gap-amp)+abs(pw_gap-pw) > 0 ? 1 : 0}
.csparam tmode_us={tmode*1e6}
.csparam tstim_us={tstim*1e6}
.csparam pair_count={pairs}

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
vclock clock_source 0 pulse(0 {vlogic} {tramp+0.5u} 5n 5n 495n 1u)
rclock clock_source clk 50
rinp vmid inp 1k

* Host: MODE, STIM, AMP and PW through 1 kohm
vmode mode_source 0 pwl(0 0 {tmode} 0 {tmode+5n} {vlogic})
rmode mode_source mode 1k
vstim stim_first 0 pwl(0 0 {tstim} 0 {tstim+5n} {vlogic} {tstim+10u} {vlogic} {tstim+10u+5n} 0)
* Second STIM on BUSY's fall: a compliance trip shortens the first pair, so no fixed time would do.
* Once the first pair is under way, 1 uA charges 1 pF while BUSY is low (to 3 V at most), and STIM
* rises when that passes 1.5 V, 1.5 us after BUSY fell, and stays high.
.param host_second={pairs > 1 ? 1 : 0}
.param host_arm={tstim+20u}
.param host_half={vlogic/2}
bhost_wait 0 host_wait i=1u * {host_second} * (time > {host_arm}) * (v(busy) < {host_half}) * (v(host_wait) < 3)
chost_wait host_wait 0 1p
rhost_wait host_wait 0 1T
bstim_second stim_source stim_first v={vlogic} * min(max((v(host_wait) - 1.5) / 5m, 0), 1)
rstim stim_source stim 1k
vamp5 amp5_source 0 pwl(0 0 {tset} 0 {tset+5n} {vlogic*bit(amp, 32)} {tchange} {vlogic*bit(amp, 32)} {tchange+5n} {vlogic*bit(amp_gap, 32)})
ramp5 amp5_source amp5 1k
vamp4 amp4_source 0 pwl(0 0 {tset} 0 {tset+5n} {vlogic*bit(amp, 16)} {tchange} {vlogic*bit(amp, 16)} {tchange+5n} {vlogic*bit(amp_gap, 16)})
ramp4 amp4_source amp4 1k
vamp3 amp3_source 0 pwl(0 0 {tset} 0 {tset+5n} {vlogic*bit(amp, 8)} {tchange} {vlogic*bit(amp, 8)} {tchange+5n} {vlogic*bit(amp_gap, 8)})
ramp3 amp3_source amp3 1k
vamp2 amp2_source 0 pwl(0 0 {tset} 0 {tset+5n} {vlogic*bit(amp, 4)} {tchange} {vlogic*bit(amp, 4)} {tchange+5n} {vlogic*bit(amp_gap, 4)})
ramp2 amp2_source amp2 1k
vamp1 amp1_source 0 pwl(0 0 {tset} 0 {tset+5n} {vlogic*bit(amp, 2)} {tchange} {vlogic*bit(amp, 2)} {tchange+5n} {vlogic*bit(amp_gap, 2)})
ramp1 amp1_source amp1 1k
vamp0 amp0_source 0 pwl(0 0 {tset} 0 {tset+5n} {vlogic*bit(amp, 1)} {tchange} {vlogic*bit(amp, 1)} {tchange+5n} {vlogic*bit(amp_gap, 1)})
ramp0 amp0_source amp0 1k
vpw7 pw7_source 0 pwl(0 0 {tset} 0 {tset+5n} {vlogic*bit(pw, 128)} {tchange} {vlogic*bit(pw, 128)} {tchange+5n} {vlogic*bit(pw_gap, 128)})
rpw7 pw7_source pw7 1k
vpw6 pw6_source 0 pwl(0 0 {tset} 0 {tset+5n} {vlogic*bit(pw, 64)} {tchange} {vlogic*bit(pw, 64)} {tchange+5n} {vlogic*bit(pw_gap, 64)})
rpw6 pw6_source pw6 1k
vpw5 pw5_source 0 pwl(0 0 {tset} 0 {tset+5n} {vlogic*bit(pw, 32)} {tchange} {vlogic*bit(pw, 32)} {tchange+5n} {vlogic*bit(pw_gap, 32)})
rpw5 pw5_source pw5 1k
vpw4 pw4_source 0 pwl(0 0 {tset} 0 {tset+5n} {vlogic*bit(pw, 16)} {tchange} {vlogic*bit(pw, 16)} {tchange+5n} {vlogic*bit(pw_gap, 16)})
rpw4 pw4_source pw4 1k
vpw3 pw3_source 0 pwl(0 0 {tset} 0 {tset+5n} {vlogic*bit(pw, 8)} {tchange} {vlogic*bit(pw, 8)} {tchange+5n} {vlogic*bit(pw_gap, 8)})
rpw3 pw3_source pw3 1k
vpw2 pw2_source 0 pwl(0 0 {tset} 0 {tset+5n} {vlogic*bit(pw, 4)} {tchange} {vlogic*bit(pw, 4)} {tchange+5n} {vlogic*bit(pw_gap, 4)})
rpw2 pw2_source pw2 1k
vpw1 pw1_source 0 pwl(0 0 {tset} 0 {tset+5n} {vlogic*bit(pw, 2)} {tchange} {vlogic*bit(pw, 2)} {tchange+5n} {vlogic*bit(pw_gap, 2)})
rpw1 pw1_source pw1 1k
vpw0 pw0_source 0 pwl(0 0 {tset} 0 {tset+5n} {vlogic*bit(pw, 1)} {tchange} {vlogic*bit(pw, 1)} {tchange+5n} {vlogic*bit(pw_gap, 1)})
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
.save v(const_half_logic) v(const_half_supply) v(vdda) v(vmid) v(out) v(interface) v(done) v(busy) v(clip) v(stim)
+ v(xdut.sink) v(xdut.source) v(xdut.detect) i(vvdda) i(velectrode_sense)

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

* calibration done before MODE rises
meas tran t_done when v(done)=v(const_half_logic) rise=1
if t_done < 1e-6
  echo error: DONE never rose
  quit 1
end
if t_done > tmode_us * 1e-6
  echo error: DONE rose after MODE
  quit 1
end

* idle supply current in current mode, between MODE and STIM; read again after the last BUSY's fall
let idle_from_us = tmode_us + 20
let idle_to_us = tstim_us - 1
set idle_from = "$&idle_from_us"
set idle_to = "$&idle_to_us"
let idle_supply = 1
meas tran idle_supply avg i(vvdda) from={$idle_from}u to={$idle_to}u
if idle_supply >= 0
  echo error: the idle current before the pair was not read
  quit 1
end
let idle_before = -1000 * idle_supply

* phase windows, from the phase controls at VDDA
let t_c_rise = -1
let t_c_fall = -1
let t_a_rise = -1
let t_a_fall = -1
let t_busy_fall = -1
meas tran t_c_rise when v(xdut.sink)=v(const_half_supply) rise=1
meas tran t_c_fall when v(xdut.sink)=v(const_half_supply) fall=1
meas tran t_a_rise when v(xdut.source)=v(const_half_supply) rise=1
meas tran t_a_fall when v(xdut.source)=v(const_half_supply) fall=1
meas tran t_busy_fall when v(busy)=v(const_half_logic) fall=1
if (t_c_rise < 0) or (t_c_fall < t_c_rise) or (t_a_rise < t_c_fall) or (t_a_fall < t_a_rise)
  echo error: the pair's phase controls did not run in order
  quit 1
end
if t_busy_fall < t_a_fall
  echo error: BUSY never fell after the pair
  quit 1
end
* A compliance trip shortens the cathodic phase and moves the gap, so a pair whose host holds AMP
* and PW needs no such check.
if host_changes > 0
  if (change_us * 1e-6 < t_c_fall) or (change_us * 1e-6 > t_a_rise)
    echo error: the host's change of AMP and PW missed the gap
    quit 1
  end
end
let cathodic_us = (t_c_fall - t_c_rise) * 1e6
let anodic_us = (t_a_fall - t_a_rise) * 1e6
let balance_us = (t_busy_fall - t_a_fall) * 1e6
echo cathodic_us = $&cathodic_us
echo anodic_us = $&anodic_us
echo balance_us = $&balance_us

* electrode current over each phase's last cycle against an average over 1 us around the phase's
* middle: a compliance trip reaches the sequencer two to three cycles late, and the cathodic phase
* must still end within 1% of its current. The last cycle ends 20 ns before the switch control's
* fall: the electrode current collapses 3 to 4 ns before it (typical and slow_cold), and that edge
* alone read as a 0.17% drop at typical and PW 80.
if (cathodic_us < 3) or (anodic_us < 3)
  echo error: a phase is too short to read its last cycle against its middle
  quit 1
end
let t_c_mid_from = (t_c_rise + t_c_fall) / 2 - 0.5e-6
let t_c_mid_to = t_c_mid_from + 1e-6
let t_c_end_to = t_c_fall - 20e-9
let t_c_end_from = t_c_end_to - 1e-6
let t_a_mid_from = (t_a_rise + t_a_fall) / 2 - 0.5e-6
let t_a_mid_to = t_a_mid_from + 1e-6
let t_a_end_to = t_a_fall - 20e-9
let t_a_end_from = t_a_end_to - 1e-6
let i_c_mid = 1
let i_c_end = 1
let i_a_mid = -1
let i_a_end = -1
meas tran i_c_mid avg i(velectrode_sense) from=$&t_c_mid_from to=$&t_c_mid_to
meas tran i_c_end avg i(velectrode_sense) from=$&t_c_end_from to=$&t_c_end_to
meas tran i_a_mid avg i(velectrode_sense) from=$&t_a_mid_from to=$&t_a_mid_to
meas tran i_a_end avg i(velectrode_sense) from=$&t_a_end_from to=$&t_a_end_to
if (i_c_mid >= 0) or (i_c_end >= 0) or (i_a_mid <= 0) or (i_a_end <= 0)
  echo error: a phase's current at its middle or its end was not read, or drove the wrong way
  quit 1
end
let cathodic_mid_ua = -1e6 * i_c_mid
let cathodic_end_ua = -1e6 * i_c_end
let cathodic_end_signed = 100 * (i_c_end - i_c_mid) / i_c_mid
let cathodic_end = abs(cathodic_end_signed)
let anodic_end_signed = 100 * (i_a_end - i_a_mid) / i_a_mid
let anodic_end = abs(anodic_end_signed)
echo cathodic_mid_ua = $&cathodic_mid_ua
echo cathodic_end_ua = $&cathodic_end_ua
echo cathodic_end_signed_pct = $&cathodic_end_signed
echo cathodic_end_pct = $&cathodic_end
echo anodic_end_signed_pct = $&anodic_end_signed
echo anodic_end_pct = $&anodic_end

* the compliance detector's first trip in the cathodic phase, to the phase's end; its crossing is
* looked for only where it exists, since a failed measure voids the run
meas tran detect_peak max v(xdut.detect) from=$&t_c_rise to=$&t_c_fall
if detect_peak > half_supply
  let t_detect = -1
  meas tran t_detect when v(xdut.detect)=v(const_half_supply) rise=1 from=$&t_c_rise
  if (t_detect < t_c_rise) or (t_detect > t_c_fall)
    echo error: the compliance detector's trip was not found in the cathodic phase
    quit 1
  end
  let trip_to_end_us = (t_c_fall - t_detect) * 1e6
  echo trip_to_end_us = $&trip_to_end_us
end

* charge of each phase
meas tran charge_c integ i(velectrode_sense) from=$&t_c_rise to=$&t_c_fall
meas tran charge_a integ i(velectrode_sense) from=$&t_a_rise to=$&t_a_fall
if (charge_c > 0) or (charge_a < 0)
  echo error: a phase drove the wrong way
  quit 1
end
let charge_cathodic = -1e9 * charge_c
let charge_anodic = 1e9 * charge_a
let mismatch_signed = 100 * (charge_cathodic - charge_anodic) / charge_cathodic
let mismatch = abs(mismatch_signed)
echo charge_cathodic_nc = $&charge_cathodic
echo charge_anodic_nc = $&charge_anodic
echo mismatch_signed_pct = $&mismatch_signed
echo mismatch_pct = $&mismatch

* double layer: before the pair, after each phase, at BUSY's fall
let double_layer = v(interface) - v(vmid)
meas tran dl_before find double_layer at=$&t_c_rise
meas tran dl_cathodic find double_layer at=$&t_c_fall
meas tran dl_anodic find double_layer at=$&t_a_fall
meas tran dl_end find double_layer at=$&t_busy_fall
let dl_cathodic_mv = 1000 * dl_cathodic
let dl_anodic_mv = 1000 * dl_anodic
let residual = 1000 * abs(dl_end - dl_before)
echo double_layer_cathodic_mv = $&dl_cathodic_mv
echo double_layer_anodic_mv = $&dl_anodic_mv
echo residual_mv = $&residual

* compliance flag at the end of the run
meas tran clip_end find v(clip) at=$&t_busy_fall
let clip_high = clip_end gt half_logic
echo clip_high = $&clip_high

* second pair, fired on BUSY's fall: its mismatch and the double layer at its own BUSY's fall,
* against the value before the first pair
if pair_count > 1
  let t_stim2_rise = -1
  meas tran t_stim2_rise when v(stim)=v(const_half_logic) rise=2
  let second_delay_us = (t_stim2_rise - t_busy_fall) * 1e6
  if (second_delay_us < 0) or (second_delay_us > 3)
    echo error: the second STIM did not come just after BUSY fell
    quit 1
  end
  echo second_delay_us = $&second_delay_us
  let t_c2_rise = -1
  let t_c2_fall = -1
  let t_a2_rise = -1
  let t_a2_fall = -1
  let t_busy2_fall = -1
  meas tran t_c2_rise when v(xdut.sink)=v(const_half_supply) rise=2
  meas tran t_c2_fall when v(xdut.sink)=v(const_half_supply) fall=2
  meas tran t_a2_rise when v(xdut.source)=v(const_half_supply) rise=2
  meas tran t_a2_fall when v(xdut.source)=v(const_half_supply) fall=2
  meas tran t_busy2_fall when v(busy)=v(const_half_logic) fall=2
  if (t_c2_rise < t_busy_fall) or (t_c2_fall < t_c2_rise) or (t_a2_rise < t_c2_fall) or (t_a2_fall < t_a2_rise) or (t_busy2_fall < t_a2_fall)
    echo error: the second pair did not run
    quit 1
  end
  meas tran charge_c2 integ i(velectrode_sense) from=$&t_c2_rise to=$&t_c2_fall
  meas tran charge_a2 integ i(velectrode_sense) from=$&t_a2_rise to=$&t_a2_fall
  let mismatch_second = 100 * abs(charge_c2 + charge_a2) / abs(charge_c2)
  meas tran dl_second_before find double_layer at=$&t_c2_rise
  meas tran dl_second_end find double_layer at=$&t_busy2_fall
  let second_start_mv = 1000 * (dl_second_before - dl_before)
  let residual_second = 1000 * abs(dl_second_end - dl_before)
  echo second_mismatch_pct = $&mismatch_second
  echo second_start_mv = $&second_start_mv
  echo second_residual_mv = $&residual_second
end

* idle supply current again over a quiet window after the last BUSY's fall, so that an array or a
* bias left on after a pair shows; the row takes the larger reading. The window is 2 to 7 us after
* the fall, five whole cycles, inside the run's end: BUSY fell 1.5 us before it was due at typical and
* PW 80, and the current read flat within 0.1 uA in 1 us steps over the 40 us after it.
let t_last_busy_fall = t_busy_fall
if pair_count > 1
  let t_last_busy_fall = t_busy2_fall
end
let t_quiet_from = t_last_busy_fall + 2e-6
let t_quiet_to = t_quiet_from + 5e-6
let idle_supply_after = 1
meas tran idle_supply_after avg i(vvdda) from=$&t_quiet_from to=$&t_quiet_to
if idle_supply_after >= 0
  echo error: the idle current after BUSY's fall was not read
  quit 1
end
let idle_after = -1000 * idle_supply_after
let idle = idle_before
if idle_after > idle_before
  let idle = idle_after
end
echo idle_before_ma = $&idle_before
echo idle_after_ma = $&idle_after
echo idle_ma = $&idle

* OUT's lowest and highest point in the pair
let out_rel = v(out) - v(vmid)
meas tran out_low min out_rel from=$&t_c_rise to=$&t_a_fall
meas tran out_high max out_rel from=$&t_c_rise to=$&t_a_fall
echo out_low_v = $&out_low
echo out_high_v = $&out_high
.endc
.end
