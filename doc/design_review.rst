Design review
=============

The plan was reviewed twice by reading it against the specification. Nothing was simulated in
either round; the failing cases below are calculations from the plan's figures and the kit's model
parameters. Each fix went into the plan before the circuits were designed, and each case has a
test or run that covers it. The results of those runs are kept in the Review table.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Open loop, VM's pole is near 5 kHz, so a 4 us bit decides on VM's history: after the reset
       wait VM sits at a rail, and an untrimmed -3.1 mV ends at code 56 instead of 40.
     - serious
     - VM is clamped to VMID while a bit is set, integrates for three cycles and is compared on
       the fifth, so the comparator's offset is divided by the integration gain.
     - top (offset_mv, code), model (code_error)
   * - R2
     - Steering within one pair counts only on the read side, so the DAC is not neutral at
       mid-code and half the mismatch set pins at an end code; the step was 0.55 to 1.6 mV.
     - serious
     - Complementary sink and source arrays on the two read diodes with codes c and 63 - c, units
       of a few tens of nA from a copy of the preamp tail, 0.375 mV a code.
     - untrimmed (trim_step_mv, zero_code)
   * - R3
     - A 1 ms ramp at slow_cold calibrates at 2.4 V with starved tails; at fast_hot the search
       ends near 3.3 V and the circuit then runs at 5.0 V.
     - serious
     - The logic leaves reset only when replica tails of both pairs are in saturation; the offset
       is budgeted at 3 mV at OUT from 2.7 to 5.0 V.
     - make ramps (Recorded runs), supply_rise
   * - R4
     - With VLOGIC late, a threshold detector releases the logic near 0.9 V, where a
       cross-coupled shifter cannot flip; 1.71 V against 5.0 V at ss and -20 C is the worst pair.
     - serious
     - Release needs the static VLOGIC flag; shifters sized for 1.71 V against 5.0 V with 2x
       margin.
     - shifters, por (vlogic_trip_v), make ramps (Recorded runs)
   * - R5
     - S_fb at OUT made the gain and distortion follow the signal through the switch's
       body-effected on-resistance (gain near 11 at slow_cold).
     - serious
     - S_fb at the INN end of Rf, matched always-on switch in the Rg leg.
     - top (gain_vv), thd
   * - R6
     - Output devices sized for swing give 0.6 to 0.7 mA into a short at slow_cold.
     - serious
     - MP and MN sized for 4 mA at the gate-drive ceiling; the limiter sets 5 mA elsewhere.
     - short, swing, top (iq_ma over mismatch), stability
   * - R7
     - Enabling the output with VM at a rail drives OUT near 1 V for 1 us, 1 to 1.5 nC into the
       cuff; a floating input cycle adds ten times its injection.
     - moderate
     - VM clamped across the enable edge, then released together with the input hand-over.
     - top (release_peak_mv, release_charge_nc)
   * - R8
     - Breaking one local loop with the other side and the outer loop closed gives a return ratio
       of about 0.6 that never crosses 0 dB.
     - moderate
     - Each side measured with the other gate held and the outer loop open at AC.
     - stability (pm_pside_deg, pm_nside_deg)
   * - R9
     - CI needs 32 to 49 whole-circuit runs where the plan counted 23.
     - moderate
     - Under 2 minutes a whole-circuit run; faults aimed at short benches.
     - CI time of `signoff run`
   * - R10
     - At slow_cold VDDA settles just below 3.0 V, so a measure at v(vdda) = 3.0 never fires.
     - moderate
     - The moment is taken from the supply source's own ramp.
     - top at slow_cold (cal_time_us)

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The circuit calibrates at 3.0 V and the supply then rises to 5.0 V. The NMOS mirror that
       feeds the PMOS bias diode sees 2 V more across it, so the PMOS tail gains about 3% on the
       NMOS tail and the input offset moves about 1.5 mV, 15 mV at OUT. Every corner calibrates
       at its final supply, so no row saw it.
     - serious
     - The NMOS mirror feeding the PMOS bias diode is cascoded.
     - supply_rise (offset_mv after calibrating at 3.0 V and measuring at 5.0 V, mismatch set)
   * - S2
     - A cross-coupled replica shifter used as the VLOGIC flag is a latch: with VDDA up and
       VLOGIC at 0 V it settles by mismatch and can read ready, ending reset and the VDDA hold
       with no logic supply; the enable shifter can then settle on with the loop open.
     - serious
     - The VLOGIC flag is static (an NMOS gated by VLOGIC against a bias-current load, tripping
       above the shifters' flip voltage); calibration is held in VDDA and the logic reset
       whenever any flag is false.
     - por (ready_without_vlogic, vlogic_trip_v)
   * - S3
     - No bench looked at the current limiter's own loop, so a limiter oscillating between 0 and
       10 mA could read 5 mA as an average and pass.
     - moderate
     - The short bench is a transient with the short applied after release and prints the
       settled current's extreme furthest from 5.5 mA; the stability bench prints the limiter
       loop's phase margin with OUT shorted.
     - short (source_ma, sink_ma), stability (pm_limit_source_deg, pm_limit_sink_deg)

Review of the first cut
-----------------------

The first complete circuit was reviewed by reading its cells and benches and by scratch runs of the
benches at typical, on the schematic. These cases came out of it; the figures are from those runs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - In the top bench at typical, OUT - VMID falls to -10.5 mV at 68.8 us with 10.5 uA into the
       electrode, 0.3 us after the enable edge and 0.7 us before DONE. The release figures were
       measured from DONE, so they missed it.
     - moderate
     - The release peak and charge are measured over 20 us from the enable edge, and the peak
       before it from power-up; all three are rows at every corner and over the mismatch set.
     - top (release_peak_mv, release_charge_nc, pre_release_peak_mv)
   * - C2
     - The preamplifier's tail-replica loop (branch node, follower, ngate, tail units, replica
       tail) had 22 degrees of phase margin at a 46 MHz crossover (stability, Blackman injection
       at the branch node, typical, schematic). The transient benches damp ringing at such
       frequencies, so none showed it.
     - serious
     - A 1 pF capacitor on the branch node makes it the loop's dominant pole.
     - stability (pm_tail_replica_deg)
   * - C3
     - The CPU budget was judged on the wall time of one run inside a loaded CI run, which
       depends on what else runs beside it.
     - moderate
     - The budget is the CPU time of one whole-circuit run on one thread, and the wall time of CI
       on 8 cores, each recorded with the run that made it.
     - Recorded runs, CPU budget

