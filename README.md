# Alcove-IQ

Alcove-IQ is a 3.84 GHz quadrature LO clock IP for the mixers of a wideband radio transceiver, on IHP SG13G2 at 1.2 V ±5% from -40 to 125 °C. A 240 MHz reference drives an integer-N charge-pump loop whose complementary LC oscillator runs at 7.68 GHz. A dynamic-load divide-by-two makes the four phases at 3.84 GHz, and two CML buffers drive them into the mixer load, a 10 µm by 10 µm `cap_cmim` (151.6 fF) on each output, as the benches use. Feedback is taken from I through a CML divide-by-two, a CML-to-CMOS buffer and three TSPC stages (÷32 in all), and Q carries a matched dummy CML divider. An I/Q detector at the mixer load lets the logic trim the I/Q spacing through binary-weighted legs in the divider's tails and loads, and the duty cycle of each output through binary-weighted legs in its buffer, outside the divider's loop, so that a duty code moves its own output alone.

```
 ref 240M ──► pfd ──up/dn──► cp ──► lpf ──vtune──► vco 7.68G ──► div2 ──I──► cml_buf ──► mixer I ──┐
               ▲                     vtmon ◄┘       ▲ band[4:0]   ▲   │  ──Q──► cml_buf ──► mixer Q ──┤
               │                                    │             │   ├──► cml_div2 (feedback)      sense
               └── fb 240M ◄── tspc ×3 ◄── cml2cmos ◄── cml_div2 ◄┘   └──► dummy cml_div2 (Q)    buffers ×4
                                                                 trim ▲                             │
 clk 60M = ref/4 ─► ctrl (SystemVerilog) ◄── iqdet (phase, duty I, duty Q) ◄────────────────────────┘
```

Every analog block exists as transistors, and the logic `ctrl` that starts the loop, finds its band, detects lock, centres vtune and trims I/Q is written in SystemVerilog under `rtl/`. The divide-by-two has a bias that tracks process, supply and temperature, holding loads clocked so that they are weakest while the latch regenerates, and a balanced state that is unstable at every corner, and it divides 12 to 21 ns after its enable (CI run 16). The feedback CML divider has a tail per latch, so its swing no longer follows the clock's. With both inputs driven alike, through 100 Ω with 30 ps edges as in `offset_tb`, the detector and pump hold the static phase error under 5 ps, and a kit buffer gives fb an edge as fast as the reference's. The detector's answer depends on the edge at each input, so slower or unequal edges move the error: with the reference from 50 Ω with 50 ps edges against that fb it is 6.2 ps at ss, and with both inputs through the kit buffer 2.4 ps (copies of `offset_tb` at ss on commit 6721832, outside CI). In the loop model the settled error is -8.6, -12.1 and -5.1 ps at tt, ss and ff (CI run 16). The loop locks on transistors at every corner, and the whole 600 ns on transistors locked at tt on the two designs it was run on, both older than the present divide-by-two. `ctrl` passes its self-checking bench, which closes every loop around a behavioural model of the analog blocks at tt, ss and ff, and its reset test. The loop model is built at each corner from block runs at that corner: a linear model gives the bandwidth and phase margin, and a behavioural loop with an OpenVAF oscillator and `ctrl` itself in Verilator runs the cold start, the relock, the centring and a calibration that can't succeed, and follows the transistors within 12% of a 100 ps step (CI run 16, `doc/model.rst`). The divide-by-two is drawn in Magic by one script, which passes the kit's DRC and the space test beside wide lines (CI run 19). That drawing is of the cell before its resize: it matched its schematic of then in LVS (CI run 15), but its extraction carried about 40 fF of wiring on each output, clock input and regeneration node, against the 2 to 3 fF that schematic was sized with, and missed its division range at every corner. The cell was resized with those wiring targets on its schematic, which the loop's benches simulate; the drawing does not match the resized schematic in LVS (`div2:lvs`) and is redrawn to those targets next. The jitter budget, the spur, I/Q and power benches and the flow of the logic are not built yet, and `signoff/pending` lists each of them with every row that is not met.

## Results

