# Recorded runs

These runs are made once and recorded here rather than run in CI. Every figure below, except those
under Model records, comes from transistors, with the output stage simulated from its extracted
layout (capacitance only) and the other blocks from their schematics with estimated wire loads. Each
table names the run that made its figures, by the label that `signoff sim` gives it, and says which
circuit it was made on: before the current mode's blocks, the current mode's first cut (commit
072fd07), or the cheaper circuit of the cost change that followed it. Only the CPU budget below was
measured on the cost change; the ramps, pairs and crossings were not repeated on it.

## CPU budget

The budgets are the CPU time of one whole-circuit run on one thread: under 2 minutes for the
voltage mode's top run, and for one pulse run (power-up, calibration, one pair at code 63 and PW 80
and its 512 cycles of balancing) 60% or less of the current mode's first cut, measured side by side
on one machine. CI's wall time on 8 cores is aimed at 30 minutes.

The first cut and the cost change were run together on the 8-core machine on 2026-12-25, each from
its own clone with the logic built by `make all`, with

```
signoff sim signoff/errand_stim.toml stim top --corner typical --samples 0 --out RUNS -j 3
```

which runs stim at PW 80, stim at PW 255 (the long pair's rows) and top at typical. The first
cut's decks printed only ngspice's `rusage time`, so its clone had `rusage all` put in their place
in stim.sp and top.sp before the run; the cost change's decks print `rusage all` themselves. The
figures are ngspice's own from each run's log; MOSFETs are counted from the run folder's netlist,
each kit device instance once (a device with m = N counts once).

| stim at typical (code 63, PW 80) | First cut (072fd07) | Cost change | Ratio |
|---|---|---|---|
| MOSFETs | 1656 | 1208 | 0.73 |
| Circuit equations | 9083 | 6637 | 0.73 |
| Accepted time points | 48906 | 48959 | 1.00 |
| Rejected time points | 5623 | 5625 | 1.00 |
| Transient iterations | 177602 | 177139 | 1.00 |
| Analysis time, one thread | 1016.2 s | 472.0 s | 0.46 |
| of which matrix load | 572.3 s | 306.1 s | 0.53 |
| of which factor and solve | 311.0 s | 73.1 s | 0.24 |

| top at typical | First cut (072fd07) | Cost change | Budget |
|---|---|---|---|
| Circuit equations | 9055 | 6609 | |
| Accepted and rejected time points | 3504 and 382 | 3562 and 434 | |
| Transient iterations | 13462 | 13840 | |
| Analysis time, one thread | 66.5 s | 23.8 s | 120 s |

The pulse run costs 0.46 of the first cut's, inside the 0.60 of its budget, and the top run 24 s
against 2 minutes. The cost change's runs finished first, so the first cut ran its last minutes on a
quieter machine, which if anything favours it. The time points and iterations did not move: the
clock sets the step (Design notes, Cost of the whole circuit and power-down states), and the
saving comes from the 448 fewer devices (the DACs' bits and the preamp's tails as unit devices with
m and mult, the slimmer up shifter, less the new ties and tail switches) and from KLU. In the same
run the cost change's stim at PW 255 took 736.5 s of analysis (71131 accepted and 10653 rejected
time points, 276507 iterations); the first cut's PW 255 run finished beside a CI run and is not
compared.

The figures of the two stim runs agree: cathodic charge 40.202 nC in both, mismatch 0.018% and
0.019%, residual 0.091 and 0.098 mV. The idle current fell from 0.269 to 0.252 mA, as the top bench's
supply current did when MN and OTA_P's mirror pair went to L 0.6 (0.269 to 0.252 mA at typical).

The wall time of CI is that of `.ci/run` in a fresh clone with an empty HOME:

```
git clone REPOSITORY ci && cd ci && HOME=$(mktemp -d) bash .ci/run
```

