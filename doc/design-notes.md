# Design notes

Each design failure met while building the first cut, with its cause and its fix. The runs named
are plain ngspice runs of the block benches at the corner given, on the schematic.

## Bias and preamplifier

**Input offset moved 3.0 mV from VDDA 2.7 to 5.0 V** (open-loop bench, typical). The PMOS tail's
current changed by 8% over the range against 2% for the NMOS tail, because the PMOS tail's drain
follows VMID. A replica branch (a PMOS tail unit over an NMOS tail unit, each under a replica of its
pair with the gate at VMID) now sets the NMOS tail's gate, so both tails carry the same current and
move together. The NMOS mirror that feeds the PMOS bias diode is cascoded for the same reason:
with that cascode shorted out, the supply_rise bench at typical (calibration at 3.0 V, offset read
at 5.0 V, scratch run) moved the offset by -3.9 mV at OUT, against -0.46 mV with it.

**Tails 4% apart, with 3% drift** (typical). The W = 2 um replica and the W = 20 um tail differed by
the narrow-width effect. Both tails are now built from ten copies of the replica's own device.

**0.34 mV of drift left** (typical). The main PMOS had twice the output conductance of the main
NMOS. The NMOS length was chosen to match them.

**THD near -45 dBc** (thd, typical). The main PMOS, with 0.6 V of saturation voltage, went into
triode at the top of the swing. Its W/L went to 1.8 with 4 uA bleeds beside each diode load, and the
NMOS length was set again; THD is now -59.99 dBc, 0.01 dB short of the stretch goal.

**The tail-replica loop had 22 degrees of phase margin** (stability, typical, schematic). The loop runs from
the branch node through the follower to ngate, the tail units and the replica tail, and back to the
branch. Its gain crossed 0 dB at 46 MHz, beyond the pole that the follower's 2 uA makes against the
tails' gates on ngate. The transient benches damp ringing at such frequencies, so none of them
showed it. A 1 pF MIM capacitor on the branch node puts the crossover at 2.2 MHz: 84 to 85 degrees
at the three corners, now the row phase_margin_tail_replica. This is the only feedback loop in the
bias path. The bias block's reference stack, the trim DAC's reference chain and the flag replicas
are open-loop mirrors and comparators, as read from their netlists.

**One run of the mismatch set never left reset** (top, 20-run set at typical, sample 10 and, after
the capacitor above moved the draws, sample 17). The PMOS tail flag compared one replica tail unit
against a 1.8 uA sink copied from nb, a margin of 11% at 3.3 V. A Monte Carlo of that comparison
alone over 40 seeds gave a sigma of 5.1% of the unit current, so about one run in 40 held the flag
low. Two local comparisons were tried first, against two tail units with full headroom through a
10:9 NMOS mirror. With those units draining straight into the mirror near 1 V, their larger drain
voltage gave them more than 10% over the replica, and no run left reset at any corner. Under a pair
device like the real one the margin at 3.3 V was 9%, and one run of the 20 still held the flag low.
The flag now compares four replica units against four sinks from nb: the sigma over 40 seeds is
3.2% of the same 11% margin, and all 20 runs of the set leave reset.

