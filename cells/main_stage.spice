* main stage: complementary common sources into VM, C_VM to VSS, clamp S_vm to VMID
.subckt main_stage read_p read_n vm vmid rel relb vdda vss

* PMOS common source, 2x the read diode (two of its devices)
* No cascode at VM: it swings to within a few hundred mV of each rail.
xmain_p1 vm read_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmain_p2 vm read_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4.5 as=2.32 ad=2.32 ps=16.58 pd=16.58

* NMOS common source, 2x the read diode
* Equal output conductances on both sides: see the NMOS loads in the preamp.
xmain_n1 vm read_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.2 l=2.5 as=0.93 ad=0.93 ps=7.18 pd=7.18
xmain_n2 vm read_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.2 l=2.5 as=0.93 ad=0.93 ps=7.18 pd=7.18

* C_VM, dominant pole, about 10 pF
xc_vm1 vm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc_vm2 vm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* S_vm, closed while rel is low
xs_vm_n vm relb vmid vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs_vm_p vm rel vmid vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* estimated wire load
cw_vm vm vss 50f
.ends main_stage
