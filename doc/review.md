# Review table

Each finding of the Design review (all three rounds) with the test or run that covers it in the
project and its result now. Figures are from `signoff run signoff/errand_stim.toml`, the same run
as the README's table, on transistors with the output stage extracted, unless another run is named.

| Finding | Test or run | Result now |
|---|---|---|
| R1 calibration decided on VM's history | top: offset_mv and code at three corners and over the 20-run set; the model's code_error | met: offset 0.21, 2.05 and 1.41 mV at typical, slow_cold and fast_hot, 3.30 mV worst over the 20 runs; the final code is the one just below the untrimmed bench's zero crossing at each corner (31 against 31.06, 32 against 32.73, 30 against 30.37). The model is not built, so code_error stays pending |
| R2 trim DAC neutral and step | untrimmed: trim_step_mv and zero_code at three corners | step 3.72, 3.06 and 4.19 mV at OUT; zero crossing at code 31.06, 32.73 and 30.37, inside 31.5 +/- 2 |
| R3 slow ramp calibrates a starved amplifier | tails_ok in the reset (top), supply_rise over the 20-run set, make ramps | supply_rise: 3.42 mV worst at 5.0 V after calibrating at 3.0 V. make ramps (Recorded runs): at slow_cold a 1 ms ramp releases the logic at 2.69 V and ends one code from the 20 us ramp, 0.79 mV; at fast_hot, with IBIAS rising with VDDA, the logic leaves reset at 2.12 V and ends two codes away, 6.66 mV against 1.41 mV. That miss is listed as `ramp_bias` in signoff/pending |
| R4 late VLOGIC and the shifter at 1.71 V against 5.0 V | shifters at each corner (rows level_up_rise, level_up_fall, level_up_hold); por (vlogic_flag_trip); make ramps | both edges flip at every corner against 5.0 V; the static flag trips at 1.27 to 1.36 V. With VLOGIC 200 us late at slow_cold and 5.0 V the logic waits for it and ends at the same code and offset as with VLOGIC on time, 49.5 us after VLOGIC is up; DONE stays under 0.39 V until release in every ramp run |
| R5 S_fb at OUT | top: gain_vv at three corners; thd at typical | gain 9.96 to 10.01 V/V; THD -60.00 dBc at typical (-60.0045), meeting the stretch goal |
| R6 output devices too small for the short | short and swing at three corners; top iq_ma over the 20-run set; stability | short 4.50 to 6.18 mA; swing drops under 0.07 V; iq 0.21 to 0.32 mA over the set; local loops 64 to 67 degrees |
| R7 release kick | top: release_peak_mv, release_charge_nc and pre_release_peak_mv, from the enable edge, at three corners and over the 20-run set | release peak 11.7, 8.5 and 16.4 mV at typical, slow_cold and fast_hot, 16.4 mV worst over the set, against 20 mV; charge 0.061 nC worst; peak before the enable edge 4.3 mV worst |
| R8 local loops unmeasurable | stability: pm_pside_deg and pm_nside_deg with the other gate held, combined loop, crossovers | 64.2 to 66.9 degrees at 3.0 to 3.5 MHz; combined loop 75 to 77 degrees |
| R9 CPU time | one top run's CPU time; the whole CI run's wall time | 56 s of CPU time for a top run at typical on one thread (Recorded runs, CPU budget), against 2 minutes; 8 min 4 s of wall time for the whole CI run in a clean clone on 8 cores, against 30 minutes |
| R10 cal_time at slow_cold | top at slow_cold: cal_time_us from the source's own ramp | 49.5 us at slow_cold |

The second review's cases are covered as follows. S1 (offset against a rising supply): the
supply_rise bench calibrates at 3.0 V, raises VDDA to 5.0 V and holds the offset to the specification's
limit over the 20-run set (row offset_after_supply_rise). S2 (VLOGIC flag as a latch): the flag is a
static NMOS against a bias-current load, with row vlogic_flag_trip, and the shifters' hold state has
row level_up_hold. S3 (limiter loop): the short bench is a transient after release that prints the
settled current's extreme furthest from 5.5 mA, and the stability bench prints each limiter loop's
phase margin with OUT shorted (rows phase_margin_limit_source and phase_margin_limit_sink, 52 degrees
worst at slow_cold).

The review of the first cut is covered as follows. C1 (the enable edge kicked OUT before DONE): the
release rows are measured from the enable edge, as in R7 above. C2 (the tail-replica loop): 84 to 85
degrees at 2.2 to 2.3 MHz with 1 pF on the branch node (row phase_margin_tail_replica). C3 (the CPU
budget): as in R9 above.
