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

RESULTS

### Lock runs

The whole 600 ns on transistors is too slow for CI. The transistor runs of the `lock` bench took 14 CPU seconds per simulated nanosecond at tt (973 CPU seconds for 68 ns, `signoff sim signoff/alcove.toml lock --corner tt`), so 600 ns would take about 140 minutes of one core against the 30 minutes allowed. The `lock` bench therefore makes two runs at every corner, and each figure names its run.

| Run | What is transistors | What it shows |
|---|---|---|
| settling run (`settle_*`, `phase_error_ps`, `band_ps`) | detector, pump, filter, bias, vtune monitor | 600 ns after the 100 ps step around the oscillator and feedback dividers as a behavioural model, fitted at the same corner to five runs of the whole IP's oscillator at its band; locked when the phase error stays in a band 2 ps wide over the last 20 reference cycles |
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
| `make plots` | redraws the plots in `doc/` from the runs of `make vco` and `make lock` |

CI_TIME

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