| Attempt | Commit | Wall time | Beside it |
|---|---|---|---|
| first cut | 072fd07 | 59 min 28 s | nothing (earlier session's figure) |
| 1 | c9ab1a2 | 30 min 7 s | for its first 11 minutes, the first cut's stim run at PW 255 of the side-by-side measurement above |
| 2 | 5fda4e0 | 26 min 22 s | single-thread block-bench runs of the next issue, one at a time, and logic simulations in Icarus |
| 3 | 54cbe8c (the code-1 and repairs change) | 22 min 6 s | for its first 17 minutes, the two-pair run at typical on one thread (Two pairs) |
| 4 | b4c9eb8 (the same, with the DAC's keep current) | 20 min 31 s | nothing |
| 5 | 767473a (the same, with two more error checks in the DAC bench) | 20 min 30 s | nothing |
| 6 | b030469 (the same, after the review read: unit test helper, notes, open items) | 21 min 58 s | nothing; the same figures as attempt 5 |

In attempts 3, 4 and 5 the spec check took 1102, 1001 and 997 s and the faults 197, 202 and 205 s,
with 77 rows and six planted faults.
In attempt 1 the sign-off run of signoff/errand_stim.toml took 1642 s of its spec check, 135 s of
faults and the rest in the build, the unit tests, the lock and the output stage's configuration.
Sign-off runs the locked rows' benches first, so the long whole-circuit runs started 245 to 320 s in,
behind the top and untrimmed benches' 20-run sets. The longest run, stim at PW 255 at fast_hot
(where the pair does not clip and the watchdog is armed for 522 us), started at 317 s and ended at
1637 s; stim at PW 80 took 667 to 693 s and stim_clock_stop 206 to 276 s.

## Ramps

### Under the host's stated power-up condition

The host states that IBIAS is at its 10 uA once VDDA passes 2.0 V (Errand-Stim architecture,
Power-up conditions). The top bench's `bias_supply` sets the point of VDDA's ramp at which IBIAS
reaches 10 uA; `make ramps` now runs the 20 us and the 1 ms ramp at each corner with
`bias_supply=2.0`, with the circuit of this change:

```
signoff sim runs/ramps.toml top --corner typical,slow_cold,fast_hot --at tramp=20u,1m --at bias_supply=2.0 --samples 0 --out build/runs/ramps_bias_up -j 6
```

On 2026-12-25 the three 20 us runs came from that command. Its three 1 ms runs ran out of the
configuration's time-out of that day (30 minutes, with 14 runs on the 8 cores and these at the
lowest priority), so they were made again with a time-out of 60 minutes, which runs/ramps.toml now
has:

```
signoff sim runs/ramps.toml top --corner typical,slow_cold,fast_hot --at tramp=1m --at bias_supply=2.0 --samples 0 --out build/runs/ramps_bias_up_1m -j 3
```

Each took about 18 minutes of wall time beside eight other whole-circuit runs.

| Run | VDDA ramp | cal_time_us | offset_mv | code | release_peak_mv | release_charge_nc | pre_release_peak_mv | done_before_release_v | reset_release_supply_v | done_supply_v |
|---|---|---|---|---|---|---|---|---|---|---|
| typical_bias_supply_2.0_tramp_20u (reference) | 20 us | 51.32 | 0.214 | 31 | 11.60 | 0.0069 | 2.594 | 0.240 | 2.679 | 3.300 |
| typical_bias_supply_2.0_tramp_1m | 1 ms | -53.59 | 0.261 | 31 | 11.00 | 0.0111 | 0.312 | 0.239 | 2.658 | 2.823 |
| slow_cold_bias_supply_2.0_tramp_20u (reference) | 20 us | 49.50 | 2.061 | 32 | 8.711 | 0.0378 | 5.152 | 0.385 | 2.727 | 3.000 |
| slow_cold_bias_supply_2.0_tramp_1m | 1 ms | -44.50 | 2.143 | 32 | 8.398 | 0.0446 | 0.157 | 0.382 | 2.718 | 2.866 |
| fast_hot_bias_supply_2.0_tramp_20u (reference) | 20 us | 57.50 | 1.412 | 30 | 16.60 | 0.0284 | 2.038 | 0.125 | 3.542 | 5.000 |
| fast_hot_bias_supply_2.0_tramp_1m | 1 ms | -8.50 | 1.537 | 30 | 12.67 | 0.0263 | 0.413 | 0.122 | 2.709 | 2.957 |

Each 1 ms ramp ends at the same code as its 20 us reference, and every figure meets its row (a
negative cal_time_us means DONE before the supply's source reached 3.0 V). With IBIAS up by 2.0 V
the fast_hot run leaves reset at 2.71 V instead of 2.12 V, inside the POR's 2.4 to 2.9 V, and its
offset is 1.54 mV instead of 6.66 mV.

### Outside the stated conditions, before the current mode

The runs below are the records of the previous change, made before the current mode's blocks were
added; `make ramps` still runs them (with IBIAS rising with VDDA, and with VLOGIC late), and they
were not repeated with this change's circuit. Both misses are outside the host's stated conditions
and stay listed in signoff/pending as `ramp_bias` and `vlogic_late`.

#### What was run

`make ramps` runs the whole-circuit bench top six times. The bench's `tramp` sets the time VDDA
takes to rise, and VMID and IBIAS rise with it. VLOGIC rises over its own 20 us, starting `tlogic`
after VDDA, and CLK starts half a cycle after VLOGIC is up, as it would from a host on VLOGIC. The
input step, the measure windows and the end of the run follow from whichever supply is up last.
With the defaults the bench prints every figure it printed before these parameters, to the last
digit, at typical, slow_cold and fast_hot. It now also prints VDDA when DONE rises
(done_supply_v), VDDA when the logic's reset input rises (reset_release_supply_v) and the peak of
DONE up to 100 ns before its edge (done_before_release_v).

The two slow ramps take 1 ms at slow_cold and at fast_hot. The late VLOGIC run is at slow_cold with
VDDA at 5.0 V instead of at typical, because Design review, First round, case R4 names VLOGIC at
1.71 V against VDDA at 5.0 V with ss devices at -20 C as the worst pair for a late logic supply,
and slow_cold holds VLOGIC at 1.71 V. Each of the three runs has a reference run at the same corner
and supply with the bench's own 20 us ramp and VLOGIC on time, and its trim code is compared with
that one.

The command, as run, was

```
make ramps
```

which runs

```
signoff sim runs/ramps.toml top --corner slow_cold,fast_hot --at tramp=20u,1m --samples 0 --out build/runs/ramps -j 4
signoff sim runs/ramps.toml top --corner slow_cold --at vdd=5.0 --at tlogic=0,200u --samples 0 --out build/runs/ramps_logic -j 4
```

and took 6 min 55 s on 4 cores, beside the crossings on the other four. The run times in the
table are wall times on that loaded machine, from the run folders' file times.

#### Figures

All figures are from `make ramps` on 2026-12-25, output stage extracted.

| Run | VDDA ramp | VLOGIC | cal_time_us | offset_mv | code | pre_release_peak_mv | done_before_release_v | reset_release_supply_v | done_supply_v | Run time |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold_tramp_20u (reference) | 20 us | on time | 49.50 | 2.052 | 32 | 4.318 | 0.386 | 2.707 | 3.000 | 79 s |
| slow_cold_tramp_1m | 1 ms | on time | -52.50 | 0.786 | 33 | 0.140 | 0.382 | 2.693 | 2.842 | 5 min 12 s |
| fast_hot_tramp_20u (reference) | 20 us | on time | 57.50 | 1.412 | 30 | 2.072 | 0.125 | 3.231 | 5.000 | 72 s |
| fast_hot_tramp_1m | 1 ms | on time | -125.50 | 6.658 | 32 | 0.105 | 0.122 | 2.124 | 2.372 | 5 min 21 s |
| slow_cold_tlogic_0.0_vdd_5.0 (reference) | 20 us | on time | 57.50 | 2.140 | 32 | 5.945 | 0.381 | 4.077 | 5.000 | 82 s |
| slow_cold_tlogic_200u_vdd_5.0 | 20 us | 200 us late | 257.50 | 2.140 | 32 | 5.942 | 0.381 | 4.999 | 4.999 | 90 s |

A negative cal_time_us means that DONE rose before the supply's source reached 3.0 V. The peak of
DONE before release comes in every run while VLOGIC itself is still rising, at 0.2 to 0.65 V,
too low a supply for the kit's buffer that drives DONE to hold its output at ground.

#### Checks

Each check is judged here from the figures above. For the two 1 ms runs `signoff sim` gave no row
verdict on cal_time and pre_release_peak, since it reads a negative time and a peak under 0.2 mV as
likely sign or unit errors.

| Run | Offset 10 mV or less | Calibrated within 100 us of 3.0 V | Code within one of the reference | Pre-release peak 20 mV or less | DONE under 0.5 V until release | Result |
|---|---|---|---|---|---|---|
| slow_cold_tramp_1m | met, 0.786 mV | met, DONE 52.5 us before 3.0 V | met, 33 against 32 | met, 0.140 mV | met, 0.382 V | passed |
| fast_hot_tramp_1m | met, 6.658 mV | met, DONE 125.5 us before 3.0 V | missed, 32 against 30 | met, 0.105 mV | met, 0.122 V | failed |
| slow_cold_tlogic_200u_vdd_5.0 | met, 2.140 mV | missed, 257.5 us | met, 32 against 32 | met, 5.942 mV | met, 0.381 V | failed |

#### Misses

**fast_hot with a 1 ms ramp ends at code 32 against 30.** The logic's reset input rose at VDDA =
2.12 V, below the 2.4 to 2.9 V that the specification asks of the power-on reset, and DONE rose at
2.37 V. IBIAS rises with VDDA in this bench, so it was 4.2 uA when the reset ended. The reset
detector's sink is a copy of that bias, and the amplifier was calibrated at less than half its
bias current and at less than half its final supply. The offset then read 6.66 mV at 5.0 V, inside
the 10 mV limit but far from the 1.41 mV of the reference run, and outside the plan's 3 mV budget
for the offset's change with the supply. A scratch run of a copy of the bench with IBIAS at its
full 10 uA from 20 us (on the schematic before the stage was drawn, and not part of `make ramps`)
released at 2.71 V, ended at code 30 and read 1.53 mV, which points at the bias current and not at
the ramp's speed. This stays open in `signoff/pending` as `ramp_bias`.
At slow_cold the 1 ms ramp released at 2.69 V, where IBIAS had reached 9.0 uA, and ended one code
away from its reference.

Scratch copies of the fast_hot 1 ms run, with the POR's trip fed from an ideal reference that
ignores IBIAS, released at 2.71 and 3.04 V and still ended at code 32. Held to 3.34 V (IBIAS 6.7 uA)
the run ended at code 31 and 0.08 mV, with DONE 118.5 us after 3.0 V. These copies are not part of
`make ramps`, so the table above has no lines for them, and the Design notes give the details.

**With VLOGIC 200 us late, DONE came 257.5 us after VDDA reached 3.0 V.** The logic is held in
reset until the VLOGIC flag trips, as Design review, Second round, case S2 asks. VLOGIC reached
1.71 V at 220 us and DONE rose 49.5 us later, the same 49.5 us as in the reference run, with the
same code and an offset within 0.2 uV of it. The row cannot be met when VLOGIC arrives this late,
so the figure says that the specification's 100 us holds only from the later of the two supplies.

#### The two misses run again

Both missed runs were run again on the circuit of the code-1 and repairs change (767473a plus
review edits that touch no netlist), on 2026-12-26, on transistors with the output stage extracted:

```
signoff sim runs/ramps.toml top --corner fast_hot --at tramp=1m --samples 0 --out build/pend_ramp -j 1
signoff sim runs/ramps.toml top --corner slow_cold --at vdd=5.0 --at tlogic=200u --samples 0 --out build/pend_vlogic -j 1
```

The first released the logic's reset at 2.12 V and ended at code 32, 6.66 mV, against code 30 in
the 20 us ramp at fast_hot of the clean-clone CI run of 767473a: still missed. The second gave DONE
257.5 us after VDDA reached 3.0 V, at code 32 and 2.12 mV: still missed. Both stay in
`signoff/pending`. The other ramp runs were not repeated on this circuit.

#### Not run

The ramps were not run over the mismatch set, at typical, or with a 1 ms ramp and a late VLOGIC
together.

## Two pairs

`make pairs` runs the stim bench with `pairs=2`: two pairs at code 63 and PW 255, the second fired
about 1.5 us after BUSY falls, at typical and fast_hot. It prints each pair's mismatch and the
double layer at each BUSY's fall against its value before the first pair, on transistors with the
output stage extracted. The bench's host now
raises the second STIM from BUSY's own fall; before, it fired at a time reckoned from an unclipped
PW 255, which missed BUSY's fall wherever the first pair clipped, so the typical case never
finished (Design notes, Charge balance at code 1, and the mode's repairs).

```
signoff sim runs/pairs.toml stim --corner typical,fast_hot --at pairs=2 --at pw=255 --at amp_gap=63 --at pw_gap=255 --samples 0 --out build/runs/pairs -j 2
```

| Figure | typical, this change's circuit | typical, before the code-1 repairs | fast_hot, before the code-1 repairs |
|---|---|---|---|
| mismatch_pct (first pair) | 0.0787 | 0.0785 | 0.176 |
| residual_mv (first pair) | 0.410 | 0.410 | 0.891 |
| clip_high | 1 | 1 | 0 |
| second_delay_us | 1.503 | 1.503 | 1.502 |
| second_mismatch_pct | 0.0782 | 0.0779 | 0.175 |
| second_start_mv | 0.405 | 0.405 | 0.863 |
| second_residual_mv | 0.409 | 0.409 | 0.891 |
| analysis CPU, one thread | 1272.5 s | 991.8 s | 1226.9 s |

The first column is the typical case alone on this change's circuit (the commands above with
`--corner typical -j 1`, run beside the clean-clone CI run of this change, so its CPU time is that
of a loaded machine). The other two are `make pairs RUNS_JOBS=2` on the circuit before the DAC's
dummy drain follower, the watchdog's release delay and the sequencer's late-edge repair, with this
bench. At both corners the second STIM, raised 1.5 us after BUSY fell, was accepted, and the second
pair started within 0.41 and 0.86 mV of the double layer's value before the first pair and ended
within 0.41 and 0.89 mV of it, inside the 1 mV of the residual row. The fast_hot case was not run
again on this change's circuit.

## Crossings

These runs were made on this change's circuit (the current mode's code-1 repairs and the watchdog's
release delay included), on 2026-12-25. The benches that hold the output stage simulate its
extraction.

### What was run

`make crossings` runs the shortest bench of each block once at each crossing of the
specification's ranges: the voltage mode's blocks, and the current mode's DAC (at codes 1 and 63
and PW 1 and 80), compliance detector, linearity and clock watchdog. For the temperature crossings
the resistors, capacitors and VLOGIC stay those of the process's own corner (slow_cold for ss,
fast_hot for ff). For the crossings of the passives against the transistors the temperature and
supply are those of the process's own corner.