**A misspelt probe turned the stability bench's figures wrong without an error.** A hold capacitor
connected to a node name that did not exist (a port's inner name) made a new floating node, and
ngspice's operating point with it moved every loop (stability, typical, schematic): the outer loop
read 61 degrees at 1.18 MHz against 79 degrees at 0.55 MHz. The same happened when the output stage became an extracted,
flattened netlist, where the limiter's inner nets are xlimiter_turn_p and xlimiter_turn_n. The
bench now checks at the operating point that every probed net sits above 1 mV, where gmin would
hold a floating one at 0 V, and fails otherwise.

**tails_ok stayed low at 3.0 V, slow_cold.** The NMOS replica's comparison ratio was effectively
0.99 and its replica tail hung on nb. The replica tail moved to the NMOS tail gate and the threshold
to 0.75 of a tail unit.

**tails_ok rose at 2.6 V at slow_cold, where the offset was still 6.5 mV away from its final value.**
The comparison sink suffered the narrow-width effect. The replica pair now runs at four times the
pair's current density and compares at 0.9 of a tail unit.

## Trim DAC

**Zero code 37.7 at slow_cold and 27.4 at fast_hot** (untrimmed). Long NMOS and PMOS units taken
straight from nb and pb tracked differently over the corners. Both arrays now take their unit
current from one reference chain, a copy of the preamp tail.

**Zero code 28.2 and a 7.0 mV step at fast_hot** (untrimmed). A narrow tail copy, and PMOS units
feeding the NMOS bank without protection, made the NMOS units 27% high. The copy is now four tail
units in series, a PMOS cascode protects the feed, and 14:13 units centre the zero.

**Zero code 36.0 at slow_cold after the bleeds went in** (untrimmed). Single L = 2 um PMOS bleeds and
the loads' unequal diode voltages shifted the neutral point. Stacked bleeds and a 31 um PMOS bleed
width brought it to 32.7.

## Output stage and current limiter

**Sink short-circuit current 6.9 mA at typical and 7.95 mA at slow_cold** (short). The 0.96 um sense
device, nominally 1/500 of MN, carried less current per micron than MN. It is now 1.3 um, about
1/370, which gives 5.2, 6.0 and 4.9 mA at typical, slow_cold and fast_hot.

**Iq 218 uA at typical and 330 uA at fast_hot** with MP built from fifteen 64 um units. Channel-length
modulation at L = 0.5 um, with MP's drain at VDDA/2 against about 0.9 V on the OTA's diode, raised
the mirror ratio. MP is now ten units of 96 um, giving 149, 127 and 228 uA.

**Local loops at 52 to 60 degrees and 2.8 MHz after the Iq cut** (stability, typical). The output
pole, gm over 100 pF, had moved down to about 6 MHz. A 3 kohm zero resistor went in series with each
Miller capacitor and the capacitors came down to 4.0 and 3.5 pF: 64 to 67 degrees at 3.2 to 3.7 MHz.

**No node to break a local loop.** The output stage's ports leave none, and ngspice's `.probe` does
not reach into a subcircuit. A 250 ohm tap resistor between OUT and the OTAs' feedback inputs gives
the injection point.

**Low swing at 5.0 V, fast_hot: 0.234 V from ground** (swing). Near VSS the sink sense device sits at
a large Vds while MN is in triode, so the limiter engages at about 1.1 mA. The swing row holds at
3.0 V, where the drop is 0.04 V; the 5.0 V figure is kept here as a known limitation.

## Output stage layout

**The generator draws MIM capacitors of 30 um at most.** The Miller capacitors of 45 and 42 um are
four units of 22.5 and 21 um each, in the schematic as in the layout. The extra perimeter adds
about 0.8% to each.

**Each R_lim is six straight segments in series.** The generator's bent resistor left its end
contacts without local interconnect, so the segments are drawn straight and joined head to head
in metal1. The schematic has the same six segments.

**Devices with their own guard rings could not abut.** The contacts of two rings met at the shared
corners with 0.004 um between them, and rings held apart need 2 um between HV wells. The devices are
drawn without rings, and each row has one tap ring and one well.

**The first extraction shorted both Miller capacitors and FB to OUT.** The capacitor arrays land
with their centre, not their corner, at the requested point, so the bar meant for the bottom plates
ran through the gap between the top plates. The feedback tap's OUT head sat on the FB track. Each
array is now moved to its intended centre after it is drawn, the tap sits above the FB track, and
LVS matches.

## Comparator, shifters, POR

**Comparator offsets of 7 to 26 mV in the first bench** (typical). Two comparators shared one
inverting input through unequal source impedances, so kickback became a differential error, and
trapezoidal integration at a 0.2 to 0.5 ns step gave wrong decisions near the threshold. The bench
now feeds both inputs through 1 kohm and 1 pF and runs with Gear integration; the systematic offset
is under 0.1 mV.

**On a 1 ms ramp at fast_hot the logic left reset at 2.12 V** (make ramps, output stage extracted).
The bench raises IBIAS with VDDA, so the bias was 4.2 uA there. The POR's sense device trips where
its current meets a copy of IBIAS, so its trip falls with the bias, and the tails' flag compares
currents that both scale with it. The search ran at under half the supply and bias and ended at code
32 against 30, 6.66 mV at 5.0 V against 1.41 mV. With IBIAS at 10 uA from 20 us the same ramp
released at 2.71 V and ended at code 30. Not mended yet: the POR needs a trip that does not follow
IBIAS, or the IBIAS pin a stated condition at power-up.

**An SR latch on the latch nodes loads them by its own state.** Each latch node now drives one
inverter of equal size, and the NOR latch sits behind them.

**POR released at 2.85 V at typical and 2.92 V at fast_hot** in its first form, an NMOS sense device
with its gate at VDDA, which was in triode when the mid-rail inverter switched. Replaced, see below.

**ready rose at VDDA = 0.97 V at slow_cold**, on the ramp and in DC. Below the PMOS threshold the
detector's pull-up died and the NMOS sense read ready. The detector is now a long PMOS with all of
VDDA as its gate drive against a sink copied from nb, whose Vsg at 2 uA spreads only 2.54 to 2.58 V
over the corners, and start-up capacitors hold `hold` high on a fast ramp.

**With IBIAS absent, ready reached 1.29 V at VDDA = 1.3 V.** The bias-present flag lagged a 20 us
ramp on subthreshold current. A 200 fF capacitor to VDDA starts it at not-ready.

**A trip that ignores IBIAS does not mend the 1 ms ramp at fast_hot** (scratch copies of the
whole-circuit run with the output stage extracted, the POR's sense sinks fed from an ideal current
reference instead of nb). The logic left reset at 2.71 V with IBIAS at 5.4 uA and still ended at code
32, 4.21 mV at 5.0 V. With the reference raised so that the release came at 3.04 V (IBIAS 6.1 uA), it
again ended at code 32. The supply at the release is not the cause.

**The trim code follows IBIAS during the search** (scratch copies of top at fast_hot with the 20 us
ramp, output stage extracted). With IBIAS held at 5 uA the search ended at code 32, from 6 to 9 uA at code 31, against code
30 at 10 uA. On the 1 ms ramp a release held to 3.34 V (IBIAS 6.7 uA) ended at code 31 and 0.08 mV,
but DONE came 118.5 us after the supply passed 3.0 V. On this ramp IBIAS is at most 7 uA when DONE
can still come within 100 us, so code and calibration time cannot both be met through the POR.

**No local reference tells 7 uA from 10 uA.** The sense device into a res_high_po load against an
NMOS threshold trips at 2.50 to 2.70 V at the three corners (DC sweeps of scratch decks, schematic), but at 2.23 V and 3.00 V at
the crossings of resistors and transistors (fast_passives_high, slow_passives_low). A bias flag built
on it would release early at one crossing or never at the other. The POR was left as it was, and the
ramp stays a listed miss that needs a stated IBIAS condition at power-up.

## Whole circuit

**Gain read 9.12 in the top bench against 9.98 in the closed-loop bench** (top, typical). The step's
current into the electrode, about 0.2 mA, flows back through the 10 ohm VMID source and moves VMID
by 2 mV, a tenth of the input step. The bench now takes the gain against INP - VMID: 9.97.

**The whole-circuit run took 2 min 10 s** at a 20 ns maximum step (typical), and 2 min 32 s at
slow_cold inside a full sign-off run with eight runs side by side, over the 2 minute budget. A 200 ns
maximum step (the logic's edges still set breakpoints) and a run that ends 10 us after the gain step
give the same figures at typical in 69 s on one thread.

**Search decisions flipped near the threshold** with trapezoidal integration at the whole-circuit
run's step. Gear integration is set in the decks that hold the comparator.

**The POR's release reached the search logic asynchronously**, so the 48-edge count could be one
off where it landed near a clock edge. The logic now takes its reset's release through two
flip-flops.

## Model and logic

**The DAC's neutral code read 31.07, not the 30.3 that the fourteenth feed unit was expected to
give** (dac_neutral in the model bench, typical, output stage extracted). The bit-5 sinks carry 33.0 nA a unit and the sources
32.1 nA, a ratio of 1.03 rather than 14/13, because the extra unit makes up the PMOS array's
higher drain voltage, as it was put there to do. The model takes the measured figure, so the
amplifier's own offset at the neutral code is -0.06 mV at typical rather than about -2.9 mV. The
model's code does not depend on this split, only on the offset at code 32 and the step.

**The model bench failed a recovered operating point** (swing in the model bench, slow_cold, output
stage extracted, on a copy with the trim fault planted). It took ngspice's "Dynamic gmin stepping failed" warning, which true gmin stepping then
recovered from, for a failed simulation. It now fails on ngspice's error lines, failed measures and
aborted analyses only, with a test for the warning.

**Hold slack at the fast Liberty corner was 0.086 ns after routing** (sar_flow, a removal check on
trim[2] from the synchronised reset). The flow had repaired hold to a 0.1 ns margin before routing.
A 0.2 ns margin costs three hold buffers and leaves 0.23 ns.

**Two first tries at a second planted circuit fault were not caught.** With the up shifter's
cross-coupled loads drawn at the output buffers' size, and then with its pull-downs drawn at the
minimum width, both edges still flipped at every corner against 5.0 V (shifters on patched copies, schematic), because the loads
are starved by their stacked hold devices. Neither was kept. The planted circuit faults are the
POR's sense device at L 0.8 instead of 8 (caught by por_release) and the trim DAC's tail copy drawn
in parallel (caught by offset_after_cal).

## Current mode

**The first watchdog's timing followed VDDA** (watchdog, typical and slow_cold, schematic, scratch
runs). Its ramp capacitors were charged from short PMOS copies of pb, with an NMOS threshold: the
ramp ran at 0.8 to 1.1 uA instead of 0.5 uA and the trip came at 2.18 us at typical, and a w=2 l=2
copy that gave 1.1 uA at 3.3 V gave 7.2 uA at 5.0 V with its drain near ground. The ramps now
discharge MIM capacitors hung from VDDA through sixteen series NMOS units of the bias reference's
own size from nb (0.50 to 0.57 uA over the corners at 3.0 and 5.0 V), and the threshold is a long
PMOS against an NMOS stack from nb, 1.64 to 1.82 V below VDDA. A narrow, short PMOS copy of pb with a
large Vsd can carry several times its nominal current at 5.0 V, which is worth keeping in mind
for the other blocks that copy pb.

**The watchdog's clock and arm inputs drew static current** (same runs). They were shifted to VDDA
by an NMOS against a pb load. CLK now goes through a cross-coupled shifter that is switched off and
parked while the watchdog is disarmed, and the arm input's load is a w=1 l=8 PMOS at 0.1 uA, which
clears the latch in 88 to 185 ns.

**The trip came at 3.95 us at slow_cold** with a 1.0 pF ramp capacitor, close to the 5 us bound
once the shifters and the DAC follow. The capacitor is now 21 by 21 um (0.9 pF): 2.50 to 3.66 us
over the corners and the crossings.

**The whole-circuit run took about three times its old CPU time** (top, typical, output stage
extracted, one thread, on a loaded machine): 9051 time points against 5165 before the mode's blocks
were added, with ngspice's `rusage all`. Without the watchdog the same run took 5406 time points,
so most of the increase came from its clock input, which toggled on every CLK edge even while
disarmed and kicked the floating nodes of the gated shifter behind it. CLK now passes a NAND with
arm on VLOGIC, so a disarmed watchdog sees no edge: 6854 time points, and the watchdog bench gives
the same trip times (3.06 and 3.05 us at typical).

**The sequencer bench's detector model dropped anodic trips.** The tripped phase was read through
the loop index inside a `fork ... join_none`, after the loop had moved on, so an anodic trip became
a 10 ns pulse that the synchroniser never saw. The detector model is now a process started by an
event, with its phase set before the trigger.

**The first timing constraint gave the sequencer negative slack** (OpenSTA on a Yosys netlist, before
the flow). The path from the watchdog's input to the phase outputs, which falls without a clock,
had its 500 ns bound eaten by the 500 ns output delay. It now has a one-period bound.

**The sequencer cleared CLIP when MODE went low.** Its first cut cleared every output of the mode in
voltage mode, CLIP included, so a host that switched back to voltage mode after a clipped pair lost
the report. CLIP now holds until the next accepted STIM, as the mode's sequence says, and the case
that expected the old behaviour expects the new one.

**The DAC's full scale read 10.6% high at fast_hot** (stim_dnl, schematic, scratch run). The PMOS
copies of pb that feed its reference ran at up to 4 V of drain voltage against about 1.2 V at the
bias block's own reference. A cascode now holds their drains one reference Vsg below VDDA: full
scale is 498 to 504 uA over the corners.

**The mirror's input read 0.65% above the array at fast_hot.** At 3.7 V of drain voltage, impact
ionisation in the idle cascodes drew about 3 uA of substrate current from the mirror's diode. An
NMOS level device between the mirror and the idle cascodes keeps them under about 2.6 V, and the
idle and cathodic currents now agree within 0.1%.

**The sink lost 0.5% from OUT at VMID to 0.6 V** (stim_compliance, schematic). The per-unit
cascodes were L 0.5, with too little output resistance. They are now per-bit cascodes of 16 um and
L 2 a unit, and the loss is 0.07 to 0.09%.

**The PMOS mirror's ratio rose 0.7% at fast_hot.** Drain-induced barrier lowering in L 0.5 cascodes
moved the mirror's drains, and the mirror devices sat near triode at 0.23 V. The cascode bias now
puts the mirror's drains 0.32 to 0.41 V from VDDA at full scale, and the ratio at VMID is within 0.1%
at codes 1 and 63 at every corner.

**Every anodic phase at code 1 lost 0.25 pC** (stim_dac, typical, schematic). A switch under a
fixed-gate PMOS cascode left the cascode's source floating just below conduction, and each phase
paid for the step back. The mirror is now steered by its cascodes' gates, so its drain never
moves. In the same way the NMOS OUT cascodes' gate line, pulled to 0 when `on` fell, took 0.3 pC
from OUT through its overlap at the end of every anodic phase; it is now held by a switch that
opens with `on`. An unused bit's OUT cascode is held off, because its units' switches still move
with `sink` and their charge came back from OUT through a live cascode (+0.06 pC at code 1).

**Code 1 at PW 1 and 2 misses the 1% charge mismatch** (stim_dac at fast_hot: 3.66% and 1.98%, 0.30
and 0.32 pC; the 20-run set at typical: 1.69% and 1.08% worst). Every other case is 0.92% or less.
About -0.08 pC of it comes from the anodic cascode's gate edge, which kicks the mirror's cascode
bias by 35 mV (measured on the cascode's own current at typical); doubling the bias node's hold
capacitor and a four times stronger gate driver did not move it. At fast_hot a further error grows
with PW (3.4 pC at code 1 and PW 80, about 43 nA on OUT during the pair), which may be the disabled
output stage's leakage at 85 C; that was not checked. Both stay listed in signoff/pending.

**The compliance bench took over 11 minutes a run** as a DC sweep of OUT, with gmin stepping at
every point. It now ramps OUT slowly in a transient (about 15 s) with Gear integration, since the
trapezoidal rule rang at the control edges.

**The compliance detector's source side read high at 0.5 V below VDDA at fast_hot**, tripping 0.52 V
from the rail. Its sense device went from 40 to 4 um: the trip is 0.35 to 0.45 V from either rail
with the current 0.86% or less below its value at VMID.

**A whole-circuit run in current mode takes about 35 time points a microsecond** (stim_clock_stop,
typical, output stage extracted, ngspice's `rusage all` and the saved time axis). The run's nodes
step by step alternate in sign at every time point, most of all the floating nodes of switched-off
stacks (the held shifters' inner nodes, the DAC's taps and bias lines with the array off), some a
few tens of mV beyond a rail, and the truncation error keeps the step near 30 ns even with the clock
stopped. `set xtrtol=7` (XSPICE would otherwise cut trtol to 1 for the whole circuit) and
`.option bypass=1` took the voltage-mode top run from 6854 to 3919 time points and from 143 to 40 s
of analysis on a loaded machine, with the same code, offset (0.2146 against 0.2153 mV) and
release peak, so every whole-circuit deck now sets both. The current-mode runs still cost 8 to 20
minutes of CPU each, over the 5 minutes budgeted for one pulse run (Recorded runs, CPU budget).
The stim_dac block bench keeps the default: bypass moved its code-1 charge error by 0.013 pC.

**The double layer was still settling from the release when the pair started** (stim_clock_stop,
slow_cold, output stage extracted). With STIM 50 us after the release, the residual read 1.41 mV
at slow_cold, where the calibrated offset put 2.5 mV on OUT and the double layer had covered only
half of its way to it. The pair now starts 330 us (3.5 time constants) after the release.

**The long pair's run stopped on the bench's own gap check** (stim at PW 255, slow_cold, output
stage extracted). The bench checks that the host's change of AMP and PW falls in the gap, with the
gap's place computed from PW; a compliance trip ends the cathodic phase early and moves the gap, so
the check failed a pair that had run correctly, after 40 minutes. The check now applies only where
the host changes AMP or PW.

## Cost of the whole circuit and power-down states

**A bit drawn as nf fingers of the unit's width did not behave as N units** (scratch operating
points at tt, ss and ff, 37 C, and the trim_dac_units bench on scratch copies, schematic). Bit 5 of
the trim DAC as `w=13.44 nf=32` matched 32 units of 0.42 um within 0.0002% at typical under
ngspice's `ngbehavior=hsa`, which bins a fingered device by its finger width, but read 14.0% off at
slow_cold and 10.5% at fast_hot: the kit's model subcircuit scales its corner threshold shift by a
narrow-width term that takes the instance's total width. Without that behaviour setting ngspice
bins by the total width, and the same bit read 15% low at typical. A 16/2 stim unit as
`w=512 nf=32` was 0.6% off at ss and 0.5% at ff. A collapsed bit is now the unit's own device with
`m=N` and the kit's `mult=N`: `m` multiplies the device, and `mult` divides its threshold mismatch
by the square root of N, which is the statistics of N separate draws. trim_dac_units,
stim_dac_bits and the preamp's tails (ten units, and four in the PMOS replica) use it; the two
benches read 2e-9% and 7e-4% or less against N separate units at every corner.

**The collapsed bits moved the mismatch sets' draws, not their spread** (signoff sim of the
benches named, schematic with the output stage extracted, the first cut against the collapsed
arrays, each over the same 20 seeds). The DNL over the set read 0.042 to 0.344 LSB before and
0.036 to 0.283 LSB after. The top bench's offset read 0.092 to 3.309 mV (sigma 0.84 mV) before
and 0.134 to 3.293 mV (sigma 1.01 mV) after, codes 18 to 41 against 20 to 39. The DAC block's
charge mismatch kept every case but code 1 at PW 1 and 2 at 0.924% or less, against 0.920% before;
code 1 at PW 1 went from 1.688% to 1.722% worst (next note). The netlists differ in the order of
their random draws, so the samples cannot be compared one by one.

**Unused DAC taps were recharged from the mirror's diode** (stim_dac, code 1, typical, schematic).
In the first cut an unused bit's taps floated and climbed from 0.58 to 0.66 V through its idle
cascode during the gap and the anodic phase, drawing about 13 nA from the mirror's input. That
current offset part of code 1's fixed charge error. With the taps clamped to the cascode bias while
unused, code 1 at PW 1 and 2 reads 0.888% and 0.363% at typical against 0.870% and 0.277% before.
Both cases stay listed with the code-1 rows.

**Floating nodes of the first cut** (held_states and stim_dac_bits, operating points at each
corner, schematic; raw_steps on scratch runs of top and stim at typical). The held up shifter's
`sa`, `sb` and `tb`, the POR's `extra` and its NAND stack, the comparator's tail with its clock low,
the hold gate's and the compliance detector's stack nodes, five stack nodes of the watchdog and,
in stim_dac, the feed, both reference taps, the mirror's taps, idle_join, every unused bit's taps
and the OUT cascodes' gate line had no DC path in one state or another; 39 of 542 nodes of the
control blocks sat more than 0.3 V from their state's level. With the array off, stim_dac's feed
rested at 3.63 V on a 3.3 V supply and a scratch operating point at code 1 sank 10.3 uA instead of
8.0 uA. Each node now has a clamp gated by its block's own enable, to the level that its
neighbour is forced to. The up shifter lost the hold devices that its forced state makes
redundant (18 to 16 devices) and clamps `sa` to VDDA in hold.

**The slimmer shifter without its pull-up in hold moved OUT before release** (top at the three
corners). With only the weak cross-coupled load lifting `a` while VDDA ramps, the peak of OUT -
VMID before the enable edge read 5.07, 8.87 and 3.32 mV against 2.63, 5.09 and 2.03 mV. The
forcing device stays.

**Clamps on the watchdog's untripped stack drew crowbar current** when their gates were the slow
sense nodes: 3.95 uA instead of 1.59 uA tripped at fast_hot, with 0.2 mA peaks at each trip. The
latch's output now heads the PMOS stack and both clamps switch with it: 1.60 uA.

**raw_steps flags nodes that are not floating.** On a scratch top run at typical the trim DAC's
bias nodes stepped back and forth by 15 to 55 uV at almost every point. With `.option bypass=0`
the same nodes step by a few nV with the same time points, so the steps come from bypassed devices
and not from a missing DC path. A node that still drifts with bypass off is a floating one.

**The clock sets the time step, not the floating nodes** (stim at typical, first cut and this
change, saved time axis). Between pairs each CLK edge is a pair of breakpoints of its PULSE source,
after which ngspice starts again at a tenth of the step before and doubles it up to the 100 ns
maximum: 17 points each half cycle, 34.5 a microsecond, with or without the floating nodes. While
the watchdog is armed its clock shifter and ramp resets switch on every edge and the truncation
error holds 80 to 97 points a microsecond. The ties therefore did not cut the time points (top at
typical: 3513 accepted before and 3564 after); the cost came down through fewer devices and KLU.
A 200 ns maximum step gave 46829 accepted points against 48923 and no shorter run.

**KLU moved the whole-circuit figures by the solver's rounding only** (top at the three corners,
output stage extracted, the same circuit with and without `.options klu`). The offset moved by
0.004 to 0.037 mV, the release peak by up to 0.21 mV, the gain by 0.003 V/V and the supply current
by 0.02 uA, each far inside the digit that its row needs; the trim code and the calibration time
were the same. The factor and solve time of a pulse run fell from 273 to 109 s.

