* stim_dac: sink current into OUT held at VMID over all 64 codes, DNL and monotonicity

* Options
.option method=gear

* Parameters
* The array sinks through the cathodic path from t_start; the code counts up by one every slot,
* each bit a square wave from the logic's buffers. The current is read 100 ns before each slot ends.
.param slot=3u
.param edge=2n
.param t_on=0.5u
.param t_sink=1u
.param t_start=5u
.param t_stop={t_start+64*slot}
.csparam slot={slot}
.csparam t_start={t_start}
.csparam t_stop={t_stop}

* Supplies
vvdda vdda_source 0 {vdd}
rvdda vdda_source vdda 0.5
vvlogic vlogic_source 0 {vlogic}
rvlogic vlogic_source vlogic 1
vvmid vmid_source 0 {vdd/2}
rvmid vmid_source vmid 10

* Sources
* IBIAS from the host; controls from logic buffers through 1 kohm with 2 ns edges
ibias 0 ibias 10u
ribias_shunt ibias 0 100meg
va0 a0_source 0 pulse(0 {vlogic} {t_start+slot} {edge} {edge} {slot-edge} {2*slot})
ra0 a0_source a0_in 1k
va1 a1_source 0 pulse(0 {vlogic} {t_start+2*slot} {edge} {edge} {2*slot-edge} {4*slot})
ra1 a1_source a1_in 1k
va2 a2_source 0 pulse(0 {vlogic} {t_start+4*slot} {edge} {edge} {4*slot-edge} {8*slot})
ra2 a2_source a2_in 1k
va3 a3_source 0 pulse(0 {vlogic} {t_start+8*slot} {edge} {edge} {8*slot-edge} {16*slot})
ra3 a3_source a3_in 1k
va4 a4_source 0 pulse(0 {vlogic} {t_start+16*slot} {edge} {edge} {16*slot-edge} {32*slot})
ra4 a4_source a4_in 1k
va5 a5_source 0 pulse(0 {vlogic} {t_start+32*slot} {edge} {edge} {32*slot-edge} {64*slot})
ra5 a5_source a5_in 1k
von on_source 0 pwl(0 0 {t_on} 0 {t_on+edge} {vlogic})
ron on_source on_in 1k
vsink sink_source 0 pwl(0 0 {t_sink} 0 {t_sink+edge} {vlogic})
rsink sink_source sink_in 1k
vsource source_source 0 0
rsource source_source source_in 1k
vhold hold_source 0 0
rhold hold_source hold 1k
* OUT held at VMID through 10 ohm
vout out_source 0 {vdd/2}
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
* The steering cascodes drain straight into OUT, so both monitor inputs are OUT.
xcompliance out out on onb clip nb pb vdda 0 compliance

* Loads: the disabled output stage with VM at VMID, clip's down shifter
renable en 0 1k
renable_b vdda enb 1k
xstage vmid out en enb nb pb vdda 0 output_stage
xdown clip clip_logic vlogic 0 level_down

* Save
.save i(vout)

* Control
.control
set num_threads=1
tran 5n $&t_stop 0 200n
let sink_current = -i(vout)
let currents = vector(64)
let code = 0
while code lt 64
  let t_read = t_start + (code + 1) * slot - 100e-9
  let reading = -1
  meas tran reading find sink_current at=$&t_read
  if reading lt -0.5
    echo error: the current at a code was not read
    quit 1
  end
  let currents[code] = reading
  let code = code + 1
end
let lsb = (currents[63] - currents[0]) / 63
if lsb le 0
  echo error: full scale not above code 0
  quit 1
end
let dnl_worst = 0
let monotonic = 1
let code = 1
while code lt 64
  let step = currents[code] - currents[code - 1]
  let dnl = abs(step / lsb - 1)
  if dnl gt dnl_worst
    let dnl_worst = dnl
  end
  if step le 0
    let monotonic = 0
  end
  let code = code + 1
end
let lsb_ua = 1e6 * lsb
let full_scale_ua = 1e6 * currents[63]
let zero_code_na = 1e9 * currents[0]
echo dnl_lsb = $&dnl_worst
echo monotonic = $&monotonic
echo lsb_ua = $&lsb_ua
echo full_scale_ua = $&full_scale_ua
echo zero_code_na = $&zero_code_na
.endc
.end
