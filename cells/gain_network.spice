* gain_network: gain of ten from ten equal poly units, with the input and feedback switches
.subckt gain_network inp plus minus out vmid run runb en enb vdda vss

* Rf, nine units from OUT
* Unit 20 kohm (325 ohm/sq body plus head); OUT sees 200 kohm in all.
xrf1 out rf1 vss sky130_fd_pr__res_high_po w=1 l=60
xrf2 rf1 rf2 vss sky130_fd_pr__res_high_po w=1 l=60
xrf3 rf2 rf3 vss sky130_fd_pr__res_high_po w=1 l=60
xrf4 rf3 rf4 vss sky130_fd_pr__res_high_po w=1 l=60
xrf5 rf4 rf5 vss sky130_fd_pr__res_high_po w=1 l=60
xrf6 rf5 rf6 vss sky130_fd_pr__res_high_po w=1 l=60
xrf7 rf6 rf7 vss sky130_fd_pr__res_high_po w=1 l=60
xrf8 rf7 rf8 vss sky130_fd_pr__res_high_po w=1 l=60
xrf9 rf8 rf_end vss sky130_fd_pr__res_high_po w=1 l=60

* S_fb at the INN end of Rf, closed while en is high
* Both ends sit at VMID, so its resistance is a fixed term: under 1 % of Rf at slow_cold.
xs_fb_n rf_end en minus vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xs_fb_p rf_end enb minus vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58

* Rg, one unit from VMID
xrg vmid rg_end vss sky130_fd_pr__res_high_po w=1 l=60

* S_g, nine units of S_fb in parallel, always on: keeps Rf/Rg at 9
xs_g_n1 rg_end vdda minus vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xs_g_p1 rg_end vss minus vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xs_g_n2 rg_end vdda minus vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xs_g_p2 rg_end vss minus vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xs_g_n3 rg_end vdda minus vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xs_g_p3 rg_end vss minus vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xs_g_n4 rg_end vdda minus vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xs_g_p4 rg_end vss minus vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xs_g_n5 rg_end vdda minus vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xs_g_p5 rg_end vss minus vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xs_g_n6 rg_end vdda minus vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xs_g_p6 rg_end vss minus vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xs_g_n7 rg_end vdda minus vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xs_g_p7 rg_end vss minus vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xs_g_n8 rg_end vdda minus vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xs_g_p8 rg_end vss minus vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xs_g_n9 rg_end vdda minus vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xs_g_p9 rg_end vss minus vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58

* S_in, INP to the preamp's plus input while run is high
xs_in_n inp run plus vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs_in_p inp runb plus vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58

* S_short, plus to VMID while run is low
xs_short_n vmid runb plus vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs_short_p vmid run plus vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58

* estimated wire load
cw_minus minus vss 30f
cw_plus plus vss 20f
cw_rf_end rf_end vss 10f
cw_rg_end rg_end vss 10f
.ends gain_network
