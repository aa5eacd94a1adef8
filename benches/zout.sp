* Errand-Stim output impedance: released amplifier alone, AC current into OUT

* Include
.include $ROOT/cells/amplifier.spice

* Sources
vdda vdda_source 0 {vdd}
rdda vdda_source vdda 0.5
vmid vmid_source 0 {vdd/2}
rmid vmid_source vmid 10
iibias 0 ibias 10u
ribias ibias 0 100meg
rinp vmid inp 1k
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

* Test current into OUT
itest 0 out dc 0 ac 1

* DUT
xdut vdda 0 vmid ibias inp out vm nb pb tails_ok trim5 trim4 trim3 trim2 trim1 trim0
+ trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 rel relb run runb en enb amplifier

* Save
.save v(out)

* Control
.control
set num_threads=1
op
ac dec 20 1k 10meg
let zmag = mag(v(out))
let z_100k = -1
meas ac z_100k find zmag at=100k
if z_100k < 0
  echo error: no impedance at 100 kHz
  quit 1
end
echo zout_ohm = $&z_100k
let z_1k = -1
meas ac z_1k find zmag at=1k
echo zout_1khz_ohm = $&z_1k

* Curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata zout.txt zmag
.endc
.end
