# Review table

Each serious or moderate finding of the Design review (both rounds of the plan and the review of
the first cut, the current mode's round, the power-down and cost round and the review of the
mode's first cut) with the test or run that covers it in the project and its result now. Figures
are from the clean-clone CI run of the code-1 and repairs change (`.ci/run` on 767473a, 2026-12-25,
the same run as the README's table), on transistors with the output stage extracted, unless another
run is named.

| Finding | Test or run | Result now |
|---|---|---|
| R1 calibration decided on VM's history | top: offset_mv and code at three corners and over the 20-run set; model: code_error at three corners | met: offset 0.20, 2.03 and 1.41 mV at typical, slow_cold and fast_hot, 3.28 mV worst over the 20 runs. The final code is the one just below the untrimmed bench's zero crossing at each corner (31 against 31.06, 32 against 32.73, 30 against 30.36), and the model, calibrated with the same sar_cal and its parameters from the block benches of the same corner, lands on the same code at each corner (code_error 0, 0 and 0 against 1) |
| R2 trim DAC neutral and step | untrimmed: trim_step_mv and zero_code; model: dac_neutral_code and offset_own_mv, each at three corners | step 3.72, 3.06 and 4.19 mV at OUT; zero crossing at code 31.06, 32.73 and 30.36, inside 31.5 +/- 2. The DAC's own neutral code, from its bit-5 currents, is 31.07, 31.33 and 30.88, so the amplifier's own offset at OUT is -0.04, -4.26 and 2.12 mV |
| R3 slow ramp calibrates a starved amplifier | tails_ok in the reset (top), supply_rise over the 20-run set, make ramps | supply_rise: 3.72 mV worst at 5.0 V after calibrating at 3.0 V. make ramps (Recorded runs, made on earlier circuits): at slow_cold a 1 ms ramp releases the logic at 2.69 V and ends one code from the 20 us ramp, 0.79 mV. At fast_hot, with IBIAS rising with VDDA, the logic leaves reset at 2.12 V and ends two codes away, 6.66 mV against 1.41 mV. Scratch runs show that the code follows IBIAS during the search, so a different POR trip does not mend it. The miss is listed as `ramp_bias` in signoff/pending |
| R4 late VLOGIC and the shifter at 1.71 V against 5.0 V | shifters at each corner (level_up_rise, level_up_fall, level_up_hold); por (vlogic_flag_trip); make ramps | both edges flip at every corner against 5.0 V; the static flag trips at 1.27 to 1.36 V. With VLOGIC 200 us late at slow_cold and 5.0 V the logic waits for it and ends at the same code and offset as with VLOGIC on time, 49.5 us after VLOGIC is up. DONE stays under 0.39 V until release in every ramp run |
| R5 S_fb at OUT | top: gain_vv at three corners; thd at typical | gain 9.96 to 10.01 V/V; THD -60.13 dBc at typical, meeting the stretch goal |
| R6 output devices too small for the short | short and swing at three corners; top iq_ma over the 20-run set; stability | short 4.49 to 5.68 mA; swing drops under 0.07 V; iq 0.21 to 0.30 mA over the set; local loops 61.0 to 63.8 degrees |
| R7 release kick | top: release_peak_mv, release_charge_nc and pre_release_peak_mv, from the enable edge, at three corners and over the 20-run set | release peak 7.7, 6.1 and 9.6 mV at typical, slow_cold and fast_hot, 11.2 mV worst over the set, against 20 mV; charge 0.057 nC worst; peak before the enable edge 5.6 mV worst |
| R8 local loops unmeasurable | stability: pm_pside_deg and pm_nside_deg with the other gate held, combined loop, crossovers | 61.0 to 63.8 degrees at 2.9 to 3.3 MHz; combined loop 72 to 75 degrees |
| R9 CPU time | one top run's CPU time; the whole CI run's wall time | 23.8 s of CPU time for a top run at typical on one thread (Recorded runs, CPU budget), against 2 minutes; CI's wall time is under Recorded runs, CPU budget |
| R10 cal_time at slow_cold | top at slow_cold: cal_time_us from the source's own ramp | 49.5 us at slow_cold |
| S1 offset against a rising supply | supply_rise over the 20-run set (offset_after_supply_rise) | 3.72 mV worst at 5.0 V after calibrating at 3.0 V, against 10 mV |
| S2 VLOGIC flag as a latch | por (vlogic_flag_trip); shifters (level_up_hold) | static flag tripping at 1.27 to 1.36 V; the shifters hold their safe state with VLOGIC at 0 V at every corner |
| S3 limiter loop | short as a transient after release; stability (phase_margin_limit_source, phase_margin_limit_sink) | settled currents 4.49 to 5.68 mA; limiter loops 55.9 degrees worst (sink, slow_cold) |
| C1 enable edge kicked OUT before DONE | top: release rows from the enable edge, as in R7 | as in R7 |
| C2 tail-replica loop | stability (phase_margin_tail_replica) | 83.9 to 85.3 degrees with 1 pF on the branch node |
| C3 CPU budget judged on a loaded run | Recorded runs, CPU budget | as in R9 |

## Current mode

The mode's own round of review (M1 to M5) with its tests. The figures are from the clean-clone CI
run of this change (`.ci/run` on 767473a, 2026-12-25): the whole-circuit benches stim and stim_clock_stop
on transistors with the output stage extracted, with the pair starting 330 us after the release,
and the block benches stim_dac, stim_dnl, stim_compliance and watchdog on their schematics, with
the output stage extracted where the bench holds it.

| M1 stopped clock leaves the phase on | stim_clock_stop (dac_off_us, residual_mv) at three corners; watchdog (trip times, no false trip at 1 MHz with 50 ns edges and 40/60 duty, latched, reset); stim_bench (the clock stopped in each phase and in the gap) | met: the DAC's current is under 1% of its phase value 2.95, 3.55 and 2.49 us after the last CLK edge at typical, slow_cold and fast_hot (the array's whole current 3.06, 3.66 and 2.55 us), and the double layer is back within 0.29, 0.35 and 0.30 mV of its value before the pair 500 us later. The watchdog bench trips 3.06, 3.62 and 2.49 us after the last edge (clock stopped low), with no false trip at 1 MHz |
| M2 compliance at PW 255 | stim at PW 255 (stim_long_mismatch, stim_long_residual, stim_long_clipped, stim_long_not_clipped); stim_compliance (current within 2% at 0.5 V from either rail, the detector tripping before 1%); stim_bench (trips on the first, a middle and the last cathodic cycle and in the anodic phase) | stim_compliance: the sink loses 0.16, 0.13 and 0.23% and the source 0.34, 0.24 and 0.60% at 0.5 V from the rail; the detector trips with the current 0.44 to 0.86% down, and stays quiet at 0.5 V from either rail. At PW 255 the pair clips at typical and slow_cold with CLIP high and runs its 255 cycles at fast_hot with CLIP low: mismatch 0.079, 0.018 and 0.176%, residual 0.40, 0.25 and 0.89 mV. The clipped pair's last cathodic cycle carries 0.35% and 0.40% less than the phase's middle at typical and slow_cold |
| M3 settling lead and cold anodic start | stim_dac at codes 1, 32 and 63 and PW 1, 2 and 80 at three corners and over the 20-run set at typical (mismatch_pct, mismatch_pc, settle_error_pct) | met: the lead leaves the array within 0.0021% of its current. Mismatch 0.72% or less in every case at every corner (worst code 1 at PW 1 at fast_hot, nearly all of it the disabled stage's leak over the two windows), and 0.74% or less over the 20-run set (V1) |
| M4 residual from the electrode's leak | stim (residual_mv at every corner) and stim at PW 255; make pairs (Recorded runs) | at PW 80 the double layer at BUSY's fall is within 0.089, 0.035 and 0.069 mV of its value before the pair at typical, slow_cold and fast_hot; at PW 255 0.40, 0.25 and 0.89 mV. make pairs: the second pair, fired 1.5 us after BUSY fell, starts within 0.41 mV and ends within 0.41 mV of the value before the first at typical (this change's circuit), and 0.86 and 0.89 mV at fast_hot (the circuit before the code-1 repairs) (Recorded runs, Two pairs) |
| M5 AMP and PW live | stim (AMP stepped from 63 to 32 and PW from 80 to 40 in the gap); stim_bench (changes in every phase and in the gap) | cathodic charge 40.20, 39.84 and 40.28 nC against 40.3 nC +/- 5%, mismatch 0.020, 0.078 and 0.148%; stim_bench: failures = 0 over 52 cases |

## Model, logic and planted faults

The model's agreement with the transistors is the row model_trim_code above (R1). The logic's own
rows come from one run each, in the clean-clone CI run of this change: `sar_bench` gives failures =
0 over its 21 cases, `stim_bench` failures = 0 over its 52 cases, `sar_reset` unknown_outputs = 0 on
the combined logic, and `sar_flow` routes the combined logic with 0 violations, setup slack 495.8
and 498.9 ns and hold slack 0.88 and 0.23 ns at the slow and fast Liberty corners. The model's
code error is 0 at each corner in the same run.

Every planted fault was caught in the clean-clone CI run of this change (`.ci/run` on 767473a, 2026-12-25),
each on the copy that `signoff run` patches:

| Fault | Slip | Caught by | Result |
|---|---|---|---|
| trim_copy_parallel | the trim DAC's tail copy drawn with its four units in parallel | offset_after_cal | 9.25 to 15.56 mV over the three corners (15.56 mV at slow_cold): 2 corners outside. On a patched copy the model bench's trim_step_mv reads 15.35 mV against 3.72 mV at typical, and its offset_code32_mv -920 mV against 3.41 mV |
| por_sense_short | the POR's sense device at L 0.8 um instead of 8 um | por_release | 1.334, 1.452 and 1.234 V at typical, slow_cold and fast_hot, all 3 corners outside 2.4 to 2.9 V |
| sync_reset_dropped | the reset synchroniser without its asynchronous reset | sar_reset | 6 unknown outputs |
| tap_on_fb_track | the feedback tap drawn on the FB track (signoff/output_stage.toml) | LVS of output_stage | FB merged into OUT: 22 nets in the layout against 23 |
| anodic_count_from_pw | the anodic phase counted from the latched PW instead of the cathodic cycles that ran | stim_bench | 36 failures |
| stim_bit5_short | the DAC's bit 5 written with 31 units by its generator, and the netlist that it writes | stim_dnl | dnl_lsb up to 1.0007 LSB, all 3 corners outside 0.5 |
| stim_mirror_short | the DAC's PMOS mirror written with one output copy fewer by its generator, and its netlist | stim_charge_mismatch | 24.7 to 25.6%, all 27 cases outside 1% |

## Power-down and cost round

The round's findings (N1 to N5) with their tests. Figures from the clean-clone CI run of the cost
change unless another run is named.

| Finding | Test or run | Result now |
|---|---|---|
| N1 collapsed bits leave the unit's model bin | stim_dac_bits and trim_dac_units at three corners (each collapsed bit or bank against N separate units at its operating point); stim_dnl, stim_dac and top over the 20-run set before and after (Design notes) | met: 7e-4% worst in stim_dac and 2e-9% in the trim DAC against 0.1%. The bits are the unit's device with m and mult at N; nf fingers read 14.0% off at slow_cold on a scratch copy. DNL 0.0009 LSB or less at the corners; top's offset 3.34 mV worst over the set |
| N2 the stage's leak cannot reach 5 nA | stage_leak in signoff/output_stage.toml at three corners, extracted | met against 25 nA: 0.62, 0.16 and 20.5 nA at typical, slow_cold and fast_hot (OUT 0.5 V below VDDA the worse side); 61.3 nA on the first cut's stage. The 5 nA aim is missed: MN's off current at L 0.6 is what remains |
| N3 VM never released with the clock stopped | stim_clock_stop: OUT's peak after the trip; watchdog: the release delay | met: VM is released 3.59, 4.19 and 4.28 us after the trip (watchdog bench, clock stopped low); OUT's peak from the stage's take-over to 20 us after the trip 10.5, 13.0 and 11.0 mV against 20 mV (V3) |
| N4 the CPU budgets did not close | stim and top at typical, first cut against the cost change side by side (Recorded runs, CPU budget); `.ci/run` in a clean clone | met: the pulse run costs 0.46 of the first cut (472 against 1016 s), the top run 24 s against 2 minutes; CI on a clean clone took 30 min 7 s (c9ab1a2, with a first-cut run beside it) and 26 min 22 s (5fda4e0) against the 30 minutes aimed at (Recorded runs, CPU budget) |
| N5 STIM just before BUSY's fall starts a pair | stim_bench cases on both sides of BUSY's fall | met: failures = 0 over 52 cases, among them edges 50 ns to 2.05 cycles before BUSY's fall (ignored) and 0.25 cycle after it (a pair) (V5) |

## Review of the mode's first cut

The review of the current mode's first cut (V1 to V9 in the Design review) with its tests, from the
clean-clone CI run of this change unless another run is named.

| Finding | Test or run | Result now |
|---|---|---|
| V1 code 1 and short phases out of balance | stim_dac at codes 1, 32 and 63 and PW 1, 2 and 80, three corners and the 20-run set; leak_na and pair_charge_pc printed | met: 0.25, 0.29 and 0.72% worst at typical, slow_cold and fast_hot, 0.74% worst over the set (code 1 at PW 80, the mirror's ratio in weak inversion). At fast_hot the leak into OUT with the array off is 14.4 nA; at code 1 and PW 1 it makes 0.0576 pC of the 0.0575 pC mismatch, and the pair's own charge is -0.0001 pC |
| V2 the stopped clock's current after the fall unread | stim_clock_stop: the array's whole current, its fall and its largest value from 5 us after the last CLK edge to the end | met: under 1% 3.06, 3.66 and 2.55 us after the last edge, then at most 3e-5%, 5e-8% and 9e-4% of the phase current to the end of the run |
| V3 VM released with the enable at a trip (N3) | watchdog (release delay, clock stopped low and high); stim_clock_stop (OUT's peak after the trip); stim_bench clock-stop cases | met: delay 3.59, 4.19 and 4.28 us at typical, slow_cold and fast_hot, 3.0 to 6.0 us over the crossings (Recorded runs, Crossings); OUT's peak from the stage's take-over to 20 us after the trip 10.5, 13.0 and 11.0 mV against 20 mV. The window starts when the enabled stage first brings OUT back to VMID (0.4 to 0.6 us after the trip), because at the trip OUT still carries the phase's 0.5 V across the access resistance; from the trip itself the peak is that 0.45 to 0.56 V |
| V4 the current over the clipped phase's last cycles | stim at PW 255 (stim_long_end_current) | met: 0.35, 0.40 and 0.02% below the phase's middle at typical, slow_cold (both clipped) and fast_hot (not clipped), against 1% |
| V5 late STIM edge (N5) | stim_bench | met, as N5 |
| V6 CLIP in either phase, trips by the phase they came in | stim_bench cases: trips in the first and last anodic cycles, 10 ns before the anodic phase's end, after it, in the gap's last cycle and in the lead | met: failures = 0 over 52 cases |
| V7 idle current read only before the first pair | stim (idle_ma, the larger of before the pair and after BUSY's fall); stim_clock_stop (the larger of before the pair and late after the trip) | met at typical: 0.252 and 0.254 mA against 1.0 mA |
| V8 pairs at typical never recorded | make pairs (Recorded runs, Two pairs) | recorded: at typical on this change's circuit the second pair starts 0.41 mV and ends 0.41 mV from the value before the first; at fast_hot, on the circuit before the code-1 repairs, 0.86 and 0.89 mV |
| V9 faults in the generator | faults: stim_bit5_short, stim_mirror_short | both caught, as in the faults table above |

