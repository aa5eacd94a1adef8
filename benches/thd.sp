* thd: 10 kHz, 2 Vpp at OUT into the electrode model, harmonics 2 to 10

* Include
.include $ROOT/cells/amplifier.spice

* Options
.option method=gear reltol=1e-4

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
* 0.1 V amplitude at INP: 1 V at OUT
vin insrc vmid dc 0 sin(0 0.1 10k)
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
.save v(out) v(vmid)

* Control
* Five periods after 0.5 ms (the electrode's 91 us time constant has died away), 4096
* points, rectangular window: each harmonic is an exact sum over whole periods.
.control
set num_threads=1
tran 122.0703125n 1m 0.5m 122.0703125n
linearize v(out) v(vmid)
let x=v(out)-v(vmid)
let x=x[0,4095]
let t=time[0,4095]
let w=2*pi*10e3
let c1=2*mean(x*cos(w*t))
let s1=2*mean(x*sin(w*t))
let h1=sqrt(c1^2+s1^2)
let hsum=0
let k=2
while k le 10
  let ck=2*mean(x*cos(k*w*t))
  let sk=2*mean(x*sin(k*w*t))
  let hsum=hsum+ck^2+sk^2
  let k=k+1
end
let thd=db(sqrt(hsum)/h1)
let vpp=2*h1
echo out_vpp = $&vpp
echo thd_dbc = $&thd
.endc
.end