| Crossing | Process | VDDA | Temperature | Resistors and capacitors | VLOGIC |
|---|---|---|---|---|---|
| slow_hot_low_supply | ss | 3.0 V | 85 C | high | 1.71 V |
| slow_hot_high_supply | ss | 5.0 V | 85 C | high | 1.71 V |
| fast_cold_low_supply | ff | 3.0 V | -20 C | low | 1.89 V |
| fast_cold_high_supply | ff | 5.0 V | -20 C | low | 1.89 V |
| fast_passives_high | ff | 5.0 V | 85 C | high | 1.89 V |
| slow_passives_low | ss | 3.0 V | -20 C | low | 1.71 V |

The swing rows hold at 3.0 V, so the swing bench runs at 3.0 V at every crossing, those at 5.0 V
included. The second command adds swing at 5.0 V for information. `make crossings` runs

```
signoff sim runs/crossings.toml untrimmed stability short swing por --corner slow_hot_low_supply,slow_hot_high_supply,fast_cold_low_supply,fast_cold_high_supply,fast_passives_high,slow_passives_low --samples 0 --out build/runs/crossings -j 4
signoff sim runs/crossings.toml swing --corner slow_hot_high_supply,fast_cold_high_supply,fast_passives_high --at vdd=5.0 --samples 0 --out build/runs/crossings_swing -j 4
signoff sim runs/crossings.toml stim_dac --corner slow_hot_low_supply,slow_hot_high_supply,fast_cold_low_supply,fast_cold_high_supply,fast_passives_high,slow_passives_low --at code=1,63 --at pw=1,80 --samples 0 --out build/runs/crossings_stim_dac -j 4
signoff sim runs/crossings.toml stim_compliance stim_dnl watchdog --corner slow_hot_low_supply,slow_hot_high_supply,fast_cold_low_supply,fast_cold_high_supply,fast_passives_high,slow_passives_low --samples 0 --out build/runs/crossings_mode -j 4
```

