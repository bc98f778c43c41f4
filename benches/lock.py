#!/usr/bin/env python3
"""Closed loop of the whole IP at one corner, started from preset band and vtune with the reference advanced by 100 ps.

The whole 600 ns on transistors takes longer than CI allows, so by default two runs stand in for it:
ten reference cycles of the whole IP on transistors, and a settling run from the same state in which
the oscillator and feedback dividers are a behavioural model fitted at this corner. With --full the
600 ns run is made on transistors alone.
"""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from alcove import loopcheck, measure, waveform  # noqa: E402
from alcove.ngspice import ROOT, Corner, SimulationError, run  # noqa: E402

F_REF = 240e6
PERIOD = 1 / F_REF
RATIO = 32
F_VCO = F_REF * RATIO
STEP = 100e-12
SETTLE = 600e-9
CHECK_CYCLES = 10
RELEASE = 3e-9
STEP_MAX = 2.5e-12

# The settling run steps at most 20 ps, with the truncation error held tight (trtol 1), so that the
# steps shrink at the detector's and pump's edges alone. In copies of the tt settling run, run outside
# CI, this left the static error 0.66 ps and every cycle's error at most 1.1 ps from a run at 5 ps
# steps, about as 10 ps steps with the default tolerance did (0.62 and 0.70 ps), for 30% less CPU.
SETTLE_STEP = 20e-12
SETTLE_OPTIONS = " trtol=1"

# The fit run holds the preset vtune this long after the oscillator's start before its staircase.
# Its fitted vtune current is the one at the start of the staircase, which still moves with this time.
WARM_UP = 8e-9

# In the transistor runs the oscillator starts from its enabled operating point and runs at least this
# long with the detector held in reset, so the loop sees its running common mode and swing. The first
# steady feedback edge comes at 8.3 to 9.3 ns at the three corners, after the early edge of the release.
HOLD_OFF = 6e-9

# The oscillator's start leaves charge on vtune that is still spreading into the filter when the ten
# cycles begin, so the settling run starts from the transistor run's own vtune and filter, taken this
# long before its detector's release, and holds its own detector in reset for the same time.
SETTLE_RESET = 0.5e-9

# vtune and the oscillator's frequency before the first reference edge, over the whole periods of this
# window, which ends at that edge; the detector is released half a period earlier, so the pump is idle
START_WINDOW = 1.5e-9

# vtune offsets of the long chain run after the warm-up, each held for LEVEL and measured over its
# last MEASURE; the order puts time and vtune apart, so that a slow drift of the oscillator can be fitted
LEVELS = (0.05, -0.05, 0.10, -0.10, 0.0)
LEVEL = 6e-9
MEASURE = 3e-9
# the band runs only choose the band: the tank has its swing by 0.6 ns, and 1.5 ns of it gives the frequency
BAND_RUN = 2.5e-9
BAND_WINDOW = 1.5e-9

# the feedback path in the fit run: I, the CML divider and the CMOS buffer's output
FEEDBACK_NODES = ["v(xdut.ip)", "v(xdut.f2p)", "v(xdut.f2cmos)"]

# the hold run: the chain at a fixed vtune long enough to show how the oscillator settles after its start
HOLD = 250e-9
HOLD_WINDOW = 10e-9
HOLD_TOLERANCE = 0.2e6

# the held run: the whole IP with its detector held in reset, to see how long the start's charge on
# vtune takes to spread, and the settling run's chain from its state at HELD_FROM with the detector held
HELD = 40e-9
HELD_WINDOW = 2e-9
HELD_FROM = 8e-9
HELD_LIMIT = 2e-3

TRIM_IQ = "100000"
TRIM_DUTY = "10000"
GAIN = "01"

PORTS = ("ref en vco_en pfd_en preset fb_rst fb_rstb band4 band3 band2 band1 band0 "
         "trim_iq5 trim_iq4 trim_iq3 trim_iq2 trim_iq1 trim_iq0 "
         "trim_duty_i4 trim_duty_i3 trim_duty_i2 trim_duty_i1 trim_duty_i0 "
         "trim_duty_q4 trim_duty_q3 trim_duty_q2 trim_duty_q1 trim_duty_q0 "
         "gain1 gain0 swap sel1 sel0 lo_ip lo_in lo_qp lo_qn fb clk hi lo iqout vtune vdd 0")

