* compliance: flags a DAC cascode drain that has come within about 0.4 V of its rail
.subckt compliance sink_drain source_drain on onb clip nb pb vdda vss
* Each side compares its drain with a replica of the DAC's cascode bias through a sense device
* at a far lower current density, so it trips about 0.2 V above the stack's edge and follows it
* over the corners. clip is high while either side is tripped and low while on is low.

* sink side: reference
xtrip_n_feed trip_n_feed pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58      $ 2 uA
xtrip_n_switch trip_n onb trip_n_feed vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtrip_n_diode trip_n trip_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58         $ the DAC's cascode bias at a quarter of its current
xtrip_n_off trip_n onb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* sink side: sense
xsense_n sense_n trip_n sink_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58   $ trips at 0.25 uA, 0.34 to 0.44 V
xload_n load_n pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58                $ 0.25 uA
xload_n_switch sense_n onb load_n vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xidle_n sense_n on vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58             $ high while off

* source side: reference
xtrip_p_sink trip_p_sink nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58        $ 2 uA
xtrip_p_switch trip_p on trip_p_sink vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtrip_p_diode trip_p trip_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=3 as=0.29 ad=0.29 ps=2.58 pd=2.58      $ the DAC's PMOS cascode bias at a fifth of its current
xtrip_p_off trip_p on vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* source side: sense
xsense_p sense_p trip_p source_drain vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58        $ trips at 0.25 uA, 0.35 to 0.45 V from vdda
xload_p load_p nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58                 $ 0.25 uA
xload_p_switch sense_p on load_p vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xidle_p sense_p onb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58             $ low while off

* combine
xinvert_n sense_pb sense_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinvert_p sense_pb sense_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnand_n1 clip sense_n nand_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnand_n2 nand_mid sense_pb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnand_p1 clip sense_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnand_p2 clip sense_pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnand_clamp nand_mid sense_pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ at clip's level while the source side trips

* estimated wire load
cw_trip_n trip_n vss 5f
cw_trip_p trip_p vss 5f
cw_sense_n sense_n vss 5f
cw_sense_p sense_p vss 5f
cw_sense_pb sense_pb vss 3f
cw_nand_mid nand_mid vss 2f
.ends compliance