These four commands were run one by one, as written, with `-j 4` for the first two and the last and
`-j 3` for the DAC's: the first two took 1 min 35 s together. The DAC's ran on the circuit before the
watchdog's release delay was merged, which no part of the DAC's bench holds.

### Untrimmed

Runs untrimmed at each crossing. The zero crossing is judged against 31.5 +/- 2 codes, the range
given for finding R2 in the Review table. No row bounds the trim range, which is the offset at OUT
at codes 0 and 63.

| Crossing | zero_code | Judged | trim_step_mv | offset_mv (code 32) | offset_code0_mv | offset_code63_mv |
|---|---|---|---|---|---|---|
| slow_hot_low_supply | 30.79 | met | 4.356 | 5.126 | -134.1 | 140.3 |
| slow_hot_high_supply | 31.06 | met | 4.211 | 3.922 | -130.8 | 134.5 |
| fast_cold_low_supply | 31.90 | met | 3.046 | 0.284 | -97.15 | 94.75 |
| fast_cold_high_supply | 31.89 | met | 2.930 | 0.323 | -93.42 | 91.16 |
| fast_passives_high | 30.36 | met | 4.190 | 6.826 | -127.2 | 136.8 |
| slow_passives_low | 32.73 | met | 3.062 | -2.223 | -100.1 | 92.78 |

