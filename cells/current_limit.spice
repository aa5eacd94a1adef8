* current_limit: sense devices beside MP and MN; the excess over a reference pulls the gate back
.subckt current_limit pg ng nb pb vdda vss

* source side: sense against reference
xsense_p sense_p pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.92 l=0.5 as=0.557 ad=0.557 ps=4.42 pd=4.42   $ 1/500 of MP: 5 mA against 10 uA
xreference_p sense_p nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58      $ 10 uA from nb

* source side: excess, mirrored onto MP's gate
xexcess_p sense_p sense_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58    $ carries only the excess
xturn_p turn_p sense_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58       $ x2
xreturn_p turn_p turn_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpull_p pg turn_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58         $ x5: 10 times the excess beats the OTA tail

* sink side: sense against reference
* The narrow sense device carries less current per um than MN, hence 1/370 and not 1/500.
xsense_n sense_n ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.3 l=0.6 as=0.377 ad=0.377 ps=3.18 pd=3.18     $ about 1/370 of MN
xreference_n sense_n pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58  $ 10 uA from pb

* sink side: excess, mirrored onto MN's gate
xexcess_n sense_n sense_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ carries only the excess
xturn_n turn_n sense_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58    $ x2
xreturn_n turn_n turn_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpull_n ng turn_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58           $ x5: 10 times the excess beats the OTA tail

.ends current_limit
