Errand-Stim whole circuit: calibration at 3.0 V, offset after the supply rises to 5.0 V

* Include
.include $ROOT/cells/errand_stim.spice

* Options
* Gear integration keeps the comparator's decisions right near its threshold at these steps.
.option method=gear
* Devices whose terminals have not moved are not evaluated again: most of the circuit is idle in any
* window of a whole-circuit run.
.option bypass=1
* KLU factors the whole circuit's sparse matrix in well under half the time of the default solver.
.options klu

* Parameters
* The search runs at the bottom of the supply range; the coupled supply then rises to the top of it
* with VMID following, as it may once the implant's supply settles.
.param tramp=20u
.param vlow=3.0
.param vhigh=5.0
.param trise_start=80u
.param trise_end=100u

* Supplies
vvdda vdda_source 0 pwl(0 0 {tramp} {vlow} {trise_start} {vlow} {trise_end} {vhigh})
rvdda vdda_source vdda 0.5
vvlogic vlogic_source 0 pwl(0 0 {tramp} {vlogic})
rvlogic vlogic_source vlogic 1
vvmid vmid_source 0 pwl(0 0 {tramp} {vlow/2} {trise_start} {vlow/2} {trise_end} {vhigh/2})
rvmid vmid_source vmid 10

* Bias, clock, input
ibias 0 ibias_source pwl(0 0 {tramp} 10u)
ribias_shunt ibias_source 0 100meg
vibias_sense ibias_source ibias 0
vclock clock_source 0 pulse(0 {vlogic} {tramp+0.5u} 5n 5n 495n 1u)
rclock clock_source clk 50
rinp vmid inp 1k

* Host's current-mode inputs, held low: voltage mode
vhost_low host_low 0 0
rhost_mode host_low mode 1k
rhost_stim host_low stim 1k
rhost_amp5 host_low amp5 1k
rhost_amp4 host_low amp4 1k
rhost_amp3 host_low amp3 1k
rhost_amp2 host_low amp2 1k
rhost_amp1 host_low amp1 1k
rhost_amp0 host_low amp0 1k
rhost_pw7 host_low pw7 1k
rhost_pw6 host_low pw6 1k
rhost_pw5 host_low pw5 1k
rhost_pw4 host_low pw4 1k
rhost_pw3 host_low pw3 1k
rhost_pw2 host_low pw2 1k
rhost_pw1 host_low pw1 1k
rhost_pw0 host_low pw0 1k

* DUT
xdut vdda 0 vlogic vmid ibias clk inp out done mode stim amp5 amp4 amp3 amp2 amp1 amp0
+ pw7 pw6 pw5 pw4 pw3 pw2 pw1 pw0 busy clip errand_stim

* Electrode: access resistance, double layer, lead capacitance
velectrode_sense out electrode 0
raccess electrode interface 1k
rcharge interface vmid 10k
cdouble interface vmid 100n
clead out vmid 100p

* Constants for the measures: the control block cannot read parameters
vconst_half_logic const_half_logic 0 {vlogic/2}

* Save
.save v(const_half_logic) v(vdda) v(vmid) v(out) v(done) v(xdut.vm) v(xdut.rel) v(xdut.cclk) v(xdut.cmp)
+ v(xdut.trim5) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)

* Control
.control
set num_threads=1
* XSPICE's bridges would cut trtol from 7 to 1 for the whole circuit, which doubles the time points
* without moving a figure of the logic's edges.
set xtrtol=7
tran 5n 130u 0 200n
rusage all

meas tran t_done when v(done)=v(const_half_logic) rise=1
if t_done < 1e-6
  echo error: DONE never rose
  quit 1
end
if t_done > 75e-6
  echo error: release too late for the low-supply window
  quit 1
end

* code at release
meas tran b5 find v(xdut.trim5) at=$&t_done
meas tran b4 find v(xdut.trim4) at=$&t_done
meas tran b3 find v(xdut.trim3) at=$&t_done
meas tran b2 find v(xdut.trim2) at=$&t_done
meas tran b1 find v(xdut.trim1) at=$&t_done
meas tran b0 find v(xdut.trim0) at=$&t_done
let code = 32*(b5 gt 1.5) + 16*(b4 gt 1.5) + 8*(b3 gt 1.5) + 4*(b2 gt 1.5) + 2*(b1 gt 1.5) + (b0 gt 1.5)
echo code = $&code

* offset at 3.0 V, then at 5.0 V
let out_rel = v(out) - v(vmid)
meas tran offset_low avg out_rel from=75u to=80u
meas tran offset_high avg out_rel from=120u to=130u
let offset_low_signed = 1000 * offset_low
let offset_high_signed = 1000 * offset_high
let offset_magnitude = abs(offset_high_signed)
let drift = offset_high_signed - offset_low_signed
echo offset_low_signed_mv = $&offset_low_signed
echo offset_signed_mv = $&offset_high_signed
echo offset_mv = $&offset_magnitude
echo drift_mv = $&drift
.endc
.end