**The stopped clock's source kept cutting the time step** (stim_clock_stop at typical). The bench
gated a free-running PULSE source with a B-source, so its breakpoints went on after the clock had
stopped. A PULSE source with the number of pulses that end before the cut gives the same waveform;
the run went from 868 s of analysis on a loaded machine to 292 s, with 20843 time points.

**The disabled output stage leaked 61 nA into OUT at fast_hot** (stage_leak, extracted, OUT 0.5 V
below VDDA). Switching the OTA tails off with the enable put both gates on their rails and took it
to 53 nA, not the 1.5 times the plan expected. The drawn MN fingers are 6 um wide and fall in a
leakier bin of the kit's model than the schematic's 48 um devices (35 nA on the schematic): at
4.5 V across L 0.5 the leak is drain-induced barrier lowering. MN, OTA_P's mirror pair and the
sink sense device are now L 0.6: 20.5 nA extracted, with the sink short-circuit current at
4.71 to 5.53 mA and the NMOS local loop at 61 to 63 degrees. The layout's output columns went from
a 7.6 to an 8.0 um pitch for the longer fingers' diffusion spacing.

**Switching the stage's OTA tails off moved the DAC's balance at PW 1** (stim_dac at code 1 and 63,
PW 1, typical and fast_hot, the collapsed array with each variant of the stage, extracted). With
the first cut's stage code 63 at PW 1 read 0.473%; with the tails switched off it read 0.703%, and
with MN at L 0.6 as well 0.774%. Over 60 runs of the mismatch set the means at PW 1 went from
0.42% to 0.75% (code 32) and from 0.48% to 0.74% (code 63), with 8 and 2 runs over 1%. The
stage's own capacitance at OUT is 9.27 to 9.30 pF at VMID - 0.5 V, VMID and VMID + 0.5 V in both
stages, and the charge that the stage takes from OUT in each phase is the same within 0.02 pC;
what moved is the DAC's own charge (cathodic 501.8 to 501.5 pC, anodic 504.2 to 505.0 pC). With
the stage given a bias of its own, the first cut's stage read 0.552% and the new one 0.711%, so
part of the first cut's margin came from the OUT steps coupling into nb and pb through the live
tails. The rest was not traced then, and the cases stayed under the two charge-mismatch rows in
signoff/pending; code 1 at fast_hot went the other way, 3.49% to 2.05%, with the smaller leak. The
later tracing points to the block bench's reading of the charge (Charge balance at code 1, and the
mode's repairs); that shift itself was not run again with the new reading.

