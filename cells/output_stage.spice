* output_stage: unity follower VM to OUT; gain-limited OTAs drive MP and MN as mirrors of their loads
.subckt output_stage vm out en enb nb pb vdda vss
* en high: follower. en low: both gates pulled to their rails and both OTA tails off, out high
* impedance.

* feedback tap
* A small series resistor from out to the OTA inputs. Benches break the local loops with a
* current across it, which acts as a series voltage source; the OTA gates load it with femtofarads.
xtap out fb vss sky130_fd_pr__res_high_po w=2.85 l=1                       $ about 250 ohm

* gate drivers
* The feedback goes to the non-inverting inputs, since both output devices invert.
xota_n fb vm pg pd nb en vdda vss ota_n
xota_p fb vm ng nd pb enb vdda vss ota_p

* gain limit
* At balance no current flows in R_lim, so each gate sits at its OTA's diode voltage and the
* output device is a 10:1 mirror of the OTA load: Iq = 10 x 10 uA, about 150 uA at typical
* with the output's larger drain voltage. Each R_lim is six straight segments in series, as drawn.
xlimit_p1 pg limit_p1 vss sky130_fd_pr__res_high_po w=0.69 l=21.17                 $ six segments, about 60 kohm: OTA_N gain about 4
xlimit_p2 limit_p1 limit_p2 vss sky130_fd_pr__res_high_po w=0.69 l=21.17
xlimit_p3 limit_p2 limit_p3 vss sky130_fd_pr__res_high_po w=0.69 l=21.17
xlimit_p4 limit_p3 limit_p4 vss sky130_fd_pr__res_high_po w=0.69 l=21.17
xlimit_p5 limit_p4 limit_p5 vss sky130_fd_pr__res_high_po w=0.69 l=21.17
xlimit_p6 limit_p5 pd vss sky130_fd_pr__res_high_po w=0.69 l=21.17
xlimit_n1 ng limit_n1 vss sky130_fd_pr__res_high_po w=0.69 l=21.17                 $ six segments, about 60 kohm: OTA_P gain about 3.6
xlimit_n2 limit_n1 limit_n2 vss sky130_fd_pr__res_high_po w=0.69 l=21.17
xlimit_n3 limit_n2 limit_n3 vss sky130_fd_pr__res_high_po w=0.69 l=21.17
xlimit_n4 limit_n3 limit_n4 vss sky130_fd_pr__res_high_po w=0.69 l=21.17
xlimit_n5 limit_n4 limit_n5 vss sky130_fd_pr__res_high_po w=0.69 l=21.17
xlimit_n6 limit_n5 nd vss sky130_fd_pr__res_high_po w=0.69 l=21.17

* MP, ten units of the OTA_N load
* 960 um: 4 mA and more at slow_cold, where the gate reaches only one OTA_N input Vgs from vdda.
xmp1 out pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=96 l=0.5 as=27.84 ad=27.84 ps=192.58 pd=192.58
xmp2 out pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=96 l=0.5 as=27.84 ad=27.84 ps=192.58 pd=192.58
xmp3 out pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=96 l=0.5 as=27.84 ad=27.84 ps=192.58 pd=192.58
xmp4 out pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=96 l=0.5 as=27.84 ad=27.84 ps=192.58 pd=192.58
xmp5 out pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=96 l=0.5 as=27.84 ad=27.84 ps=192.58 pd=192.58
xmp6 out pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=96 l=0.5 as=27.84 ad=27.84 ps=192.58 pd=192.58
xmp7 out pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=96 l=0.5 as=27.84 ad=27.84 ps=192.58 pd=192.58
xmp8 out pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=96 l=0.5 as=27.84 ad=27.84 ps=192.58 pd=192.58
xmp9 out pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=96 l=0.5 as=27.84 ad=27.84 ps=192.58 pd=192.58
xmp10 out pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=96 l=0.5 as=27.84 ad=27.84 ps=192.58 pd=192.58

* MN, ten units of the OTA_P load
* 480 um: 4 mA and more at slow_cold with the gate one OTA_P input Vsg from vss. L 0.6 rather
* than 0.5: disabled, with OUT 0.5 V below VDDA at fast_hot, L 0.5 leaked 53 nA into the
* electrode through drain-induced barrier lowering, L 0.6 leaks 21 nA (stage_leak, extracted).
xmn1 out ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.6 as=13.92 ad=13.92 ps=96.58 pd=96.58
xmn2 out ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.6 as=13.92 ad=13.92 ps=96.58 pd=96.58
xmn3 out ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.6 as=13.92 ad=13.92 ps=96.58 pd=96.58
xmn4 out ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.6 as=13.92 ad=13.92 ps=96.58 pd=96.58
xmn5 out ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.6 as=13.92 ad=13.92 ps=96.58 pd=96.58
xmn6 out ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.6 as=13.92 ad=13.92 ps=96.58 pd=96.58
xmn7 out ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.6 as=13.92 ad=13.92 ps=96.58 pd=96.58
xmn8 out ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.6 as=13.92 ad=13.92 ps=96.58 pd=96.58
xmn9 out ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.6 as=13.92 ad=13.92 ps=96.58 pd=96.58
xmn10 out ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.6 as=13.92 ad=13.92 ps=96.58 pd=96.58

* Miller compensation, each with a zero resistor
* The resistor puts a left-half-plane zero near twice the local crossover, against the output
* pole at gm/100 pF that a 150 uA Iq leaves at only about 6 MHz. The generator draws MIM units
* of 30 um at most, so each capacitor is four units.
xzero_p pg miller_p vss sky130_fd_pr__res_high_po w=1.41 l=12              $ about 3 kohm
xmiller_p1 miller_p out sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5          $ four units, 4 pF: local crossover 3 MHz and more
xmiller_p2 miller_p out sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xmiller_p3 miller_p out sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xmiller_p4 miller_p out sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xzero_n ng miller_n vss sky130_fd_pr__res_high_po w=1.41 l=12              $ about 3 kohm
xmiller_n1 miller_n out sky130_fd_pr__cap_mim_m3_1 w=21 l=21              $ four units, 3.5 pF
xmiller_n2 miller_n out sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xmiller_n3 miller_n out sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xmiller_n4 miller_n out sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* enable
xoff_p pg en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58     $ with the tails off, pg sits on vdda
xoff_n ng enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* current limit
xlimiter pg ng nb pb vdda vss current_limit

.ends output_stage
