* Errand-Stim stability: outer, local, combined and limiter loops, each broken at one node

* Include
.include $ROOT/cells/amplifier.spice

* Sources
vdda vdda_source 0 {vdd}
rdda vdda_source vdda 0.5
vmid vmid_source 0 {vdd/2}
rmid vmid_source vmid 10
iibias 0 ibias 10u
ribias ibias 0 100meg
vinp inp_source 0 {vdd/2}
rinp inp_source inp 1k
* controls at VDDA level through 1 kohm: released, trim at mid-code 32
vhigh high 0 {vdd}
rrel high rel 1k
rrun high run 1k
ren high en 1k
rtrim5 high trim5 1k
rtrimb4 high trimb4 1k
rtrimb3 high trimb3 1k
rtrimb2 high trimb2 1k
rtrimb1 high trimb1 1k
rtrimb0 high trimb0 1k
rrelb 0 relb 1k
rrunb 0 runb 1k
renb 0 enb 1k
rtrimb5 0 trimb5 1k
rtrim4 0 trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* Electrode: access resistance, double layer, lead capacitance
raccess out electrode 1k
rcharge electrode vmid 10k
cdouble electrode vmid 100n
clead out vmid 100p

* DUT
xdut vdda 0 vmid ibias inp out vm nb pb tails_ok trim5 trim4 trim3 trim2 trim1 trim0
+ trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 rel relb run runb en enb amplifier

