* trim_dac_units: each bit and reference bank of the trim DAC against as many separate trim units
* The DAC shows N units as one kit device with m=N mult=N. Beside the released amplifier at code 32,
* N separate trim_unit instances see copies of that device's node voltages (ideal, so they load
* nothing), and the operating point compares their summed drain current with the device's. The
* spare NMOS halves carry no current, so their gate capacitance on nref is compared instead. Run
* without mismatch: with it, the collapsed device and the N units are different draws. The
* currents are read by the devices' schematic names, so the bench needs the DAC's schematic.

* Include
.include $ROOT/cells/amplifier.spice

* Options
.option method=gear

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

* the DAC's node voltages, copied
ecopy_nref u_nref 0 xdut.xtrim.nref 0 1
ecopy_pref u_pref 0 xdut.xtrim.pref 0 1
ecopy_group u_group 0 xdut.xtrim.group 0 1
ecopy_sink5 u_sink5 0 xdut.xtrim.sink5 0 1
ecopy_sink4 u_sink4 0 xdut.xtrim.sink4 0 1
ecopy_sink3 u_sink3 0 xdut.xtrim.sink3 0 1
ecopy_sink2 u_sink2 0 xdut.xtrim.sink2 0 1
ecopy_sink1 u_sink1 0 xdut.xtrim.sink1 0 1
ecopy_sink0 u_sink0 0 xdut.xtrim.sink0 0 1
ecopy_source5 u_source5 0 xdut.xtrim.source5 0 1
ecopy_source4 u_source4 0 xdut.xtrim.source4 0 1
ecopy_source3 u_source3 0 xdut.xtrim.source3 0 1
ecopy_source2 u_source2 0 xdut.xtrim.source2 0 1
ecopy_source1 u_source1 0 xdut.xtrim.source1 0 1
ecopy_source0 u_source0 0 xdut.xtrim.source0 0 1

* separate units of the references, connected as in the DAC before its banks were collapsed
xbank_p1 0 u_pref u_nref u_pref vdda 0 trim_unit
xbank_p2 0 u_pref u_nref u_pref vdda 0 trim_unit
xbank_p3 0 u_pref u_nref u_pref vdda 0 trim_unit
xbank_p4 0 u_pref u_nref u_pref vdda 0 trim_unit
xbank_p5 0 u_pref u_nref u_pref vdda 0 trim_unit
xbank_p6 0 u_pref u_nref u_pref vdda 0 trim_unit
xbank_p7 0 u_pref u_nref u_pref vdda 0 trim_unit
xbank_p8 0 u_pref u_nref u_pref vdda 0 trim_unit
xbank_p9 0 u_pref u_nref u_pref vdda 0 trim_unit
xbank_p10 0 u_pref u_nref u_pref vdda 0 trim_unit
xbank_p11 0 u_pref u_nref u_pref vdda 0 trim_unit
xbank_p12 0 u_pref u_nref u_pref vdda 0 trim_unit
xbank_p13 0 u_pref u_nref u_pref vdda 0 trim_unit
xbank_n1 u_nref u_group u_nref u_pref vdda 0 trim_unit
xbank_n2 u_nref u_group u_nref u_pref vdda 0 trim_unit
xbank_n3 u_nref u_group u_nref u_pref vdda 0 trim_unit
xbank_n4 u_nref u_group u_nref u_pref vdda 0 trim_unit
xbank_n5 u_nref u_group u_nref u_pref vdda 0 trim_unit
xbank_n6 u_nref u_group u_nref u_pref vdda 0 trim_unit
xbank_n7 u_nref u_group u_nref u_pref vdda 0 trim_unit
xbank_n8 u_nref u_group u_nref u_pref vdda 0 trim_unit
xbank_n9 u_nref u_group u_nref u_pref vdda 0 trim_unit
xbank_n10 u_nref u_group u_nref u_pref vdda 0 trim_unit
xbank_n11 u_nref u_group u_nref u_pref vdda 0 trim_unit
xbank_n12 u_nref u_group u_nref u_pref vdda 0 trim_unit
xbank_n13 u_nref u_group u_nref u_pref vdda 0 trim_unit
xbank_n14 0 u_group u_nref u_pref vdda 0 trim_unit

