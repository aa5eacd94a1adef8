* dac_neutral: the trim DAC's own neutral code, from its bit-5 currents in the released amplifier
* The switch currents are read as device currents, which need the schematic's own device names, so
* this deck is run by the model bench on the schematic netlist and not by itself.

* Include
.include $ROOT/cells/amplifier.spice

* Sources
* Code 32: bit 5's sinks on the read side, its sources on the unread side
vdda vdda_src 0 {vdd}
rdda vdda_src vdda 0.5
vmid vmid_src 0 {vdd/2}
rmid vmid_src vmid 10
iibias 0 ibias 10u
ribias ibias 0 100meg
rinp vmid inp 1k
vhigh high 0 {vdd}
rrel high rel 1k
rrun high run 1k
ren high en 1k
rrelb 0 relb 1k
rrunb 0 runb 1k
renb 0 enb 1k
rt5 high trim5 1k
rt4 0 trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k
rtb5 0 trimb5 1k
rtb4 high trimb4 1k
rtb3 high trimb3 1k
rtb2 high trimb2 1k
rtb1 high trimb1 1k
rtb0 high trimb0 1k

* electrode
raccess out el 1k
rct el vmid 10k
cdl el vmid 100n
clead out vmid 100p

* DUT
xdut vdda 0 vmid ibias inp out vm nb pb tails_ok trim5 trim4 trim3 trim2 trim1 trim0
+ trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 rel relb run runb en enb amplifier

* Control
.control
set num_threads=1
op
* Each group of 32 units drains through one closed switch: the sinks into read_n, the sources
* into unread_p. The DAC is neutral where c sinks balance 63 - c sources.
let sink = abs(@m.xdut.xtrim.xsw_read_n5.msky130_fd_pr__nfet_g5v0d10v5[id])
let source = abs(@m.xdut.xtrim.xsw_unread_p5.msky130_fd_pr__pfet_g5v0d10v5[id])
let open_sink = abs(@m.xdut.xtrim.xsw_unread_n5.msky130_fd_pr__nfet_g5v0d10v5[id])
let open_source = abs(@m.xdut.xtrim.xsw_read_p5.msky130_fd_pr__pfet_g5v0d10v5[id])
if sink < 100 * open_sink
  echo error: the bit-5 sink switch is not the closed one
end
if source < 100 * open_source
  echo error: the bit-5 source switch is not the closed one
end
let neutral = 63 * source / (sink + source)
let sink_unit_na = sink / 32 * 1e9
let source_unit_na = source / 32 * 1e9
echo dac_neutral_code = $&neutral
echo sink_unit_na = $&sink_unit_na
echo source_unit_na = $&source_unit_na
.endc
.end
