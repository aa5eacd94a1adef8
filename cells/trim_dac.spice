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

* PMOS reference, thirteen units as diodes
* Their NMOS halves sit unused (drain at vss) and keep the arrays' surroundings.
xbank_p1 vss pref nref pref vdda vss trim_unit
xbank_p2 vss pref nref pref vdda vss trim_unit
xbank_p3 vss pref nref pref vdda vss trim_unit
xbank_p4 vss pref nref pref vdda vss trim_unit
xbank_p5 vss pref nref pref vdda vss trim_unit
xbank_p6 vss pref nref pref vdda vss trim_unit
xbank_p7 vss pref nref pref vdda vss trim_unit
xbank_p8 vss pref nref pref vdda vss trim_unit
xbank_p9 vss pref nref pref vdda vss trim_unit
xbank_p10 vss pref nref pref vdda vss trim_unit
xbank_p11 vss pref nref pref vdda vss trim_unit
xbank_p12 vss pref nref pref vdda vss trim_unit
xbank_p13 vss pref nref pref vdda vss trim_unit

* NMOS reference, thirteen units as diodes, fed by fourteen PMOS units
* Both arrays take their units from one chain, so I_u matches on both sides at every corner.
* The cascode (gate at the unread PMOS diode) holds the feeding PMOS units near 1 V from VDDA.
* Without it, at fast_hot (5.0 V), the NMOS units came out 27 % above the PMOS units.
* The fourteenth PMOS unit (below) centres the zero crossing: it makes up the PMOS array's
* higher drain voltage and the amplifier's own offset of about -0.4 mV.
xgroup_cascode nref unread_p group vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbank_n1 nref group nref pref vdda vss trim_unit
xbank_n2 nref group nref pref vdda vss trim_unit
xbank_n3 nref group nref pref vdda vss trim_unit
xbank_n4 nref group nref pref vdda vss trim_unit
xbank_n5 nref group nref pref vdda vss trim_unit
xbank_n6 nref group nref pref vdda vss trim_unit
xbank_n7 nref group nref pref vdda vss trim_unit
xbank_n8 nref group nref pref vdda vss trim_unit
xbank_n9 nref group nref pref vdda vss trim_unit
xbank_n10 nref group nref pref vdda vss trim_unit
xbank_n11 nref group nref pref vdda vss trim_unit
xbank_n12 nref group nref pref vdda vss trim_unit
xbank_n13 nref group nref pref vdda vss trim_unit
xbank_n14 vss group nref pref vdda vss trim_unit