# the oscillator, the divide-by-two and everything it drives, without detector, pump, filter,
# vtune monitor, reference divider and I/Q detector
CHAIN = {"xbias", "xvco", "xdiv2", "xbufi", "xbufq", "xfbcml", "xdumcml", "xc2c", "xfbdiv"}
CHAIN_UNUSED_BIAS = ("ibias_cp", "ibias_vtmon", "ibias_iqdet")


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def pins(prefix, code):
    return {f"{prefix}{len(code) - 1 - index}": int(bit) for index, bit in enumerate(code)}


def static_codes(band):
    codes = pins("band", format(band, "05b")) | pins("trim_iq", TRIM_IQ) | pins("trim_duty_i", TRIM_DUTY)
    codes |= pins("trim_duty_q", TRIM_DUTY) | pins("gain", GAIN) | {"swap": 0, "sel1": 0, "sel0": 0, "preset": 0}
    return codes | {"en": 1, "vco_en": 1}


def step_source(name, vdd, at, rising):
    start, end = (0, vdd) if rising else (vdd, 0)
    return [f"v{name} {name}_drive 0 pwl(0 {start} {at} {start} {at + 30e-12} {end})", f"r{name} {name}_drive {name} 200"]


def reference(vdd, first):
    """240 MHz through 100 ohm with 30 ps edges, crossing mid-supply rising at first + k periods."""
    delay = first % PERIOD - 15e-12
    return [f"vref ref_drive 0 pulse(0 {vdd} {delay} 30p 30p {PERIOD / 2 - 30e-12} {PERIOD})", "rref ref_drive ref 100"]


def chain_netlist():
    """The top level cut down to the chain: its own instance lines, and the wire loads of its nets."""
    text = (ROOT / "blocks" / "alcove.spice").read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    header = next(line for line in lines if line.lower().startswith(".subckt alcove "))
    instances = [line for line in lines if line[0].lower() == "x"]
    kept = [line for line in instances if line.split()[0] in CHAIN]
    nets = {net for line in kept for net in line.split()[1:]}
    wires = [line for line in instances if line.split()[0].startswith("xw_") and line.split()[1] in nets]
    diodes = [f"xdiode_{name} {name} {name} vss vss sg13_lv_nmos w=2u l=1u" for name in CHAIN_UNUSED_BIAS]
    body = [header.replace(".subckt alcove ", ".subckt alcove_chain ", 1)] + kept + wires + diodes + [".ends alcove_chain"]
    return "\n".join(body) + "\n"


def control(stop, probes, step_max=STEP_MAX, start=0.0, options=""):
    return [f".options method=trap{options}", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            f"save {' '.join(probes)}", f"tran {step_max} {stop} {start} {step_max}",
            f"wrdata wave.txt {' '.join(probes)}", ".endc", ".end"]


def common(corner, band):
    """Supply, static codes through 1 kohm, divider release, mixer load and the oscillator's start."""
    vdd = corner.vdd
    lines = ["vsupply vdd 0 {vdd}"]
    lines += [f"r_{name} {name} {'vdd' if level else '0'} 1k" for name, level in static_codes(band).items()]
    lines += step_source("fb_rst", vdd, RELEASE, rising=False) + step_source("fb_rstb", vdd, RELEASE, rising=True)
    lines += [f"xload_{name} {name} 0 cap_cmim w=10u l=10u" for name in ("lo_ip", "lo_in", "lo_qp", "lo_qn")]

    # about 60 fC across the tank breaks the symmetry of the enabled operating point
    lines += ["ikick xdut.tankn xdut.tankp pulse(0 2m 10p 10p 10p 10p 1)"]
    return lines


def chain_deck(corner, band, vtune_wave, stop, probes, title):
    chain = corner.folder / "chain.spice"
    if not chain.exists():
        chain.write_text(chain_netlist())
    lines = [title, corner.includes(), f'.include "{chain}"', ""]
    lines += common(corner, band)
    lines += ["rpfd_en pfd_en 0 1k", "rref ref 0 1k", f"vtune_source vtune 0 {vtune_wave}"]
    lines += [f"xdut {PORTS} alcove_chain"]
    return "\n".join(lines + control(stop, probes)) + "\n"


