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

This release holds every analog block as first-cut transistors, closed into a loop that locks at the typical corner. The logic, the loop model, the jitter budget, the spur and I/Q benches and the drawn divider are not built yet, and `signoff/pending` lists each of them.

## Results

RESULTS

## Setting up and running

The project needs the machine's EDA image: ngspice, xschem, the IHP SG13G2 PDK under `PDK_ROOT` and the sign-off command `signoff`. Only `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make lock` | netlists the schematics and runs the closed loop at the typical corner (two-run form) |
| `make test` | the Python tests, then `signoff run` on every configuration in `signoff/` |
| `make lock-full` | the whole 600 ns loop on transistors at the typical corner, outside CI |
| `make bench B=cp_tb CORNER=ss` | one block bench by hand at one corner |

`bash .ci/run` installs the Python packages, checks for the tools and runs `make test`. CI_TIME

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | leaf cells, xschem schematics |
| `blocks/` | SPICE levels above the leaf cells, and the top level `alcove` |
| `benches/` | block testbenches, the sign-off command benches (`vco.py`, `lock.py`) and the bench runner |
| `alcove/` | measurement code (waveforms, frequency, phase error, cycle counts, tuning curves) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |
| `tests/` | pytest tests of the measurement code, with their hand-made cases |
