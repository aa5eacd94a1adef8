* por: VDDA detector with hysteresis, static VLOGIC and bias flags, ready and hold
.subckt por vdda vss vlogic nb pb tails_ok ready hold

* VDDA detector
* The sense device has all of VDDA on its gate and meets a copy of IBIAS: the flag rises where its
* Vsg at that current reaches VDDA. Long, narrow and far above threshold, its Vsg sits near the
* point where the shifts of mobility and threshold with process and temperature cancel, and IBIAS
* is external, so the trip moves little with the corner. The copy comes from nb, which IBIAS holds
* at any VDDA: below the PMOS threshold the sink still wins and the flag reads low.
xsense sense vss vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42      $ rising trip at 2.2 uA, about 2.6 to 2.7 V
xsink sense nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.75 l=2 as=0.51 ad=0.51 ps=4.08 pd=4.08           $ 1.75 uA, always
xextra_switch sense supply_low extra vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ hysteresis: falling trip at 1.75 uA
xsink_extra extra nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.45 l=2 as=0.13 ad=0.13 ps=1.48 pd=1.48      $ 0.45 uA while VDDA is low; holds extra at VSS after

* supply flag
* Threshold low, so that the sense device is still saturated when the flag switches.
xsupply_low_n supply_low sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsupply_low_p supply_low sense vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsupply_n supply_ok supply_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsupply_p supply_ok supply_low vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* start-up
* Below about 1.3 V the PMOS carry only subthreshold currents, too small to lift these nodes as
* fast as a 20 us ramp; each is tied up to VDDA by a capacitor so that it starts not ready.
xstart_logic logic_low vdda sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                 $ 200 fF
xstart_hold hold vdda sky130_fd_pr__cap_mim_m3_1 w=14 l=14                                       $ 400 fF, against the shifters' load

* VLOGIC flag
* Static: the flag follows VLOGIC down as well as up. It trips where the sense device carries its
* 2 uA load, above the level shifters' flip voltage (below 1.0 V at 5.0 V) and below 1.71 V.
xlogic_sense logic_low vlogic vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=4 as=0.2 ad=0.2 ps=2.0 pd=2.0 $ trips at 1.27 to 1.35 V
xlogic_load logic_low pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 2 uA
xlogic_n vlogic_ok logic_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlogic_p vlogic_ok logic_low vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* bias flag
* Without IBIAS the flags above lose their loads and may read ready; this one reads not ready.
* A weak pull-up that needs no bias against a copy of IBIAS from nb.
xweak_1 weak_1 vss vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ three in series: 0.4 to 1.3 uA
xweak_2 weak_2 vss weak_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xweak_3 no_bias vss weak_2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xstart_bias no_bias vdda sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                   $ 200 fF, see start-up above
xbias_sink no_bias nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58    $ can sink 4 uA, three times the pull-up
xbias_n bias_ok no_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbias_p bias_ok no_bias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* hold = NOT (supply_ok AND vlogic_ok AND tails_ok AND bias_ok)
xnand_p1 hold supply_ok vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnand_p2 hold vlogic_ok vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnand_p3 hold tails_ok vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnand_p4 hold bias_ok vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnand_n1 hold supply_ok stack_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnand_n2 stack_1 vlogic_ok stack_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnand_n3 stack_2 tails_ok stack_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnand_n4 stack_3 bias_ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* stack clamps
* A stack node cut from VSS by an open flag below it is tied to VDDA, hold's level in reset,
* instead of resting a threshold below hold on leakage.
xclamp_3b stack_3 bias_ok vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xclamp_2t stack_2 tails_ok vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xclamp_2b stack_2 bias_ok vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xclamp_1l stack_1 vlogic_ok vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xclamp_1t stack_1 tails_ok vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xclamp_1b stack_1 bias_ok vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ready
xready_n ready hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xready_p ready hold vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* estimated wire load
cw_sense sense vss 5f
cw_logic_low logic_low vss 5f
cw_no_bias no_bias vss 5f
cw_hold hold vss 50f
cw_ready ready vss 5f
.ends por