def whole_ip(corner, band, vtune, *, stop, probes, ref_first, pfd_on, title, start=0.0):
    """The IP with its mixer load; vtune and the filter's inner node start at the preset."""
    lines = [title, corner.includes(), ""]
    lines += common(corner, band)
    lines += step_source("pfd_en", corner.vdd, pfd_on, rising=True)
    lines += reference(corner.vdd, ref_first)
    lines += [f"xdut {PORTS} alcove", f".ic v(vtune)={vtune:.6f} v(xdut.xlpf.mid)={vtune:.6f}"]
    return "\n".join(lines + control(stop, probes, start=start)) + "\n"


def tank_edges(table):
    return measure.crossings(table["time"], table["v(xdut.tankp)"] - table["v(xdut.tankn)"], 0.0)


def frequency_between(edges, start, end):
    return loopcheck.mean_frequency(loopcheck.whole_periods(edges, start, end))


def band_frequency(corner, band, vtune):
    """Oscillator frequency in a short chain run, used only to choose the band."""
    label = f"band{band}_v{vtune:.4f}"
    folder = corner.folder / "bands" / label
    probes = ["v(xdut.tankp)", "v(xdut.tankn)"]
    run(chain_deck(corner, band, f"dc {vtune:.6f}", BAND_RUN, probes, f"band run {label}"), folder, "band")
    edges = tank_edges(waveform.read_table(folder / "wave.txt"))
    return frequency_between(edges, BAND_RUN - BAND_WINDOW, BAND_RUN)


def choose_band(corner):
    """The band nearest 7.68 GHz at vmid, and the vtune that a straight line through two points puts on it."""
    vmid = corner.vdd / 2
    found = {band: band_frequency(corner, band, vmid) for band in (0, 31)}

    # the bank adds capacitance in equal steps, so 1/f^2 is nearly linear in the code
    inverse = {band: frequency ** -2 for band, frequency in found.items()}
    guess = round(31 * (F_VCO ** -2 - inverse[0]) / (inverse[31] - inverse[0]))
    band = min(max(guess, 0), 31)
    for _ in range(32):
        if band not in found:
            found[band] = band_frequency(corner, band, vmid)
        step = 1 if (found[band] > F_VCO) == (found[31] < found[0]) else -1
        neighbour = band + step
        if not 0 <= neighbour <= 31:
            break
        if neighbour not in found:
            found[neighbour] = band_frequency(corner, neighbour, vmid)
        if (found[neighbour] - F_VCO) * (found[band] - F_VCO) <= 0:
            break
        band = neighbour
    low, high = sorted((band, min(max(band + step, 0), 31)))
    band = min((low, high), key=lambda code: abs(found[code] - F_VCO))
    upper = band_frequency(corner, band, vmid + 0.05)
    if upper == found[band]:
        raise SimulationError("the oscillator does not tune")
    vtune = vmid + 0.05 * (F_VCO - found[band]) / (upper - found[band])
    return band, min(max(vtune, 0.3), corner.vdd - 0.3)


