* trim_unit: one NMOS sink and one PMOS source of the trim DAC, about 32 nA each
* The DAC repeats these devices with m=N; the trim_dac_units bench holds it to N of this cell.
.subckt trim_unit sink source nref pref vdda vss

* NMOS sink
* Two 11 um devices in series: the kit stops at L 20, and one 22 um device is wanted.
xsink_top sink nref sink_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=11 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsink_bottom sink_mid nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=11 as=0.12 ad=0.12 ps=1.42 pd=1.42

* PMOS source
xsource source pref vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=13.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends trim_unit