* Loop breaking
* Every element here is idle (no AC, 1e-18 F holds, 1e12 ohm shorts) until the control block
* switches it on. A hold is 1 F to VSS: open at the operating point, a short at AC.
* outer loop (Blackman at OUT): test current, and a hold on INN that kills the loop
itest_out 0 out dc 0 ac 0
chold_minus xdut.minus 0 1e-18
* local loops (Middlebrook at the output stage's feedback tap): a current across the tap
* resistor acts as a series voltage source in the loop; holds on VM and on either gate
itap out xdut.xoutput.fb dc 0 ac 0
chold_vm vm 0 1e-18
chold_pg xdut.xoutput.pg 0 1e-18
chold_ng xdut.xoutput.ng 0 1e-18
* limiter loops (Blackman at the gate): OUT shorted, test current into the gate, and a hold on
* the limiter's pull mirror that kills the loop
rshort_low out 0 1e12
rshort_high out vdda 1e12
itest_pg 0 xdut.xoutput.pg dc 0 ac 0
itest_ng 0 xdut.xoutput.ng dc 0 ac 0
* The output stage is simulated from its extraction, where the limiter's inner nets are flat.
chold_turn_p xdut.xoutput.xlimiter_turn_p 0 1e-18
chold_turn_n xdut.xoutput.xlimiter_turn_n 0 1e-18
* preamp tail-replica loop (Blackman at the branch node): test current into the branch, and a
* hold on the tails' common gate that kills the loop
itest_branch 0 xdut.xpreamp.branch dc 0 ac 0
chold_ngate xdut.ngate 0 1e-18

* Save
.save i(vdda) v(vdda) v(out) v(vmid) v(xdut.xoutput.fb) v(xdut.xoutput.pg) v(xdut.xoutput.ng) v(xdut.xpreamp.branch)
+ v(xdut.xoutput.xlimiter_turn_p) v(xdut.xoutput.xlimiter_turn_n) v(xdut.ngate)

* Control
* Each crossover is checked before use: a measure that does not cross leaves its vector at -1,
* the figure is not printed, and the run ends with an error.
.control
set num_threads=1
op

* Every probed net must exist: a misspelt one becomes a new floating node, held at 0 V by gmin,
* and quietly moves every loop. The idle limiter mirrors sit within 30 mV of a rail at fast_hot,
* so the test is only that each net is driven.
let probes = 0 * unitvec(7)
let probes[0] = v(xdut.xoutput.fb)
let probes[1] = v(xdut.xoutput.pg)
let probes[2] = v(xdut.xoutput.ng)
let probes[3] = v(xdut.xoutput.xlimiter_turn_p)
let probes[4] = v(xdut.xoutput.xlimiter_turn_n)
let probes[5] = v(xdut.xpreamp.branch)
let probes[6] = v(xdut.ngate)
if vecmin(probes) < 1e-3
  echo error: a probed net is missing
  print probes
  quit 1
end
* limiter cases: the input 0.3 V off VMID, ten times that at OUT, drives OUT into the short
let drive_high = v(vmid) + 0.3
let drive_low = v(vmid) - 0.3
set drive_high = $&drive_high
set drive_low = $&drive_low

* outer loop: T = Z_dead / Z_closed - 1 at OUT, into the electrode model
alter itest_out acmag = 1
ac dec 40 100 1g
let zclosed = v(out)
set plot_closed = $curplot
alter chold_minus 1
ac dec 40 100 1g
let t = v(out) / {$plot_closed}.zclosed - 1
let tdb = db(t)
let tph = 180 / pi * cph(t)
let outer_crossing = -1
meas ac outer_crossing when tdb=0 fall=1
if outer_crossing < 0
  echo error: outer loop gain never crosses 0 dB
  set failed
else
  meas ac outer_phase find tph at=$&outer_crossing
  let pm = 180 + outer_phase
  let ugf = outer_crossing / 1e6
  echo pm_outer_deg = $&pm
  echo outer_ugf_mhz = $&ugf
end
alter chold_minus 1e-18
alter itest_out acmag = 0

* local loops: T = -v(out) / v(fb), outer loop open at AC (VM held), 100 pF alone on OUT
alter chold_vm 1
alter raccess 1e12
alter itap acmag = 1
* PMOS side, MN's gate held
alter chold_ng 1
ac dec 40 100 1g
let t = -v(out) / v(xdut.xoutput.fb)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let pside_crossing = -1
meas ac pside_crossing when tdb=0 fall=1
if pside_crossing < 0
  echo error: pside loop gain never crosses 0 dB
  set failed
else
  meas ac pside_phase find tph at=$&pside_crossing
  let pm = 180 + pside_phase
  let ugf = pside_crossing / 1e6
  echo pm_pside_deg = $&pm
  echo pside_ugf_mhz = $&ugf
end
* NMOS side, MP's gate held
alter chold_ng 1e-18
alter chold_pg 1
ac dec 40 100 1g
let t = -v(out) / v(xdut.xoutput.fb)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let nside_crossing = -1
meas ac nside_crossing when tdb=0 fall=1
if nside_crossing < 0
  echo error: nside loop gain never crosses 0 dB
  set failed
else
  meas ac nside_phase find tph at=$&nside_crossing
  let pm = 180 + nside_phase
  let ugf = nside_crossing / 1e6
  echo pm_nside_deg = $&pm
  echo nside_ugf_mhz = $&ugf
end
* both sides
alter chold_pg 1e-18
ac dec 40 100 1g
let t = -v(out) / v(xdut.xoutput.fb)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let combined_crossing = -1
meas ac combined_crossing when tdb=0 fall=1
if combined_crossing < 0
  echo error: combined loop gain never crosses 0 dB
  set failed
else
  meas ac combined_phase find tph at=$&combined_crossing
  let pm = 180 + combined_phase
  let ugf = combined_crossing / 1e6
  echo pm_combined_deg = $&pm
  echo combined_ugf_mhz = $&ugf
end
alter itap acmag = 0
alter raccess 1k
alter chold_vm 1e-18

* tail-replica loop: T = Z_dead / Z_closed - 1 at the branch node
alter itest_branch acmag = 1
ac dec 40 100 1g
let zclosed = v(xdut.xpreamp.branch)
set plot_closed = $curplot
alter chold_ngate 1
ac dec 40 100 1g
let t = v(xdut.xpreamp.branch) / {$plot_closed}.zclosed - 1
let tdb = db(t)
let tph = 180 / pi * cph(t)
let tail_crossing = -1
meas ac tail_crossing when tdb=0 fall=1
if tail_crossing < 0
  echo error: tail-replica loop gain never crosses 0 dB
  set failed
else
  meas ac tail_phase find tph at=$&tail_crossing
  let pm = 180 + tail_phase
  let ugf = tail_crossing / 1e6
  echo pm_tail_replica_deg = $&pm
  echo tail_replica_ugf_mhz = $&ugf
end
alter chold_ngate 1e-18
alter itest_branch acmag = 0

* source limiter: T = Z_dead / Z_closed - 1 at MP's gate, OUT shorted to VSS, input high
alter vinp dc = $drive_high
alter rshort_low 1
op
let supply_ma = -1000 * i(vdda)
echo short_low_supply_ma = $&supply_ma
alter itest_pg acmag = 1
ac dec 40 100 1g
let zclosed = v(xdut.xoutput.pg)
set plot_closed = $curplot
alter chold_turn_p 1
ac dec 40 100 1g
let t = v(xdut.xoutput.pg) / {$plot_closed}.zclosed - 1
let tdb = db(t)
let tph = 180 / pi * cph(t)
let limit_source_crossing = -1
meas ac limit_source_crossing when tdb=0 fall=1
if limit_source_crossing < 0
  echo error: source limiter loop gain never crosses 0 dB
  set failed
else
  meas ac limit_source_phase find tph at=$&limit_source_crossing
  let pm = 180 + limit_source_phase
  let ugf = limit_source_crossing / 1e6
  echo pm_limit_source_deg = $&pm
  echo limit_source_ugf_mhz = $&ugf
end
alter chold_turn_p 1e-18
alter itest_pg acmag = 0
alter rshort_low 1e12

* sink limiter: T = Z_dead / Z_closed - 1 at MN's gate, OUT shorted to VDDA, input low
alter vinp dc = $drive_low
alter rshort_high 1
op
let supply_ma = -1000 * i(vdda)
echo short_high_supply_ma = $&supply_ma
alter itest_ng acmag = 1
ac dec 40 100 1g
let zclosed = v(xdut.xoutput.ng)
set plot_closed = $curplot
alter chold_turn_n 1
ac dec 40 100 1g
let t = v(xdut.xoutput.ng) / {$plot_closed}.zclosed - 1
let tdb = db(t)
let tph = 180 / pi * cph(t)
let limit_sink_crossing = -1
meas ac limit_sink_crossing when tdb=0 fall=1
if limit_sink_crossing < 0
  echo error: sink limiter loop gain never crosses 0 dB
  set failed
else
  meas ac limit_sink_phase find tph at=$&limit_sink_crossing
  let pm = 180 + limit_sink_phase
  let ugf = limit_sink_crossing / 1e6
  echo pm_limit_sink_deg = $&pm
  echo limit_sink_ugf_mhz = $&ugf
end

if $?failed
  echo error: a loop could not be measured
  quit 1
end
.endc
.end
