* por with the bias cell: release on a rising VDDA ramp, re-trip on a falling one, VLOGIC flag trip

* Parameters
* VDDA rises over 20 us, stays, and falls over 20 us. The falling ramp is what re-trips.
.param trise=20u
.param tfall_start=40u
.param tfall_end=60u
* ready counts as risen where the down shifter on VLOGIC reads it high
.param logic_threshold={vlogic/2}

* Sources: supply ramp
vvdda vdda_source 0 pwl(0 0 {trise} {vdd} {tfall_start} {vdd} {tfall_end} 0)
rvdda vdda_source vdda 0.5
vvlogic vlogic_source 0 {vlogic}
rvlogic vlogic_source vlogic 1
ibias 0 ibias_pin 10u
ribias_shunt ibias_pin 0 100meg
* tails_ok from a VDDA-level gate, high
rtails vdda tails_ok 1k

* DUT: supply ramp
xbias ibias_pin nb pb vdda 0 bias
xpor vdda 0 vlogic nb pb tails_ok ready hold por
xdown ready reset_n vlogic 0 level_down

* Sources: VLOGIC sweep with VDDA up
vvdda_2 vdda_2_source 0 {vdd}
rvdda_2 vdda_2_source vdda_2 0.5
vvlogic_2 vlogic_2_source 0 1.8
rvlogic_2 vlogic_2_source vlogic_2 1
ibias_2 0 ibias_pin_2 10u
ribias_shunt_2 ibias_pin_2 0 100meg
rtails_2 vdda_2 tails_ok_2 1k

* DUT: VLOGIC sweep
xbias_2 ibias_pin_2 nb_2 pb_2 vdda_2 0 bias
xpor_2 vdda_2 0 vlogic_2 nb_2 pb_2 tails_ok_2 ready_2 hold_2 por

* DUT: supply ramp without IBIAS
xbias_3 ibias_pin_3 nb_3 pb_3 vdda 0 bias
ribias_shunt_3 ibias_pin_3 0 100meg
rtails_3 vdda tails_ok_3 1k
xpor_3 vdda 0 vlogic nb_3 pb_3 tails_ok_3 ready_3 hold_3 por

* Loads: ten shifters' hold inputs (estimated)
chold hold 0 100f
chold_2 hold_2 0 100f
chold_3 hold_3 0 100f

* Constants for the measures: the control block cannot read parameters
vconst_threshold const_threshold 0 {logic_threshold}
vconst_half const_half 0 {vdd/2}
vconst_fall const_fall 0 {tfall_start}

* Save
.save v(vdda) v(vdda_source) v(ready) v(hold) v(reset_n) v(vlogic_2) v(xpor_2.vlogic_ok) v(ready_3)
+ i(vvdda) v(const_threshold) v(const_half) v(const_fall)

* Control
.control
set num_threads=1
tran 10n 80u 0 50n
meas tran threshold find v(const_threshold) at=1u
meas tran half find v(const_half) at=1u
meas tran fall_start find v(const_fall) at=1u
set half_supply = "$&half"

* a measure that does not fire leaves its sentinel
let release_at = -1
let retrip_at = -1
meas tran release_at find v(vdda) when v(ready)=$&threshold rise=1
meas tran retrip_at find v(vdda) when v(ready)=$&threshold fall=1 from=$&fall_start
meas tran ready_without_bias max v(ready_3) from=0 to=$&fall_start
* VDDA current of the por and the bias cell, released
meas tran supply_current avg i(vvdda) from=30u to=40u
let current_ua = -1e6 * supply_current
let hysteresis_v = release_at - retrip_at
if (release_at lt 0) or (retrip_at lt 0)
  echo error: the supply trip measures did not fire
  quit 1
end
echo release_v = $&release_at
echo retrip_v = $&retrip_at
echo hysteresis_v = $&hysteresis_v
echo ready_without_bias_v = $&ready_without_bias
echo current_ua = $&current_ua

* VLOGIC flag, static: swept in DC with VDDA up
dc vvlogic_2 0 2 0.002
let vlogic_trip = -1
meas dc vlogic_trip find v(vlogic_2) when v(xpor_2.vlogic_ok)=$half_supply rise=1
if vlogic_trip lt 0
  echo error: the VLOGIC flag did not switch
  quit 1
end
echo vlogic_trip_v = $&vlogic_trip
.endc
.end
