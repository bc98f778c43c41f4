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
POINTS = 2
EDGE = 0.3
STOP = 1.6e-9
EARLIEST = 0.7e-9
FINAL = 0.5e-9
PERIODS = 5
STEP_MAX = 2.6e-12
BITS = 5

# One run of the reference band: vtune held at the middle, stepped up and down by STEP, then held at
# each edge of the window. Each hold ends with the stretch over which its figures are averaged.
STEP = 0.02
EDGE_TIME = 50e-12
HOLD_WAVE = "hold.txt"
# the dividers draw from the tank at a quarter of its frequency, so currents average over multiples of four
DIVIDED = 4
HOLDS = [(4e-9, 1.5e-9), (2.5e-9, 1.2e-9), (2.5e-9, 1.2e-9), (2.5e-9, 1.2e-9), (2.5e-9, 1.2e-9)]

GATES = ("v(xvco.xcore.varp)", "v(xvco.xcore.varn)")

SINKS = [
    "* the blocks this bench leaves out get diodes like their own input devices",
    "xsink_cp ibias_cp ibias_cp 0 0 sg13_lv_nmos w=4u l=0.5u ng=2",
    "xsink_vtmon ibias_vtmon ibias_vtmon 0 0 sg13_lv_nmos w=2u l=1u",
    "xsink_iqdet ibias_iqdet ibias_iqdet 0 0 sg13_lv_nmos w=2u l=0.5u ng=2",
]

LOADS = [
    "xdiv2 outp outn ip in qp qn vdd 0 0 0 0 0 ibias_div2 en vdd 0 div2",
    "xw_ip ip 0 cparasitic C=5f",
    "xw_in in 0 cparasitic C=5f",
    "xw_qp qp 0 cparasitic C=5f",
    "xw_qn qn 0 cparasitic C=5f",
    "xbufi ip in lo_ip lo_in vdd 0 0 0 ibias_bufi vdd 0 cml_buf",
    "xbufq qp qn lo_qp lo_qn vdd 0 0 0 ibias_bufq vdd 0 cml_buf",
    "xw_loip lo_ip 0 cparasitic C=10f",
    "xw_loin lo_in 0 cparasitic C=10f",
    "xw_loqp lo_qp 0 cparasitic C=10f",
    "xw_loqn lo_qn 0 cparasitic C=10f",
    "xmix_ip lo_ip 0 cap_cmim w=10u l=10u",
    "xmix_in lo_in 0 cap_cmim w=10u l=10u",
    "xmix_qp lo_qp 0 cap_cmim w=10u l=10u",
    "xmix_qn lo_qn 0 cap_cmim w=10u l=10u",
    "xfbcml ip in f2p f2n ibias_cmldiv 0 vdd 0 cml_div2",
    "xdumcml qp qn d2p d2n ibias_cmldum 0 vdd 0 cml_div2",
    "xw_f2p f2p 0 cparasitic C=5f",
    "xw_f2n f2n 0 cparasitic C=5f",
    "xc2c f2p f2n f2cmos ibias_c2c vdd 0 cml2cmos",
    "xw_f2c f2cmos 0 cparasitic C=5f",
    "xw_d2p d2p 0 cparasitic C=9f",
    "xw_d2n d2n 0 cparasitic C=9f",
]


def band_levels(band, vdd):
    return {f"vb{bit}": vdd * ((band >> bit) & 1) for bit in range(BITS)}


def wave_name(band, point):
    return f"wave_{band:02d}_{point}.txt"


def circuit(corner, title, step="0"):
    """The oscillator fed by the bias block, with the divide-by-two and everything behind it as its load."""
    vdd = corner.vdd
    lines = [
        title,
        corner.includes(blocks=["vco", "cml_div2"]),
        ".options method=trap",
        "",
        "* the oscillator has a supply of its own, so that its current is read alone",
        "vsup vddosc 0 {vdd}",
        "vload vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "vtune vtune step 0",
        f"vstep step 0 {step}",
        "xbias en ibias_cp ibias_vtmon ibias_vco ibias_div2 ibias_bufi ibias_bufq ibias_cmldiv ibias_cmldum "
        "ibias_c2c ibias_iqdet vmid vdd 0 bias",
        *SINKS,
    ]
    for bit in range(BITS):
        lines.append(f"vb{bit} drive{bit} 0 0")
        lines.append(f"rb{bit} drive{bit} band{bit} 1k")
    lines += [
        "xvco vtune band4 band3 band2 band1 band0 outp outn ibias_vco en vddosc 0 vco",
        "",
        "* divide-by-two at centre trim codes, both mixer buffers, feedback divider with cml2cmos and the dummy",
        *LOADS,
        "",
        "* about 400 fC pushed from outn to outp starts the oscillation without loading the tank or stepping",
        "* the common mode, 100 fC left the high bands at ss too few periods after start-up",
        "ikick outn outp pulse(0 8m 10p 20p 20p 30p 100n)",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save outp outn vsup#branch vtune#branch {' '.join(name[2:-1] for name in GATES)}",
    ]
    return lines


