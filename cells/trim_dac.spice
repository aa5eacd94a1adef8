* trim_dac: 6-bit binary-weighted trim of the preamp's read diodes, neutral at mid-code
.subckt trim_dac read_n unread_n read_p unread_p trim5 trim4 trim3 trim2 trim1 trim0
+ trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 ngate vmid vdda vss

* scheme
* NMOS sinks on the PMOS pair's read diode take code c; PMOS sources on the NMOS pair's read
* diode take 63 - c; the unread diodes take the rest, so each pair's load current is constant.
* Drive at VM is (2c - 63) I_u, rising with the code. Both arrays drain into diode nodes, whose
* voltages hold still against VDDA, so the units need no cascode.

* tail copy
* Four tail units in series carry a quarter of a tail unit's current and follow it over the
* corners; the pair replica puts the copy at the real tail's headroom.
xcopy_tail1 copy_source ngate copy1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcopy_tail2 copy1 ngate copy2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcopy_tail3 copy2 ngate copy3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcopy_tail4 copy3 ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcopy_pair pref vmid copy_source vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ pair density

* units as repeated devices
* Every unit of the references and the bits is the device of trim_unit (a sink of two 0.42/11
* NMOS in series, a 0.42/13.5 PMOS source), shown once with m=N mult=N for its N units: m
* repeats the device and mult divides the kit's mismatch sigma by sqrt(N), as N separate units
* would. One wide device leaves the narrow unit's model bin. nf fingers keep the bin only under
* ngspice's hsa behaviour, and the kit's narrow-width threshold term still takes their total
* width, which moves them at slow_cold and fast_hot. The layout draws the N units.

* PMOS reference, thirteen units as diodes
xbank_p pref pref vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=13.5 m=13 mult=13 as=0.12 ad=0.12 ps=1.42 pd=1.42

* NMOS reference, thirteen units as diodes, fed by fourteen PMOS units
* Both arrays take their units from one chain, so I_u matches on both sides at every corner.
* The cascode (gate at the unread PMOS diode) holds the feeding PMOS units' drains 0.27 to
* 0.37 V from VDDA over the corners (trim_dac_units' operating point, schematic).
* Without it, at fast_hot (5.0 V), the NMOS units came out 27 % above the PMOS units.
* The fourteenth PMOS unit makes up the PMOS array's higher drain voltage, which centres the
* zero crossing.
xgroup_cascode nref unread_p group vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbank_n_top nref nref bank_n_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=11 m=13 mult=13 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbank_n_bottom bank_n_mid nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=11 m=13 mult=13 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbank_feed group pref vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=13.5 m=14 mult=14 as=0.12 ad=0.12 ps=1.42 pd=1.42

* unused NMOS halves of the fourteen reference units that serve as PMOS
* They carry no current (drain at vss) and keep the arrays' surroundings.
xspare_top vss nref spare_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=11 m=14 mult=14 as=0.12 ad=0.12 ps=1.42 pd=1.42
xspare_bottom spare_mid nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=11 m=14 mult=14 as=0.12 ad=0.12 ps=1.42 pd=1.42

* bit 5: 32 units
xsink_top5 sink5 nref sink_mid5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=11 m=32 mult=32 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsink_bottom5 sink_mid5 nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=11 m=32 mult=32 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsource5 source5 pref vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=13.5 m=32 mult=32 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_read_n5 read_n trim5 sink5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_unread_n5 unread_n trimb5 sink5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_read_p5 read_p trim5 source5 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_unread_p5 unread_p trimb5 source5 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* bit 4: 16 units
xsink_top4 sink4 nref sink_mid4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=11 m=16 mult=16 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsink_bottom4 sink_mid4 nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=11 m=16 mult=16 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsource4 source4 pref vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=13.5 m=16 mult=16 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_read_n4 read_n trim4 sink4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_unread_n4 unread_n trimb4 sink4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_read_p4 read_p trim4 source4 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_unread_p4 unread_p trimb4 source4 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* bit 3: 8 units
xsink_top3 sink3 nref sink_mid3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=11 m=8 mult=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsink_bottom3 sink_mid3 nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=11 m=8 mult=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsource3 source3 pref vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=13.5 m=8 mult=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_read_n3 read_n trim3 sink3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_unread_n3 unread_n trimb3 sink3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_read_p3 read_p trim3 source3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_unread_p3 unread_p trimb3 source3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* bit 2: 4 units
xsink_top2 sink2 nref sink_mid2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=11 m=4 mult=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsink_bottom2 sink_mid2 nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=11 m=4 mult=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsource2 source2 pref vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=13.5 m=4 mult=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_read_n2 read_n trim2 sink2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_unread_n2 unread_n trimb2 sink2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_read_p2 read_p trim2 source2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_unread_p2 unread_p trimb2 source2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* bit 1: 2 units
xsink_top1 sink1 nref sink_mid1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=11 m=2 mult=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsink_bottom1 sink_mid1 nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=11 m=2 mult=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsource1 source1 pref vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=13.5 m=2 mult=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_read_n1 read_n trim1 sink1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_unread_n1 unread_n trimb1 sink1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_read_p1 read_p trim1 source1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_unread_p1 unread_p trimb1 source1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* bit 0: 1 unit
xsink_top0 sink0 nref sink_mid0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=11 m=1 mult=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsink_bottom0 sink_mid0 nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=11 m=1 mult=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsource0 source0 pref vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=13.5 m=1 mult=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_read_n0 read_n trim0 sink0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_unread_n0 unread_n trimb0 sink0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_read_p0 read_p trim0 source0 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_unread_p0 unread_p trimb0 source0 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* estimated wire load
cw_pref pref vss 10f
cw_nref nref vss 10f
cw_group group vss 5f
cw_sink5 sink5 vss 10f
cw_source5 source5 vss 10f
cw_sink4 sink4 vss 6f
cw_source4 source4 vss 6f
cw_sink3 sink3 vss 4f
cw_source3 source3 vss 4f
cw_sink2 sink2 vss 3f
cw_source2 source2 vss 3f
cw_sink1 sink1 vss 2f
cw_source1 source1 vss 2f
cw_sink0 sink0 vss 2f
cw_source0 source0 vss 2f
.ends trim_dac
