* Errand-Stim short circuit: OUT shorted to VSS, then to VDDA, against the input

* Include
.include $ROOT/cells/amplifier.spice

* Options
.option method=gear

* Sources
vdda vdda_source 0 {vdd}
rdda vdda_source vdda 0.5
vmid vmid_source 0 {vdd/2}
rmid vmid_source vmid 10
iibias 0 ibias 10u
ribias ibias 0 100meg
* input: 0.3 V above VMID (OUT driven high) until 30 us, then 0.3 V below
vinp inp_source 0 pwl(0 {vdd/2+0.3} 30u {vdd/2+0.3} 30.1u {vdd/2-0.3})
rinp inp_source inp 1k
* controls at VDDA level through 1 kohm: released, trim at mid-code 32
vhigh high 0 {vdd}
rrel high rel 1k
rrun high run 1k
ren high en 1k
rtrim5 high trim5 1k
rtrimb4 high trimb4 1k
rtrimb3 high trimb3 1k
rtrimb2 high trimb2 1k
rtrimb1 high trimb1 1k
rtrimb0 high trimb0 1k
rrelb 0 relb 1k
rrunb 0 runb 1k
renb 0 enb 1k
rtrimb5 0 trimb5 1k
rtrim4 0 trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* Electrode lead capacitance
clead out vmid 100p

* Shorts
* Bench switches of 1 ohm with 50 ns edges: to VSS from 5 to 30 us, to VDDA from 45 us on.
vclose_low close_low 0 pwl(0 0 5u 0 5.05u 1 30u 1 30.05u 0)
vclose_high close_high 0 pwl(0 0 45u 0 45.05u 1)
sshort_low out short_low close_low 0 short_switch
vsense_low short_low 0 0
sshort_high out short_high close_high 0 short_switch
vsense_high vdda short_high 0
.model short_switch sw vt=0.5 vh=0 ron=1 roff=1g

* DUT
xdut vdda 0 vmid ibias inp out vm nb pb tails_ok trim5 trim4 trim3 trim2 trim1 trim0
+ trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 rel relb run runb en enb amplifier

* Save
.save v(out) i(vsense_low) i(vsense_high)

* Control
.control
set num_threads=1
tran 10n 70u 0 10n

* settled windows: 15 to 30 us (to VSS), 55 to 70 us (to VDDA)
* Each figure is the window's extreme furthest from 5.5 mA, so a limiter that rings fails the
* 3 to 8 mA row instead of averaging into it.
let source_current = 1000 * i(vsense_low)
let sink_current = 1000 * i(vsense_high)
meas tran source_top max source_current from=15u to=30u
meas tran source_bottom min source_current from=15u to=30u
meas tran sink_top max sink_current from=55u to=70u
meas tran sink_bottom min sink_current from=55u to=70u
let source_ma = source_top
if abs(source_bottom - 5.5) > abs(source_top - 5.5)
  let source_ma = source_bottom
end
let sink_ma = sink_top
if abs(sink_bottom - 5.5) > abs(sink_top - 5.5)
  let sink_ma = sink_bottom
end
let source_ripple_ma = source_top - source_bottom
let sink_ripple_ma = sink_top - sink_bottom
echo source_ma = $&source_ma
echo sink_ma = $&sink_ma
echo source_ripple_ma = $&source_ripple_ma
echo sink_ripple_ma = $&sink_ripple_ma

* Curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata short_current.txt source_current sink_current
.endc
.end