* separate units of bit 5
xunit5_1 u_sink5 u_source5 u_nref u_pref vdda 0 trim_unit
xunit5_2 u_sink5 u_source5 u_nref u_pref vdda 0 trim_unit
xunit5_3 u_sink5 u_source5 u_nref u_pref vdda 0 trim_unit
xunit5_4 u_sink5 u_source5 u_nref u_pref vdda 0 trim_unit
xunit5_5 u_sink5 u_source5 u_nref u_pref vdda 0 trim_unit
xunit5_6 u_sink5 u_source5 u_nref u_pref vdda 0 trim_unit
xunit5_7 u_sink5 u_source5 u_nref u_pref vdda 0 trim_unit
xunit5_8 u_sink5 u_source5 u_nref u_pref vdda 0 trim_unit
xunit5_9 u_sink5 u_source5 u_nref u_pref vdda 0 trim_unit
xunit5_10 u_sink5 u_source5 u_nref u_pref vdda 0 trim_unit
xunit5_11 u_sink5 u_source5 u_nref u_pref vdda 0 trim_unit
xunit5_12 u_sink5 u_source5 u_nref u_pref vdda 0 trim_unit
xunit5_13 u_sink5 u_source5 u_nref u_pref vdda 0 trim_unit
xunit5_14 u_sink5 u_source5 u_nref u_pref vdda 0 trim_unit
xunit5_15 u_sink5 u_source5 u_nref u_pref vdda 0 trim_unit
xunit5_16 u_sink5 u_source5 u_nref u_pref vdda 0 trim_unit
xunit5_17 u_sink5 u_source5 u_nref u_pref vdda 0 trim_unit
xunit5_18 u_sink5 u_source5 u_nref u_pref vdda 0 trim_unit
xunit5_19 u_sink5 u_source5 u_nref u_pref vdda 0 trim_unit
xunit5_20 u_sink5 u_source5 u_nref u_pref vdda 0 trim_unit
xunit5_21 u_sink5 u_source5 u_nref u_pref vdda 0 trim_unit
xunit5_22 u_sink5 u_source5 u_nref u_pref vdda 0 trim_unit
xunit5_23 u_sink5 u_source5 u_nref u_pref vdda 0 trim_unit
xunit5_24 u_sink5 u_source5 u_nref u_pref vdda 0 trim_unit
xunit5_25 u_sink5 u_source5 u_nref u_pref vdda 0 trim_unit
xunit5_26 u_sink5 u_source5 u_nref u_pref vdda 0 trim_unit
xunit5_27 u_sink5 u_source5 u_nref u_pref vdda 0 trim_unit
xunit5_28 u_sink5 u_source5 u_nref u_pref vdda 0 trim_unit
xunit5_29 u_sink5 u_source5 u_nref u_pref vdda 0 trim_unit
xunit5_30 u_sink5 u_source5 u_nref u_pref vdda 0 trim_unit
xunit5_31 u_sink5 u_source5 u_nref u_pref vdda 0 trim_unit
xunit5_32 u_sink5 u_source5 u_nref u_pref vdda 0 trim_unit

* separate units of bit 4
xunit4_1 u_sink4 u_source4 u_nref u_pref vdda 0 trim_unit
xunit4_2 u_sink4 u_source4 u_nref u_pref vdda 0 trim_unit
xunit4_3 u_sink4 u_source4 u_nref u_pref vdda 0 trim_unit
xunit4_4 u_sink4 u_source4 u_nref u_pref vdda 0 trim_unit
xunit4_5 u_sink4 u_source4 u_nref u_pref vdda 0 trim_unit
xunit4_6 u_sink4 u_source4 u_nref u_pref vdda 0 trim_unit
xunit4_7 u_sink4 u_source4 u_nref u_pref vdda 0 trim_unit
xunit4_8 u_sink4 u_source4 u_nref u_pref vdda 0 trim_unit
xunit4_9 u_sink4 u_source4 u_nref u_pref vdda 0 trim_unit
xunit4_10 u_sink4 u_source4 u_nref u_pref vdda 0 trim_unit
xunit4_11 u_sink4 u_source4 u_nref u_pref vdda 0 trim_unit
xunit4_12 u_sink4 u_source4 u_nref u_pref vdda 0 trim_unit
xunit4_13 u_sink4 u_source4 u_nref u_pref vdda 0 trim_unit
xunit4_14 u_sink4 u_source4 u_nref u_pref vdda 0 trim_unit
xunit4_15 u_sink4 u_source4 u_nref u_pref vdda 0 trim_unit
xunit4_16 u_sink4 u_source4 u_nref u_pref vdda 0 trim_unit

* separate units of bit 3
xunit3_1 u_sink3 u_source3 u_nref u_pref vdda 0 trim_unit
xunit3_2 u_sink3 u_source3 u_nref u_pref vdda 0 trim_unit
xunit3_3 u_sink3 u_source3 u_nref u_pref vdda 0 trim_unit
xunit3_4 u_sink3 u_source3 u_nref u_pref vdda 0 trim_unit
xunit3_5 u_sink3 u_source3 u_nref u_pref vdda 0 trim_unit
xunit3_6 u_sink3 u_source3 u_nref u_pref vdda 0 trim_unit
xunit3_7 u_sink3 u_source3 u_nref u_pref vdda 0 trim_unit
xunit3_8 u_sink3 u_source3 u_nref u_pref vdda 0 trim_unit