The narrowest trim range, -93.4 to 91.2 mV at fast_cold_high_supply, is about three times the
untrimmed offset's sigma at typical (31.8 mV over 60 runs of the mismatch set, Design notes).

### Stability

Runs stability at each crossing. Every loop that the bench prints is shown, in degrees of phase
margin against the 45 degrees of the rows. The combined loop has no row of its own and is judged
against the same 45 degrees.

| Crossing | Outer | PMOS side | NMOS side | Combined | Tail replica | Source limiter | Sink limiter | Judged |
|---|---|---|---|---|---|---|---|---|
| slow_hot_low_supply | 78.63 | 63.49 | 61.93 | 73.05 | 85.18 | 89.15 | 63.69 | met |
| slow_hot_high_supply | 78.08 | 67.07 | 64.78 | 77.64 | 85.38 | 91.31 | 59.87 | met |
| fast_cold_low_supply | 77.68 | 59.19 | 59.46 | 68.61 | 84.02 | 88.67 | 60.51 | met |
| fast_cold_high_supply | 77.34 | 63.52 | 63.18 | 74.50 | 83.91 | 85.07 | 56.94 | met |
| fast_passives_high | 78.16 | 69.21 | 66.42 | 79.87 | 85.14 | 80.15 | 57.45 | met |
| slow_passives_low | 77.88 | 58.25 | 59.07 | 67.42 | 84.18 | 87.64 | 58.33 | met |