def fit(corner, band, vtune):
    """One long chain run: the warm-up at the preset vtune, then a staircase of vtune levels.

    Each level gives the frequency and the oscillator's own current through vtune over whole
    periods in its last MEASURE, and each step the charge that vtune delivers, from which the
    capacitance that the oscillator puts on vtune follows. The frequency and current are fitted
    with a term linear in time as well, because the oscillator is still drifting slowly after the
    warm-up. The run also gives the feedback edges that the whole-IP run will see after the same start.
    """
    levels = [vtune] + [vtune + offset for offset in LEVELS]
    points = [f"0 {vtune:.6f}"]
    for index, level in enumerate(levels[1:], 1):
        at = WARM_UP + (index - 1) * LEVEL
        points += [f"{at:.4e} {levels[index - 1]:.6f}", f"{at + 50e-12:.4e} {level:.6f}"]
    stop = WARM_UP + (len(levels) - 1) * LEVEL
    probes = ["v(xdut.tankp)", "v(xdut.tankn)", "v(fb)", "i(vtune_source)"] + FEEDBACK_NODES
    folder = corner.folder / "fit"
    run(chain_deck(corner, band, f"pwl({' '.join(points)})", stop, probes, "fit run"), folder, "fit")
    table = waveform.read_table(folder / "wave.txt")
    time, drawn = table["time"], -table["i(vtune_source)"]
    edges = tank_edges(table)

    ends = np.array([WARM_UP + index * LEVEL for index in range(len(levels))])
    frequency, current, middle = [], [], []
    for end in ends:
        inside = loopcheck.whole_periods(edges, end - MEASURE, end)
        frequency.append(loopcheck.mean_frequency(inside))
        current.append(loopcheck.average(time, drawn, inside[0], inside[-1]))
        middle.append((inside[0] + inside[-1]) / 2)

    # charge into vtune beyond the new level's steady current, from the last edge before the step
    charges = []
    for index in range(1, len(levels)):
        inside = loopcheck.whole_periods(edges, ends[index - 1] - MEASURE, ends[index])
        before = inside[inside <= ends[index - 1]][-1]
        window = (time >= before) & (time <= inside[-1])
        moved = np.trapezoid(drawn[window] - current[index], time[window])
        charges.append(moved / (levels[index] - levels[index - 1]))

    offset = np.array(levels) - vtune
    elapsed = np.array(middle) - middle[0]
    basis = np.column_stack([offset ** 2, offset, np.ones_like(offset), elapsed])
    quadratic, linear, constant, drift = np.linalg.lstsq(basis, np.array(frequency), rcond=None)[0]
    leak = np.linalg.lstsq(basis[:, 1:], np.array(current), rcond=None)[0]
    fb = measure.crossings(time, table["v(fb)"], corner.vdd / 2)
    roots = np.roots([quadratic, linear, constant - F_VCO]).real
    lock_offset = roots[np.argmin(np.abs(roots))]
    last = (time >= ends[-1] - MEASURE) & (time <= ends[-1])
    swings = {name: (table[name][last].min(), table[name][last].max()) for name in FEEDBACK_NODES}
    return {"curve": np.array([quadratic, linear, constant]), "drift": drift, "current": leak[:2], "swings": swings,
            "lock_vtune": vtune + lock_offset,
            "capacitance": float(np.median(charges)), "fb": fb, "warm_frequency": frequency[0],
            "levels": np.array(levels), "frequencies": np.array(frequency), "currents": np.array(current)}


def hold_run(corner, band, vtune):
    """Oscillator frequency in successive windows of a chain run with vtune held, and when it settles."""
    probes = ["v(xdut.tankp)", "v(xdut.tankn)", "v(xdut.ip)", "v(xdut.in)"]
    folder = corner.folder / "hold"
    run(chain_deck(corner, band, f"dc {vtune:.6f}", HOLD, probes, "hold run"), folder, "hold")
    table = waveform.read_table(folder / "wave.txt")
    edges = tank_edges(table)
    starts = np.arange(HOLD_WINDOW, HOLD - HOLD_WINDOW / 2, HOLD_WINDOW)
    frequency = np.array([frequency_between(edges, start, start + HOLD_WINDOW) for start in starts])
    common = (table["v(xdut.ip)"] + table["v(xdut.in)"]) / 2
    level = np.array([loopcheck.average(table["time"], common, start, start + HOLD_WINDOW) for start in starts])
    moving = np.abs(frequency - frequency[-1]) > HOLD_TOLERANCE
    settled = starts[np.nonzero(moving)[0][-1] + 1] if moving.any() else starts[0]
    return starts, frequency, level, settled