* separate units of bit 2
xunit2_1 u_sink2 u_source2 u_nref u_pref vdda 0 trim_unit
xunit2_2 u_sink2 u_source2 u_nref u_pref vdda 0 trim_unit
xunit2_3 u_sink2 u_source2 u_nref u_pref vdda 0 trim_unit
xunit2_4 u_sink2 u_source2 u_nref u_pref vdda 0 trim_unit

* separate units of bit 1
xunit1_1 u_sink1 u_source1 u_nref u_pref vdda 0 trim_unit
xunit1_2 u_sink1 u_source1 u_nref u_pref vdda 0 trim_unit

* separate units of bit 0
xunit0_1 u_sink0 u_source0 u_nref u_pref vdda 0 trim_unit

* Control
.control
set num_threads=1
op
let worst = 0

* bits: the upper sink device carries the pair's current
foreach k 5 4 3 2 1 0
  let n = 2^$k
  let sink_units = 0
  let source_units = 0
  let i = 1
  while i <= n
    let sink_units = sink_units + @m.xunit{$k}_{$&i}.xsink_top.msky130_fd_pr__nfet_g5v0d10v5[id]
    let source_units = source_units + @m.xunit{$k}_{$&i}.xsource.msky130_fd_pr__pfet_g5v0d10v5[id]
    let i = i + 1
  end
  let sink_err = 100 * abs(@m.xdut.xtrim.xsink_top{$k}.msky130_fd_pr__nfet_g5v0d10v5[id] / sink_units - 1)
  let source_err = 100 * abs(@m.xdut.xtrim.xsource{$k}.msky130_fd_pr__pfet_g5v0d10v5[id] / source_units - 1)
  echo sink{$k}_error_pct = $&sink_err
  echo source{$k}_error_pct = $&source_err
  if sink_err > worst
    let worst = sink_err
  end
  if source_err > worst
    let worst = source_err
  end
end

* references: the PMOS diodes, the NMOS diodes and the PMOS units that feed them
let bank_p_units = 0
let bank_n_units = 0
let feed_units = 0
let i = 1
while i <= 13
  let bank_p_units = bank_p_units + @m.xbank_p{$&i}.xsource.msky130_fd_pr__pfet_g5v0d10v5[id]
  let bank_n_units = bank_n_units + @m.xbank_n{$&i}.xsink_top.msky130_fd_pr__nfet_g5v0d10v5[id]
  let feed_units = feed_units + @m.xbank_n{$&i}.xsource.msky130_fd_pr__pfet_g5v0d10v5[id]
  let i = i + 1
end
let feed_units = feed_units + @m.xbank_n14.xsource.msky130_fd_pr__pfet_g5v0d10v5[id]
let bank_p_err = 100 * abs(@m.xdut.xtrim.xbank_p.msky130_fd_pr__pfet_g5v0d10v5[id] / bank_p_units - 1)
let bank_n_err = 100 * abs(@m.xdut.xtrim.xbank_n_top.msky130_fd_pr__nfet_g5v0d10v5[id] / bank_n_units - 1)
let feed_err = 100 * abs(@m.xdut.xtrim.xbank_feed.msky130_fd_pr__pfet_g5v0d10v5[id] / feed_units - 1)
echo bank_p_error_pct = $&bank_p_err
echo bank_n_error_pct = $&bank_n_err
echo bank_feed_error_pct = $&feed_err
if bank_p_err > worst
  let worst = bank_p_err
end
if bank_n_err > worst
  let worst = bank_n_err
end
if feed_err > worst
  let worst = feed_err
end

* spare NMOS halves: gate capacitance on nref, both devices of the pair
let spare_units = 0
let i = 1
while i <= 13
  let spare_units = spare_units + @m.xbank_p{$&i}.xsink_top.msky130_fd_pr__nfet_g5v0d10v5[cgg]
  let spare_units = spare_units + @m.xbank_p{$&i}.xsink_bottom.msky130_fd_pr__nfet_g5v0d10v5[cgg]
  let i = i + 1
end
let spare_units = spare_units + @m.xbank_n14.xsink_top.msky130_fd_pr__nfet_g5v0d10v5[cgg]
let spare_units = spare_units + @m.xbank_n14.xsink_bottom.msky130_fd_pr__nfet_g5v0d10v5[cgg]
let spare = @m.xdut.xtrim.xspare_top.msky130_fd_pr__nfet_g5v0d10v5[cgg]
let spare = spare + @m.xdut.xtrim.xspare_bottom.msky130_fd_pr__nfet_g5v0d10v5[cgg]
let spare_err = 100 * abs(spare / spare_units - 1)
echo spare_cgg_error_pct = $&spare_err
if spare_err > worst
  let worst = spare_err
end

echo unit_error_pct = $&worst
.endc
.end