Current mode
------------

The plan of the biphasic current mode was reviewed by reading it against the specification, the
rest of the plan and the netlists of the finished voltage mode. Nothing was simulated in this round;
the figures are calculations with the electrode model (1 kohm in series with 10 kohm parallel
100 nF).

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - CLK stops ten cycles into a cathodic phase at code 63. The sink stays on with the output
       stage off, OUT falls to the sink's floor and the electrode carries about 120 uA of DC at
       3.0 V (210 uA at 5.0 V) for as long as the clock is gone.
     - serious
     - A clock watchdog in the VDDA domain, needing no clock, forces every phase and the array off
       within 5 us and hands the stage back to holding OUT at VMID. The mode's up shifters are
       safe (low) in hold, so a POR or a lost VLOGIC also ends a phase.
     - stim_clock_stop (dac_off_us, residual_mv); watchdog; stim_bench (clock stopped in each
       phase and in the gap)
   * - M2
     - At 3.0 V a code-63 pair runs out of compliance beyond PW 103. At PW 255 only the cathodic
       phase clips, about 96 nC against 128 nC, 25% unbalanced.
     - serious
     - A compliance detector on the sink's and the source's cascode drains ends the cathodic
       phase before the current falls 1%; the anodic phase gets the same count and CLIP reports
       the short pair.
     - stim at PW 255 (stim_long rows: mismatch, residual, CLIP); stim_compliance; stim_bench
       (trips on several cycles)
   * - M3
     - With only S_c and S_a the array's output is open in the lead, so nothing settles, and an
       array that is off in the gap makes the anodic phase pay a start-up that the cathodic phase
       does not (about 20% of the charge at code 1 and PW 1).
     - serious
     - The array runs without a break from the lead to the end of the anodic phase, steered into
       the PMOS mirror's diode in the lead and the gap, with the mirror's output on a dummy.
     - stim_dac (codes 1, 32 and 63 at PW 1, 2 and 80, the 20-run set, settle_error_pct)
   * - M4
     - The 10 kohm leaks charge during the pair, so a balanced pair still ends off zero (+33 mV
       at PW 80, +262 mV at PW 255 and 5.0 V). 200 cycles of balancing left 3.6 mV, and a second
       pair fired on BUSY's fall starts off zero.
     - serious
     - 512 cycles of balancing; the residual is read at BUSY's fall.
     - stim and stim at PW 255 (residual_mv at every corner); make pairs (Recorded runs)
   * - M5
     - AMP and PW reached the DAC and the counters live: AMP moved from 63 to 32 in the gap at
       PW 80 leaves 49% of the charge unbalanced.
     - serious
     - AMP and PW are latched on the accepted STIM edge and drive the DAC and both counts for the
       whole pair.
     - stim (AMP and PW changed in the gap: mismatch_pct); stim_bench (changes in every phase and
       in the gap)

