* Errand-Stim output stage, disabled: leak into OUT with OUT 0.5 V from either rail

* Include
* output_stage comes from the configuration, extracted

* Sources
* The stage is disabled as in calibration and in a current pulse: en low, enb high, VM held at
* mid-rail. One copy of the stage has OUT forced 0.5 V above VSS, the other 0.5 V below VDDA,
* each through a sense source that reads the current flowing out of the stage into OUT.
vdda vdda_source 0 {vdd}
rdda vdda_source vdda 0.5
vvm vm_source 0 {vdd/2}
rvm vm_source vm 1k
cvm vm 0 10p
ren en 0 1k
venb enb_source 0 {vdd}
renb enb_source enb 1k

* Bias: 10 uA into diodes sized as the bias block's own
ibias_n vdda nb 10u
xref_n nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.6 pd=20.6
ibias_p pb 0 10u
xref_p pb pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 as=11.6 ad=11.6 ps=80.6 pd=80.6

* OUT forced near each rail
vlow out_low_force 0 0.5
vsense_low out_low_force out_low 0
vhigh out_high_force 0 {vdd-0.5}
vsense_high out_high_force out_high 0

* DUT
xlow vm out_low en enb nb pb vdda 0 output_stage
xhigh vm out_high en enb nb pb vdda 0 output_stage

* Save
.save v(out_low) v(out_high) i(vsense_low) i(vsense_high) i(vdda)

* Control
.control
set num_threads=1
op
* i(vsense) flows from the forcing source into OUT, so the stage's own current into OUT is minus it
let leak_low = -1e9 * i(vsense_low)
let leak_high = -1e9 * i(vsense_high)
let leak = max(abs(leak_low), abs(leak_high))
echo leak_low_na = $&leak_low
echo leak_high_na = $&leak_high
echo leak_na = $&leak
let supply = -1e6 * i(vdda)
echo supply_disabled_ua = $&supply
.endc
.end
