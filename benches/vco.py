#!/usr/bin/env python3
"""Tuning table of the oscillator over all bands and the pump's compliance window, at one corner."""

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from alcove import measure, tuning, waveform  # noqa: E402
from alcove.ngspice import Corner, SimulationError, run  # noqa: E402

TARGET = 7.68e9
BANDS = 32
POINTS = 7
EDGE = 0.3
STOP = 2.8e-9
EARLIEST = 1e-9
FINAL = 0.5e-9
PERIODS = 6
STEP_MAX = 2e-12
BITS = 5


def band_levels(band, vdd):
    return {f"vb{bit}": vdd * ((band >> bit) & 1) for bit in range(BITS)}


def wave_name(band, point):
    return f"wave_{band:02d}_{point}.txt"


def deck(corner, vtune):
    vdd = corner.vdd
    lines = [
        "oscillator tuning table",
        corner.includes(blocks=["vco"]),
        ".options method=trap",
        "",
        "vsup vdd 0 {vdd}",
        "vbias bias 0 {vdd}",
        "ib bias ibias 20u",
        "ven en 0 {vdd}",
        "vtune vtune 0 0",
    ]
    for bit in range(BITS):
        lines.append(f"vb{bit} drive{bit} 0 0")
        lines.append(f"rb{bit} drive{bit} band{bit} 1k")
    lines += [
        "xvco vtune band4 band3 band2 band1 band0 outp outn ibias en vdd 0 vco",
        "",
        "* 106 fF kit capacitors stand in for the divide-by-two clock inputs with their own loads,",
        "* as an AC run of the divider with both cml_buf and both cml_div2 gave at tt",
        "xloadp outp 0 cap_cmim w=8.3u l=8.3u",
        "xloadn outn 0 cap_cmim w=8.3u l=8.3u",
        "",
        "* about 100 fC pushed from outn to outp starts the oscillation without loading the tank or stepping",
        "* the common mode, a capacitor kick was too small to settle in time at ss",
        "ikick outn outp pulse(0 2m 10p 20p 20p 30p 10n)",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save outp outn vsup#branch",
    ]
    for band in range(BANDS):
        for name, level in band_levels(band, vdd).items():
            lines.append(f"alter {name} dc={level:.4f}")
        for point, value in enumerate(vtune):
            lines += [
                f"alter vtune dc={value:.6f}",
                f"tran {STEP_MAX:g} {STOP:g} 0 {STEP_MAX:g}",
                "let vdiff = v(outp) - v(outn)",
                "let isup = -i(vsup)",
                f"wrdata {wave_name(band, point)} vdiff isup",
                "destroy all",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def settled(time, vdiff):
    """First time the swing reaches 90 % of its final peak, and never before EARLIEST."""
    peak = numpy.abs(vdiff[time >= STOP - FINAL]).max()
    reached = time[numpy.abs(vdiff) >= 0.9 * peak]
    return max(EARLIEST, reached[0])


def point(path):
    table = waveform.read_table(path)
    time, vdiff = table["time"], table["vdiff"]
    if time[-1] < STOP * 0.999:
        raise measure.MeasureError(f"{path}: ends at {time[-1]:g} s")
    start = settled(time, vdiff)
    if len(measure.crossings(time[time >= start], vdiff[time >= start], 0.0)) < PERIODS + 1:
        raise measure.MeasureError(f"{path}: fewer than {PERIODS} periods after start-up at {start:g} s")
    frequency = measure.frequency(time, vdiff, 0.0, start)
    late = time >= start
    current = numpy.trapezoid(table["isup"][late], time[late]) / (time[late][-1] - time[late][0])
    return frequency, current


def main():
    corner = Corner()
    low, high, middle = EDGE, corner.vdd - EDGE, corner.vdd / 2
    vtune = numpy.linspace(low, high, POINTS)
    run(deck(corner, vtune), corner.folder, "tuning")

    freq = numpy.empty((BANDS, POINTS))
    current = numpy.empty((BANDS, POINTS))
    for band in range(BANDS):
        for index in range(POINTS):
            freq[band, index], current[band, index] = point(corner.folder / wave_name(band, index))

    path = corner.folder / "tuning.csv"
    tuning.write_table(path, range(BANDS), vtune, freq)
    bands, vtune, freq = tuning.read_table(path)
    figures = tuning.figures(vtune, freq, low, high, middle, TARGET)
    band = tuning.reference_band(vtune, freq, low, high, middle, TARGET)
    figures["current_ma"] = current[band, tuning.column(vtune, middle)] * 1e3

    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, waveform.WaveformError, measure.MeasureError, tuning.TuningError, KeyError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
