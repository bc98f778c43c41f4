# Alcove-IQ

Alcove-IQ is a 3.84 GHz quadrature LO clock IP for the mixers of a wideband radio transceiver, on IHP SG13G2 at 1.2 V ±5% from -40 to 125 °C. A 240 MHz reference drives an integer-N charge-pump loop whose complementary LC oscillator runs at 7.68 GHz. A dynamic-load divide-by-two makes the four phases at 3.84 GHz, and two CML buffers drive them into the mixer load. Feedback is taken from I through a CML divide-by-two, a CML-to-CMOS buffer and three TSPC stages (÷32 in all), and Q carries a matched dummy CML divider. An I/Q detector at the mixer load lets the logic trim I/Q spacing and duty cycle through binary-weighted legs in the divider.

```
 ref 240M ──► pfd ──up/dn──► cp ──► lpf ──vtune──► vco 7.68G ──► div2 ──I──► cml_buf ──► mixer I ──┐
               ▲                     vtmon ◄┘       ▲ band[4:0]   ▲   │  ──Q──► cml_buf ──► mixer Q ──┤
               │                                    │             │   ├──► cml_div2 (feedback)      sense
               └── fb 240M ◄── tspc ×3 ◄── cml2cmos ◄── cml_div2 ◄┘   └──► dummy cml_div2 (Q)    buffers ×4
                                                                 trim ▲                             │
 clk 60M = ref/4 ─► ctrl (SystemVerilog) ◄── iqdet (phase, duty I, duty Q) ◄────────────────────────┘
```

