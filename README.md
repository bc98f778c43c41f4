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

Every analog block exists as first-cut transistors, and the loop locks at the typical corner. The logic, the loop model, the jitter budget, the spur and I/Q benches and the drawn divider are not built yet, and `signoff/pending` lists each of them with every row that is not met.

## Results

Every figure below comes from the schematic (kit models, junction areas from the kit's pre-layout defaults, estimated wire loads), none from a model or an extracted layout.

### Rows of the specification

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| oscillator margin below 7.68 GHz | at least 2% | 12.18% | 12.45% | 12.11% | `vco` bench |
| oscillator margin above 7.68 GHz | at least 2% | 6.64% | 8.70% | 4.41% | `vco` bench |
| overlap of adjacent bands | at least 30% | 70.6% | 64.5% | 75.5% | `vco` bench |
| lock on transistors | locked | locked | not met | locked | `lock` bench, both runs |
| every other row | | | | | not built, see `signoff/pending` |

Every figure in this section is from the `signoff run` that `bash .ci/run` made on a clean clone. The `vco` bench loads each tank node with 106 fF, the divider's small-signal input with its own loads. At ss the settling run locks, but in the whole IP the divide-by-two falls within 1 ns of the start into a balanced state, with both I outputs at 0.29 to 0.42 V, and never divides, so the transistor run finds no steady feedback edge. The same chain with ideal 20 µA bias sources and the tank started 90 mV above its own level divides at ss. This suggests that the divider has a stable balanced state at ss and that the start decides which state it takes. That is not confirmed yet, and `lock_every_corner` stays pending.

| Lock figure | tt | ss | ff |
|---|---|---|---|
| band code, vtune at the start (V) | 9, 0.593 | 12, 0.552 | 5, 0.635 |
| Kvco at the start, from the fit (MHz/V) | 305.3 | 339.5 | 303.6 |
| settling run: band over the last 20 cycles (ps) | 0.92 | 1.75 | 0.76 |
| settling run: static phase error (ps) | -18.2 | -22.6 | -16.4 |
| settling run: settling time into ±1 ps of the final error (ns) | 483 | 513 | 479 |
| ten cycles: every feedback period holds 32 oscillator periods | yes | no division | yes |
| ten cycles: phase error at the first and tenth cycle (ps) | 98.2, 19.5 | | 98.1, 17.8 |
| ten cycles: vtune change (mV) | +37.8 | | +21.3 |
| ten cycles: supply power of the analog IP (mW) | 24.2 | | 28.8 |

The static phase error of about -20 ps (the feedback edge leads) equals the charge of a net current of about 1 µA on vtune outside the pump pulses (20 ps / 4.17 ns × 250 µA). Its source is not traced yet.

Two plots come from the same run, made by `doc/plots.py` (`make plots`): `doc/tuning_tt.png` holds the 32 tuning curves of the `vco` bench at tt, and `doc/lock_tt.png` holds vtune and the phase error of the settling run at tt, in which the oscillator and dividers are the fitted model.

### Block testbenches

One run of each deck by `benches/run benches/NAME_tb.sp CORNER`, schematic. The design notes in `doc/notes` hold every figure and the failures met on the way.

| Block | Figure | Target | tt | ss | ff |
|---|---|---|---|---|---|
| `pfd` | reset pulse (ps) | 250 to 500 | 354 | 497 | 257 |
| `cp` | up/down mismatch over 0.3 V to vdd-0.3 V (%) | under 2 | 0.32 | 1.62 | 0.84 |
| `cp` | up current at 0.6 V, gain 01 (µA) | 250 | 256 | 245 | 269 |
| `lpf` | R (kΩ), C1 (pF), C2 (pF) | 9.3, 24, 1.2 | 9.30, 24.0, 1.21 | 10.43, 26.4, 1.27 | 8.30, 21.6, 1.19 |
| `vtmon` | thresholds about vmid (mV) | ±150 | +148, -151 | +140, -144 | +156, -159 |
| `bias` | Icp·R of the filter (V), against 2.325 V | ±5% | 2.389 | 2.326 | 2.258 |
| `vco` | Kvco at vmid (MHz/V) | 300 | 293 | 313 | 295 |
| `div2` | I/Q error at centre codes (deg) | | -0.04 | -0.02 | -0.01 |
| `div2` | g_m,56·R_on,14 of the regenerative pair | above 1 | 1.65 | 1.63 | 1.39 |
| `div2` | division at 6.6 and 8.9 GHz in | divides | yes | yes | yes |
| `cml_buf` | 20 to 80% edges (ps) | under 40 | 47 | 50 | 43 |
| `cml2cmos` | duty (%) | 45 to 55 | 50.6 | 49.5 | 50.6 |
| `fbdiv`, `refdiv` | output (MHz) | 240, 60 | 240.0, 60.0 | 240.0, 60.0 | 240.0, 60.0 |
| `iqdet` | decision error after swap averaging (deg) | under 0.2 | 0.074 | 0.164 | 0.032 |

The `bias` block is a Vgs/R reference of rppd with start-up, not the current-mode bandgap of the plan, and it holds Icp·R within ±5% only at the three corners (at tt and 125 °C it is -2.5%, at ff and 125 °C -12.4%). The `cml_buf` edges miss their target at every corner, and together the two buffers draw 10.3 mA against 9.5 mA. At ss the divider's duty trim at codes 0 and 31 leaves I with periods that alternate between 274 and 247 ps, although every pair still spans four input periods.

### Lock runs

The whole 600 ns on transistors is too slow for CI. The transistor runs of the `lock` bench took 14 CPU seconds per simulated nanosecond at tt (996 CPU seconds for 68 ns in CI's run), so 600 ns would take about 140 minutes of one core against the 30 minutes allowed. The `lock` bench therefore makes two runs at every corner, and each figure names its run.

| Run | What is transistors | What it shows |
|---|---|---|
| settling run (`settle_*`, `phase_error_ps`, `band_ps`) | detector, pump, filter, bias, vtune monitor | 600 ns after the 100 ps step around the oscillator and feedback dividers as a behavioural model, fitted at the same corner with a quadratic through runs of the whole IP's oscillator at its band over vtune ±0.1 V; locked when the phase error stays in a band 2 ps wide over the last 20 reference cycles |
| ten cycles (`cycles_*`) | the whole IP, with the mixer load | ten reference cycles started in lock with the same 100 ps step; every feedback period holds 32 oscillator periods, vtune moves along the sign of Kvco and the phase error shrinks |

`lock.locked` is 1 only when both runs pass. `make lock-full` runs the 600 ns on transistors outside CI.

## Setting up and running

The project needs the machine's EDA image: ngspice, xschem, the IHP SG13G2 PDK under `PDK_ROOT`, and the sign-off command `signoff`. Only `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list.

| Command | What it does |
|---|---|
| `bash .ci/run` | installs the Python packages, checks for the tools, then runs `make test` |
| `make lock` | netlists the schematics and runs the `lock` bench at the typical corner |
| `make test` | the Python tests, then `signoff run` on every configuration in `signoff/` |
| `make bench B=cp_tb CORNER=ss` | one block testbench by hand at one corner |
| `make lock-full` | the whole 600 ns loop on transistors at the typical corner |
| `make plots` | redraws the plots in `doc/` from the typical-corner runs that `make test` leaves |

`bash .ci/run` took 34 minutes on this 8-core machine, 33 of them in `signoff run`, where the `lock` bench takes about 33 CPU minutes at each corner and the `vco` bench about 7. On a 2-core machine the six runs share two cores and CI takes about three times as long.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | leaf cells, xschem schematics |
| `blocks/` | SPICE levels above the leaf cells, and the top level `alcove` |
| `benches/` | block testbenches, the sign-off command benches (`vco.py`, `lock.py`), the fitted feedback model of the settling run and the bench runner |
| `alcove/` | measurement code (waveforms, frequency, phase error, cycle counts, tuning tables) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes with the failures met on the way, plots and their generator |
| `tests/` | pytest tests of the measurement code, with their hand-made cases |