def settling_deck(corner, vtune, found, start, *, first, step, pfd_on, stop):
    """Pump, detector, filter, bias and vtune monitor on transistors around the fitted oscillator and dividers.

    The fitted curves are taken about the fit run's vtune. vtune and the filter's inner node start
    from `start`, and the model's first feedback edge comes `step` after the reference edge at `first`.
    """
    vdd = corner.vdd
    k2, k1, f0 = found["curve"] / RATIO
    slope, offset = found["current"]
    codes = {"en": 1, "preset": 0, "gain1": int(GAIN[0]), "gain0": int(GAIN[1])}
    lines = ["settling run, behavioural oscillator and dividers", corner.includes(blocks=[]),
             f'.include "{ROOT / "benches" / "fbchain.spice"}"', "", "vsupply vdd 0 {vdd}"]
    lines += [f"r_{name} {name} {'vdd' if level else '0'} 1k" for name, level in codes.items()]

    # the model's phase also runs with its offset from f0, so the first edge is placed with the
    # frequency at the start rather than f0 alone
    away = start["vtune"] - vtune
    rate = f0 + k1 * away + k2 * away ** 2
    delay = (rate * (first + step) - 0.5) / f0
    lines += reference(vdd, first)
    lines += step_source("pfd_en", vdd, pfd_on, rising=True)
    lines += ["xbias en ibias_cp ibias_vtmon ibias_vco ibias_div2 ibias_bufi ibias_bufq ibias_cmldiv ibias_cmldum "
              "ibias_c2c ibias_iqdet vmid vdd 0 bias",
              "xpfd ref fb up upb dn dnb pfd_en vdd 0 pfd",
              "xcp up upb dn dnb vtune ibias_cp en preset vmid gain1 gain0 vdd 0 cp",
              "xlpf vtune 0 lpf",
              "xvtmon vtune vmid hi lo ibias_vtmon en vdd 0 vtmon",
              f"xchain vtune fb vdd 0 fbchain f0={f0:.6e} v0={vtune:.6f} k1={k1:.6e} k2={k2:.6e} "
              f"i0={offset:.6e} i1={slope:.6e} cvt={found['capacitance']:.6e} t0={delay:.6e}"]

    # the bias outputs that feed no block here sink into the diodes that the blocks would be
    for name in ("vco", "div2", "bufi", "bufq", "cmldiv", "cmldum", "c2c", "iqdet"):
        lines += [f"xdiode_{name} ibias_{name} ibias_{name} 0 0 sg13_lv_nmos w=2u l=1u"]
    lines += ["xw_vtune vtune 0 cparasitic C=20f", "xw_fb fb 0 cparasitic C=10f",
              f".ic v(vtune)={start['vtune']:.6f} v(xlpf.mid)={start['mid']:.6f}",
              ".ic v(xchain.ph)=0"]
    probes = ["v(ref)", "v(fb)", "v(vtune)"]
    return "\n".join(lines + control(stop, probes, SETTLE_STEP, options=SETTLE_OPTIONS)) + "\n"


def cycle_means(time, value, ref, cycles):
    return np.array([loopcheck.average(time, value, ref[index], ref[index + 1]) for index in range(cycles)])


def settling_run(corner, vtune, found, start, step):
    """The settling run from the transistor run's state, with its first phase error as the step."""
    first = SETTLE_RESET + PERIOD / 2
    deck = settling_deck(corner, vtune, found, start, first=first, step=step, pfd_on=SETTLE_RESET, stop=first + SETTLE)
    folder = corner.folder / "settle"
    run(deck, folder, "settle")
    table = waveform.read_table(folder / "wave.txt")
    time = table["time"]
    ref = measure.crossings(time, table["v(ref)"], corner.vdd / 2)
    ref = ref[ref > SETTLE_RESET]
    fb = measure.crossings(time, table["v(fb)"], corner.vdd / 2)

    # the model has no oscillator waveform, so slips are judged from the phase error alone
    report = measure.lock_report(ref, fb, cycles=20, band=2e-12)
    errors = measure.phase_errors(ref[:-1], fb)
    after = time >= first
    report["errors"] = errors
    report["peak_error_ps"] = loopcheck.peak(errors) * 1e12
    report["start_vtune_v"] = loopcheck.average(time, table["v(vtune)"], first - START_WINDOW, first)
    report["cycle_vtune"] = cycle_means(time, table["v(vtune)"], ref, CHECK_CYCLES)
    report["vtune_min_v"] = float(table["v(vtune)"][after].min())
    report["vtune_max_v"] = float(table["v(vtune)"][after].max())
    report["vtune_end_v"] = float(table["v(vtune)"][-1])
    return report