### Short circuit

Runs short at each crossing, judged against the rows' 3 to 8 mA. The settled current's ripple read
0 in every run.

| Crossing | source_ma | sink_ma | Judged |
|---|---|---|---|
| slow_hot_low_supply | 5.469 | 5.050 | met |
| slow_hot_high_supply | 3.637 | 5.419 | met |
| fast_cold_low_supply | 5.177 | 4.836 | met |
| fast_cold_high_supply | 4.616 | 5.171 | met |
| fast_passives_high | 4.616 | 4.799 | met |
| slow_passives_low | 5.502 | 5.423 | met |

The source current at slow_hot_high_supply, 3.64 mA, is the closest of all to a limit.

### Swing

Runs swing at each crossing. The rows ask for 0.3 V or less at 3.0 V. The crossings at 5.0 V run at
3.0 V under those rows, so their figures repeat those of the same process and temperature at 3.0 V.

| Crossing | Supply | high_drop_v | low_drop_v | Judged |
|---|---|---|---|---|
| slow_hot_low_supply | 3.0 V | 0.061 | 0.057 | met |
| slow_hot_high_supply | 3.0 V | 0.061 | 0.057 | met |
| fast_cold_low_supply | 3.0 V | 0.049 | 0.045 | met |
| fast_cold_high_supply | 3.0 V | 0.049 | 0.045 | met |
| fast_passives_high | 3.0 V | 0.058 | 0.055 | met |
| slow_passives_low | 3.0 V | 0.052 | 0.048 | met |
| slow_hot_high_supply | 5.0 V | 0.166 | 0.076 | no row |
| fast_cold_high_supply | 5.0 V | 0.154 | 0.076 | no row |
| fast_passives_high | 5.0 V | 0.135 | 0.090 | no row |

At 5.0 V the output comes within 0.17 V of VDDA at ss and 85 C. No row holds the swing at 5.0 V.
The earlier run of these crossings, before the stage's MN went to L 0.6, read 0.230 V at the low
side at ff and -20 C.

### Power-on reset

Runs por at each crossing, on the schematic (the POR bench holds no output stage), judged against
the rows' 2.4 to 2.9 V for the release and 1.0 to 1.71 V for the VLOGIC flag.

| Crossing | release_v | retrip_v | hysteresis_v | vlogic_trip_v | ready_without_bias_v | current_ua | Judged |
|---|---|---|---|---|---|---|---|
| slow_hot_low_supply | 2.837 | 2.571 | 0.266 | 1.364 | 0.063 | 14.33 | met |
| slow_hot_high_supply | 2.842 | 2.560 | 0.282 | 1.409 | 0.072 | 15.81 | met |
| fast_cold_low_supply | 2.515 | 2.257 | 0.259 | 1.260 | 0.108 | 14.59 | met |
| fast_cold_high_supply | 2.517 | 2.249 | 0.269 | 1.274 | 0.116 | 16.22 | met |
| fast_passives_high | 2.742 | 2.411 | 0.331 | 1.272 | 0.041 | 15.66 | met |
| slow_passives_low | 2.590 | 2.372 | 0.218 | 1.355 | 0.147 | 14.42 | met |

This bench holds IBIAS at 10 uA from the start, unlike the top bench, so it does not show the low
release of the 1 ms ramp at fast_hot under Ramps.

### Current mode: the DAC

Runs stim_dac at each crossing at codes 1 and 63 and PW 1 and 80, on the schematic with the output
stage extracted, judged against the 1% of stim_charge_mismatch. The leak is the current into OUT
with the array off, read before any control moves.

