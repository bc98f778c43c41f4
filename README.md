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

Every analog block exists as transistors, and the logic `ctrl` that starts the loop, finds its band, detects lock, centres vtune and trims I/Q is written in SystemVerilog under `rtl/`. The divide-by-two has a bias that tracks process, supply and temperature, holding loads clocked so that they are weakest while the latch regenerates, and a balanced state that is unstable at every corner, and it divides 13 to 20 ns after its enable. The feedback CML divider has a tail per latch, so its swing no longer follows the clock's. The detector and pump hold the static phase error under 5 ps. The loop locks on transistors at every corner, and the whole 600 ns on transistors locked at tt on the two designs it was run on, both older than the present divide-by-two. `ctrl` passes its self-checking bench, which closes every loop around a behavioural model of the analog blocks at tt, ss and ff, and its reset test. The loop model, the jitter budget, the spur, I/Q and power benches, the flow of the logic and the drawn divider are not built yet, and `signoff/pending` lists each of them with every row that is not met.

## Results

Every figure below names the run that made it and comes from the schematic (kit models, junction areas from the kit's pre-layout defaults, estimated wire loads), except where it says that it comes from a model. No figure comes from an extracted layout yet. CI run 9 is the clean-clone `bash .ci/run` of commit 2eff942 with an empty HOME, which ended `SIGNOFF OPEN` with every failed item on the pending list. CI runs 3 (commit 43326a9) and 6 (commit 833ccbd) made the figures of earlier designs that some notes compare with.

### Rows of the specification

From the `signoff run` of CI run 9.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| oscillator margin below 7.68 GHz | at least 2% | 12.24% | 12.24% | 12.71% | `vco` bench |
| oscillator margin above 7.68 GHz | at least 2% | 7.46% | 10.47% | 4.28% | `vco` bench |
| overlap of adjacent bands | at least 30% | 69.1% | 63.9% | 74.1% | `vco` bench |
| lock on transistors (`lock_typical`, `lock_every_corner`) | locked | locked | locked | locked | `lock` bench, both runs |
| failed checks of the logic's bench (`logic_bench`) | 0 | 0 | | | `logic` bench, model |
| unknown outputs after reset (`logic_reset`) | 0 | 0 | | | `logic` bench, Icarus |
| every other row | | | | | not built, see `signoff/pending` |

The two logic rows run once, with no corner of the kit, because the bench carries the figures of tt, ss and ff in its own model. The logic fault `fault_logic`, a patch that moves the capture of lock detect to the rising reference edge, was caught in CI run 9.

### Rows of the project's own

From the same run.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| `div2_wakeup`: I divides with full swing after `vco_en` (ns) | at most 25 | 15.5 | 20.0 | 13.4 | `wakeup_tb` |
| `div2_balanced_escape`: divider started balanced at full swing (ns) | at most 4 | 1.35 | 2.39 | 1.09 | `div2_kick_tb` |
| `div2_regeneration`: g_m,56·R_on,14 at the running divider's balanced point, worst of trim_iq 0, 32 and 63 | at least 1.2 | 2.00 | 1.42 | 2.46 | `div2_gm_tb` |
| `div2_range_slow_cold`: failed range checks at ss, -40 °C | 0 | | 0 | | `div2_range_tb` |
| `div2_range_fast_hot_low`: failed range checks at ff, 125 °C, 1.14 V | 0 | | | 0 | `div2_range_tb` |
| `pump_static_error`: largest static phase error (ps) | at most 5 | 1.64 | 2.35 | 1.47 | `offset_tb` |
| `feedback_divider_swing`: CML divider swing, single-ended (mV) | at least 300 | 480 | 357 | 506 | `cml_div2_tb` |
| `feedback_cmos_duty`: duty of `cml2cmos` after the divider (%) | 45 to 55 | 51.8 | 51.8 | 51.1 | `cml_div2_tb` |
| `feedback_divider_slow_cold`: swing at ss, -40 °C (mV) | at least 300 | | 415 | | `cml_div2_tb` |
| `feedback_divider_fast_hot_low`: swing at ff, 125 °C, 1.14 V (mV) | at least 300 | | | 329 | `cml_div2_tb` |
| `feedback_release_latency_tt`, `_ss`, `_ff`: release latency of the feedback divider, largest of 16 phases (ps) | at most 1401, 1642, 1102 | 881 | 1135 | 692 | `fbdiv_release_tb` |
| `feedback_release_early_edge`: releases without the early edge | 0 | 0 | 0 | 0 | `fbdiv_release_tb` |

Every row of the project's own is met, but three figures behind them miss the plan and stand in `signoff/pending`. The divide-by-two divides 9 to 14 ns after the tank has reached 90% of its swing (`div2_wakeup_delay`), where the plan asks for a few ns. In one release of 16 at slow-cold the feedback divider's first stage resolved late and the latency was 1674 ps, one input period more than the others (`release_slow_cold_late`, outside CI). The divide-by-two draws 2.18 mA at tt against its 2.0 mA share (`div2_current`).

### Logic

`ctrl` (SystemVerilog under `rtl/`, one module a file) runs on `clk`, the reference divided by four, with an asynchronous active-low reset released synchronously in each clock domain. After reset it enables the bias, presets vtune to vmid, finds the band by a binary search on a Gray-coded count of `fb`, closes the loop, waits for four exact windows of 64 reference cycles, centres vtune with `vtmon`, and trims I/Q spacing and the duty of I and of Q with both `swap` settings. In lock a slow loop alternates `swap`, steps `trim_iq` when the two sign-corrected decisions agree and `trim_offset` when they disagree. With `standby` high the oscillator is off and every code is kept, and the wake-up relocks from them. Only the band counter runs on `fb`, lock detect captures its count on the falling edge of the reference, and `pfd_en` changes on that edge too. Each search window is 448 reference cycles, because the release latency of the feedback divider spreads over 202 to 1135 ps (`fbdiv_release_tb`) and each decision must stay within 0.3 band step. `doc/ctrl.rst` gives the ports, the sequence with each wait and the figure it comes from, the decision bound, and the flags with their end states.

| Address | Register | Access | Contents |
|---|---|---|---|
| 0x0 | CONTROL | rw | 0 `start`, 1 `force_band`, 2 `force_trim`, 3 `skip_iq_trim`, 4 `slow_loop`, 5 `recalibrate` (write 1, reads 0); reset 0x11, so the IP calibrates by itself after reset |
| 0x1 | STATUS | ro | 0 `locked`, 1 `search_fail`, 2 `centre_fail`, 3 `trim_end`, 4 `detector_stuck`, 5 `vtune_out`, 6 `calibrated`, 7 `lock_timeout` |
| 0x2 | STATE | ro | [3:0] sequencer state |
| 0x3 | BAND | rw | [4:0] band in use; a write sets the forced band (reset 16) |
| 0x4 | TRIM_IQ | rw | [5:0] code in use; a write sets the forced code (reset 32) |
| 0x5 | TRIM_DUTY_I | rw | [4:0] as TRIM_IQ (reset 16) |
| 0x6 | TRIM_DUTY_Q | rw | [4:0] as TRIM_IQ (reset 16) |
| 0x7 | TRIM_OFFSET | rw | [6:0] as TRIM_IQ (reset 64) |
| 0x8 | GAIN | rw | [1:0] pump gain (reset 01) |

The `logic` bench closes every loop of `ctrl` around a behavioural model of the analog blocks in Icarus, with the band curves, pump, filter, `vtmon`, release latency, wake-up and detector figures of tt, ss and ff typed in from the block benches (`doc/notes/logic.rst` names the run of each). The cases that turn on a clock crossing run on a synthesised netlist whose flip-flops take data changing inside their aperture as old or new at random. Its figures below are from the model, in CI run 9.

| Figure | tt | ss | ff |
|---|---|---|---|
| targets searched from reset, failed (`cold`) | 65, 0 | 65, 0 | 96, 0 |
| largest decision wrong by the band search (band steps) | 0 | 0 | 0.15 |
| searched band from the nearest band, largest | 1 | 1 | 1 |
| largest vtune from vmid after centring (V) | 0.085 | 0.087 | 0.117 |
| where the first decision flips, latency's random part 0 and 521 ps (band steps, limit 0.3) | 0.13, 0.09 | 0.10, 0.05 | 0.18, 0.13 |
| where the last decision flips, as above | 0.14, 0.09 | 0.10, 0.06 | 0.18, 0.13 |
| full calibration from reset, with the I/Q trim (µs) | 20.6 | 20.6 | 20.6 |
| relock after `standby`: lock after `vco_en` (µs), first phase error (ns) | 1.19, 0.83 | 1.19, 1.09 | |

A lock point a full band step from the band's centre at ss is centred in one step (vtune 0.561 and 0.526 V). With a 3° detector offset the slow loop holds the I/Q error at 0.04° after calibration and at -0.08° after a 2° drift, with the duty at 50.03 and 49.95%. The static phase error glides over ±1.85 ns at three `refdiv` delays with no false loss of lock. A full calibration takes 20.6 µs against the plan's 6 µs, because of the long search windows (`cold_lock_budget` in `signoff/pending`); the stretch row `cold_lock_time` is the model's to judge. The bench took 73 CPU seconds.

### Lock bench

The fit run and the ten cycles are transistors. The settling run is the model's: the oscillator and feedback dividers are the behavioural chain of `benches/fbchain.spice`, fitted at the corner, around the transistor detector, pump, filter, bias and vtune monitor. It runs after the ten cycles and starts from their state: their vtune and the filter's inner node just before the detector's release, and their first phase error as its step. All figures are from CI run 9.

| Figure | Run | tt | ss | ff |
|---|---|---|---|---|
| band code | fit | 9 | 12 | 5 |
| vtune of the fit run, lock point of the fit (V) | fit | 0.546, 0.521 | 0.564, 0.531 | 0.576, 0.566 |
| Kvco at the lock point (MHz/V) | fit | 335.1 | 369.6 | 325.6 |
| oscillator drift after the 8 ns warm-up (MHz/µs) | fit | -67.8 | -66.6 | -70.2 |
| oscillator's current through vtune (µA), capacitance on vtune (fF) | fit | -0.05, 366 | -0.12, 307 | -0.20, 401 |
| I, lowest and highest level (mV) | fit | 451, 1188 | 658, 1101 | 345, 1269 |
| CML divider output, lowest and highest level (mV) | fit | 622, 1151 | 675, 1046 | 660, 1241 |
| `cml2cmos` output, lowest and highest level (mV) | fit | -59, 1278 | -55, 1213 | -61, 1341 |
| vtune above the lock point before the first reference edge (mV) | ten cycles | 7.0 | 5.4 | 7.7 |
| oscillator above 7.68 GHz before the first reference edge (MHz), and as the fit gives it at that vtune | ten cycles | 2.51, 2.35 | 2.58, 2.01 | 1.72, 2.50 |
| every feedback period holds 32 oscillator periods | ten cycles | yes | yes | yes |
| phase error at the first and tenth cycle (ps), vtune change (mV) | ten cycles | 112.4, 39.5, +29.3 | 121.5, 31.0, +55.0 | 105.1, 45.6, +33.8 |
| supply power of the analog IP (mW) | ten cycles | 24.0 | 18.2 | 28.9 |
| phase error at the first and tenth cycle (ps) | settling (model) | 114.8, 48.3 | 124.1, 50.5 | 107.4, 43.5 |
| largest gap to the ten cycles (ps), in vtune (mV) | settling (model) | -8.9, 11.8 | -19.6, 14.6 | 2.5, 7.0 |
| band over the last 20 cycles (ps), slips | settling (model) | 0.96, 0 | 1.17, 0 | 0.70, 0 |
| static phase error (ps) | settling (model) | -6.9 | -10.3 | -7.3 |
| peak phase error (ps) | settling (model) | 114.8 | 124.1 | 107.4 |
| vtune range (V) | settling (model) | 0.518 to 0.581 | 0.528 to 0.591 | 0.561 to 0.625 |
| settling time into ±1 ps of the final error (ns) | settling (model) | 483.3 | 491.7 | 475.0 |
| `lock.locked` | both | 1 | 1 | 1 |

The fit run holds vtune at each level for 6 ns and fits frequency and vtune current with a term linear in time, because the oscillator is still drifting after its start. The levels of I, the CML divider and `cml2cmos` are taken over the fit run's last 3 ns. The ten transistor cycles start after a hold-off of at least 6 ns in which the oscillator, started from its enabled operating point, reaches its running common mode and swing with the detector held in reset. The oscillator's start leaves 5 to 8 mV on vtune by the first reference edge, and the whole IP with its detector held (the lock bench's `--held` run on commit 294cfbf, outside CI, now `make lock-held`) brought vtune within 2 mV of the lock point only after 26, 20 and 30 ns at tt, ss and ff, so the settling run takes the ten cycles' state instead of a longer hold-off (`doc/notes/integration.rst`). The settling run judges a slip from the continuity of the phase error, and the ten cycles count oscillator periods in each feedback period. At ss the transistors still correct about 20 ps more than the model in the ten cycles, a gap that the `model_agreement` row will judge. The settling run steps at most 20 ps with a tight truncation-error tolerance; in copies of its tt deck run outside CI this stayed within 0.66 ps of the static error and 1.1 ps of every cycle's error of a run at 5 ps steps. The detector is released half a reference period before the first reference edge that it must answer, in both runs.

The hold run (`make lock-hold`, the chain with vtune held for 250 ns at tt, on the blocks of commit d2347a6, 1481 CPU seconds) shows where the drift goes: the oscillator ran 4.12 MHz above 7.68 GHz from 10 ns, 2.83 MHz from 50 ns and 2.71 MHz from 240 ns, within 0.12 MHz after 50 ns, while the common mode of I rose from 844 to 865 mV. It is the divide-by-two's load settling on the tank, and it is gone long before the end of the 600 ns run.

### Whole loop on transistors

`make lock-full` runs the whole IP on transistors for 600 ns after the hold-off at tt (8 ns in both recorded runs). It was run on commit d2347a6, the design before the feedback divider got its tails and the divider's bias its timed boost, and it locked by the bench's own test: over the last 20 reference cycles the phase error stays inside 1.08 ps (limit 2 ps) around a mean of -30.6 ps, no feedback period miscounted, the peak was 118.2 ps, the error entered its final ±1 ps at 491.7 ns, vtune ended at 0.633 V and the analog IP drew 25.1 mW. It took 8332 CPU seconds (139 minutes), 7992 of them in the loop run. Its error follows the shape of the settling run at tt in CI run 2, the clean-clone run of commit eef1e0b on the same blocks. It went from 114 ps through -43 ps at about 170 ns into a slow tail, where the model went from 106 ps through -27 ps and ended at -13.4 ps, so it ran about 16 ps below the model through the tail. `doc/lock_full_tt.png` shows vtune and the phase error of this run. In lock, vtune spans 0.621 to 0.651 V over the last 80 ns, almost all of it at twice the oscillator frequency (about 10 mV at 15.36 GHz from the varactors, in a spectrum of the last 19 reference periods), while its component at the reference frequency is about 0.5 mV. A second run on commit 325163a, which has the feedback divider with tails (still with the 16 µm clock pairs that were cut to 8 µm before CI run 3) and the divider's timed boost, locked as well: 1.17 ps over the last 20 cycles around a mean of -31.0 ps, peak 116.9 ps, no miscounted period, the final ±1 ps entered at 487.5 ns, vtune ending at 0.639 V, 23.9 mW, 8173 CPU seconds (136 minutes), 7878 of them in the loop run. The present divide-by-two, with its clocked holding loads, has not been run for the whole 600 ns.

### Block testbenches

One `signoff sim signoff/alcove.toml DECK --corner C` run of each deck, on the schematic, by the designer of each block. The notes in `doc/notes` hold every figure and the failures met on the way, and `doc/crossings.rst` the runs at the crossings.

| Block | Figure | Target | tt | ss | ff |
|---|---|---|---|---|---|
| `pfd` | reset pulse (ps) | 250 to 500 | 348 | 490 | 254 |
| `pfd` | shortest time from `en` to an answered `ref` edge (ps) | under 2080 | 211 | 372 | 202 |
| `cp` | up current at 0.6 V, gain 01 (µA) | 250 | 263 | 222 | 290 |
| `cp` | worst up/down mismatch, 0.3 V to vdd-0.3 V (%) | under 2 | 0.10 | 0.22 | 0.10 |
| `vco` | Kvco at vmid (MHz/V), CI run 9 | 300 | 321.4 | 355.7 | 315.8 |
| `vco` | varactor peak gate to bulk (V), CI run 9 | at most 1.65 | 1.52 | 1.44 | 1.58 |
| `vco` | supply current (mA), CI run 9 | 3.5 at tt | 3.62 | 2.92 | 4.20 |
| `vco_tb` | swing at 90% after `vco_en` (ns) | | 4.64 | 6.15 | 3.72 |
| `div2_tb` | I/Q trim range (degrees), with the `bias` block | | ±6.0 | ±4.2 | ±8.0 |
| `div2_tb` | current (mA), with the `bias` block | under 2.0 at tt | 2.18 | 1.66 | 2.59 |
| `cml_buf` | single-ended swing (mV) | 500 | 493 | 299 | 532 |
| `cml_buf` | 20 to 80% edges (ps) | under 40 | 47.6 | 52.1 | 43.8 |
| `cml_div2` | current (mA), CI run 9 | 1.2 | 0.69 | 0.56 | 0.75 |
| `cml2cmos` | smallest input swing for a rail-to-rail output (mV) | | 100 | 100 | 100 |
| `cml2cmos` | duty (%) | 45 to 55 | 50.4 | 50.2 | 50.1 |

The `div2_tb` figures were run on the present divide-by-two (commit daad93d: holding loads clocked from `ckb`, 5.98 kΩ load-gate resistors, boost of both bias levels), with 30 fF loads in place of the next stages. `div2_tb` misses its current target at tt (2.18 against 2.0 mA). The `lpf`, `vtmon`, `bias`, `fbdiv`, `refdiv` and `iqdet` decks were not rerun at the three corners in this round; their figures in `doc/notes` come from the first loop, and `doc/crossings.rst` holds their figures at the crossings. Every resistor value in the notes is computed from its geometry and the kit's sheet and head resistance. At fast-hot-low the bias gives Icp·R of the filter 13% under its target, against 10% allowed at the crossings. The `cml_buf` swing and edges and the bias at fast-hot-low miss and are listed in `signoff/pending`.

### CPU time

Time of each bench run in CI run 9 on this 8-core machine, one ngspice thread a run, in minutes from the first to the last file of its run folder. Nothing else ran on the machine but the editing of documents. The `lock` bench's own CPU count (`total_cpu_s`) is given with it.

| Bench | tt | ss | ff | Sum |
|---|---|---|---|---|
| `lock` (bands and fit, ten cycles, settling run) | 11.9 (CPU 11.9) | 11.5 (CPU 11.5) | 12.1 (CPU 12.1) | 35.5 |
| `vco` | 5.3 | 5.0 | 5.4 | 15.7 |
| `wakeup_tb` | 2.1 | 2.0 | 1.9 | 6.0 |
| `div2_kick_tb` | 1.0 | 1.1 | 1.1 | 3.2 |
| `offset_tb` | 0.6 | 0.7 | 0.6 | 1.9 |
| `fbdiv_release_tb` | 0.5 | 0.5 | 0.6 | 1.6 |
| `logic` (no corner) | 1.2 | | | 1.2 |
| `div2_gm_tb` | 0.2 | 0.2 | 0.2 | 0.6 |
| `div2_range_tb` | | 0.3 (slow-cold) | 0.3 (fast-hot-low) | 0.6 |
| `cml_div2_tb` | 0.1 | 0.1, 0.1 (slow-cold) | 0.2, 0.1 (fast-hot-low) | 0.6 |
| `fault_logic` (the `logic` bench on the patched copy) | 1.2 | | | 1.2 |
| total | | | | 68.1 |

`bash .ci/run` took 13.7 minutes of wall time and 68.7 CPU minutes (`time`, user and system) in CI run 9, under the 110 that this part may use of the whole 240-minute budget. CI run 7 of commit 833ccbd had taken 135.7 CPU minutes with the machine full of other runs, which slowed every bench by about 1.6 times; the lock bench's work did not change much since (the settling run now starts from the ten cycles, at the same cost). On a 2-core machine the runs share two cores, and CI takes about four times as long.

## Setting up and running

The project needs the machine's EDA image: ngspice, xschem, Icarus Verilog, Verilator, Yosys, the IHP SG13G2 PDK under `PDK_ROOT`, and the sign-off command `signoff`, which the project uses as its sign-off and does not contain. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list.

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
| `make lock-held` | the whole IP for 40 ns with its detector held in reset, at the typical corner |
| `make bench B=logic` | the logic's closed-loop bench and reset test, with no corner |

A crossing of the specification's ranges is one `signoff sim` run by hand; `doc/crossings.rst` gives the commands.

## Layout of the project

| Folder | Contents |
|---|---|
| `rtl/` | the logic `ctrl` in SystemVerilog, one module a file, and its `d_cosim` wrapper `ctrl_cosim.v` |
| `cells/` | leaf cells, xschem schematics |
| `blocks/` | SPICE levels above the leaf cells, and the top level `alcove` |
| `benches/` | block testbenches, the sign-off command benches (`vco.py`, `lock.py`, `logic.py`), the behavioural feedback chain of the settling run, and the logic's bench with its model of the analog blocks (`benches/logic/`) and reset test |
| `alcove/` | measurement code (waveforms, frequency, phase error, cycle counts, tuning tables, the lock bench's judgement) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `crossings/` | the configuration of the crossings of passives against transistors, which CI does not run |
| `doc/` | design review, crossings, the logic's reference (`doc/ctrl.rst`), design notes with the failures met on the way, plots and their generator (`doc/plots.py`; `doc/tuning_tt.png` and `doc/lock_tt.png` are drawn from CI run 9, `doc/lock_full_tt.png` from the `make lock-full` run of commit d2347a6) |
| `tests/` | pytest tests of the measurement code and of the logic's build, cosim wrapper and reset test, with their hand-made cases, and the planted logic fault (`tests/faults/`) |
