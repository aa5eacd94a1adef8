* stim_dac: one biphasic pair at code {code} and PW {pw} into the electrode, and the lead's settling

* Options
* Gear integration: the trapezoidal rule rang on the steering edges.
.option method=gear

* Parameters
* CLK cycles of 1 us: `on` rises at t_on, `sink` 4 cycles later (the lead) for PW cycles, an 8-cycle
* gap, `source` for PW cycles, and `on` falls with `source`. With settle = 1 the same deck runs a
* short first pass in which `sink` rises with `on`, so that the array's own current reaches the
* electrode from its first moment and can be read at the lead's end.
.param code=63
.param pw=80
.param settle=0
.param cycle=1u
.param edge=2n
.param t_bits=1u
.param t_on=2u
.param t_sink={settle > 0.5 ? t_on : t_on+4*cycle}
.param t_sink_end={settle > 0.5 ? t_on+14*cycle : t_sink+pw*cycle}
.param t_source={t_sink_end+8*cycle}
.param t_source_end={t_source+pw*cycle}
.param t_off={settle > 0.5 ? t_sink_end : t_source_end}
.param extension=1u
.param c_double=100n
.param r_charge=10k
.func bit(x, w) {floor(x/w) - 2*floor(x/(2*w))}
.csparam t_stop_settle={t_on+14*cycle}
.csparam t_stop_pair={t_on+(4+2*pw+8)*cycle+extension+1u}
.csparam extension={extension}
.csparam c_double={c_double}
.csparam r_charge={r_charge}
.csparam t_bits_us={t_bits*1e6}
.csparam lead_length={4*cycle}
.csparam half_supply={vdd/2}
.csparam supply={vdd}

* Supplies
vvdda vdda_source 0 {vdd}
rvdda vdda_source vdda 0.5
vvlogic vlogic_source 0 {vlogic}
rvlogic vlogic_source vlogic 1
vvmid vmid_source 0 {vdd/2}
rvmid vmid_source vmid 10

* Sources
* IBIAS from the host. Controls from the logic's buffers: VLOGIC levels, 2 ns edges, 1 kohm.
ibias 0 ibias 10u
ribias_shunt ibias 0 100meg
va5 a5_source 0 pwl(0 0 {t_bits} 0 {t_bits+edge} {vlogic*bit(code, 32)})
ra5 a5_source a5_in 1k
va4 a4_source 0 pwl(0 0 {t_bits} 0 {t_bits+edge} {vlogic*bit(code, 16)})
ra4 a4_source a4_in 1k
va3 a3_source 0 pwl(0 0 {t_bits} 0 {t_bits+edge} {vlogic*bit(code, 8)})
ra3 a3_source a3_in 1k
va2 a2_source 0 pwl(0 0 {t_bits} 0 {t_bits+edge} {vlogic*bit(code, 4)})
ra2 a2_source a2_in 1k
va1 a1_source 0 pwl(0 0 {t_bits} 0 {t_bits+edge} {vlogic*bit(code, 2)})
ra1 a1_source a1_in 1k
va0 a0_source 0 pwl(0 0 {t_bits} 0 {t_bits+edge} {vlogic*bit(code, 1)})
ra0 a0_source a0_in 1k
von on_source 0 pwl(0 0 {t_on} 0 {t_on+edge} {vlogic} {t_off} {vlogic} {t_off+edge} 0)
ron on_source on_in 1k
vsink sink_source 0 pwl(0 0 {t_sink} 0 {t_sink+edge} {vlogic} {t_sink_end} {vlogic} {t_sink_end+edge} 0)
rsink sink_source sink_in 1k
vsource source_source 0 pwl(0 0 {t_source} 0 {t_source+edge} {vlogic} {t_source_end} {vlogic} {t_source_end+edge} 0)
rsource source_source source_in 1k
vhold hold_source 0 0
rhold hold_source hold 1k