| Crossing | code 1, PW 1 | code 1, PW 80 | code 63, PW 1 | code 63, PW 80 | leak_na | Judged |
|---|---|---|---|---|---|---|
| slow_hot_low_supply | 0.151 | 0.013 | 0.292 | 0.024 | -3.01 | met |
| slow_hot_high_supply | 0.301 | 0.118 | 0.169 | 0.103 | -3.68 | met |
| fast_cold_low_supply | 0.130 | 0.043 | 0.345 | 0.042 | -0.02 | met |
| fast_cold_high_supply | 0.200 | 0.213 | 0.262 | 0.122 | -0.03 | met |
| fast_passives_high | 0.736 | 0.067 | 0.218 | 0.136 | -14.39 | met |
| slow_passives_low | 0.127 | 0.016 | 0.300 | 0.091 | -0.01 | met |

Figures are mismatch_pct in %. The settling lead's error was 0.0024% or less in every run. Code 1 at
PW 1 at fast_passives_high, 0.736%, is the closest to the limit; as at fast_hot, nearly all of it is
the disabled stage's leak over the two windows.

### Current mode: compliance, linearity and the watchdog

Runs stim_compliance, stim_dnl and watchdog at each crossing, judged against their rows.

| Crossing | sink / source compliance % | sink / source trip drop % | dnl_lsb | monotonic | trip low / high us | release delay low / high us | tripped_ua | Judged |
|---|---|---|---|---|---|---|---|---|
| slow_hot_low_supply | 0.212 / 0.442 | 0.343 / 0.757 | 0.0006 | 1 | 3.46 / 3.46 | 3.64 / 3.64 | 1.71 | met |
| slow_hot_high_supply | 0.291 / 0.580 | 0.331 / 0.860 | 0.0004 | 1 | 3.51 / 3.51 | 5.95 / 5.96 | 6.00 | met |
| fast_cold_low_supply | 0.142 / 0.256 | 0.614 / 0.805 | 0.0016 | 1 | 2.70 / 2.70 | 3.01 / 3.02 | 1.62 | met |
| fast_cold_high_supply | 0.170 / 0.387 | 0.624 / 0.912 | 0.0013 | 1 | 2.64 / 2.62 | 4.96 / 4.96 | 7.63 | met |
| fast_passives_high | 0.239 / 0.609 | 0.445 / 0.860 | 0.0007 | 1 | 3.13 / 3.12 | 5.46 / 5.46 | 8.02 | met |
| slow_passives_low | 0.129 / 0.237 | 0.503 / 0.829 | 0.0009 | 1 | 2.88 / 2.87 | 3.29 / 3.30 | 1.51 | met |