Every figure below names the run that made it and comes from the schematic (kit models, junction areas from the kit's pre-layout defaults, estimated wire loads), except where it says that it comes from a model. Only the figures of the drawn divide-by-two in its own section come from an extracted layout; every bench of the loop simulates the divider's schematic with its pre-layout wire loads of 2 to 3 fF a net, where the extraction has about 40 fF (`div2_extracted_loop` in `signoff/pending`). CI run 12 is the clean-clone `bash .ci/run` of commit d038673 with an empty HOME, which ended `SIGNOFF OPEN` with every failed item on the pending list. CI runs 3 (commit 43326a9), 6 (commit 833ccbd) and 9 (commit 2eff942) made the figures of earlier designs that some notes compare with. CI run 15, the clean clone of commit e08148a with the drawn divide-by-two and its own configuration, gave the same figures as CI run 12 for every row of `signoff/alcove.toml` and ended `SIGNOFF OPEN` for both configurations. CI run 16 is the clean-clone `bash .ci/run` of commit 6721832 with an empty HOME (the divide-by-two resized for its drawn cell's wiring, with its wiring targets, and buffers that pass the divider's DC), which ended `SIGNOFF OPEN` for both configurations with every failed item on the pending list. CI run 17, the clean clone of commit ccf39f4 (the duty legs moved into the buffers), ended `SIGNOFF FAIL`; its faults are in the design notes. CI run 18 is the clean-clone `bash .ci/run` of commit adb3248 with an empty HOME, the present design (the duty trim in the buffers, the I/Q trim in the divider's tracking tails, regeneration bias and load legs), which ended `SIGNOFF OPEN` for both configurations with every failed item on the pending list. CI run 19 is the clean-clone `bash .ci/run` of commit fa7cf2d with an empty HOME, which differs from commit adb3248 only in the drawing of the divide-by-two (0.6 µm between the plates of C2 and C1), the wide-line space test and documents; it ended `SIGNOFF OPEN` for both configurations, and the rows of `signoff/alcove.toml` read as in CI run 18 (`osc_margin_high` 2.34% at ff, `model_agreement` 13.8% and `iq_trim_reach` 5.27°, each at its worst corner).

### Rows of the specification

From the `signoff run` of CI run 18. The rows of the loop model come from the model, built at each corner from the block runs of that corner.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| oscillator margin below 7.68 GHz | at least 2% | 13.58% | 13.80% | 13.86% | `vco` bench |
| oscillator margin above 7.68 GHz | at least 2% | 5.03% | 7.44% | 2.34% | `vco` bench |
| overlap of adjacent bands | at least 30% | 69.0% | 63.8% | 73.9% | `vco` bench |
| lock on transistors (`lock_typical`, `lock_every_corner`) | locked | locked | locked | locked | `lock` bench, both runs |
| closed-loop bandwidth (`loop_bandwidth`, MHz) | 3 to 8 | 5.73 | 5.76 | 5.52 | `model` bench, linear model |
| phase margin (`loop_phase_margin`, degrees) | at least 55 | 63.3 | 64.0 | 62.7 | `model` bench, linear model |
| relock from `vco_en` after 2 µs of power-down, within 2 ps of the settled error (`relock_time`, µs) | at most 3 | 1.12 | 1.45 | 0.84 | `model` bench, behavioural loop |
| cold lock with band search and I/Q trim (`cold_lock_time`, stretch, µs) | at most 10 | 15.33 | 15.33 | 15.33 | `model` bench, behavioural loop |
| largest gap between model and transistors on the 100 ps step (`model_agreement`, % of the step) | at most 20 | 13.4 | 13.8 | 11.8 | `lock` bench, ten cycles against the behavioural loop |
| failed checks of the logic's bench (`logic_bench`) | 0 | 0 | | | `logic` bench, model |
| unknown outputs after reset (`logic_reset`) | 0 | 0 | | | `logic` bench, Icarus |
| every other row | | | | | not built, see `signoff/pending` |

The two logic rows run once, with no corner of the kit, because the bench carries the figures of tt, ss and ff in its own model. The relock is judged against the settled phase error, as lock is on transistors, because the model's static error (-8.6, -12.1 and -5.1 ps at tt, ss and ff) keeps the error from ever coming within 2 ps of zero; the model bench prints both. The stretch row `cold_lock_time` is missed and stands as `cold_lock_budget` in `signoff/pending`. Three faults are planted as patches in a copy of the project: `fault_logic` moves the capture of lock detect to the rising reference edge, `fault_circuit_model` wires the pump's first gain leg to the second gain bit, and `fault_circuit_oscillator` puts the gate of bit 1's bank switch on `band0`. The two circuit faults are aimed at copies of their rows at tt alone, `loop_bandwidth_tt` and `osc_band_overlap_tt` (same limits), so that each reruns one corner of its bench. Each was caught in CI run 18: `logic_bench` by 14 failed checks, `loop_bandwidth_tt` at 2.92 MHz and `osc_band_overlap_tt` at 19.4%. In CI run 16, which reran all three corners, the model fault read 2.90, 2.94 and 3.04 MHz and the oscillator fault 19.5, 7.4 and 31.4% at tt, ss and ff.

### Rows of the project's own

From the same run, CI run 18. The rows of the model come from the behavioural loop.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| `div2_wakeup`: I divides with full swing after `vco_en` (ns) | at most 25 | 15.6 | 21.3 | 12.4 | `wakeup_tb` |
| `div2_balanced_escape`: divider started balanced at full swing (ns) | at most 4 | 0.82 | 1.60 | 0.82 | `div2_kick_tb` |
| `div2_regeneration`: g_m,56·R_on,14 at the running divider's balanced point, worst of trim_iq 0, 32 and 63 | at least 1.2 | 4.84 | 2.00 | 7.73 | `div2_gm_tb` |
| `div2_range_slow_cold`: failed range checks at ss, -40 °C | 0 | | 0 | | `div2_range_tb` |
| `div2_range_fast_hot_low`: failed range checks at ff, 125 °C, 1.14 V | 0 | | | 0 | `div2_range_tb` |
| `pump_static_error`: largest static phase error, ref and fb both through 100 Ω with 30 ps edges (ps) | at most 5 | 1.64 | 2.35 | 1.47 | `offset_tb` |
| `feedback_divider_swing`: CML divider swing, single-ended (mV) | at least 300 | 482 | 358 | 508 | `cml_div2_tb` |
| `feedback_cmos_duty`: duty of `cml2cmos` after the divider (%) | 45 to 55 | 51.8 | 51.8 | 51.1 | `cml_div2_tb` |
| `feedback_divider_slow_cold`: swing at ss, -40 °C (mV) | at least 300 | | 416 | | `cml_div2_tb` |
| `feedback_divider_fast_hot_low`: swing at ff, 125 °C, 1.14 V (mV) | at least 300 | | | 331 | `cml_div2_tb` |
| `feedback_release_latency_tt`, `_ss`, `_ff`: release latency of the feedback divider, largest of 16 phases (ps) | at most 1401, 1642, 1102 | 943 | 1217 | 739 | `fbdiv_release_tb` |
| `feedback_release_early_edge`: releases without the early edge | 0 | 0 | 0 | 0 | `fbdiv_release_tb` |
| `model_fail_flag`: a calibration with the target above every band ends with `ctrl`'s fail flag | 1 | 1 | 1 | 1 | `model` bench |
| `model_fail_bound`: the flag rises within the 1118 `clk` periods of `ctrl`'s counts | 1 | 1 (1109) | 1 (1109) | 1 (1109) | `model` bench |
| `model_fail_halt`: `ctrl` then reaches HALT and stays there | 1 | 1 | 1 | 1 | `model` bench |
| `model_centring_ss`, `_window_ss`, `_locked_ss`, `_flag_ss`: lock point a full band step above the band's centre at ss, centred by vtmon | band toward vmid, vtune within ±0.15 V, LOCKED, no flag | | 8 to 7, -1.6 mV, LOCKED, no flag | | `model` bench |
| `iq_duty_reach`: duty at the mixer load at duty codes 0 and 15, least distance from 50% on its own side (%) | at least 1.5 | 3.70 | 5.49 | 3.11 | `iq_duty` |
| `iq_duty_decisions`: `iqdet` duty decisions at codes 0 and 15 that `ctrl` would read the wrong way | 0 | 0 | 0 | 0 | `iq_duty` |
| `iq_trim_reach`: the smaller of the I/Q error at the mixer load at `trim_iq` 0 and minus the error at 63, without mismatch (degrees) | at least 4.5 | 5.27 | 6.08 | 6.95 | `iq_duty` |
| `iq_trim_error`: I/Q error at the mixer load after passes 2 to 4 of the trim, two fixed mismatch samples (degrees) | at most 1.0 | | 0.14, 0.28 | | `iq_trim` |
| `iq_trim_duty`: the larger distance of either duty from 50% after them, the same samples (%) | at most 2 | | 0.64, 0.73 | | `iq_trim` |
| `iq_trim_ends`: `trim_end` after the passes, the same samples | 0 | | 0, 0 | | `iq_trim` |
| `loop_bandwidth_tt`, `osc_band_overlap_tt`: copies of the specification's rows at tt, which the circuit faults are aimed at | 3 to 8 MHz, at least 30% | 5.73, 69.0 | | | `model`, `vco` |
| `logic_calibration_flags`: `trim_end` or `detector_stuck` after the full calibrations from reset (spot at ff, relock at tt and ss) | 0 | 0 | | | `logic` bench, model |
| `div2_range_margin`: margin of the loop's divider beyond 8.9 and 6.6 GHz at the end and centre codes (%) | at least 5 | 5 | -5 | 5 | `div2_range` |
| `div2_regeneration_speed`: (g_m,56 - 1/R_on,14)(T/2)/C_out at 8.9 GHz, worst of trim_iq 0, 32 and 63 | at least 0.5 | 0.58 | 0.25 | 0.81 | `div2_gm_tb` |

Two rows of the project's own are missed at ss and stand in `signoff/pending` with their attempts: `div2_range_margin`, where at the full-scale code a Q period is still 1.05% off at 3 ns at 6.6 GHz against the deck's 1%, and `div2_regeneration_speed`, whose shortfall at ss is the root of it. Two figures behind the met rows miss the plan and stand in `signoff/pending` too. The divide-by-two divides 9 to 14 ns after the tank has reached 90% of its swing (`div2_wakeup_delay`), where the plan asks for a few ns. In one release of 16 at slow-cold the feedback divider's first stage resolved late and the latency was 1674 ps, one input period more than the others (`release_slow_cold_late`, outside CI).

### Drawn divide-by-two

The whole divide-by-two (both latches with their trim legs, its bias and the 16 trim inverters) is one Magic cell, 149.7 by 107.9 µm, written by `layout/div2.tcl` from the kit's own device generators and drawn for matching (`doc/notes/div2_layout.rst`, `doc/div2_layout.png`). `signoff/div2.toml` judges it alone with the locked limits of the drawn block, on its capacitance-only extraction.

| Check or row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| DRC, the kit's KLayout deck | no error | pass | | | CI run 19 |
| Mn.e and Mn.f beside wide lines, Metal1 to Metal5 (`tests/test_layout_space.py`; the kit's deck misses two wide lines facing each other, pending `drc_wide_space`) | no pair | none | | | CI run 19 |
| LVS, 176 devices and 26 ports | match | match | | | CI run 15 |
| `divider_range`: margin of the extraction beyond 8.9 and 6.6 GHz (%) | at least 0 | -100 | -100 | -100 | CI run 15, `div2_range` |
| `fault_layout`: the slave's `trim2` riser left without its via to `trim_iq_b2` | caught | caught by LVS | | | CI run 15 |

The extraction misses the range because of its wiring: about 41 fF on each output and each clock input, and about 40 fF on `regen` and `gate_regen` of each latch. Against the schematic, at tt, its I swing falls from 705 to 410 mV at 7.68 GHz, g_m,56·R_on,14 from 2.04 to 1.18, and the escape from the balanced state slows from 1.35 to 3.70 ns; at ss the balanced state never escapes and the divider stops dividing in the lock bench (`doc/notes/div2_layout.rst`). Its I/Q error at the centre codes is 0.049° and its duty 49.9% (`div2_tb` at tt, `signoff sim` on the extraction, a deck that no row uses). Two floorplans and a resize of the latch with the wiring modelled on its schematic were tried; the row stays in `signoff/pending` with these figures.

### Logic

`ctrl` (SystemVerilog under `rtl/`, one module a file) runs on `clk`, the reference divided by four, with an asynchronous active-low reset released synchronously in each clock domain. After reset it enables the bias, presets vtune to vmid, finds the band by a binary search on a Gray-coded count of `fb`, closes the loop, waits for four exact windows of 64 reference cycles, centres vtune with `vtmon`, and trims I/Q spacing and the duty of I and of Q with both `swap` settings. In lock a slow loop alternates `swap`, steps `trim_iq` when the two sign-corrected decisions agree and `trim_offset` when they disagree. With `standby` high the oscillator is off and every code is kept, and the wake-up relocks from them. Only the band counter runs on `fb`, lock detect captures its count on the falling edge of the reference, and `pfd_en` changes on that edge too. Each search window is 448 reference cycles, because the release latency of the feedback divider spread over 202 to 1135 ps (`fbdiv_release_tb` on commit c84ee06; the fb buffer has since added 46 to 81 ps, 248 to 1217 ps in CI run 12) and each decision must stay within 0.3 band step. `doc/ctrl.rst` gives the ports, the sequence with each wait and the figure it comes from, the decision bound, and the flags with their end states.

| Address | Register | Access | Contents |
|---|---|---|---|
| 0x0 | CONTROL | rw | 0 `start`, 1 `force_band`, 2 `force_trim`, 3 `skip_iq_trim`, 4 `slow_loop`, 5 `recalibrate` (write 1, reads 0); reset 0x11, so the IP calibrates by itself after reset |
| 0x1 | STATUS | ro | 0 `locked`, 1 `search_fail`, 2 `centre_fail`, 3 `trim_end`, 4 `detector_stuck`, 5 `vtune_out`, 6 `calibrated`, 7 `lock_timeout` |
| 0x2 | STATE | ro | [3:0] sequencer state |
| 0x3 | BAND | rw | [4:0] band in use; a write sets the forced band (reset 16) |
| 0x4 | TRIM_IQ | rw | [5:0] code in use; a write sets the forced code (reset 32) |
| 0x5 | TRIM_DUTY_I | rw | [3:0] as TRIM_IQ (reset 8) |
| 0x6 | TRIM_DUTY_Q | rw | [3:0] as TRIM_IQ (reset 8) |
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

A lock point a full band step from the band's centre at ss is centred in one step (vtune 0.561 and 0.526 V). With a 3° detector offset the slow loop holds the I/Q error at +0.01° after calibration and at -0.17° after a 2° drift, with the duty at 50.01 and 49.85% (`signoff sim` of the `logic` bench on commit f6c6090, with the I/Q error and duty at the mixer load from `iq_duty`). The static phase error glides over ±1.85 ns at three `refdiv` delays with no false loss of lock. A full calibration takes 20.4 µs against the plan's 6 µs, because of the long search windows (`cold_lock_budget` in `signoff/pending`); the stretch row `cold_lock_time` is the model's to judge. The bench took 147 CPU seconds, with other runs on the machine.

### Loop model

`benches/lock.py --model` (the `model` bench) runs the blocks at its corner and builds the model from those runs alone; `doc/model.rst` gives each run, each parameter with its source, the equations and the behavioural blocks. The figures below are from the model, in CI run 12. The I/Q and duty steps of the divider and the detector's offset are not run by the bench and are named there as assumptions.

| Figure | Source run | tt | ss | ff |
|---|---|---|---|---|
| lock band, lock point (V) | bands, fit | 9, 0.521 | 12, 0.531 | 5, 0.566 |
| Kvco at the lock point (MHz/V) | fit | 330.3 | 372.6 | 324.1 |
| oscillator's capacitance on vtune (fF), conductance at the lock point (µA/V) | fit | 341, 4.8 | 285, 4.2 | 369, 7.3 |
| Icp at gain 01 at the lock point (µA) | sweeps | 259.3 | 220.6 | 287.2 |
| filter R (kΩ), C1 (pF), C2 (pF) | filter | 9.32, 24.0, 0.83 | 10.46, 26.4, 0.92 | 8.31, 21.6, 0.75 |
| detector reset pulse (ps) | static | 349 | 491 | 254 |
| net static current of detector and pump, fb through its own divider (nA) | static | 206 | 392 | 103 |
| release latency of the feedback divider, four phases (ps) | release | 626 to 951 | 769 to 1159 | 289 to 683 |
| `vco_en` to a dividing I (ns) | wake | 15.4 | 20.8 | 13.3 |
| vtmon thresholds above and below vmid, rising (mV), slowest output (ns) | sweeps, monitor | +155, -160, 53 | +148, -153, 71 | +163, -166, 39 |
| crossover (MHz), bandwidth (MHz), phase margin (degrees) | linear model | 3.61, 5.65, 63.6 | 3.82, 6.13, 63.2 | 3.51, 5.38, 63.3 |
| the same at 0.6 times the corner's gain | linear model | 2.26, 3.34, 63.3 | 2.39, 3.54, 65.2 | 2.22, 3.28, 61.1 |
| the same at 1.45 times the corner's gain | linear model | 5.06, 8.46, 60.6 | 5.33, 9.07, 58.6 | 4.94, 8.04, 61.9 |
| cold lock (µs), band and codes found (band, I/Q, duty I, duty Q) | behavioural loop | 15.47; 9, 32, 11, 19 | 15.47; 12, 32, 10, 20 | 15.47; 5, 31, 11, 19 |
| relock from `vco_en` (µs), first error after the wake (ps), settled error (ps) | behavioural loop | 1.13, 1129, -8.5 | 1.40, 1344, -15.5 | 0.85, 868, -4.4 |
| failing calibration: fail flag after (`clk` periods), bound | behavioural loop | 1109, 1118 | 1109, 1118 | 1109, 1118 |
| block runs, behavioural runs, whole bench (CPU seconds) | | 239, 30, 269 | 223, 39, 263 | 247, 30, 277 |

The gain of each corner already sits 1.1 to 1.2 times above the plan's, so the 0.6 and 1.45 times figures stack the plan's spread on it and no row judges them; the plan's own loop holds both rows at 0.6 and 1.45 times its gain (`tests/test_loopmodel.py`). The relock's power-down lasts 2 µs, and `ctrl` presets vtune to vmid throughout it, so the vtune leakage (0.28, 1.35 and 0.82 nA, 0.02 to 0.10 mV over 2 µs if vtune floated) does not enter. The cold lock is the sum of `ctrl`'s waits, 9.8 µs of it in the band search's 448-cycle windows.

### Lock bench

The fit run and the ten cycles are transistors. The settling run is the model's: the oscillator and feedback dividers are the behavioural chain of `benches/fbchain.spice`, fitted at the corner, around the transistor detector, pump, filter, bias and vtune monitor. It runs after the ten cycles and starts from their state: their vtune and the filter's inner node just before the detector's release, and their first phase error as its step. The step run is the behavioural loop of the `model` bench from the same state, compared cycle by cycle with the ten cycles (row `model_agreement`). All figures are from CI run 12.

| Figure | Run | tt | ss | ff |
|---|---|---|---|---|
| band code | fit | 9 | 12 | 5 |
| vtune of the fit run, lock point of the fit (V) | fit | 0.546, 0.520 | 0.564, 0.531 | 0.576, 0.566 |
| Kvco at the lock point (MHz/V) | fit | 330.3 | 372.6 | 324.1 |
| oscillator's current through vtune at the staircase's start (µA), capacitance on vtune (fF) | fit | -0.31, 361 | -0.35, 305 | -0.21, 389 |
| I, lowest and highest level (mV) | fit | 450, 1188 | 655, 1101 | 345, 1269 |
| CML divider output, lowest and highest level (mV) | fit | 622, 1151 | 675, 1046 | 660, 1241 |
| `cml2cmos` output, lowest and highest level (mV) | fit | -59, 1278 | -54, 1212 | -60, 1341 |
| vtune above the lock point before the first reference edge (mV) | ten cycles | 7.0 | 5.3 | 7.6 |
| oscillator above 7.68 GHz before the first reference edge (MHz), and as the fit gives it at that vtune | ten cycles | 2.22, 2.30 | 2.19, 1.96 | 1.58, 2.45 |
| every feedback period holds 32 oscillator periods | ten cycles | yes | yes | yes |
| phase error at the first and tenth cycle (ps), vtune change (mV) | ten cycles | 105.2, 51.4, +34.0 | 112.0, 48.7, +31.4 | 99.7, 51.9, +34.4 |
| supply power of the analog IP (mW) | ten cycles | 24.1 | 18.2 | 28.9 |
| phase error at the first and tenth cycle (ps) | step run (model) | 104.4, 36.2 | 111.1, 33.1 | 99.2, 39.9 |
| largest gap to the ten cycles (% of the step), at cycle | step run (model) | -15.2, 9 | -15.6, 9 | -12.0, 9 |
| phase error at the first and tenth cycle (ps) | settling (model) | 107.6, 42.8 | 114.5, 43.9 | 102.0, 41.8 |
| largest gap to the ten cycles (ps), in vtune (mV) | settling (model) | 8.7, -2.3 | 4.8, -2.2 | 10.1, 2.6 |
| band over the last 20 cycles (ps), slips | settling (model) | 0.63, 0 | 0.55, 0 | 0.70, 0 |
| static phase error (ps) | settling (model) | -11.1 | -16.4 | -7.9 |
| peak phase error (ps) | settling (model) | 107.6 | 114.5 | 102.0 |
| vtune range (V) | settling (model) | 0.517 to 0.579 | 0.527 to 0.589 | 0.561 to 0.622 |
| settling time into ±1 ps of the final error (ns) | settling (model) | 479.2 | 437.5 | 479.2 |
| `lock.locked` | both | 1 | 1 | 1 |

The fit run holds vtune for 8 ns, then at five levels for 5 ns each and at both ends of the window for 3.5 ns, and fits frequency and vtune current as cubics with a term linear in time, because the oscillator is still drifting after its start. The levels of I, the CML divider and `cml2cmos` are taken over the fit run's last part. The ten transistor cycles start after a hold-off of at least 6 ns in which the oscillator, started from its enabled operating point, reaches its running common mode and swing with the detector held in reset. The oscillator's start leaves 5 to 8 mV on vtune by the first reference edge, and the whole IP with its detector held (the lock bench's `--held` run on commit 294cfbf, outside CI, now `make lock-held`) brought vtune within 2 mV of the lock point only after 26, 20 and 30 ns at tt, ss and ff, so the settling run takes the ten cycles' state instead of a longer hold-off (`doc/notes/integration.rst`). The settling run judges a slip from the continuity of the phase error, and the ten cycles count oscillator periods in each feedback period. In the ten cycles the transistors correct 5 to 10 ps less than the settling run and 12 to 16 ps less than the step run of the behavioural loop. The settling run's static error is larger than the transistors' would be, because its oscillator draws the vtune current fitted at the staircase's start, which still holds some of the oscillator's start (`doc/model.rst`). The settling run steps at most 20 ps with a tight truncation-error tolerance; in copies of its tt deck run outside CI this stayed within 0.66 ps of the static error and 1.1 ps of every cycle's error of a run at 5 ps steps. The detector is released half a reference period before the first reference edge that it must answer, in both runs.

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
| `div2_tb` | I/Q trim range (degrees), clock at the smallest swing of the tuning table | at least 4 at ss | -8.64, +8.61 | -10.47, +10.41 | -8.25, +8.30 |
| `iq_duty` | I/Q trim range at the mixer load, oscillator at the band nearest 7.68 GHz (degrees) | | -5.27, +5.33 | -6.08, +6.16 | -6.95, +7.03 |
| `iq_duty` | duty of I at the mixer load at `trim_duty_i` 0 and 15 (%) | | 45.34, 54.02 | 43.65, 56.06 | 45.90, 53.29 |
| `div2_tb` | current (mA), with the `bias` block | 3.5 at tt | 3.11 | 1.97 | 3.99 |
| `cml_buf` | single-ended swing (mV), commit 29edf27 | 500 | 472 | 275 | 529 |
| `cml_buf` | 20 to 80% edges (ps), commit 29edf27 | under 40 | 49.8 | 54.0 | 46.0 |
| `cml_div2` | current (mA), CI run 9 | 1.2 | 0.69 | 0.56 | 0.75 |
| `cml2cmos` | smallest input swing for a rail-to-rail output (mV) | | 100 | 100 | 100 |
| `cml2cmos` | duty (%) | 45 to 55 | 50.4 | 50.2 | 50.1 |

The `div2_tb` and `iq_duty` figures were run on commit 4bf4769 and the `cml_buf` figures on commit 29edf27, whose buffers are the same. `div2_tb` has the `bias` block, both buffers into their mixer load and the feedback and dummy dividers as its loads, and its clock from a Norton tank at the smallest swing of the `vco` bench's tuning table (393, 290 and 439 mV at tt, ss and ff). `iq_duty` runs the oscillator itself at the band nearest 7.68 GHz, with its smaller swing there, so its I/Q range at the mixer load is the one that the trim works with. The `lpf`, `vtmon`, `bias`, `fbdiv`, `refdiv` and `iqdet` decks were not rerun at the three corners in this round; their figures in `doc/notes` come from the first loop, and `doc/crossings.rst` holds their figures at the crossings. Every resistor value in the notes is computed from its geometry and the kit's sheet and head resistance. At fast-hot-low the bias gives Icp·R of the filter 13% under its target, against 10% allowed at the crossings. The `cml_buf` swing and edges and the bias at fast-hot-low miss and are listed in `signoff/pending`.

### CPU time

Time of each bench run in CI run 18 on this 8-core machine, one ngspice thread a run, in minutes from the first to the last file of its run folder. That run gave `signoff run` four cores (`-j 4`), and a run took about as long as with eight side by side in CI run 17 (the `lock` bench 29.5 against 30.6 CPU minutes at tt, the `model` bench 12.3 against 11.5), so the Makefile leaves the cores to `signoff` again. The `lock`, `model`, `iq_duty` and `iq_trim` benches' own CPU counts (`total_cpu_s`) are given with them.

| Bench | tt | ss | ff | Sum |
|---|---|---|---|---|
| `lock` (block runs, ten cycles, settling run, step run) | 29.6 (CPU 29.5) | 28.2 (CPU 28.1) | 28.0 (CPU 27.9) | 85.8 |
| `model` (block runs, linear model, behavioural runs) | 12.3 (CPU 12.3) | 13.1 (CPU 13.1) | 13.6 (CPU 13.5) | 39.0 |
| `vco` | 12.0 | 11.8 | 11.8 | 35.6 |
| `iq_duty` | 10.5 (CPU 10.4) | 9.5 (CPU 9.4) | 9.5 (CPU 9.5) | 29.5 |
| `iq_trim` (two mismatch samples) | | 11.7, 12.0 (CPU 11.7, 11.9) | | 23.7 |
| `div2_gm_tb` | 5.2 | 5.3 | 5.8 | 16.3 |
| `wakeup_tb` | 4.4 | 4.4 | 4.5 | 13.3 |
| `div2_range` | 4.6 | 4.1 | 4.1 | 12.9 |
| `div2_kick_tb` | 2.7 | 2.6 | 2.4 | 7.7 |
| `fbdiv_release_tb` | 1.1 | 1.2 | 1.2 | 3.5 |
| `offset_tb` | 1.1 | 0.9 | 1.0 | 2.9 |
| `logic` (no corner) | 2.0 | | | 2.0 |
| `div2_range_tb` | | 0.8 (slow-cold) | 0.9 (fast-hot-low) | 1.7 |
| `cml_div2_tb` | 0.2 | 0.3, 0.3 (slow-cold) | 0.3, 0.3 (fast-hot-low) | 1.3 |
| `fault_circuit_model` (the `model` bench on the patched copy at tt) | 10.2 | | | 10.2 |
| `fault_circuit_oscillator` (the `vco` bench on the patched copy at tt) | 10.2 | | | 10.2 |
| `fault_logic` (the `logic` bench on the patched copy) | 3.1 | | | 3.1 |
| `signoff/div2.toml` (DRC, LVS, extraction, three `div2_range` runs on the extraction) | | | | 31 of wall time, 18 to 27 a `div2_range` run |

`signoff run` of `signoff/alcove.toml` with its faults thus took about 299 CPU minutes and the three `div2_range` runs on the stale extraction about 70, and `bash .ci/run` took 115.7 minutes of wall time and 372.8 CPU minutes (`time`, user and system) in CI run 18, against the 240 CPU minutes that the whole of `signoff run` with its faults may take and the 200 it aims at: the limit is missed (`ci_cpu_time` in `signoff/pending`). With four cores the wall time came within 5 minutes of CI's 120. Aiming the two circuit faults at rows of tt alone took about 50 CPU minutes off the 70 that they took at three corners in CI run 17. The `lock` bench at its three corners is the largest share; its block runs repeat those of the `model` bench at each corner, because each bench runs in its own folder.

CI run 19 (commit fa7cf2d, the same benches) took 43.9 minutes of wall time and 207.7 CPU minutes, every bench run shorter than in CI run 18 (the `lock` bench 1017, 984 and 1016 CPU seconds at tt, ss and ff against 1770, 1686 and 1674, the `model` bench 430, 410 and 452 against 738, 786 and 810): the CPU time of one run of a bench varies between CI runs on this machine by up to two times, so 207.7 is under the 240 but over the 200 aimed at, while CI run 18's 372.8 is over both; the benches have not been shortened, and `ci_cpu_time` stays.

CI run 16 (commit 6721832): `bash .ci/run` took 73.5 minutes of wall time and 316.4 CPU minutes, with copies of `div2_tb` and `offset_tb` on the machine during its first half; run alone at tt, the `model` bench of that commit took 411 CPU seconds against 598 in CI run 16 and the `lock` bench 1090 against 1557. CI run 17 (commit ccf39f4) took 65 minutes of wall time and 362 CPU minutes.

Earlier runs, for comparison: in CI run 12 the two circuit faults reran their benches at the three corners side by side, in 10.8 and 10.5 minutes of wall time; their CPU time is taken as that of the same benches in the unpatched run. `bash .ci/run` took 27.4 minutes of wall time and 107.5 CPU minutes (`time`, user and system) in CI run 12, against the 240 CPU minutes that the whole of `signoff run` with its faults may take and the 200 it aims at. The `lock` bench's three runs, at about 12 minutes each, set the wall time. On a 2-core machine the runs share two cores, and CI takes about 55 minutes. CI run 13, the clean clone of commit 7bd73d4, gave the same figures to the last digit and ended `SIGNOFF OPEN` in 35.7 minutes of wall time and 134.1 CPU minutes; every bench ran about a quarter slower than in CI run 12, with no other run of the project on the machine, the `model` bench at 331 to 347 CPU seconds a corner and the `lock` bench at 803 to 993. CI run 14, the clean clone of commit 97bdd08 (kit cells added by `Corner.includes` for every command bench, and the row `model_fail_halt`), again gave the same figures and ended `SIGNOFF OPEN`, in 25.4 minutes of wall time and 102.4 CPU minutes, with `model_fail_halt` met at every corner. CI run 15, the clean clone of commit e08148a, ended `SIGNOFF OPEN` for `signoff/alcove.toml` and `signoff/div2.toml` in 34.1 minutes of wall time and 126.4 CPU minutes. The `lock` bench took 762, 676 and 730 CPU seconds at tt, ss and ff and the `model` bench 268, 252 and 256. `signoff/div2.toml` ran after the IP's configuration and took about 8 minutes of wall time, most of it the three `div2_range` runs on the extraction side by side. Its `fault_layout` is caught by LVS alone in 6 s. The extraction holds 737 transistors where the schematic has 156, one for each finger, so once the loop simulates it the `lock` bench runs about 1.6 times as long (1291 CPU seconds at tt on the extraction, `signoff sim` outside CI).

## Setting up and running

The project needs the machine's EDA image: ngspice, OpenVAF, xschem, Magic, Netgen, KLayout with its Python module (`PYTHON_EXE`), Icarus Verilog, Verilator, Yosys, the IHP SG13G2 PDK under `PDK_ROOT`, and the sign-off command `signoff`, which the project uses as its sign-off and does not contain. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list.

| Command | What it does |
|---|---|
| `bash .ci/run` | installs the Python packages, checks for the tools, prints `signoff/pending`, then runs `make test` |
| `make test` | the Python tests, then `signoff run` on every configuration in `signoff/` |
| `make layout` | draws the divide-by-two in Magic and writes `build/layout/div2.gds` |
| `make lock` | netlists the schematics and runs the `lock` bench at the typical corner |
| `make bench B=cp_tb CORNER=ss` | one bench at one corner with `signoff sim` |
| `make model CORNER=ss` | the block fits and the loop model at one corner |
| `make model-recorded` | the model at tt against the figures of the recorded 600 ns transistor run |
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
| `cells/` | leaf cells, xschem schematics, the hand-written top of the drawn divide-by-two (`div2.spice`) and the pre-layout wire loads that the loop adds to it (`div2_wires.spice`) |
| `layout/` | the script that draws the divide-by-two in Magic (`div2.tcl`), the marker layers that Magic's GDS of an rppd lacks (`mark_gds.py`), the space check beside wide lines that stands in for the kit deck's Mn.e and Mn.f (`wide_space.drc`) and the layout plot (`plot_layout.py`) |
| `blocks/` | SPICE levels above the leaf cells, and the top level `alcove` |
| `model/` | the loop model's OpenVAF oscillator and reference (`vco.va`) and its behavioural blocks (`loop.lib`) |
| `benches/` | block testbenches, the sign-off command benches (`vco.py`, `lock.py`, `logic.py`, `iq_duty.py`), the block fits (`loopfit.py`) and behavioural runs (`loopsim.py`) of the loop model, the behavioural feedback chain of the settling run, and the logic's bench with its model of the analog blocks (`benches/logic/`) and reset test |
| `alcove/` | measurement code (waveforms, frequency, phase error, cycle counts, tuning tables, the lock bench's judgement, block fits, the behavioural runs' records) and the linear loop model (`loopmodel.py`) |
| `signoff/` | the sign-off configurations (`alcove.toml` for the IP, `div2.toml` for the drawn divide-by-two), the locked limits and the pending list |
| `crossings/` | the configuration of the crossings of passives against transistors, which CI does not run |
| `doc/` | design review, crossings, the logic's reference (`doc/ctrl.rst`), the loop model (`doc/model.rst`), design notes with the failures met on the way, plots and their generator (`doc/plots.py`; `doc/tuning_tt.png` is drawn from CI run 9 and `doc/lock_tt.png` from CI run 12, `doc/lock_full_tt.png` from the `make lock-full` run of commit d2347a6, `doc/div2_layout.png` by `layout/plot_layout.py` from the GDS of commit 41aa029) |
| `tests/` | pytest tests of the measurement code, of the logic's build, cosim wrapper and reset test and of the drawn divide-by-two's space beside wide lines, with their hand-made cases, and the planted faults of the logic, the pump, the oscillator and the divider's layout (`tests/faults/`) |