Every analog block exists as transistors, repaired after the review of the first loop. The divide-by-two has a bias that tracks process, supply and temperature and a balanced state that is unstable at every corner, and it divides 13 to 20 ns after its enable. The feedback CML divider has a tail per latch, so its swing no longer follows the clock's. The oscillator's current through vtune after its start no longer upsets the loop (the `lock` bench's fit run reads 0.08 to 0.42 µA at the three corners in CI run 6, against 3.8 µA before), and the oscillator starts within 10 ns of its enable. The detector and pump hold the static phase error under 5 ps. The loop locks on transistors at every corner, and the whole 600 ns on transistors locked at tt on the two designs it was run on, the last of them differing from the present one in the feedback divider's clock pairs and the divide-by-two's wake-up. The logic, the loop model, the jitter budget, the spur, I/Q and power benches and the drawn divider are not built yet, and `signoff/pending` lists each of them with every row that is not met.

## Results

Every figure below names the run that made it and comes from the schematic (kit models, junction areas from the kit's pre-layout defaults, estimated wire loads), except where it says that it comes from the model. No figure comes from an extracted layout yet. CI run 6 is the clean-clone `bash .ci/run` of commit 833ccbd with an empty HOME, which ended `SIGNOFF OPEN`; CI run 7 is a second clean-clone run of the same commit, with nothing else on the machine, for its CPU time. CI run 3 (commit 43326a9) made the figures of the earlier design that some notes compare with.

### Rows of the specification

From the `signoff run` of CI run 6.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| oscillator margin below 7.68 GHz | at least 2% | 12.11% | 12.08% | 12.60% | `vco` bench |
| oscillator margin above 7.68 GHz | at least 2% | 7.66% | 10.71% | 4.45% | `vco` bench |
| overlap of adjacent bands | at least 30% | 69.1% | 63.9% | 74.1% | `vco` bench |
| lock on transistors (`lock_typical`, `lock_every_corner`) | locked | locked | locked | locked | `lock` bench, both runs |
| every other row | | | | | not built, see `signoff/pending` |

### Rows of the project's own

From the same run.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| `div2_wakeup`: I divides with full swing after `vco_en` (ns) | at most 25 | 15.6 | 19.5 | 13.4 | `wakeup_tb` |
| `div2_balanced_escape`: divider started balanced at full swing (ns) | at most 4 | 1.35 | 2.65 | 1.09 | `div2_kick_tb` |
| `div2_range_slow_cold`: failed range checks at ss, -40 °C | 0 | | 0 (0.63% at 8.9 GHz) | | `div2_range_tb` |
| `div2_range_fast_hot_low`: failed range checks at ff, 125 °C, 1.14 V | 0 | | | 0 (0.22% at 8.9 GHz) | `div2_range_tb` |
| `pump_static_error`: largest static phase error (ps) | at most 5 | 1.64 | 2.35 | 1.47 | `offset_tb` |
| `feedback_divider_swing`: CML divider swing, single-ended (mV) | at least 300 | 480 | 357 | 506 | `cml_div2_tb` |
| `feedback_cmos_duty`: duty of `cml2cmos` after the divider (%) | 45 to 55 | 51.8 | 51.8 | 51.1 | `cml_div2_tb` |
| `feedback_divider_slow_cold`: swing at ss, -40 °C (mV) | at least 300 | | 415 | | `cml_div2_tb` |
| `feedback_divider_fast_hot_low`: swing at ff, 125 °C, 1.14 V (mV) | at least 300 | | | 329 | `cml_div2_tb` |

Every row of the project's own is met, but two figures behind them miss the plan and stand in `signoff/pending`. The divide-by-two divides 9 to 13 ns after the tank has reached 90% of its swing (`div2_wakeup_delay`; 34 to 45 ns in CI run 3, before the load-gate resistors went from 16 to 3 kΩ and both bias levels got a boost), where the plan asks for a few ns, and at fast-hot-low its escape from the balanced state takes 5.25 ns (`div2_escape_fast_hot_low`, `doc/crossings.rst`), more than the row's 4 ns at the three corners.

### Lock bench

The fit run and the ten cycles are transistors. The settling run is the model's: the oscillator and feedback dividers are the behavioural chain of `benches/fbchain.spice`, fitted at the corner, around the transistor detector, pump, filter, bias and vtune monitor. All figures are from CI run 6.

| Figure | Run | tt | ss | ff |
|---|---|---|---|---|
| band code | fit | 10 | 12 | 6 |
| vtune of the fit run, lock point of the fit (V) | fit | 0.648, 0.619 | 0.523, 0.491 | 0.666, 0.655 |
| Kvco at the lock point (MHz/V) | fit | 316.6 | 372.8 | 313.6 |
| oscillator drift after the 8 ns warm-up (MHz/µs) | fit | -50.0 | -48.9 | -62.0 |
| oscillator's current through vtune (µA), capacitance on vtune (fF) | fit | -0.42, 285 | 0.08, 341 | -0.38, 339 |
| I, lowest and highest level (mV) | fit | 498, 1174 | 701, 1088 | 392, 1259 |
| CML divider output, lowest and highest level (mV) | fit | 622, 1151 | 679, 1040 | 659, 1242 |
| `cml2cmos` output, lowest and highest level (mV) | fit | -60, 1278 | -55, 1212 | -61, 1341 |
| band over the last 20 cycles (ps) | settling (model) | 1.57 | 1.28 | 0.67 |
| static phase error (ps) | settling (model) | -13.9 | -5.8 | -10.1 |
| peak phase error (ps) | settling (model) | 109.7 | 112.2 | 104.8 |
| vtune range (V) | settling (model) | 0.614 to 0.680 | 0.489 to 0.543 | 0.650 to 0.715 |
| settling time into ±1 ps of the final error (ns) | settling (model) | 500.0 | 479.2 | 470.8 |
| every feedback period holds 32 oscillator periods | ten cycles | yes | yes | yes |
| phase error at the first and tenth cycle (ps), vtune change (mV) | ten cycles | 113.2, 40.4, +26.3 | 121.3, 29.5, +54.3 | 104.4, 44.9, +30.6 |
| supply power of the analog IP (mW) | ten cycles | 24.0 | 18.2 | 28.9 |
| `lock.locked` | both | 1 | 1 | 1 |

The fit run holds vtune at each level for 6 ns and fits frequency and vtune current with a term linear in time, because the oscillator is still drifting after its start. The levels of I, the CML divider and `cml2cmos` are taken over the fit run's last 3 ns. The ten transistor cycles start after a hold-off of at least 6 ns (the detector is released 6.1 to 7.1 ns after the start, half a reference period before the first steady feedback edge) in which the oscillator, started from its enabled operating point, reaches its running common mode and swing with the detector held in reset. The settling run steps at most 20 ps with a tight truncation-error tolerance; in copies of its tt deck run outside CI this stayed within 0.66 ps of the static error and 1.1 ps of every cycle's error of a run at 5 ps steps. The detector is released half a reference period before the first reference edge that it must answer, in both runs.

The hold run (`make lock-hold`, the chain with vtune held for 250 ns at tt, on the blocks of commit d2347a6, 1481 CPU seconds) shows where the drift goes: the oscillator ran 4.12 MHz above 7.68 GHz from 10 ns, 2.83 MHz from 50 ns and 2.71 MHz from 240 ns, within 0.12 MHz after 50 ns, while the common mode of I rose from 844 to 865 mV. It is the divide-by-two's load settling on the tank, and it is gone long before the end of the 600 ns run.

### Whole loop on transistors

`make lock-full` runs the whole IP on transistors for 600 ns after the hold-off at tt (8 ns in both recorded runs). It was run on commit d2347a6, the design before the feedback divider got its tails and the divider's bias its timed boost, and it locked by the bench's own test: over the last 20 reference cycles the phase error stays inside 1.08 ps (limit 2 ps) around a mean of -30.6 ps, no feedback period miscounted, the peak was 118.2 ps, the error entered its final ±1 ps at 491.7 ns, vtune ended at 0.633 V and the analog IP drew 25.1 mW. It took 8332 CPU seconds (139 minutes), 7992 of them in the loop run. Its error follows the shape of the settling run at tt in CI run 2, the clean-clone run of commit eef1e0b on the same blocks. It went from 114 ps through -43 ps at about 170 ns into a slow tail, where the model went from 106 ps through -27 ps and ended at -13.4 ps, so it ran about 16 ps below the model through the tail. `doc/lock_full_tt.png` shows vtune and the phase error of this run. In lock, vtune spans 0.621 to 0.651 V over the last 80 ns, almost all of it at twice the oscillator frequency (about 10 mV at 15.36 GHz from the varactors, in a spectrum of the last 19 reference periods), while its component at the reference frequency is about 0.5 mV. A second run on commit 325163a, which has the feedback divider with tails (still with the 16 µm clock pairs that were cut to 8 µm before CI run 3) and the divider's timed boost, locked as well: 1.17 ps over the last 20 cycles around a mean of -31.0 ps, peak 116.9 ps, no miscounted period, the final ±1 ps entered at 487.5 ns, vtune ending at 0.639 V, 23.9 mW, 8173 CPU seconds (136 minutes), 7878 of them in the loop run.

### Block testbenches

One `signoff sim signoff/alcove.toml DECK --corner C` run of each deck, on the schematic, by the designer of each block. The notes in `doc/notes` hold every figure and the failures met on the way, and `doc/crossings.rst` the runs at the crossings.

| Block | Figure | Target | tt | ss | ff |
|---|---|---|---|---|---|
| `pfd` | reset pulse (ps) | 250 to 500 | 348 | 490 | 254 |
| `pfd` | shortest time from `en` to an answered `ref` edge (ps) | under 2080 | 211 | 372 | 202 |
| `cp` | up current at 0.6 V, gain 01 (µA) | 250 | 263 | 222 | 290 |
| `cp` | worst up/down mismatch, 0.3 V to vdd-0.3 V (%) | under 2 | 0.10 | 0.22 | 0.10 |
| `vco` | Kvco at vmid (MHz/V), CI run 6 | 300 | 317.7 | 352.5 | 309.1 |
| `vco` | varactor peak gate to bulk (V), CI run 6 | at most 1.65 | 1.52 | 1.44 | 1.58 |
| `vco` | supply current (mA), CI run 6 | 3.5 at tt | 3.61 | 2.92 | 4.20 |
| `vco_tb` | swing at 90% after `vco_en` (ns) | | 4.64 | 6.15 | 3.72 |
| `div2_tb` | I/Q trim range (degrees), with the `bias` block | | ±6.0 | ±4.2 | ±8.2 |
| `div2_tb` | current (mA), with the `bias` block | under 2.0 at tt | 2.17 | 1.66 | 2.59 |
| `cml_buf` | single-ended swing (mV) | 500 | 493 | 299 | 532 |
| `cml_buf` | 20 to 80% edges (ps) | under 40 | 47.6 | 52.1 | 43.8 |
| `cml_div2` | current (mA), CI run 6 | 1.2 | 0.69 | 0.56 | 0.75 |
| `cml2cmos` | smallest input swing for a rail-to-rail output (mV) | | 100 | 100 | 100 |
| `cml2cmos` | duty (%) | 45 to 55 | 50.4 | 50.2 | 50.1 |

The `div2_tb` figures were run on the present divide-by-two (3 kΩ load-gate resistors, boost of both bias levels), with 30 fF loads in place of the next stages. `div2_tb` misses its current target at tt (2.17 against 2.0 mA). The `lpf`, `vtmon`, `bias`, `fbdiv`, `refdiv` and `iqdet` decks were not rerun at the three corners in this round; their figures in `doc/notes` come from the first loop, and `doc/crossings.rst` holds their figures at the crossings. At fast-hot-low the bias gives Icp·R of the filter 13% under its target, against 10% allowed at the crossings. The `cml_buf` swing and edges and the bias at fast-hot-low miss and are listed in `signoff/pending`.

### CPU time

Time of each bench run in CI run 7 on this 8-core machine, one ngspice thread a run, in minutes from the first to the last file of its run folder, with CI run 5 (the clean-clone run of commit 6e8bcda, before this round's changes) beside it. The `lock` bench's own CPU count (`total_cpu_s`) is given with it.

| Bench | tt | ss | ff | Sum | CI run 5 |
|---|---|---|---|---|---|
| `lock` (bands and fit, settling run, ten cycles) | 25.4 (CPU 23.9) | 24.7 (CPU 23.4) | 26.3 (CPU 24.9) | 76.4 | 70.7 |
| `vco` | 12.7 | 12.2 | 13.6 | 38.5 | 24.3 |
| `wakeup_tb` (35 ns, 60 ns before) | 4.4 | 4.1 | 5.6 | 14.1 | 15.7 |
| `div2_kick_tb` | 3.0 | 3.1 | 3.0 | 9.2 | 5.4 |
| `offset_tb` | 1.4 | 1.4 | 1.4 | 4.2 | 3.3 |
| `div2_range_tb` | | 1.0 (slow-cold) | 1.1 (fast-hot-low) | 2.0 | 1.1 |
| `cml_div2_tb` | 0.4 | 0.4, 0.4 (slow-cold) | 0.4, 0.4 (fast-hot-low) | 2.0 | 1.3 |
| total | | | | 146.4 | 121.8 |

`bash .ci/run` took 26.6 minutes of wall time and 135.7 CPU minutes (`time`, user and system) in CI run 7, 133.6 in CI run 6 and 122 in CI run 5, against the 110 that this part may use of the whole 240-minute budget. The work went down, but the machine ran slower under load: the `vco` bench, whose work did not change, took 38.5 minutes against 24.3 in CI run 5, and its 14 ns hold run took 108 s in CI run 7, 62 s in CI run 5 and 55 s alone on the machine right after CI run 7. The lock bench's ten cycles, which ran at the end of CI with only the three lock runs left, took 673 to 703 s against 719 to 725 s. At the load of CI run 5 the part would take about 103 minutes on the same count (each share of CI run 7 that ran while the machine was full divided by the `vco` bench's ratio, 1.58, and the ten cycles as measured), but that is an estimate, and the measured overrun stands in `signoff/pending` (`cpu_budget`). This round cut the wake-up run from 60 to 35 ns, the lock bench's band runs from 4 to 2.5 ns, the hold-off before the ten cycles from 8 to 6 ns, and the settling run's CPU by about 30% (`doc/notes/integration.rst`). On a 2-core machine the runs share two cores, and CI takes about four times as long.

## Setting up and running

The project needs the machine's EDA image: ngspice, xschem, the IHP SG13G2 PDK under `PDK_ROOT`, and the sign-off command `signoff`, which the project uses as its sign-off and does not contain. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list.

| Command | What it does |
|---|---|
| `bash .ci/run` | installs the Python packages, checks for the tools, prints `signoff/pending`, then runs `make test` |
| `make test` | the Python tests, then `signoff run` on every configuration in `signoff/` |
| `make lock` | netlists the schematics and runs the `lock` bench at the typical corner |
| `make bench B=cp_tb CORNER=ss` | one bench at one corner with `signoff sim` |
| `make lock-full` | the whole loop on transistors for 600 ns after the warm-up, at the typical corner |
| `make plots` | installs matplotlib and redraws the tuning and settling plots in `doc/` from the typical-corner runs that `make test` leaves |
| `make plot-full` | redraws `doc/lock_full_tt.png` from the run that `make lock-full` leaves |
| `make lock-hold` | the oscillator chain with vtune held for 250 ns at the typical corner |

A crossing of the specification's ranges is one `signoff sim` run by hand; `doc/crossings.rst` gives the commands.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | leaf cells, xschem schematics |
| `blocks/` | SPICE levels above the leaf cells, and the top level `alcove` |
| `benches/` | block testbenches, the sign-off command benches (`vco.py`, `lock.py`) and the behavioural feedback chain of the settling run |
| `alcove/` | measurement code (waveforms, frequency, phase error, cycle counts, tuning tables, the lock bench's judgement) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `crossings/` | the configuration of the crossings of passives against transistors, which CI does not run |
| `doc/` | design review, crossings, design notes with the failures met on the way, plots and their generator (`doc/plots.py`; `doc/tuning_tt.png` and `doc/lock_tt.png` are drawn from CI run 6, `doc/lock_full_tt.png` from the `make lock-full` run of commit d2347a6) |
| `tests/` | pytest tests of the measurement code, with their hand-made cases |
