* stim_dac and compliance at code 63: current against OUT near each rail, and where clip switches

* Parameters
* OUT ramps from VMID to 0.2 V above VSS with the sink on, back to VMID, where sink hands over to
* source, then to 0.2 V below VDDA. The ramps are slow enough that OUT's capacitance moves under
* 0.05 % of the current.
.param supply={vdd}
.param middle={supply/2}
.param low_end=0.2
.param high_end={supply-0.2}
.param ramp=100u
.param t_down={5u+ramp}
.param t_back={t_down+20u}
.param t_swap={t_back+5u}
.param t_up={t_swap+10u}
.param t_top={t_up+ramp}
.param t_stop={t_top+5u}
.csparam t_stop={t_stop}

* Options
* Gear integration: trapezoidal rule rang at the step of each control edge.
.option method=gear

* Supplies
vvdda vdda_source 0 {supply}
rvdda vdda_source vdda 0.5
vvlogic vlogic_source 0 {vlogic}
rvlogic vlogic_source vlogic 1
vvmid vmid_source 0 {middle}
rvmid vmid_source vmid 10

* Sources
* IBIAS from the host; controls from logic buffers through 1 kohm, static: code 63, array on, sink
* (the cathodic phase) first; the control block swaps sink for source.
ibias 0 ibias 10u
ribias_shunt ibias 0 100meg
vcode code_source 0 {vlogic}
rcode5 code_source a5_in 1k
rcode4 code_source a4_in 1k
rcode3 code_source a3_in 1k
rcode2 code_source a2_in 1k
rcode1 code_source a1_in 1k
rcode0 code_source a0_in 1k
von on_source 0 {vlogic}
ron on_source on_in 1k
vsink sink_source 0 pwl(0 {vlogic} {t_swap} {vlogic} {t_swap+2n} 0)
rsink sink_source sink_in 1k
vsource source_source 0 pwl(0 0 {t_swap+100n} 0 {t_swap+102n} {vlogic})
rsource source_source source_in 1k
vhold hold_source 0 0
rhold hold_source hold 1k
* OUT forced through 10 ohm
vout out_source 0 pwl(0 {middle} 5u {middle} {t_down} {low_end} {t_back} {middle} {t_up} {middle} {t_top} {high_end} {t_stop} {high_end})
rout out_source out 10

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
* In this DAC the steering cascodes drain straight into OUT, so both monitor inputs are OUT.
xcompliance out out on onb clip nb pb vdda 0 compliance

* Loads: the disabled output stage on OUT, clip's down shifter
renable en 0 1k
renable_b vdda enb 1k
xstage vmid out en enb nb pb vdda 0 output_stage
xdown clip clip_logic vlogic 0 level_down

* Constants for the measures: the control block cannot read parameters
.csparam middle={middle}
.csparam low_end={low_end}
.csparam high_end={high_end}
.csparam supply={supply}
.csparam vlogic_level={vlogic}

* Save
.save v(out) v(clip) v(source) i(vout)

* Control
.control
set num_threads=1
let half = supply / 2
let quiet_low = 0.5
let quiet_high = supply - 0.5

tran 20n $&t_stop 0 200n
let current = -i(vout)
* the swap from sink to source, from the source control's own edge
let t_swap = -1
meas tran t_swap when v(source)=$&half rise=1
if t_swap lt 0
  echo error: the source control never rose
  quit 1
end

* sink: OUT from VMID down to 0.2 V; VMID's figures are read just before the ramp
let sink_mid = -1
let sink_quiet = -1
let sink_trip_out = -1
let sink_trip = -1
let clip_at_mid = -1
let clip_at_quiet = -1
meas tran sink_mid find current at=4u
meas tran sink_quiet find current when v(out)=$&quiet_low fall=1
meas tran clip_at_mid find v(clip) at=4u
meas tran clip_at_quiet find v(clip) when v(out)=$&quiet_low fall=1
meas tran sink_trip_out find v(out) when v(clip)=$&half rise=1
meas tran sink_trip find current when v(clip)=$&half rise=1
if (sink_mid le 0) or (sink_quiet le 0) or (sink_trip_out le 0) or (sink_trip le 0) or (clip_at_mid lt -0.5) or (clip_at_quiet lt -0.5)
  echo error: a sink-side measure did not fire
  quit 1
end
let sink_compliance_pct = 100 * abs(sink_quiet - sink_mid) / sink_mid
let sink_trip_drop_pct = 100 * (sink_mid - sink_trip) / sink_mid
let sink_quiet_ok = (clip_at_mid lt half) and (clip_at_quiet lt half)
let sink_full_scale_ua = 1e6 * sink_mid

* source: OUT from VMID up to 0.2 V below VDDA; VMID's figures are read just before the ramp
let source_mid = 1
let source_quiet = 1
let source_trip_out = -1
let source_trip = 1
let clip_at_mid = -1
let clip_at_quiet = -1
let t_source_mid = t_swap + 9e-6
meas tran source_mid find current at=$&t_source_mid
meas tran source_quiet find current when v(out)=$&quiet_high rise=1 from=$&t_swap
meas tran clip_at_mid find v(clip) at=$&t_source_mid
meas tran clip_at_quiet find v(clip) when v(out)=$&quiet_high rise=1 from=$&t_swap
meas tran source_trip_out find v(out) when v(clip)=$&half rise=1 from=$&t_swap
meas tran source_trip find current when v(clip)=$&half rise=1 from=$&t_swap
if (source_mid ge 0) or (source_quiet ge 0) or (source_trip_out le 0) or (source_trip ge 0) or (clip_at_mid lt -0.5) or (clip_at_quiet lt -0.5)
  echo error: a source-side measure did not fire
  quit 1
end
let source_compliance_pct = 100 * abs(source_quiet - source_mid) / abs(source_mid)
let source_trip_drop_pct = 100 * (source_trip - source_mid) / abs(source_mid)
let source_quiet_ok = (clip_at_mid lt half) and (clip_at_quiet lt half)
let source_full_scale_ua = -1e6 * source_mid
let source_trip_margin = supply - source_trip_out
let clip_quiet = sink_quiet_ok and source_quiet_ok

echo sink_compliance_pct = $&sink_compliance_pct
echo source_compliance_pct = $&source_compliance_pct
echo sink_trip_drop_pct = $&sink_trip_drop_pct
echo source_trip_drop_pct = $&source_trip_drop_pct
echo clip_quiet = $&clip_quiet
echo sink_trip_out_v = $&sink_trip_out
echo source_trip_from_vdda_v = $&source_trip_margin
echo sink_full_scale_ua = $&sink_full_scale_ua
echo source_full_scale_ua = $&source_full_scale_ua
.endc
.end
