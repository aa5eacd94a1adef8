* untrimmed: released amplifier offset at trim codes 0, 31, 32 and 63
* One DUT, re-run per code (alterparam and reset), so every code sees the same mismatch draw.

* Include
.include $ROOT/cells/amplifier.spice

* Options
.option method=gear

* Parameters
.param code=32
.param bit5={floor(code/32)-2*floor(code/64)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={floor(code)-2*floor(code/2)}

* Sources
vdda vdda_src 0 {vdd}
rdda vdda_src vdda 0.5
vmid vmid_src 0 {vdd/2}
rmid vmid_src vmid 10
iibias 0 ibias 10u
ribias ibias 0 100meg
rinp vmid inp 1k
* control levels through 1 kohm (level_up outputs)
vhigh high 0 {vdd}
rrel high rel 1k
rrun high run 1k
ren high en 1k
rrelb 0 relb 1k
rrunb 0 runb 1k
renb 0 enb 1k
vt5 t5 0 {vdd*bit5}
vt4 t4 0 {vdd*bit4}
vt3 t3 0 {vdd*bit3}
vt2 t2 0 {vdd*bit2}
vt1 t1 0 {vdd*bit1}
vt0 t0 0 {vdd*bit0}
vtb5 tb5 0 {vdd*(1-bit5)}
vtb4 tb4 0 {vdd*(1-bit4)}
vtb3 tb3 0 {vdd*(1-bit3)}
vtb2 tb2 0 {vdd*(1-bit2)}
vtb1 tb1 0 {vdd*(1-bit1)}
vtb0 tb0 0 {vdd*(1-bit0)}
rt5 t5 trim5 1k
rt4 t4 trim4 1k
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k
rtb5 tb5 trimb5 1k
rtb4 tb4 trimb4 1k
rtb3 tb3 trimb3 1k
rtb2 tb2 trimb2 1k
rtb1 tb1 trimb1 1k
rtb0 tb0 trimb0 1k

* electrode: 1 kohm access, 10 kohm || 100 nF, 100 pF across
raccess out el 1k
rct el vmid 10k
cdl el vmid 100n
clead out vmid 100p

* DUT
xdut vdda 0 vmid ibias inp out vm nb pb tails_ok trim5 trim4 trim3 trim2 trim1 trim0
+ trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 rel relb run runb en enb amplifier

* Save
.save v(out) v(vmid)

* Control
.control
set num_threads=1
* one operating point per code; figures kept as variables across plots
foreach c 32 31 0 63
  alterparam code=$c
  reset
  op
  let d=v(out)-v(vmid)
  set off$c="$&d"
end
let off0=$off0
let off31=$off31
let off32=$off32
let off63=$off63
let step=(off63-off0)/63
* zero crossing, interpolated between the neighbouring figures
if off31 le 0
  if off32 ge 0
    let zero=31-off31/(off32-off31)
  else
    let zero=32-off32/((off63-off32)/31)
  end
else
  let zero=31-off31/((off31-off0)/31)
end
let offset_mv=off32*1e3
let trim_step_mv=step*1e3
let offset_code0_mv=off0*1e3
let offset_code63_mv=off63*1e3
echo offset_mv = $&offset_mv
echo trim_step_mv = $&trim_step_mv
echo zero_code = $&zero
echo offset_code0_mv = $&offset_code0_mv
echo offset_code63_mv = $&offset_code63_mv
.endc
.end
