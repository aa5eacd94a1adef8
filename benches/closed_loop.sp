* closed_loop: gain and -3 dB bandwidth of the released amplifier into the electrode model

* Include
.include $ROOT/cells/amplifier.spice

* Options
.option method=gear

* Parameters
* trim at mid-code (32)
.param bit5=1 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0

* Sources
vdda vdda_src 0 {vdd}
rdda vdda_src vdda 0.5
vmid vmid_src 0 {vdd/2}
rmid vmid_src vmid 10
iibias 0 ibias 10u
ribias ibias 0 100meg
vin insrc vmid dc 0 ac 1
rinp insrc inp 1k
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
.save v(out) v(insrc) v(vmid)

* Control
.control
set num_threads=1
op
ac dec 40 10 100meg
let gain=db((v(out)-v(vmid))/(v(insrc)-v(vmid)))
let gain_lf = -1000
let bw = -1
meas ac gain_lf find gain at=1k
let g3=gain_lf-3
meas ac bw when gain=g3 fall=1
if (gain_lf lt -999) or (bw lt 0)
  echo error: the gain or its -3 dB point was not found
  quit 1
end
let bw_khz=bw/1e3
echo gain_db = $&gain_lf
echo bw_khz = $&bw_khz

* Curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata closed_loop_gain.txt gain
.endc
.end