* bit 5: 32 units
xunit5_1 sink5 source5 nref pref vdda vss trim_unit
xunit5_2 sink5 source5 nref pref vdda vss trim_unit
xunit5_3 sink5 source5 nref pref vdda vss trim_unit
xunit5_4 sink5 source5 nref pref vdda vss trim_unit
xunit5_5 sink5 source5 nref pref vdda vss trim_unit
xunit5_6 sink5 source5 nref pref vdda vss trim_unit
xunit5_7 sink5 source5 nref pref vdda vss trim_unit
xunit5_8 sink5 source5 nref pref vdda vss trim_unit
xunit5_9 sink5 source5 nref pref vdda vss trim_unit
xunit5_10 sink5 source5 nref pref vdda vss trim_unit
xunit5_11 sink5 source5 nref pref vdda vss trim_unit
xunit5_12 sink5 source5 nref pref vdda vss trim_unit
xunit5_13 sink5 source5 nref pref vdda vss trim_unit
xunit5_14 sink5 source5 nref pref vdda vss trim_unit
xunit5_15 sink5 source5 nref pref vdda vss trim_unit
xunit5_16 sink5 source5 nref pref vdda vss trim_unit
xunit5_17 sink5 source5 nref pref vdda vss trim_unit
xunit5_18 sink5 source5 nref pref vdda vss trim_unit
xunit5_19 sink5 source5 nref pref vdda vss trim_unit
xunit5_20 sink5 source5 nref pref vdda vss trim_unit
xunit5_21 sink5 source5 nref pref vdda vss trim_unit
xunit5_22 sink5 source5 nref pref vdda vss trim_unit
xunit5_23 sink5 source5 nref pref vdda vss trim_unit
xunit5_24 sink5 source5 nref pref vdda vss trim_unit
xunit5_25 sink5 source5 nref pref vdda vss trim_unit
xunit5_26 sink5 source5 nref pref vdda vss trim_unit
xunit5_27 sink5 source5 nref pref vdda vss trim_unit
xunit5_28 sink5 source5 nref pref vdda vss trim_unit
xunit5_29 sink5 source5 nref pref vdda vss trim_unit
xunit5_30 sink5 source5 nref pref vdda vss trim_unit
xunit5_31 sink5 source5 nref pref vdda vss trim_unit
xunit5_32 sink5 source5 nref pref vdda vss trim_unit
xsw_read_n5 read_n trim5 sink5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_unread_n5 unread_n trimb5 sink5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_read_p5 read_p trim5 source5 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_unread_p5 unread_p trimb5 source5 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* bit 4: 16 units
xunit4_1 sink4 source4 nref pref vdda vss trim_unit
xunit4_2 sink4 source4 nref pref vdda vss trim_unit
xunit4_3 sink4 source4 nref pref vdda vss trim_unit
xunit4_4 sink4 source4 nref pref vdda vss trim_unit
xunit4_5 sink4 source4 nref pref vdda vss trim_unit
xunit4_6 sink4 source4 nref pref vdda vss trim_unit
xunit4_7 sink4 source4 nref pref vdda vss trim_unit
xunit4_8 sink4 source4 nref pref vdda vss trim_unit
xunit4_9 sink4 source4 nref pref vdda vss trim_unit
xunit4_10 sink4 source4 nref pref vdda vss trim_unit
xunit4_11 sink4 source4 nref pref vdda vss trim_unit
xunit4_12 sink4 source4 nref pref vdda vss trim_unit
xunit4_13 sink4 source4 nref pref vdda vss trim_unit
xunit4_14 sink4 source4 nref pref vdda vss trim_unit
xunit4_15 sink4 source4 nref pref vdda vss trim_unit
xunit4_16 sink4 source4 nref pref vdda vss trim_unit
xsw_read_n4 read_n trim4 sink4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_unread_n4 unread_n trimb4 sink4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_read_p4 read_p trim4 source4 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_unread_p4 unread_p trimb4 source4 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* bit 3: 8 units
xunit3_1 sink3 source3 nref pref vdda vss trim_unit
xunit3_2 sink3 source3 nref pref vdda vss trim_unit
xunit3_3 sink3 source3 nref pref vdda vss trim_unit
xunit3_4 sink3 source3 nref pref vdda vss trim_unit
xunit3_5 sink3 source3 nref pref vdda vss trim_unit
xunit3_6 sink3 source3 nref pref vdda vss trim_unit
xunit3_7 sink3 source3 nref pref vdda vss trim_unit
xunit3_8 sink3 source3 nref pref vdda vss trim_unit
xsw_read_n3 read_n trim3 sink3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_unread_n3 unread_n trimb3 sink3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_read_p3 read_p trim3 source3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_unread_p3 unread_p trimb3 source3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* bit 2: 4 units
xunit2_1 sink2 source2 nref pref vdda vss trim_unit
xunit2_2 sink2 source2 nref pref vdda vss trim_unit
xunit2_3 sink2 source2 nref pref vdda vss trim_unit
xunit2_4 sink2 source2 nref pref vdda vss trim_unit
xsw_read_n2 read_n trim2 sink2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_unread_n2 unread_n trimb2 sink2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_read_p2 read_p trim2 source2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_unread_p2 unread_p trimb2 source2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* bit 1: 2 units
xunit1_1 sink1 source1 nref pref vdda vss trim_unit
xunit1_2 sink1 source1 nref pref vdda vss trim_unit
xsw_read_n1 read_n trim1 sink1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_unread_n1 unread_n trimb1 sink1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_read_p1 read_p trim1 source1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw_unread_p1 unread_p trimb1 source1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* bit 0: 1 unit
xunit0_1 sink0 source0 nref pref vdda vss trim_unit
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