def transistor_run(corner, band, vtune, fb_chain, cycles, label):
    """The whole IP on transistors after the hold-off, the reference STEP ahead of the feedback.

    The chain run with the same start gives the feedback edges; the first steady one half a
    reference period after the hold-off becomes the target of the first reference edge. The chain
    ran at the fit's vtune and this run starts at the lock point, a few MHz apart, so the step that
    the detector sees differs from STEP by some ps; the run prints the error it measures.
    """
    target = loopcheck.steady_edge(fb_chain, PERIOD, after=HOLD_OFF + PERIOD / 2 + STEP)
    if target is None:
        return None
    first = target - STEP
    pfd_on = first - PERIOD / 2
    probes = ["v(ref)", "v(fb)", "v(xdut.tankp)", "v(xdut.tankn)", "v(vtune)", "v(xdut.xlpf.mid)", "i(vsupply)"]
    folder = corner.folder / label
    stop = first + cycles * PERIOD + PERIOD / 4
    saved = pfd_on - SETTLE_RESET - START_WINDOW
    run(whole_ip(corner, band, vtune, stop=stop, probes=probes, ref_first=first, pfd_on=pfd_on,
                 title=f"closed loop on transistors, {label}", start=saved), folder, label)
    table = waveform.read_table(folder / "wave.txt")
    ref = measure.crossings(table["time"], table["v(ref)"], corner.vdd / 2)
    ref = ref[ref > pfd_on]
    fb = measure.crossings(table["time"], table["v(fb)"], corner.vdd / 2)
    return {"table": table, "ref": ref, "fb": fb, "oscillator": tank_edges(table), "first": first, "pfd_on": pfd_on}


def filter_state(table, oscillator, at):
    """vtune over whole oscillator periods and the filter's inner node, both about `at`."""
    start, end = at - START_WINDOW / 2, at + START_WINDOW / 2
    level, _ = loopcheck.start_state(table["time"], table["v(vtune)"], oscillator, start, end)
    return {"vtune": level, "mid": loopcheck.average(table["time"], table["v(xdut.xlpf.mid)"], start, end)}


def held_run(corner, band, vtune, found):
    """The whole IP with its detector held in reset, and the settling run's chain from its state at HELD_FROM."""
    never = 2 * HELD
    probes = ["v(xdut.tankp)", "v(xdut.tankn)", "v(vtune)", "v(xdut.xlpf.mid)"]
    folder = corner.folder / "held"
    run(whole_ip(corner, band, found["lock_vtune"], stop=HELD, probes=probes, ref_first=never, pfd_on=never,
                 title="whole IP with the detector held"), folder, "held")
    table = waveform.read_table(folder / "wave.txt")
    oscillator = tank_edges(table)
    starts = np.arange(HELD_WINDOW, HELD - HELD_WINDOW / 2, HELD_WINDOW)
    states = [loopcheck.start_state(table["time"], table["v(vtune)"], oscillator, start, start + HELD_WINDOW)
              for start in starts]
    level = np.array([state[0] for state in states])
    frequency = np.array([state[1] for state in states])

    # the chain, detector held, over the same windows from HELD_FROM
    state = filter_state(table, oscillator, HELD_FROM)
    chain_folder = corner.folder / "held_chain"
    run(settling_deck(corner, vtune, found, state, first=never, step=0.0, pfd_on=never, stop=HELD - HELD_FROM),
        chain_folder, "held_chain")
    chain = waveform.read_table(chain_folder / "wave.txt")
    later = starts >= HELD_FROM
    model = [loopcheck.average(chain["time"], chain["v(vtune)"], start - HELD_FROM, start - HELD_FROM + HELD_WINDOW)
             for start in starts[later]]
    return starts, level, frequency, loopcheck.largest_gap(level[later], model)


def supply_power(corner, table, start, end):
    window = (table["time"] >= start) & (table["time"] <= end)
    current = -np.trapezoid(table["i(vsupply)"][window], table["time"][window]) / (end - start)
    return current * corner.vdd * 1e3


