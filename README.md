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

Every analog block exists as transistors, repaired after the review of the first loop: the divide-by-two has a bias that tracks process, supply and temperature and a balanced state that is unstable at every corner, the oscillator's current through vtune after its start no longer upsets the loop (the `lock` bench's fit run reads 0.08 to 0.51 µA at the three corners in CI run 1, held 6 ns at each level, against 3.8 µA before) and the oscillator starts within 10 ns of its enable, and the detector and pump hold the static phase error under 5 ps. The logic, the loop model, the jitter budget, the spur, I/Q and power benches and the drawn divider are not built yet, and `signoff/pending` lists each of them with every row that is not met.

## Results

Every figure below names the run that made it and comes from the schematic (kit models, junction areas from the kit's pre-layout defaults, estimated wire loads), except where it says that it comes from the model. No figure comes from an extracted layout yet.

### Rows of the specification

From the `signoff run` that `bash .ci/run` made on a clean clone of commit 1739196 (CI run 1 below).

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| oscillator margin below 7.68 GHz | at least 2% | 12.14% | 12.06% | 12.65% | `vco` bench |
| oscillator margin above 7.68 GHz | at least 2% | 7.59% | 10.68% | 4.33% | `vco` bench |
| overlap of adjacent bands | at least 30% | 69.0% | 63.9% | 74.1% | `vco` bench |
| lock on transistors | locked | locked | not met | locked | `lock` bench, both runs |
| every other row | | | | | not built, see `signoff/pending` |

At ss the `lock` bench's chain run (the oscillator, divide-by-two, CML buffers and dividers, `cml2cmos` and TSPC dividers on transistors, vtune from a source) gives the early feedback edge after the divider's release and then none for 35 ns, so the ten transistor cycles cannot start. The settling run at ss locks. The cause is not found yet, and `lock_every_corner` stands in `signoff/pending`.

### Rows of the project's own

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| `div2_wakeup`: I divides with full swing after `vco_en` (ns) | at most 100 | 42.8 | 50.9 | 36.9 | `wakeup_tb` |
| `div2_balanced_escape`: divider started balanced at full swing (ns) | at most 4 | 1.09 | 2.13 | 1.09 | `div2_kick_tb` |
| `div2_range_slow_cold`: failed range checks at ss, -40 °C | 0 | | 1 (7.85% at 8.9 GHz) | | `div2_range_tb` |
| `div2_range_fast_hot_low`: failed range checks at ff, 125 °C, 1.14 V | 0 | | | 0 (0.18% at 8.9 GHz) | `div2_range_tb` |
| `pump_static_error`: largest static phase error (ps) | at most 5 | 1.64 | 2.35 | 1.47 | `offset_tb` |

`div2_range_slow_cold` is missed since the divider's `vbias` comes from its own 80 µA mirror, which brings the tails up with the oscillator's fast start. It stands in `signoff/pending` with that figure.

### Lock bench

Each figure names its run. The fit run and the ten cycles are transistors; the settling run is the model's (the oscillator and feedback dividers are the behavioural chain of `benches/fbchain.spice`, fitted at the corner, around the transistor detector, pump, filter, bias and vtune monitor).

| Figure | Run | tt | ss | ff |
|---|---|---|---|---|
| band code | fit | 10 | 12 | 6 |
| vtune of the fit run, lock point of the fit (V) | fit | 0.646, 0.631 | 0.511, 0.489 | 0.681, 0.678 |
| Kvco at the lock point (MHz/V) | fit | 314.9 | 370.1 | 308.5 |
| oscillator drift after the 8 ns warm-up (MHz/µs) | fit | -68.2 | -68.4 | -72.7 |
| oscillator's current through vtune (µA), capacitance on vtune (fF) | fit | -0.47, 288 | -0.08, 349 | -0.51, 330 |
| band over the last 20 cycles (ps) | settling (model) | 1.14 | 1.02 | 0.69 |
| static phase error (ps) | settling (model) | -13.8 | -8.5 | -12.5 |
| peak phase error (ps) | settling (model) | 105.9 | 109.1 | 103.0 |
| vtune range (V) | settling (model) | 0.627 to 0.691 | 0.487 to 0.541 | 0.673 to 0.738 |
| settling time into ±1 ps of the final error (ns) | settling (model) | 487.5 | 479.2 | 470.8 |
| every feedback period holds 32 oscillator periods | ten cycles | yes | no division | yes |
| phase error at the first and tenth cycle (ps), vtune change (mV) | ten cycles | 118.2, 43.3, +36.9 | | 109.2, 48.1, +35.4 |
| supply power of the analog IP (mW) | ten cycles | 25.1 | | 31.0 |
| `lock.locked` | both | 1 | 0 | 1 |

The fit run holds vtune at each level for 6 ns and fits frequency and vtune current with a term linear in time, because the oscillator is still drifting by tens of MHz per µs after its start. The ten transistor cycles start after 8 ns in which the oscillator, started from its enabled operating point, reaches its running common mode and swing with the detector held in reset. The detector is released half a reference period before the first reference edge that it must answer, in both runs.

### Whole loop on transistors

`make lock-full` runs the whole IP on transistors for 600 ns after its warm-up at tt. It was started on commit 7f7dbc5, which holds the first rounds of the divider, oscillator and detector repairs (the vtune current of R14 cut) but not the later divider, oscillator and pump changes, with a 12 ns warm-up and 2 ps steps. It ran to its end in 182 CPU minutes (10,933 s, of which 10,469 s in the loop run) and did not lock by the bench's own test: the phase error over the last 20 reference cycles spans 3.11 ps against 2 ps, with a mean of -39.9 ps, the peak was 118.3 ps, no feedback period miscounted, vtune ended at 0.598 V, and the analog IP drew 24.5 mW. The loop was still settling (the error last left the final band at 596 ns). Its fit run showed the oscillator drifting at about 146 MHz/µs after its start, which a loop of this bandwidth tracks with tens of ps of phase error, and this design predates the pump's repair of its static error. The run has not been repeated on the present design, and it stands in `signoff/pending` (`lock_full`).

### Block testbenches

One `signoff sim signoff/alcove.toml DECK --corner C` run of each deck, on the schematic, by the designer of each block in this round. The notes in `doc/notes` hold every figure and the failures met on the way, and `doc/crossings.rst` the runs at the crossings.

| Block | Figure | Target | tt | ss | ff |
|---|---|---|---|---|---|
| `pfd` | reset pulse (ps) | 250 to 500 | 348 | 490 | 254 |
| `pfd` | shortest time from `en` to an answered `ref` edge (ps) | under 2080 | 211 | 372 | 202 |
| `cp` | up current at 0.6 V, gain 01 (µA) | 250 | 263 | 222 | 290 |
| `cp` | worst up/down mismatch, 0.3 V to vdd-0.3 V (%) | under 2 | 0.10 | 0.22 | 0.10 |
| `vco` | Kvco at vmid (MHz/V), CI run 1 | 300 | 308.5 | 338.6 | 306.9 |
| `vco` | varactor peak gate to bulk (V), CI run 1 | at most 1.65 | 1.52 | 1.44 | 1.58 |
| `vco` | supply current (mA), CI run 1 | 3.5 at tt | 3.61 | 2.92 | 4.20 |
| `vco_tb` | swing at 90% after `vco_en` (ns) | | 4.64 | 6.15 | 3.72 |
| `div2_tb` | I/Q trim range (degrees) | | ±6.1 | +4.05, -4.00 | ±8.3 |
| `div2_tb` | largest step between successive periods, codes 0, centre, full (ps) | 0 | under 0.01 | under 0.01 | under 0.01 |
| `cml_buf` | single-ended swing (mV) | 500 | 493 | 299 | 532 |
| `cml_buf` | 20 to 80% edges (ps) | under 40 | 47.6 | 52.1 | 43.8 |
| `cml_div2` | single-ended swing (mV) | | 479 | 196 | 488 |
| `cml2cmos` | duty (%) | 45 to 55 | 50.9 | 50.5 | 50.4 |

The `div2_tb` figures were made before `vbias` got its own mirror. The `lpf`, `vtmon`, `bias`, `fbdiv`, `refdiv` and `iqdet` decks were not rerun at the three corners in this round; their figures in `doc/notes` come from the first loop, and `doc/crossings.rst` holds their figures at the crossings. The `cml_buf` swing and edges, the `cml_div2` swing at ss and the `cml_div2` at two crossings miss and are listed in `signoff/pending`.

### CPU time

Time of each bench run in CI run 1 (the clean-clone `bash .ci/run` of commit 1739196 on this 8-core machine, one ngspice thread a run, with nine runs sharing eight cores), in minutes from the start of its run folder to its last log. The `lock` bench's own CPU count (`total_cpu_s`) is given beside it.

| Bench | tt | ss | ff | Sum |
|---|---|---|---|---|
| `lock` (fit, settling run, ten cycles) | 36.2 (CPU 33.8) | 20.0 (CPU 17.6, no ten cycles) | 36.5 (CPU 34.1) | 92.7 |
| `vco` | 12.3 | 12.4 | 13.3 | 37.9 |
| `wakeup_tb` | 8.5 | 8.5 | 8.8 | 25.8 |
| `div2_kick_tb` | 2.8 | 2.8 | 2.8 | 8.5 |
| `offset_tb` | 1.7 | 1.6 | 1.7 | 4.9 |
| `div2_range_tb` | | 0.9 (slow-cold) | 0.8 (fast-hot-low) | 1.7 |
| total | | | | 171.5 |

`bash .ci/run` took 36.8 minutes of wall time and 154 CPU minutes (`time`) in CI run 1, and 31.9 minutes and 140 CPU minutes in CI run 2 (clean clone of commit eef1e0b, which only added the missed row `div2_range_slow_cold` to the pending list; it ended `SIGNOFF OPEN`). The benches of the rows built so far thus take about 154 to 172 CPU minutes, with ss's ten transistor cycles (about 17 more) still to come, against the 110 CPU minutes that this part of the whole 240-minute budget allows. The `lock` bench's settling run (11 minutes a corner at 10 ps steps, which a 40 ps step made 12 ps wrong) and ten transistor cycles (17 minutes a corner) and the `vco` bench with the real divider load are the largest shares. The overrun stands in `signoff/pending` (`cpu_budget`). On a 2-core machine the runs share two cores, and CI takes about four times as long.

## Setting up and running

The project needs the machine's EDA image: ngspice, xschem, the IHP SG13G2 PDK under `PDK_ROOT`, and the sign-off command `signoff`, which the project uses as its sign-off and does not contain. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list.

| Command | What it does |
|---|---|
| `bash .ci/run` | installs the Python packages, checks for the tools, prints `signoff/pending`, then runs `make test` |
| `make test` | the Python tests, then `signoff run` on every configuration in `signoff/` |
| `make lock` | netlists the schematics and runs the `lock` bench at the typical corner |
| `make bench B=cp_tb CORNER=ss` | one bench at one corner with `signoff sim` |
| `make lock-full` | the whole loop on transistors for 600 ns after the warm-up, at the typical corner |
| `make plots` | installs matplotlib and redraws the plots in `doc/` from the typical-corner runs that `make test` leaves |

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
| `doc/` | design review, crossings, design notes with the failures met on the way, plots and their generator |
| `tests/` | pytest tests of the measurement code, with their hand-made cases |
