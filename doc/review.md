# Review table

Each finding of the Design review (both rounds) with the test or run that covers it in
the project and its result now. Figures are from `signoff run signoff/errand_stim.toml` on the
schematic, the same run as the README's table, unless another run is named.

| Finding | Test or run | Result now |
|---|---|---|
| R1 calibration decided on VM's history | top: offset_mv and code at three corners and over the 20-run set; the model's code_error | met: offset 0.21, 2.05 and 1.41 mV at typical, slow_cold and fast_hot, 3.15 mV worst over the 20 runs; the final code is the one just below the untrimmed bench's zero crossing at each corner (31 against 31.06, 32 against 32.73, 30 against 30.37). The model is not built, so code_error stays pending |
| R2 trim DAC neutral and step | untrimmed: trim_step_mv and zero_code at three corners | step 3.72, 3.06 and 4.19 mV at OUT; zero crossing at code 31.06, 32.73 and 30.37, inside 31.5 +/- 2 |
| R3 slow ramp calibrates a starved amplifier | tails_ok in the reset (top), supply_rise over the 20-run set, make ramps | supply_rise: 3.6 mV worst at 5.0 V after calibrating at 3.0 V; the offset moved by -1.97 to +0.73 mV between 3.0 and 5.0 V over the 20 runs, inside the 3 mV budget. The 1 ms ramp runs (make ramps) are not written yet and stay listed as `ramps` in signoff/pending |
| R4 late VLOGIC and the shifter at 1.71 V against 5.0 V | shifters at each corner (rows level_up_rise, level_up_fall, level_up_hold); por (vlogic_flag_trip) | both edges flip at every corner against 5.0 V; the static flag trips at 1.27 to 1.36 V. The 200 us late VLOGIC run belongs to make ramps, not written yet |
| R5 S_fb at OUT | top: gain_vv at three corners; thd at typical | gain 9.96 to 10.01 V/V; THD -59.99 dBc at typical, 0.01 dB short of the stretch goal (listed) |
| R6 output devices too small for the short | short and swing at three corners; top iq_ma over the 20-run set; stability | short 4.6 to 6.0 mA; swing drops under 0.07 V; iq 0.20 to 0.31 mA over the set; local loops 64 to 67 degrees |
| R7 release kick | top: release_peak_mv and release_charge_nc | 1.4, 2.1 and 2.9 mV peak and 0.004, 0.037 and 0.025 nC at typical, slow_cold and fast_hot |
| R8 local loops unmeasurable | stability: pm_pside_deg and pm_nside_deg with the other gate held, combined loop, crossovers | 63.9 to 66.9 degrees at 3.2 to 3.7 MHz; combined loop 74 to 77 degrees |
| R9 CPU time | whole-circuit run time; whole `signoff run` time | a top run takes 69 s at typical alone on one thread, but 140 to 160 s inside the CI run with eight runs side by side, over the 2 minute budget there; the whole CI run took 14 min 23 s on 8 cores, inside its 30 minutes |
| R10 cal_time at slow_cold | top at slow_cold: cal_time_us from the source's own ramp | 49.5 us at slow_cold |

The second review's cases are covered as follows. S1 (offset against a rising supply): the
supply_rise bench calibrates at 3.0 V, raises VDDA to 5.0 V and holds the offset to the specification's
limit over the 20-run set (row offset_after_supply_rise). S2 (VLOGIC flag as a latch): the flag is a
static NMOS against a bias-current load, with row vlogic_flag_trip, and the shifters' hold state has
row level_up_hold. S3 (limiter loop): the short bench is a transient after release that prints the
settled current's extreme furthest from 5.5 mA, and the stability bench prints each limiter loop's
phase margin with OUT shorted (rows phase_margin_limit_source and phase_margin_limit_sink, 55 degrees
worst at slow_cold).