S_fb follows the output stage's enable, as at the first release, and the 5-minute CPU budget of one
pulse run was an estimate, measured before the run entered CI (Recorded runs, CPU budget).

Power-down and cost round
-------------------------

After the current mode's first cut, the plan's new sections on power-down states and on the cost of
the whole circuit, and the mode's handling of the compliance trip, CLIP, late STIM edges and the
watchdog's return, were reviewed by reading them. The figures are calculations from the plan and
the kit's model parameters. N1, N2 and N4 were covered with the cost change; N3 and N5, which
change the watchdog's hand-back and the sequencer, with the repairs of the review of the mode's
first cut (next section).

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - A trim bit of 32 units of 0.42 um drawn as one 13.44 um device lands in another width bin
       of the kit's model, about 20 mV off in threshold; at 32 nA a unit bit 5 then carries about
       0.8 of its 32 units, and the 31-to-32 step near the zero crossing is about -5 LSB.
     - serious
     - A collapsed bit keeps the unit's own device. The plan asked for nf fingers, which keep
       the bin but not the kit's narrow-width threshold term (it takes the total width: 14% off
       at slow_cold), so a bit is the unit's device with m and the kit's mult parameter both at
       N, which also gives the mismatch of N separate draws (Design notes, Cost of the whole
       circuit and power-down states).
     - stim_dac_bits and trim_dac_units (each collapsed bit against N units at its operating
       point, within 0.1%, every corner); stim_dnl, stim_dac and top over the 20-run set before
       and after (Design notes)
   * - N2
     - The stage's OTA tails switched off with the enable cannot bring its leak to 5 nA: the
       gates already sit within about 20 mV of their rails, and the off current of the L 0.5
       output devices with 4.5 V across one of them stays near 25 nA at 85 C, 50 fC at PW 1
       against the 80 fC of 1% at code 1.
     - serious
     - The tails are switched with the enable and the leak is a row at every corner. The drawn
       MN fingers leaked 53 nA, twice the estimate; MN is now L 0.6 (21 nA), and the row's 25 nA
       leaves 30 fC of the code-1 budget at PW 1 for the other errors.
     - stage_leak (signoff/output_stage.toml, extracted)
   * - N3
     - The clock stops in a code-63 cathodic phase; the trip enables the stage with VM clamped,
       and VM's release waits for a clock edge that never comes, so OUT rests at the stage's own
       offset (about 2 mV sigma) against the 1 mV residual.
     - serious
     - The trip releases VM after a delay of its own in the VDDA domain, with no clock.
     - stim_clock_stop: OUT's peak from the trip to 20 us after it, and the residual; watchdog:
       the release delay (V3)
   * - N4
     - At 34 time points a microsecond and 3 to 4 iterations each, a 1.1 ms pulse run needs 112k
       to 150k iterations; with the collapsed bits and KLU it still costs about 0.57 of the
       first cut, 18 minutes, and CI about 35 minutes on 8 cores.
     - serious
     - The budget is measured: one pulse run at 60% of the first cut's CPU or less, side by side
       on one machine; the benches are shortened wherever no row's meaning changes.
     - Recorded runs, CPU budget (stim at typical, first cut against this change); the wall time
       of `.ci/run` in a clean clone
   * - N5
     - STIM rises one or two cycles before BUSY falls; the edge is still in the synchroniser when
       the sequencer returns to idle, and a pair starts just after BUSY's fall.
     - moderate
     - Such an edge is ignored; the sequencer qualifies the rise with BUSY delayed through the
       same two flip-flops.
     - stim_bench cases on both sides of BUSY's fall (V5)