def record(name, step_max, stop):
    return [
        f"tran {step_max:g} {stop:g} 0 {step_max:g}",
        "let vdiff = v(outp) - v(outn)",
        "let sidep = v(outp)",
        "let siden = v(outn)",
        "let isup = -i(vsup)",
        "let itune = -i(vtune)",
        f"let gatep = {GATES[0]}",
        f"let gaten = {GATES[1]}",
        f"wrdata {name} vdiff sidep siden isup itune gatep gaten",
        "destroy all",
    ]


def table_deck(corner, vtune):
    lines = circuit(corner, "oscillator tuning table")
    for band in range(BANDS):
        for name, level in band_levels(band, corner.vdd).items():
            lines.append(f"alter {name} dc={level:.4f}")
        for point, value in enumerate(vtune):
            lines.append(f"alter vtune dc={value:.6f}")
            lines += record(wave_name(band, point), STEP_MAX, STOP)
    return "\n".join(lines + [".endc", ".end", ""])


def holds(vtune, middle):
    """Start, end and level of each hold of the reference band's run."""
    levels = [vtune[middle], vtune[middle] + STEP, vtune[middle] - STEP, vtune[0], vtune[-1]]
    found, start = [], 0.0
    for (length, _), level in zip(HOLDS, levels):
        found.append((start, start + length, level))
        start += length
    return found


def corners(spans):
    """Times and levels of vtune's piecewise-linear waveform through the holds."""
    times, levels = [0.0], [spans[0][2]]
    for (start, _, level), (_, _, before) in zip(spans[1:], spans[:-1]):
        times += [start, start + EDGE_TIME]
        levels += [before, level]
    return times, levels


def hold_deck(corner, band, vtune, middle):
    spans = holds(vtune, middle)
    pairs = " ".join(f"{time:g} {level:.6f}" for time, level in zip(*corners(spans)))
    lines = circuit(corner, "oscillator vtune current", f"pwl({pairs})")
    for name, level in band_levels(band, corner.vdd).items():
        lines.append(f"alter {name} dc={level:.4f}")
    lines += record(HOLD_WAVE, STEP_MAX, spans[-1][1])
    return "\n".join(lines + [".endc", ".end", ""])


def settled(time, vdiff, stop):
    """First time the swing reaches 90 % of its final peak, and never before EARLIEST."""
    peak = numpy.abs(vdiff[time >= stop - FINAL]).max()
    reached = time[numpy.abs(vdiff) >= 0.9 * peak]
    return max(EARLIEST, reached[0])


def load(path, stop):
    table = waveform.read_table(path)
    if table["time"][-1] < stop * 0.999:
        raise measure.MeasureError(f"{path}: ends at {table['time'][-1]:g} s")
    return table


def gate_peaks(table, late, channel):
    """Highest gate voltage to bulk (vss) and to channel (vtune), over both varactors where late is true."""
    channel = numpy.broadcast_to(channel, table["time"].shape)[late]
    gates = numpy.concatenate([table["gatep"][late], table["gaten"][late]])
    return gates.max(), numpy.abs(gates - numpy.concatenate([channel, channel])).max()


def amplitude(time, value, start):
    """Half the peak-to-peak of each whole period at or after start, averaged (V).

    Periods run between rising crossings of the mean over the stretch.
    """
    time, value = numpy.asarray(time, dtype=float), numpy.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise measure.MeasureError(f"time {time.shape} and value {value.shape} must be 1-D of equal length")
    late = time >= start
    if not late.any():
        raise measure.MeasureError(f"no samples at or after {start:g} s")
    edges = measure.crossings(time[late], value[late], value[late].mean())
    if edges.size < 3:
        raise measure.MeasureError(f"{max(edges.size - 1, 0)} whole periods after {start:g} s, need two")
    halves = []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = value[(time >= first) & (time <= last)]
        halves.append((inside.max() - inside.min()) / 2)
    return float(numpy.mean(halves))


def point(path, vtune):
    table = load(path, STOP)
    time, vdiff = table["time"], table["vdiff"]
    start = settled(time, vdiff, STOP)
    if len(measure.crossings(time[time >= start], vdiff[time >= start], 0.0)) < PERIODS + 1:
        raise measure.MeasureError(f"{path}: fewer than {PERIODS} periods after start-up at {start:g} s")
    frequency = measure.frequency(time, vdiff, 0.0, start)
    late = time >= start
    current = numpy.trapezoid(table["isup"][late], time[late]) / (time[late][-1] - time[late][0])
    swing = min(amplitude(time, table[side], STOP - FINAL) for side in ("sidep", "siden"))
    return frequency, current, *gate_peaks(table, late, vtune), swing


