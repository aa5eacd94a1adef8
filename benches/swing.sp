* Errand-Stim swing: released amplifier into 2 kohm to VMID, input swept past each rail

* Include
.include $ROOT/cells/amplifier.spice

* Sources
vdda vdda_source 0 {vdd}
rdda vdda_source vdda 0.5
vmid vmid_source 0 {vdd/2}
rmid vmid_source vmid 10
iibias 0 ibias 10u
ribias ibias 0 100meg
vinp inp_source 0 {vdd/2}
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

* Load
rload out vmid 2k

* DUT
xdut vdda 0 vmid ibias inp out vm nb pb tails_ok trim5 trim4 trim3 trim2 trim1 trim0
+ trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 rel relb run runb en enb amplifier

* Save
.save v(out) v(vdda) v(vmid)

* Control
.control
set num_threads=1
op
* 0.4 V each side of VMID asks 4 V of OUT, past either rail at every supply
let from = v(vmid) - 0.4
let to = v(vmid) + 0.4
dc vinp $&from $&to 50m
let high_drop_v = vecmin(v(vdda) - v(out))
let low_drop_v = vecmin(v(out))
echo high_drop_v = $&high_drop_v
echo low_drop_v = $&low_drop_v
.endc
.end