**The untrimmed offset's reported sigma moved from 23.9 to 37.1 mV** (untrimmed over the 20-run set
at typical, in the sign-off run of this change). The collapsed preamp tails changed the order of the
random draws, not their spread: over 60 runs the circuit before and after that change gave 31.7 and
31.8 mV, and the 20-run figures of the two were 22.0 and 37.1 mV.

## Charge balance at code 1, and the mode's repairs

**Code 1's anodic phase paid for the mirror drain's step, not for the cascode bias's kick**
(stim_dac at code 1, PW 1 and 2, typical, schematic with the output stage extracted, and scratch
copies of the same deck). The review of the first cut blamed the anodic steering's 0.7 pC into
`cascode_p` at each edge. A scratch run with the dummy cascode draining into an ideal source at
VDDA/2 instead of vss took code 1 at PW 1 from 0.91% to 0.26% at typical: at 8 uA the PMOS
cascodes (L 0.5) need 29 mV more Vsg with their drain at OUT than at vss, so `mirror_tap` stepped
up at each swap to the anodic cascode, and the charge that the mirror's large drain took for that
step came out of the anodic phase (about 0.07 pC). The dummy's drain now follows OUT through an
NMOS follower of OUT (gate only) and a PMOS follower of that, 0.06 V below to 0.41 V above OUT over
the corners and codes (scratch operating points in the lead and the gap), with their clamps. Code 1
at PW 1 read 0.17% at typical with the same bench. At code 0 with the array on, no current runs in
the mirror and the follower, and stim_dac_bits' operating point of that state converged only by
ngspice's transient fallback (the clean-clone CI run of 54cbe8c noted it); a 0.1 uA source from pb,
fed from the follower's switched supply, now holds the dummy's drain there, and all 28 held states
converge directly at the three corners. Nine devices in all.

