* Errand-Stim output stage alone: follower offset and output impedance, VM held at mid-rail

* Include
* output_stage comes from the configuration, extracted

* Sources
vdda vdda_source 0 {vdd}
rdda vdda_source vdda 0.5
vvm vm_source 0 {vdd/2}
rvm vm_source vm 1k
cvm vm 0 10p
ven en_source 0 {vdd}
ren en_source en 1k
renb enb 0 1k

* Bias: 10 uA into diodes sized as the bias block's own
ibias_n vdda nb 10u
xref_n nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.6 pd=20.6
ibias_p pb 0 10u
xref_p pb pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 as=11.6 ad=11.6 ps=80.6 pd=80.6

* Load and test current into OUT
clead out 0 100p
itest 0 out dc 0 ac 1

* DUT
xdut vm out en enb nb pb vdda 0 output_stage

* Save
.save v(out) v(vm) i(vdda)

* Control
.control
set num_threads=1
op
let offset = 1000 * (v(out) - v(vm))
echo follower_offset_mv = $&offset
let supply = -1000 * i(vdda)
echo supply_ma = $&supply
ac dec 20 1k 10meg
let zmag = mag(v(out))
let z_100k = -1
meas ac z_100k find zmag at=100k
if z_100k < 0
  echo error: no impedance at 100 kHz
  quit 1
end
echo zout_ohm = $&z_100k
.endc
.end