* DUT
xbias ibias nb pb vdda 0 bias
xup_a5 a5_in a5 ab5 vlogic vdda 0 hold level_up
xup_a4 a4_in a4 ab4 vlogic vdda 0 hold level_up
xup_a3 a3_in a3 ab3 vlogic vdda 0 hold level_up
xup_a2 a2_in a2 ab2 vlogic vdda 0 hold level_up
xup_a1 a1_in a1 ab1 vlogic vdda 0 hold level_up
xup_a0 a0_in a0 ab0 vlogic vdda 0 hold level_up
xup_on on_in on onb vlogic vdda 0 hold level_up
xup_sink sink_in sink sinkb vlogic vdda 0 hold level_up
xup_source source_in source sourceb vlogic vdda 0 hold level_up
xdac out a5 a4 a3 a2 a1 a0 ab5 ab4 ab3 ab2 ab1 ab0 on onb sink sinkb source sourceb nb pb vdda 0 stim_dac
* The steering cascodes drain straight into OUT, so both monitor inputs are OUT.
xcompliance out out on onb clip nb pb vdda 0 compliance

* Loads: the disabled output stage with VM at VMID, clip's down shifter
renable en 0 1k
renable_b vdda enb 1k
xstage vmid out en enb nb pb vdda 0 output_stage
xdown clip clip_logic vlogic 0 level_down

* Electrode: lead capacitance, then the sensed access resistance and double layer
clead out vmid 100p
velectrode_sense out electrode 0
raccess electrode interface 1k
rcharge interface vmid {r_charge}
cdouble interface vmid {c_double}

* Save
.save v(on) v(sink) v(source) v(clip) v(interface) v(vmid) i(velectrode_sense)

* Control
.control
set num_threads=1

* settling pass: the array straight into the electrode from the moment `on` rises
alterparam settle=1
reset
tran 2n $&t_stop_settle 0 100n
let t_on_rise = -1
let settle_final = 0
let settle_lead = 0
meas tran t_on_rise when v(on)=$&half_supply rise=1
if t_on_rise lt 0
  echo error: the settling pass's `on` never rose
  quit 1
end
let t_lead_end = t_on_rise + lead_length - 50e-9
let t_final = t_on_rise + 3 * lead_length
meas tran settle_lead find i(velectrode_sense) at=$&t_lead_end
meas tran settle_final find i(velectrode_sense) at=$&t_final
if settle_final ge 0
  echo error: the settling pass drew no current
  quit 1
end
let settle_error_pct = 100 * abs(settle_lead - settle_final) / abs(settle_final)
* a control variable outlives the pass's plot
set settle_error = "$&settle_error_pct"

* the pair
alterparam settle=0
reset
tran 2n $&t_stop_pair 0 100n
* analysis CPU time of the pair (this ngspice prints nothing for totcputime)
rusage time

* phase windows from the controls' own edges (VDDA level, at the DAC)
let t_sink_rise = -1
let t_sink_fall = -1
let t_source_rise = -1
let t_source_fall = -1
meas tran t_sink_rise when v(sink)=$&half_supply rise=1
meas tran t_sink_fall when v(sink)=$&half_supply fall=1
meas tran t_source_rise when v(source)=$&half_supply rise=1
meas tran t_source_fall when v(source)=$&half_supply fall=1
if (t_sink_rise lt 0) or (t_sink_fall lt 0) or (t_source_rise lt 0) or (t_source_fall lt 0)
  echo error: a phase control edge was not found
  quit 1
end