**The block bench misread the charge of short phases** (stim_dac at code 63, PW 1, typical, a
scratch copy at a 10 ns maximum step against the bench's 100 ns). The bench integrated the access
current, whose edges have the lead's 100 ns time constant, by the trapezoid over its time points;
with gear integration those points do not carry the capacitors' charge exactly, and the cathodic
and anodic windows came out 502.7 and 504.9 pC at 100 ns against 502.5 and 502.1 pC at 10 ns,
while the DAC's own pin charge was 503.1 and 502.7 pC at both steps. The 0.43% that code 63 read
at PW 1 was mostly this error, and the mismatch set's runs over 1% at code 32 and 63 came from it
with the mirror's ratio on top. Each window's charge is now read from the electrode's own state:
the double layer's change of charge plus the integral of its voltage over Rct, both slow signals.
With that, code 63 at PW 1 reads 0.25% at typical, and the earlier note's untraced part of the PW-1
shift with the stage's tails (Cost of the whole circuit and power-down states) fits a change of
the edges' time points rather than of the charge.

**The windows counted the disabled stage's leak for 2 us past each phase** (stim_dac, fast_hot,
schematic with the output stage extracted).
With 14.4 nA into OUT from the disabled stage and the DAC's own off devices at fast_hot (an
operating point before any control moves; 12.3 nA of it the stage's), 2 us windows added
0.086 pC to Qc - Qa at PW 1, 1.1% of 8 pC. The lead hands its charge to the electrode with a time
constant of 100 ns, so the windows now end 1 us after each phase: 0.058 pC. The bench prints the
leak (`leak_na`), its share of the mismatch (`leak_charge_pc`) and the rest (`pair_charge_pc`):
at fast_hot code 1 at PW 1 reads 0.72%, of which the pair's own is -0.0001 pC.