A held up shifter's clamps take the rails that its forced state leaves beside them (`sa` to VDDA,
`sb` to VSS), because its input is frozen high at a watchdog trip but low at a POR.

Review of the mode's first cut
------------------------------

The current mode's first cut was reviewed by reading its cells, its logic and its benches against
the plan, with scratch runs of the block benches. V1 is the charge balance at code 1; V2 to V9 are
the repairs that the reading found. Each has the test that covers it; the Review table gives each
result now.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - Code 1 at PW 1 and 2 missed the 1% of charge balance at fast_hot (2.05% and 1.01%), and
       codes 1, 32 and 63 at PW 1 over the mismatch set. The review blamed the anodic gates'
       charge into the cascode bias and the disabled stage's leak.
     - serious
     - Traced on scratch copies to three causes (Design notes, Charge balance at code 1): the
       dummy cascode's drain at vss made the mirror's drain step at each swap (now it follows
       OUT); the block bench's trapezoid over 100 ns time points misread short phases by up to
       2 pC (each window's charge is now read from the double layer's state); and 2 us windows
       counted the leak twice as long as the hand-off needs (now 1 us).
     - stim_dac at codes 1, 32 and 63, PW 1, 2 and 80, every corner and the 20-run set, with
       the leak and the pair's own charge printed apart (leak_na, pair_charge_pc)
   * - V2
     - stim_clock_stop's window for the DAC's current after it fell ended at `stop_us` read as
       seconds and was never printed, and it read only the six OUT cascodes, not the mirror
       and dummy path.
     - moderate
     - The window runs to the end of the run, and the figure is the array's whole current.
     - stim_clock_stop: the array's current from its fall to the end of the run, under 1% of
       the phase current
   * - V3
     - A watchdog trip raised the stage's enable and released VM at the same moment (N3), and
       the logic clamped VM again for a cycle when the clock returned.
     - serious
     - The trip enables the stage at once and releases VM after a delay of its own in the VDDA
       domain; the sequencer goes straight to balancing on a trip, with the clamp low.
     - watchdog: the release delay at each corner; stim_clock_stop: OUT's peak from the trip to
       20 us after it, 20 mV or less; stim_bench's clock-stop cases
   * - V4
     - The compliance trip ends the cathodic phase two to three cycles after `clip` rises, while
       the trip rows read the current at `clip`'s edge; nothing read the current over the cycles
       that the phase still ran.
     - moderate
     - A row on the clipped PW 255 pair: the current over the last cathodic cycle within 1% of
       its value in the middle of the phase.
     - stim at PW 255
   * - V5
     - A STIM edge that arrives while BUSY is high and leaves the synchroniser after BUSY falls
       started a pair (N5).
     - moderate
     - BUSY goes through two flip-flops beside STIM's, and a rise is taken only if it arrived
       with BUSY already low.
     - stim_bench cases with the edge 50 ns to 2.05 cycles before BUSY's fall and 0.25 cycle
       after it
   * - V6
     - CLIP is to report a pair that met the compliance limit in either phase; the bench did not
       check an anodic trip against those words, and a trip in the lead or the gap's last cycles
       was taken as one in the next phase.
     - moderate
     - A trip counts, for CLIP and for ending the cathodic phase, only if it came while a phase
       was on.
     - stim_bench cases with trips in the first and last anodic cycles, just after the anodic
       phase, in the gap's last cycle and in the lead
   * - V7
     - The idle-current row read the supply only before the first pair, so an array left on after
       a pair would pass.
     - moderate
     - The current is read again after BUSY's fall and after the watchdog's trip, and the larger
       is reported.
     - stim (idle_ma before and after the pair); stim_clock_stop (the supply after the trip)
   * - V8
     - The README's claim that a pair fired on BUSY's fall starts balanced rested on one run at
       fast_hot; the typical run was never finished.
     - moderate
     - The two pairs are recorded at typical.
     - make pairs (Recorded runs)
   * - V9
     - The planted short bit patched the generated netlist, while a designer's slip lives in the
       generator; and no planted fault reached the PMOS mirror.
     - moderate
     - The bit-5 patch changes the generator and the netlist that it writes together; a second
       patch writes the mirror's output side one copy short.
     - faults: stim_bit5_short (stim_dnl), stim_mirror_short (stim_charge_mismatch)