* Each window runs on past its phase's end by the same 1 us: the 100 pF lead holds I x 1 kohm and
* the double layer's voltage at the phase's end and hands that charge to the electrode with a time
* constant of 100 ns once the DAC lets go of OUT, so 1 us leaves under 0.01 % of it. A longer window
* counts more of the disabled stage's leak, which is not the pair's charge (printed below).
let t_cathodic_end = t_sink_fall + extension
let t_anodic_end = t_source_fall + extension
* A window's charge is read from the electrode's own state: what passed the access resistance is
* the double layer's change of charge plus what leaked through Rct meanwhile. The double layer moves
* slowly, so its time points carry both terms well; the access current itself has 100 ns edges, and
* its trapezoid over the bench's time points misread a PW-1 phase by up to 2 pC at code 63 (against
* a run at a 10 ns step).
let double_layer = v(interface) - v(vmid)
let unread = 1e9
let dl_c_start = unread
let dl_c_end = unread
let dl_c_area = unread
let dl_a_start = unread
let dl_a_end = unread
let dl_a_area = unread
meas tran dl_c_start find double_layer at=$&t_sink_rise
meas tran dl_c_end find double_layer at=$&t_cathodic_end
meas tran dl_c_area integ double_layer from=$&t_sink_rise to=$&t_cathodic_end
meas tran dl_a_start find double_layer at=$&t_source_rise
meas tran dl_a_end find double_layer at=$&t_anodic_end
meas tran dl_a_area integ double_layer from=$&t_source_rise to=$&t_anodic_end
if (dl_c_start eq unread) or (dl_c_end eq unread) or (dl_c_area eq unread) or (dl_a_start eq unread) or (dl_a_end eq unread) or (dl_a_area eq unread)
  echo error: the double layer was not read at a window's ends
  quit 1
end
let charge_cathodic = c_double * (dl_c_end - dl_c_start) + dl_c_area / r_charge
let charge_anodic = c_double * (dl_a_end - dl_a_start) + dl_a_area / r_charge
let charge_cathodic_pc = -1e12 * charge_cathodic
let charge_anodic_pc = 1e12 * charge_anodic
if (charge_cathodic_pc le 0) or (charge_anodic_pc le 0)
  echo error: a phase moved no charge
  quit 1
end
let mismatch_pc = charge_cathodic_pc - charge_anodic_pc
let mismatch_pct = 100 * abs(mismatch_pc) / charge_cathodic_pc

* Leak into OUT with the array off: the electrode's current before any control moves, from the
* operating point (the disabled output stage and the DAC's own off devices). A constant leak adds
* -I (Tc + Ta) to Qc - Qa over the two windows; the rest of the mismatch is the pair's own (the
* mirror's ratio and the fixed charge of the edges).
let leak_to = t_bits_us * 1e-6 - 100e-9
let leak_current = unread
meas tran leak_current avg i(velectrode_sense) from=100e-9 to=$&leak_to
if leak_current eq unread
  echo error: the leak before the controls move was not read
  quit 1
end
let leak_na = 1e9 * leak_current
let windows = (t_cathodic_end - t_sink_rise) + (t_anodic_end - t_source_rise)
let leak_charge_pc = -1e12 * leak_current * windows
let pair_charge_pc = mismatch_pc - leak_charge_pc

* double layer after each phase, and clip over the whole pair
meas tran double_layer_cathodic find double_layer at=$&t_cathodic_end
meas tran double_layer_anodic find double_layer at=$&t_anodic_end
let double_layer_cathodic_mv = 1000 * double_layer_cathodic
let double_layer_anodic_mv = 1000 * double_layer_anodic
meas tran clip_peak max v(clip)
let clip_pair_quiet = clip_peak lt half_supply

echo charge_cathodic_pc = $&charge_cathodic_pc
echo charge_anodic_pc = $&charge_anodic_pc
echo mismatch_pc = $&mismatch_pc
echo mismatch_pct = $&mismatch_pct
echo leak_na = $&leak_na
echo leak_charge_pc = $&leak_charge_pc
echo pair_charge_pc = $&pair_charge_pc
echo settle_error_pct = $settle_error
echo double_layer_cathodic_mv = $&double_layer_cathodic_mv
echo double_layer_anodic_mv = $&double_layer_anodic_mv
echo clip_pair_quiet = $&clip_pair_quiet
.endc
.end