**Smaller OUT cascodes and stiffer cascode gates were tried for the PW-1 edge charge and left out**
(stim_dac at code 1 and 63, PW 1, three corners, schematic with the output stage extracted, before
the bench's charge reading was mended).
Cascodes of L 1 and 8 um a unit took code 63 from 0.73% to 0.49% at typical but raised code 1 at
fast_hot to 0.93% with more leak; L 0.5 missed the sink trip row at slow_cold (2.1%). A
five-times larger hold capacitor on the OUT cascodes' gate line and gate switches scaled with the
bit moved code 63 by 0.1% at most. Most of what they chased was the integration error above.

**A STIM edge just before BUSY's fall started a pair** (stim_bench, Icarus; review N5). The
sequencer took any synchronised rise once it was back in idle, so an edge that arrived in the last
two cycles of balancing left the synchroniser after BUSY fell and started a pair. BUSY now goes
through two flip-flops beside STIM's, and a rise counts only if it arrived with BUSY already low.
Cases place the edge from 50 ns to 2.05 cycles before the fall (no pair) and 0.25 cycle after it (a
pair); four of them failed on the old logic.

**Compliance trips were judged by the phase they were seen in, not the one they came in**
(stim_bench). A trip seen up to two edges after a phase counted for the phase then running, so a
trip in the gap's last two cycles raised CLIP in the anodic phase, and one late in the lead cut the
cathodic phase to one cycle. A trip now counts, for CLIP and for ending the cathodic phase, only if
a phase, delayed through the same two edges, was on when the detector was sampled.

**A watchdog trip went through the enable cycle, so the logic clamped VM again** (stim_bench;
review N3). When the clock returned, the sequencer's enable cycle raised the clamp for one cycle
after the analog side had released VM. On a trip the sequencer now clears the clamp with the array
and goes straight to its 512 cycles of balancing. When the clock stops in the last two anodic
cycles, the pair ends normally before the trip has passed the synchroniser, and the one enable
cycle with VM clamped stays, as after any pair.

**The stim bench's model of the detector could not trip outside a phase, and its balance check
failed a pair that the watchdog cut after its end** (stim_bench). The model now reads the live
phase and gives a one-cycle pulse outside one, and any watchdog trip of a pair frees it from the
balance check.

**The watchdog's release delay** (watchdog and stim_clock_stop at the three corners, schematic with
the output stage extracted; review N3). The trip still forces the mode's shifters and the stage's
hold at once; VM's clamp shifter now takes its own hold, the POR's hold or the trip delayed. A
0.2 uA sink from nb discharges a 0.4 pF MIM capacitor from VDDA while tripped, and three inverters
sharpen its crossing of about half of VDDA: 3.6, 4.2 and 4.3 us at typical, slow_cold and fast_hot,
3.0 to 6.0 us over the crossings. Ten devices; the POR empties the ramp at once (the clamp's hold
follows stim_hold within 6 ns), and the ramp is back at VDDA within 190 ns of the trip's clearing.
A plain inverter on the ramp took 0.51 us for its edge and up to 90 uA through it at fast_hot; a
narrow, long first stage holds that to 10 uA with a 7 to 11 ns edge. A pull-down from the output
back onto the ramp, tried for a sharper edge, gave the whole circuit's single 40 ns step across the
trip a second solution with the ramp already at VSS, so VM was released with the enable; the ramp
has no feedback.