def main(argv):
    corner = Corner()
    started = cpu_seconds()
    band, vtune = choose_band(corner)
    if "--hold" in argv:
        starts, frequency, level, settled = hold_run(corner, band, vtune)
        print(f"band_code = {band}")
        print(f"vtune_v = {vtune:.4f}")
        for start, value, common in zip(starts, frequency, level):
            print(f"hold_{start * 1e9:.0f}ns_mhz = {(value - F_VCO) / 1e6:.3f}")
            print(f"hold_{start * 1e9:.0f}ns_i_common_mv = {common * 1e3:.1f}")
        print(f"hold_settled_ns = {settled * 1e9:.0f}")
        print(f"hold_change_after_settled_mhz = {np.ptp(frequency[starts >= settled]) / 1e6:.3f}")
        print(f"total_cpu_s = {cpu_seconds() - started:.0f}")
        return
    found = fit(corner, band, vtune)
    kvco = found["curve"][1]
    print(f"band_code = {band}")
    print(f"vtune_fit_v = {vtune:.4f}")
    print(f"vtune_start_v = {found['lock_vtune']:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"fit_offset_mhz = {(found['warm_frequency'] - F_VCO) / 1e6:.3f}")
    print(f"fit_drift_mhz_per_us = {found['drift'] / 1e12:.1f}")
    print(f"vtune_current_ua = {found['current'][1] * 1e6:.4f}")
    print(f"vtune_capacitance_ff = {found['capacitance'] * 1e15:.1f}")
    for name, label in zip(FEEDBACK_NODES, ("i", "cmldiv", "cmos")):
        low, high = found["swings"][name]
        print(f"chain_{label}_low_mv = {low * 1e3:.1f}")
        print(f"chain_{label}_high_mv = {high * 1e3:.1f}")
    print(f"fit_cpu_s = {cpu_seconds() - started:.0f}")

    if "--held" in argv:
        starts, level, frequency, gap = held_run(corner, band, vtune, found)
        offset = level - found["lock_vtune"]
        for start, away, value in zip(starts, offset, frequency):
            print(f"held_{start * 1e9:.0f}ns_vtune_offset_mv = {away * 1e3:.2f}")
            print(f"held_{start * 1e9:.0f}ns_freq_error_mhz = {(value - F_VCO) / 1e6:.3f}")
        outside = np.nonzero(np.abs(offset) > HELD_LIMIT)[0]
        within = starts[outside[-1]] + HELD_WINDOW if outside.size else starts[0]
        print(f"held_within_2mv_ns = {within * 1e9:.0f}")
        print(f"held_chain_gap_mv = {gap * 1e3:.2f}")
        print(f"total_cpu_s = {cpu_seconds() - started:.0f}")
        return

    if "--full" in argv:
        before = cpu_seconds()
        found_run = transistor_run(corner, band, found["lock_vtune"], found["fb"], round(SETTLE / PERIOD), "loop")
        if found_run is None:
            raise SimulationError("the chain run gave no steady feedback edge after the warm-up")
        table, ref, fb, oscillator = (found_run[key] for key in ("table", "ref", "fb", "oscillator"))
        report = measure.lock_report(ref, fb, oscillator, ratio=RATIO, cycles=20, band=2e-12)
        errors = measure.phase_errors(ref[:-1], fb)
        print(f"locked = {report['locked']}")
        print(f"settle_ns = {report['settle_ns']:.3f}")
        print(f"phase_error_ps = {report['phase_error_ps']:.3f}")
        print(f"band_ps = {report['band_ps']:.3f}")
        print(f"peak_error_ps = {loopcheck.peak(errors) * 1e12:.3f}")
        print(f"slips = {report['slips']}")
        print(f"miscounts = {report['miscounts']}")
        print(f"power_mw = {supply_power(corner, table, ref[-21], ref[-1]):.3f}")
        print(f"vtune_end_v = {table['v(vtune)'][-1]:.4f}")
        print(f"loop_cpu_s = {cpu_seconds() - before:.0f}")
        print(f"total_cpu_s = {cpu_seconds() - started:.0f}")
        return

    # ten reference cycles on transistors, after the hold-off
    before = cpu_seconds()
    found_run = transistor_run(corner, band, found["lock_vtune"], found["fb"], CHECK_CYCLES, "cycles")

    # a divider chain that never settles into division is the circuit's failure, not the bench's
    print(f"cycles_divides = {int(found_run is not None)}")
    if found_run is None:
        print("cycles_count_ok = 0")
        print("locked = 0")
        print(f"total_cpu_s = {cpu_seconds() - started:.0f}")
        return
    table, ref, fb, oscillator = (found_run[key] for key in ("table", "ref", "fb", "oscillator"))
    first = found_run["first"]
    level, frequency = loopcheck.start_state(table["time"], table["v(vtune)"], oscillator, first - START_WINDOW, first)
    print(f"vtune_offset_mv = {(level - found['lock_vtune']) * 1e3:.2f}")
    print(f"start_freq_error_mhz = {(frequency - F_VCO) / 1e6:.3f}")
    print(f"start_freq_fit_mhz = {(np.polyval(found['curve'], level - vtune) - F_VCO) / 1e6:.3f}")

    vtune_path = np.interp(ref[:CHECK_CYCLES], table["time"], table["v(vtune)"])
    verdict = loopcheck.correction(ref, fb, oscillator, vtune_path, kvco, CHECK_CYCLES, RATIO)
    print(f"cycles_count_ok = {verdict['count_ok']}")
    print(f"cycles_sign_ok = {verdict['sign_ok']}")
    print(f"cycles_first_error_ps = {verdict['first_error'] * 1e12:.2f}")
    print(f"cycles_last_error_ps = {verdict['last_error'] * 1e12:.2f}")
    print(f"cycles_vtune_change_mv = {verdict['vtune_change'] * 1e3:.3f}")
    print(f"cycles_power_mw = {supply_power(corner, table, ref[0], ref[CHECK_CYCLES]):.3f}")
    print(f"cycles_cpu_s = {cpu_seconds() - before:.0f}")

    # settling run from the same vtune, filter and phase error, fitted oscillator and dividers
    before = cpu_seconds()
    state = filter_state(table, oscillator, found_run["pfd_on"] - SETTLE_RESET)
    settle = settling_run(corner, vtune, found, state, verdict["first_error"])
    print(f"settle_locked = {settle['locked']}")
    print(f"settle_slips = {settle['slips']}")
    print(f"settle_ns = {settle['settle_ns']:.3f}")
    print(f"phase_error_ps = {settle['phase_error_ps']:.3f}")
    print(f"band_ps = {settle['band_ps']:.3f}")
    print(f"peak_error_ps = {settle['peak_error_ps']:.3f}")
    print(f"settle_vtune_offset_mv = {(settle['start_vtune_v'] - found['lock_vtune']) * 1e3:.2f}")
    print(f"settle_first_error_ps = {settle['errors'][0] * 1e12:.2f}")
    print(f"settle_tenth_error_ps = {settle['errors'][CHECK_CYCLES - 1] * 1e12:.2f}")
    print(f"settle_vtune_min_v = {settle['vtune_min_v']:.4f}")
    print(f"settle_vtune_max_v = {settle['vtune_max_v']:.4f}")
    print(f"settle_vtune_end_v = {settle['vtune_end_v']:.4f}")
    print(f"settle_cpu_s = {cpu_seconds() - before:.0f}")

    # the ten cycles against the settling run's first ten
    errors = measure.phase_errors(ref[:CHECK_CYCLES], fb)
    gap = loopcheck.largest_gap(errors, settle["errors"][:CHECK_CYCLES])
    vtune_gap = loopcheck.largest_gap(cycle_means(table["time"], table["v(vtune)"], ref, CHECK_CYCLES),
                                      settle["cycle_vtune"])
    print(f"cycles_error_gap_ps = {gap * 1e12:.2f}")
    print(f"cycles_vtune_gap_mv = {vtune_gap * 1e3:.2f}")
    print(f"locked = {int(settle['locked'] and verdict['count_ok'] and verdict['sign_ok'])}")
    print(f"total_cpu_s = {cpu_seconds() - started:.0f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SimulationError, ValueError, KeyError) as error:
        print(f"lock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