Every watchdog row (no false trip at 1 MHz with the slowest edges, latched, reset, idle quiet, the
POR's hold) read 1 at every crossing, and the compliance detector stayed quiet within the
compliance. The source trip's drop at fast_cold_high_supply, 0.912% against 1%, is the closest to a
limit. The release delay grows with VDDA, since its threshold is about half of VDDA: 3.0 to 3.6 us
at 3.0 V and 5.0 to 6.0 us at 5.0 V, inside the rows' 1 to 10 us.

### Result

No figure missed a row at any crossing, and no figure went beyond a stated range. The crossings
were run once each, without the mismatch set, and the top, closed_loop, zout, thd, shifters,
supply_rise, stim, stim_clock_stop, held_states, stim_dac_bits and trim_dac_units benches were not
run at them.

## Model records

`make model-sweep` and `make model-settle` run the real-number model with the search logic in
Icarus Verilog at the model's default parameters, the block-bench figures of the typical corner
(`signoff sim signoff/errand_stim.toml model --corner typical`). Every figure in this section comes
from the model, not from transistors.

### Offset sweep

```
make model-sweep
```

The sweep calibrates the model with its own untrimmed offset at OUT set from -150 to +150 mV in
5 mV steps (61 runs). From -120 to +115 mV the final code is the highest whose offset is not above
zero, and the offset left after the trim lies between -3.66 and -0.02 mV. Beyond that range the code
saturates at 63 (-6.2 mV left at -125 mV, -31.2 mV at -150 mV) or at 0 (+4.4 mV at +120 mV, +34.4 mV
at +150 mV), and the 13 rows out there are marked saturated. Every row of the sweep:

| Untrimmed offset at OUT (mV) | Zero crossing (code) | Final code | Left after trim (mV) | Saturated |
|---|---|---|---|---|
| -150.0 | 71.39 | 63 | -31.220 | yes |
| -145.0 | 70.05 | 63 | -26.220 | yes |
| -140.0 | 68.70 | 63 | -21.220 | yes |
| -135.0 | 67.36 | 63 | -16.220 | yes |
| -130.0 | 66.02 | 63 | -11.220 | yes |
| -125.0 | 64.67 | 63 | -6.220 | yes |
| -120.0 | 63.33 | 63 | -1.220 | no |
| -115.0 | 61.98 | 61 | -3.660 | no |
| -110.0 | 60.64 | 60 | -2.380 | no |
| -105.0 | 59.30 | 59 | -1.100 | no |
| -100.0 | 57.95 | 57 | -3.540 | no |
| -95.0 | 56.61 | 56 | -2.260 | no |
| -90.0 | 55.26 | 55 | -0.980 | no |
| -85.0 | 53.92 | 53 | -3.420 | no |
| -80.0 | 52.58 | 52 | -2.140 | no |
| -75.0 | 51.23 | 51 | -0.860 | no |
| -70.0 | 49.89 | 49 | -3.300 | no |
| -65.0 | 48.54 | 48 | -2.020 | no |
| -60.0 | 47.20 | 47 | -0.740 | no |
| -55.0 | 45.85 | 45 | -3.180 | no |
| -50.0 | 44.51 | 44 | -1.900 | no |
| -45.0 | 43.17 | 43 | -0.620 | no |
| -40.0 | 41.82 | 41 | -3.060 | no |
| -35.0 | 40.48 | 40 | -1.780 | no |
| -30.0 | 39.13 | 39 | -0.500 | no |
| -25.0 | 37.79 | 37 | -2.940 | no |
| -20.0 | 36.45 | 36 | -1.660 | no |
| -15.0 | 35.10 | 35 | -0.380 | no |
| -10.0 | 33.76 | 33 | -2.820 | no |
| -5.0 | 32.41 | 32 | -1.540 | no |
| 0.0 | 31.07 | 31 | -0.260 | no |
| 5.0 | 29.73 | 29 | -2.700 | no |
| 10.0 | 28.38 | 28 | -1.420 | no |
| 15.0 | 27.04 | 27 | -0.140 | no |
| 20.0 | 25.69 | 25 | -2.580 | no |
| 25.0 | 24.35 | 24 | -1.300 | no |
| 30.0 | 23.01 | 23 | -0.020 | no |
| 35.0 | 21.66 | 21 | -2.460 | no |
| 40.0 | 20.32 | 20 | -1.180 | no |
| 45.0 | 18.97 | 18 | -3.620 | no |
| 50.0 | 17.63 | 17 | -2.340 | no |
| 55.0 | 16.29 | 16 | -1.060 | no |
| 60.0 | 14.94 | 14 | -3.500 | no |
| 65.0 | 13.60 | 13 | -2.220 | no |
| 70.0 | 12.25 | 12 | -0.940 | no |
| 75.0 | 10.91 | 10 | -3.380 | no |
| 80.0 | 9.56 | 9 | -2.100 | no |
| 85.0 | 8.22 | 8 | -0.820 | no |
| 90.0 | 6.88 | 6 | -3.260 | no |
| 95.0 | 5.53 | 5 | -1.980 | no |
| 100.0 | 4.19 | 4 | -0.700 | no |
| 105.0 | 2.84 | 2 | -3.140 | no |
| 110.0 | 1.50 | 1 | -1.860 | no |
| 115.0 | 0.16 | 0 | -0.580 | no |
| 120.0 | -1.19 | 0 | 4.420 | yes |
| 125.0 | -2.53 | 0 | 9.420 | yes |
| 130.0 | -3.88 | 0 | 14.420 | yes |
| 135.0 | -5.22 | 0 | 19.420 | yes |
| 140.0 | -6.56 | 0 | 24.420 | yes |
| 145.0 | -7.91 | 0 | 29.420 | yes |
| 150.0 | -9.25 | 0 | 34.420 | yes |

### Settling into the electrode

```
make model-settle
```

| Figure | Value |
|---|---|
| code | 31 |
| offset_mv | -0.3194 |
| release_to_1pct_us | 1.060 |
| release_to_1mv_us | 0.000 |
| release_peak_current_ma | 0.00032 |
| step_out_mv | 199.22 |
| step_to_1pct_us | 1.060 |
| step_to_1mv_us | 1.220 |
| step_peak_current_ma | 0.19683 |

The model calibrates to code 31 with -0.32 mV at OUT. At release OUT moves only by that residual,
with a peak current of 0.32 uA. After a 20 mV step at INP, OUT moves 199.2 mV and is within 1% of
its final value 1.06 us later and within 1 mV 1.22 us later, with a peak current of 0.197 mA. The
model treats the closed loop as one pole and lets it run on while the current limit holds OUT, so
these times are the model's, not a prediction of the transistors' slewing.