**stim_clock_stop's reading after the trip** (stim_clock_stop at the three corners, schematic with
the output stage extracted). The window of
`dac_after` ended at `stop_us` read as seconds and the figure was never printed; it now runs to the
run's last point and is printed. The array's whole current (both cascodes of every bit, the
reference's and the mirror's two) falls under 1% of the phase current 2.5 to 3.7 us after the last
CLK edge and stays there; for about 0.1 us after the OUT cascodes let go the mirror's output side
still carries the array's last current to the dummy (7 to 16% of the phase current), so the whole
current's fall is timed on its own. OUT still sits where the phase put it at the trip (about
-0.5 V, the phase current across the access resistance), so OUT's peak is read from the moment the
enabled stage first brings OUT back to VMID (0.4 to 0.6 us after the trip): 10.2, 13.3 and 10.5 mV.

**The last cathodic cycle's reading caught the switching edge** (stim at PW 80 and 255, typical and
slow_cold, schematic with the output stage extracted, review V4). The electrode current collapses 3 to 4 ns before sink's 50% crossing, and a
1 us window ending at that crossing read a 0.17% drop from the edge alone. The window ends 20 ns
before sink's fall; ending it 10 ns or 20 ns before gave the same figure within 0.0002% at every
corner. The clipped pair's last cycle reads 0.35% and 0.40% below the phase's middle at typical and
slow_cold, 2.7 and 2.1 us after the detector's trip.

**A measure that found nothing voided the whole run** (stim at typical, PW 80). The trip's time was
read with a `when` on the detector's output, which finds nothing in an unclipped pair, and the
lines that used it left signoff without any figure of the run. The bench now takes the detector's
largest value over the phase first and looks for its crossing only where there is one.

**The second STIM at a fixed time missed BUSY's fall whenever the first pair clipped** (make pairs
at typical). The bench fired it from the nominal PW 255; at typical the first pair clips at 164
cycles, so BUSY fell about 180 us before the STIM, and the bench's check stopped the run, which is
why the typical case never finished. The bench's host now reacts to BUSY: a 1 uA source charges
1 pF while BUSY is low, and STIM rises when that node passes 1.5 V, about 1.5 us after the fall.

**ngspice pastes a brace expression into a B-source without parentheses** (stim, scratch runs):
`i={pairs > 1 ? 1u : 0} * (...)` became a conditional that took the rest of the expression as its
else branch. Each such value is now a `.param` of its own, used by name.
