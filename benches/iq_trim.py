#!/usr/bin/env python3
"""The duty and I/Q passes of the trim closed around the transistor chain, at one corner and sample.

The oscillator runs at the band nearest 7.68 GHz with vtune held on it. The divide-by-two drives both
CML buffers into their mixer load and the feedback and dummy CML dividers with cml2cmos. Passes 2, 3
and 4 of ctrl's trim (trim_duty_i, trim_duty_q, then trim_iq, each a binary search from its centre,
with trim_iq at its centre until pass 4) run bit by bit as ctrl runs them, each decision taken from
one run of the chain at the trial codes as an ideal detector would take it: a duty bit is kept while
that output's duty at the mixer load is below 50%, a trim_iq bit while the I/Q error there is
positive. An ideal detector has no offset, so both swap states find the same code and one search
stands for their mean; ctrl's end checks (a code that ends at its top, or a zero that the next
decision would take lower) set trim_end as ctrl sets it. A last run at the codes found gives the
I/Q error and both duties after trim, and a run at the centre codes the error before it.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from alcove import measure, waveform  # noqa: E402
from alcove.ngspice import Corner, run  # noqa: E402
from benches import loopfit  # noqa: E402

# the oscillator, the divide-by-two, both buffers into their mixer load, the feedback and dummy
# dividers with cml2cmos; fb has no TSPC stages behind it
CHAIN = loopfit.CHAIN - {"xfbdiv"}
EXTRA = ("rfb_open fb vss 1meg",)

# pass, the code it searches, its bits; ctrl runs the first trim_iq pass before these, which an
# ideal detector leaves near the centre that pass 4 starts from again
PASSES = ((2, "trim_duty_i", 4), (3, "trim_duty_q", 4), (4, "trim_iq", 6))
CENTRE = {"trim_duty_i": 8, "trim_duty_q": 8, "trim_iq": 32}

# The divider divides within 2 ns of the start and the buffers' inputs (13 kohm across each coupling
# capacitor) settle within a few ns after, so duty and phase are taken over whole output periods from
# AVERAGE_FROM to the end of the run.
AVERAGE_FROM = 6e-9
STOP = 9e-9

PROBES = ["v(lo_ip)", "v(lo_in)", "v(lo_qp)", "v(lo_qn)"]


def chain_file(corner):
    chain = corner.folder / "trim_chain.spice"
    if not chain.exists():
        chain.write_text(loopfit.chain_netlist(CHAIN, "alcove_trim", EXTRA))
    return chain


def deck(corner, band, vtune, codes):
    pins = {}
    for name, code in codes.items():
        pins |= loopfit.pins(name, format(code, f"0{6 if name == 'trim_iq' else 4}b"))
    lines = [f"trim chain at {' '.join(f'{name}={code}' for name, code in codes.items())}",
             corner.includes(), f'.include "{chain_file(corner)}"', ""]
    lines += loopfit.common(corner, band, pins)
    lines += ["rref ref 0 1k", "rpfd_en pfd_en 0 1k", f"vtune_source vtune 0 dc {vtune:.6f}",
              f"xdut {loopfit.PORTS} alcove_trim"]
    return "\n".join(lines + loopfit.control(STOP, PROBES)) + "\n"


def outputs(table):
    """Duty of I and of Q (%) and the I/Q error (degrees) at the mixer load."""
    time = table["time"]
    inside = time >= AVERAGE_FROM
    i_wave = table["v(lo_ip)"] - table["v(lo_in)"]
    q_wave = table["v(lo_qp)"] - table["v(lo_qn)"]
    duty_i = 100 * measure.duty_cycle(time[inside], i_wave[inside], 0.0)
    duty_q = 100 * measure.duty_cycle(time[inside], q_wave[inside], 0.0)
    return duty_i, duty_q, measure.quadrature_error(time, i_wave, q_wave, AVERAGE_FROM)


class Chain:
    """Runs of the chain at one corner and sample, one a set of codes, each kept once run."""

    def __init__(self, corner, band, vtune):
        self.corner, self.band, self.vtune = corner, band, vtune
        self.done = {}

    def __call__(self, codes):
        key = tuple(codes[name] for name in CENTRE)
        if key not in self.done:
            label = "_".join(str(code) for code in key)
            folder = self.corner.folder / f"codes_{label}"
            run(deck(self.corner, self.band, self.vtune, codes), folder, "trim")
            self.done[key] = outputs(waveform.read_table(folder / "wave.txt"))
            duty_i, duty_q, error = self.done[key]
            print(f"# codes {label}: duty I {duty_i:.3f}%, duty Q {duty_q:.3f}%, I/Q error {error:+.3f} deg")
        return self.done[key]


def keep(name, figures):
    """ctrl keeps a bit where the decision asks for a higher code: a duty below 50%, or a positive error."""
    duty_i, duty_q, error = figures
    if name == "trim_duty_i":
        return duty_i < 50
    if name == "trim_duty_q":
        return duty_q < 50
    return error > 0


def search(chain, codes, name, bits):
    """One binary search as ctrl makes it; returns the code and whether it ended at an end stop."""
    top = (1 << bits) - 1
    found = 0
    trial = CENTRE[name]
    for index in range(bits - 1, -1, -1):
        kept = keep(name, chain(codes | {name: trial}))
        found_next = trial if kept else found
        if index == 0:
            if found_next == top:
                return top, True
            if found_next == 0:
                return 0, not keep(name, chain(codes | {name: 0}))
            return found_next, False
        found = found_next
        trial = found | (1 << (index - 1))
    raise AssertionError("unreachable")


def main():
    corner = Corner()
    started = loopfit.cpu_seconds()
    band, vtune = loopfit.choose_band(corner)
    print(f"band_code = {band}")
    print(f"vtune_v = {vtune:.4f}")
    chain = Chain(corner, band, vtune)

    duty_i, duty_q, error = chain(dict(CENTRE))
    print(f"iq_error_before_deg = {error:.3f}")
    print(f"duty_i_before_pct = {duty_i:.3f}")
    print(f"duty_q_before_pct = {duty_q:.3f}")

    codes = dict(CENTRE)
    ends = 0
    for number, name, bits in PASSES:
        codes[name], at_end = search(chain, codes, name, bits)
        ends += at_end
        print(f"{name}_found = {codes[name]}")
        print(f"pass{number}_end = {int(at_end)}")

    duty_i, duty_q, error = chain(codes)
    print(f"iq_error_after_deg = {error:.3f}")
    print(f"iq_error_after_abs_deg = {abs(error):.3f}")
    print(f"duty_i_after_pct = {duty_i:.3f}")
    print(f"duty_q_after_pct = {duty_q:.3f}")
    print(f"duty_error_after_pct = {max(abs(duty_i - 50), abs(duty_q - 50)):.3f}")
    print(f"trim_end = {ends}")
    print(f"runs = {len(chain.done)}")
    print(f"total_cpu_s = {loopfit.cpu_seconds() - started:.0f}")


if __name__ == "__main__":
    main()
