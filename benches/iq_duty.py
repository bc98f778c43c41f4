#!/usr/bin/env python3
"""Duty cycle at the mixer load and the I/Q detector's duty decision at both ends of each duty trim, at one corner.

The oscillator runs at the band nearest 7.68 GHz with vtune held on it. The divide-by-two drives both
CML buffers into their mixer load, the feedback CML divider with cml2cmos and the dummy divider, and
iqdet reads the buffer outputs, clocked by refdiv from the 240 MHz reference. Each case sets one duty
code to an end, the other to its centre, and selects that output's duty in iqdet. The same runs put
trim_iq at the end of the same side (0 with duty code 0, 63 with 15), which gives the I/Q trim's reach
at the mixer load. An end duty code moves the I/Q error by up to about 1.2 degrees, with opposite signs
for I and for Q, so the reach is taken from the mean of the I and Q cases at each end of trim_iq.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from alcove import measure, waveform  # noqa: E402
from alcove.ngspice import Corner, SimulationError, run  # noqa: E402
from benches import loopfit  # noqa: E402

# the chain of the loop's benches without the TSPC stages, with the detector and its clock
CHAIN = (loopfit.CHAIN - {"xfbdiv"}) | {"xiqdet", "xrefdiv"}
EXTRA = ("rfb_open fb vss 1meg",)

CENTRE = 8
CASES = (("i", 0), ("i", 15), ("q", 0), ("q", 15))
TRIM_IQ = {0: 0, 15: 63}
SELECT = {"i": "01", "q": "10"}
OTHER = {"i": "q", "q": "i"}

# The reference comes from 50 ohm with 50 ps edges and first rises at REF_FIRST, where refdiv's clk
# rises and iqdet decides. The divider divides within 2 ns of the start and iqdet's averaging settles
# within a few ns after, so the decision is read DECISION_DELAY after that edge and the duty is
# averaged over whole periods from AVERAGE_FROM to the end of the run.
REF_FIRST = 10e-9
REF_EDGE = 50e-12
DECIDE_FROM = 9e-9
DECISION_DELAY = 1e-9
AVERAGE_FROM = 5e-9
STOP = 11.5e-9

PROBES = ["v(lo_ip)", "v(lo_in)", "v(lo_qp)", "v(lo_qn)", "v(xdut.ip)", "v(xdut.in)", "v(xdut.qp)", "v(xdut.qn)",
          "v(clk)", "v(iqout)"]


def chain_file(corner):
    chain = corner.folder / "duty_chain.spice"
    if not chain.exists():
        chain.write_text(loopfit.chain_netlist(CHAIN, "alcove_duty", EXTRA))
    return chain


def deck(corner, band, vtune, output, code):
    codes = loopfit.pins(f"trim_duty_{output}", format(code, "04b"))
    codes |= loopfit.pins(f"trim_duty_{OTHER[output]}", format(CENTRE, "04b"))
    codes |= loopfit.pins("sel", SELECT[output])
    codes |= loopfit.pins("trim_iq", format(TRIM_IQ[code], "06b"))
    vdd = corner.vdd
    period = loopfit.PERIOD
    lines = [f"duty of {output} at code {code}", corner.includes(), f'.include "{chain_file(corner)}"', ""]
    lines += loopfit.common(corner, band, codes)
    lines += [f"vref ref_drive 0 pulse(0 {vdd} {REF_FIRST - REF_EDGE / 2} {REF_EDGE} {REF_EDGE} "
              f"{period / 2 - REF_EDGE} {period})", "rref ref_drive ref 50",
              "rpfd_en pfd_en 0 1k", f"vtune_source vtune 0 dc {vtune:.6f}",
              f"xdut {loopfit.PORTS} alcove_duty"]
    return "\n".join(lines + loopfit.control(STOP, PROBES)) + "\n"


def duty_pct(table, positive, negative):
    time = table["time"]
    inside = time >= AVERAGE_FROM
    return 100 * measure.duty_cycle(time[inside], table[positive][inside] - table[negative][inside], 0.0)


def decisions(table, vdd):
    """iqout read DECISION_DELAY after each rising clk edge from DECIDE_FROM on."""
    time = table["time"]
    edges = measure.crossings(time, table["v(clk)"], vdd / 2)
    edges = edges[(edges >= DECIDE_FROM) & (edges + DECISION_DELAY <= time[-1])]
    if edges.size == 0:
        raise SimulationError(f"no clk edge between {DECIDE_FROM * 1e9:g} ns and the end of the run")
    levels = np.interp(edges + DECISION_DELAY, time, table["v(iqout)"])
    unsettled = (levels > 0.2 * vdd) & (levels < 0.8 * vdd)
    if unsettled.any():
        raise SimulationError(f"iqout at {levels[unsettled][0]:.3f} V, between its levels, after a clk edge")
    return [int(level > vdd / 2) for level in levels]


def main():
    corner = Corner()
    started = loopfit.cpu_seconds()
    band, vtune = loopfit.choose_band(corner)
    print(f"band_code = {band}")
    print(f"vtune_v = {vtune:.4f}")

    duty = {}
    iq_error = {0: [], 63: []}
    wrong = 0
    for output, code in CASES:
        label = f"{output}_code{code}"
        folder = corner.folder / label
        run(deck(corner, band, vtune, output, code), folder, "duty")
        table = waveform.read_table(folder / "wave.txt")
        duty[output, code] = duty_pct(table, f"v(lo_{output}p)", f"v(lo_{output}n)")
        divided = duty_pct(table, f"v(xdut.{output}p)", f"v(xdut.{output}n)")
        other = OTHER[output]
        centred = duty_pct(table, f"v(lo_{other}p)", f"v(lo_{other}n)")
        decided = decisions(table, corner.vdd)
        time = table["time"]
        error = measure.quadrature_error(time, table["v(lo_ip)"] - table["v(lo_in)"],
                                         table["v(lo_qp)"] - table["v(lo_qn)"], AVERAGE_FROM)
        iq_error[TRIM_IQ[code]].append(error)
        # a higher duty code must raise the duty, so the low end reads below 50% and the high end above
        expected = int(code > CENTRE)
        wrong += sum(level != expected for level in decided)
        print(f"duty_{label}_pct = {duty[output, code]:.3f}")
        print(f"divider_duty_{label}_pct = {divided:.3f}")
        print(f"duty_{other}_centre_with_{label}_pct = {centred:.3f}")
        print(f"decisions_{label} = {len(decided)}")
        print(f"decision_{label} = {decided[-1]}")
        print(f"iq_error_{label}_trim_iq{TRIM_IQ[code]}_deg = {error:.3f}")

    reach = min(min(50 - duty[output, 0], duty[output, 15] - 50) for output in ("i", "q"))
    print(f"duty_reach_pct = {reach:.3f}")
    print(f"wrong_decisions = {wrong}")
    low, high = (float(np.mean(iq_error[code])) for code in (0, 63))
    print(f"iq_error_trim_iq0_deg = {low:.3f}")
    print(f"iq_error_trim_iq63_deg = {high:.3f}")
    print(f"iq_reach_deg = {min(low, -high):.3f}")
    print(f"total_cpu_s = {loopfit.cpu_seconds() - started:.0f}")


if __name__ == "__main__":
    main()
