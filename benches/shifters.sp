* level_up at VLOGIC {vlogic} against VDDA {vdd}: both edges, delays, safe state in hold and at power-up

* Parameters
* The rows set VDDA to 5.0 V at every corner: the shifter's hardest case pairs the corner's VLOGIC
* with it.
.param supply={vdd}
.param high={supply/2}
.param low_logic={vlogic/2}

* Sources
vvdda vdda_source 0 {supply}
rvdda vdda_source vdda 1
vvlogic vlogic_source 0 pwl(0 {vlogic} 900n {vlogic} 901n 0)
rvlogic vlogic_source vlogic 1
* input from a logic buffer: about 1 kohm, 1 ns edges; low with VLOGIC from 900 ns
vin in_source 0 pwl(0 0 100n 0 101n {vlogic} 300n {vlogic} 301n 0 500n 0 501n {vlogic} 900n {vlogic} 901n 0)
rin in_source in 1k
* hold from the reset cell through its own output resistance
vhold hold_source 0 pwl(0 0 700n 0 701n {supply})
rhold hold_source hold 1k

* DUT
xshift in out outb vlogic vdda 0 hold level_up

* Loads: switch gates and DAC steering gates (estimated)
cload_out out 0 50f
cload_outb outb 0 50f

* Power-up: VDDA from 0 in 20 us with hold following it, as the POR's start-up capacitor holds it;
* input low and high with VLOGIC up, and input low with VLOGIC at 0
vvdda_ramp vdda_ramp 0 pwl(0 0 20u {supply})
vvlogic_ramp vlogic_ramp 0 {vlogic}
xramp_low 0 ramp_low ramp_lowb vlogic_ramp vdda_ramp 0 vdda_ramp level_up
xramp_high vlogic_ramp ramp_high ramp_highb vlogic_ramp vdda_ramp 0 vdda_ramp level_up
xramp_off 0 ramp_off ramp_offb 0 vdda_ramp 0 vdda_ramp level_up
cload_ramp_low ramp_low 0 50f
cload_ramp_high ramp_high 0 50f
cload_ramp_off ramp_off 0 50f

* Constants for the measures: the control block cannot read parameters
vconst_high const_high 0 {high}
vconst_low const_low 0 {low_logic}
vconst_supply const_supply 0 {supply}

* Save
.save v(in) v(out) v(outb) v(hold) v(vlogic) i(vvdda) v(const_high) v(const_low) v(const_supply)
+ v(vdda_ramp) v(ramp_low) v(ramp_high) v(ramp_off)

* Control
.control
set num_threads=1
tran 0.1n 1.2u 0 0.5n
meas tran half_vdda find v(const_high) at=10n
meas tran half_logic find v(const_low) at=10n
meas tran supply find v(const_supply) at=10n

* edges: a measure that does not fire leaves the sentinel
let rise_delay = -1
let fall_delay = -1
meas tran rise_delay trig v(in) val=$&half_logic rise=1 targ v(out) val=$&half_vdda rise=1
meas tran fall_delay trig v(in) val=$&half_logic fall=1 targ v(out) val=$&half_vdda fall=1
meas tran out_high find v(out) at=280n
meas tran out_low find v(out) at=480n
meas tran outb_low find v(outb) at=280n
meas tran outb_high find v(outb) at=480n
let up_flipped = (rise_delay gt 0) and (out_high gt 0.9*supply) and (outb_low lt 0.1*supply)
let down_flipped = (fall_delay gt 0) and (out_low lt 0.1*supply) and (outb_high gt 0.9*supply)
let rise_delay_ns = rise_delay * 1e9
let fall_delay_ns = fall_delay * 1e9
echo up_flipped = $&up_flipped
echo down_flipped = $&down_flipped

* hold with VLOGIC at 0 V: out low, outb high, no contention current
meas tran hold_out find v(out) at=1.15u
meas tran hold_outb find v(outb) at=1.15u
meas tran hold_supply avg i(vvdda) from=1.1u to=1.2u
let hold_current_na = -1e9 * hold_supply
let hold_safe = (hold_out lt 0.05*supply) and (hold_outb gt 0.95*supply)
echo hold_safe = $&hold_safe
if (up_flipped eq 0) or (down_flipped eq 0) or (hold_safe eq 0)
  echo error: level_up failed to flip or to hold
  quit 1
end
echo rise_delay_ns = $&rise_delay_ns
echo fall_delay_ns = $&fall_delay_ns
echo hold_out_v = $&hold_out
echo hold_outb_v = $&hold_outb
echo hold_current_na = $&hold_current_na

* power-up with hold following VDDA: out's highest point
tran 10n 25u 0 50n
meas tran ramp_low_peak max v(ramp_low)
meas tran ramp_high_peak max v(ramp_high)
meas tran ramp_off_peak max v(ramp_off)
let powerup_peak_v = max(ramp_low_peak, max(ramp_high_peak, ramp_off_peak))
echo powerup_peak_v = $&powerup_peak_v
.endc
.end