def charge_at(table, instants):
    """Charge (C) drawn through vtune from time zero to each instant."""
    time = table["time"]
    drawn = numpy.concatenate([[0.0], numpy.cumsum(numpy.diff(time) * (table["itune"][1:] + table["itune"][:-1]) / 2)])
    return numpy.interp(instants, time, drawn)


def whole_periods(edges, start, end):
    """First and last edge of a whole number of feedback periods inside start to end."""
    inside = edges[(edges >= start) & (edges <= end)]
    count = (inside.size - 1) // DIVIDED * DIVIDED
    if count < PERIODS:
        raise measure.MeasureError(f"fewer than {PERIODS} periods between {start:g} and {end:g} s")
    return inside[0], inside[count]


def hold_figures(path, vtune, middle):
    """Frequency and average vtune current at the end of each hold, and the charge each step drew."""
    spans = holds(vtune, middle)
    table = load(path, spans[-1][1])
    edges = measure.crossings(table["time"], table["vdiff"], 0.0)
    frequency, current, supply, marks = [], [], [], []
    settled = numpy.zeros(table["time"].shape, dtype=bool)
    for (start, end, _), (_, stretch) in zip(spans, HOLDS):
        settled |= (table["time"] >= end - stretch) & (table["time"] <= end)
        first, last = whole_periods(edges, end - stretch, end)
        periods = numpy.count_nonzero((edges >= first) & (edges <= last)) - 1
        frequency.append(periods / (last - first))
        drawn = charge_at(table, [first, last])
        current.append((drawn[1] - drawn[0]) / (last - first))
        window = (table["time"] >= first) & (table["time"] <= last)
        supply.append(numpy.trapezoid(table["isup"][window], table["time"][window]) / (last - first))
        marks.append(last)

    # charge of a step: from the last edge of one hold to the last edge of the next, less the steady current
    drawn = charge_at(table, marks[:3])
    up = (drawn[1] - drawn[0] - current[1] * (marks[1] - marks[0])) / STEP
    down = (drawn[2] - drawn[1] - current[2] * (marks[2] - marks[1])) / (-2 * STEP)
    channel = numpy.interp(table["time"], *corners(spans))
    # peaks over the settled stretches only: no pump moves vtune by 0.66 V in 50 ps as these steps do
    return frequency, current, supply, (up, down), gate_peaks(table, settled, channel)


def main():
    corner = Corner()
    low, high, middle = EDGE, corner.vdd - EDGE, corner.vdd / 2
    vtune = numpy.linspace(low, high, POINTS)
    run(table_deck(corner, vtune), corner.folder, "tuning")

    freq = numpy.empty((BANDS, POINTS))
    swing = numpy.empty((BANDS, POINTS))
    peak_gb = peak_gc = 0.0
    for band in range(BANDS):
        for index in range(POINTS):
            found = point(corner.folder / wave_name(band, index), vtune[index])
            freq[band, index] = found[0]
            peak_gb, peak_gc = max(peak_gb, found[2]), max(peak_gc, found[3])
            swing[band, index] = found[4]

    path = corner.folder / "tuning.csv"
    tuning.write_table(path, range(BANDS), vtune, freq)
    bands, vtune, freq = tuning.read_table(path)
    figures = tuning.edge_figures(vtune, freq, low, high, TARGET)
    band = tuning.reference_band(vtune, freq, low, high, middle, TARGET)

    # the held run passes through vdd/2 and both steps, so it shows whether the reference band tunes monotonically
    levels = numpy.array([low, middle, high])
    run(hold_deck(corner, band, levels, 1), corner.folder, "hold")
    held, drawn, supply, (up, down), peaks = hold_figures(corner.folder / HOLD_WAVE, levels, 1)
    held_vtune = numpy.array([span[2] for span in holds(levels, 1)])
    peak_gb, peak_gc = max(peak_gb, peaks[0]), max(peak_gc, peaks[1])
    order = numpy.argsort(held_vtune)
    monotonic = bool((numpy.diff(numpy.array(held)[order]) > 0).all())

    kvco = (held[1] - held[2]) / (2 * STEP)
    figures["kvco_mid_mhz_per_v"] = kvco / 1e6
    figures["kvco_avg_ratio"] = (freq[band, -1] - freq[band, 0]) / (vtune[-1] - vtune[0]) / kvco
    figures["reference_band"] = band
    figures["reference_monotonic"] = int(monotonic)
    figures["current_ma"] = supply[0] * 1e3
    figures["vtune_current_ua"] = drawn[0] * 1e6
    figures["vtune_current_max_ua"] = numpy.abs([drawn[0], drawn[3], drawn[4]]).max() * 1e6
    figures["vtune_cap_up_ff"] = up * 1e15
    figures["vtune_cap_down_ff"] = down * 1e15
    figures["varactor_peak_gc_v"] = peak_gc
    figures["varactor_peak_gb_v"] = peak_gb
    figures["swing_min_mv"] = swing.min() * 1e3

    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, waveform.WaveformError, measure.MeasureError, tuning.TuningError, KeyError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
