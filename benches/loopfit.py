"""Block runs at one corner and the loop model's parameters fitted from them.

Every run is a deck of its own in a sub-folder of the corner's folder, named after the run.
`measure(corner)` returns the parameters in SI units and, under the same keys, the run that made each.
"""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from alcove import blockfit, loopcheck, measure as edges_of, waveform  # noqa: E402
from alcove.ngspice import ROOT, SimulationError, measures, run  # noqa: E402

F_REF = 240e6
PERIOD = 1 / F_REF
RATIO = 32
F_VCO = F_REF * RATIO
RELEASE = 3e-9
STEP_MAX = 2.5e-12

# The fit run holds the preset vtune this long after the oscillator's start before its staircase.
# Its fitted vtune current is the one at the start of the staircase, which still moves with this time.
WARM_UP = 8e-9

# vtune offsets of the long chain run after the warm-up, each held for LEVEL and measured over its
# last MEASURE; the order puts time and vtune apart, so that a slow drift of the oscillator can be fitted.
# Levels of 4.5 ns measured over 2 ns moved the lock point by 1.1 mV at tt against 6 and 3 ns, and 5 and
# 2.5 ns by 0.8 mV (signoff sim model at tt, schematic, on eaf7008 and on this setting).
LEVELS = (0.05, -0.05, 0.10, -0.10, 0.0)
LEVEL = 5e-9
MEASURE = 2.5e-9

# The window's ends come after the staircase, so the figures of the levels near the lock point are
# those of the staircase alone. The tank follows a step within 1 ns, so shorter levels serve here.
WINDOW_MARGIN = 0.3
END_LEVEL = 3.5e-9
END_MEASURE = 2e-9

# the band runs only choose the band: the tank has its swing by 0.6 ns, and 1.5 ns of it gives the frequency
BAND_RUN = 2.5e-9
BAND_WINDOW = 1.5e-9

# the feedback path in the fit run: I, the CML divider and the CMOS buffer's output
FEEDBACK_NODES = ["v(xdut.ip)", "v(xdut.f2p)", "v(xdut.f2cmos)"]

TRIM_IQ = "100000"
TRIM_DUTY = "1000"
GAIN = "01"

PORTS = ("ref en vco_en pfd_en preset fb_rst fb_rstb band4 band3 band2 band1 band0 "
         "trim_iq5 trim_iq4 trim_iq3 trim_iq2 trim_iq1 trim_iq0 "
         "trim_duty_i3 trim_duty_i2 trim_duty_i1 trim_duty_i0 "
         "trim_duty_q3 trim_duty_q2 trim_duty_q1 trim_duty_q0 "
         "gain1 gain0 swap sel1 sel0 lo_ip lo_in lo_qp lo_qn fb clk hi lo iqout vtune vdd 0")

# the oscillator, the divide-by-two and everything it drives, without detector, pump, filter,
# vtune monitor, reference divider and I/Q detector
CHAIN = {"xbias", "xvco", "xdiv2", "xbufi", "xbufq", "xfbcml", "xdumcml", "xc2c", "xfbdiv"}
CHAIN_UNUSED_BIAS = ("ibias_cp", "ibias_vtmon", "ibias_iqdet")

# bias outputs whose block is not in a deck sink into a diode of that block's size
BIAS_OUTPUTS = ("cp", "vtmon", "vco", "div2", "bufi", "bufq", "cmldiv", "cmldum", "c2c", "iqdet")
DIODES = {"cp": "w=2u l=1u", "vtmon": "w=2u l=1u", "vco": "w=1u l=0.26u", "div2": "w=1.5u l=0.13u",
          "bufi": "w=1u l=0.13u", "bufq": "w=1u l=0.13u", "cmldiv": "w=1u l=0.13u", "cmldum": "w=1u l=0.13u",
          "c2c": "w=1u l=0.13u", "iqdet": "w=2u l=0.5u ng=2"}

# pump and monitor sweeps
SWEEP_STEP = 0.05
PRESET_STEP = 0.005
PRESET_SPAN = 0.03
MONITOR_SPAN = 0.04
MONITOR_STEP = 0.001
BRIDGE = 4

# Static error run: ref through 100 ohm with 30 ps edges, and fb from the feedback divider's TSPC
# stages and buffer clocked at 1.92 GHz, into detector and pump at gain 01 with the output held at the
# lock point. A first pass without pump and bias (its operating point costs half as much) finds fb's
# first steady edge after STATIC_FIRST; the second moves ref onto it at the detector's ports. Single
# periods of the net current scatter by about 20 nA at 10 ps steps, so three whole periods are averaged
# from the quiet point half a period after the first aligned edge.
STATIC_RELEASE = 0.3e-9
STATIC_FIRST = 1.5e-9
STATIC_PERIODS = 3
STATIC_STEP = 10e-12
STATIC_ALIGNED = 1e-12

# Monitor delay run: the monitor's input steps from 20 mV beyond one threshold of a comparator to 20 mV
# beyond its other, in turn for each edge of hi and lo, with the outputs into kit inverters as ctrl's inputs
MONITOR_OVERDRIVE = 0.02
MONITOR_HOLD = 150e-9
MONITOR_EDGE = 10e-12
MONITOR_MAX_STEP = 0.5e-9

# Release run: the CML divider runs free on the I output's levels and the TSPC stages are released by
# a kit flip-flop on the reference. The reference runs slow by a quarter of an input period a cycle,
# so the four releases, two cycles apart, span one TSPC input period.
INPUT_PERIOD = 1 / (F_VCO / 2)
RELEASES = 4
RELEASE_STEP = 20e-12

# Wake-up run: the chain with its loads and the filter on vtune, enabled from the disabled state.
# ss divides at about 20 ns (wakeup_tb.sp), and the judgement needs 20 divided periods after that.
# Steps of at most 5 ps, about 26 an oscillator period, place a divided period's edges within 1 ps,
# well inside the judgement's 1%. Steps of 6.25 ps moved wake_divide by 0.5 ns at ff and cost more
# CPU there (signoff sim model at ff, schematic, on 80c62cb against eaf7008).
WAKE_ENABLE = 0.5e-9
WAKE_STOP = 27e-9
WAKE_STEP = 5e-12
WAKE_PERIODS = 20

# The feedback path after the CML divider loads no node of the start-up, so the wake-up run leaves out
# cml2cmos and the TSPC stages, about a fifth of its CPU; cml2cmos's bias sinks into a diode.
WAKE_CHAIN = CHAIN - {"xc2c", "xfbdiv"}
WAKE_EXTRA = ("xdiode_ibias_c2c ibias_c2c ibias_c2c vss vss sg13_lv_nmos w=1u l=0.13u", "rfb_open fb vss 1meg")

# I/Q and duty trim: a run of the divide-by-two with its loads costs about 150 CPU seconds a corner,
# far beyond this bench's share, so both come from the iq_duty bench at each corner (schematic, signoff
# sim on commit 4bf4769): the I/Q error at the mixer load at trim_iq 0, midway and 63 in degrees, and the
# duty step (% a code) at the mixer load between duty codes 0 and 15, the mean of I and Q.
DIVIDER_TABLE = {
    "tt": {"iq": (5.33, 0.03, -5.27), "duty_step": 0.584},
    "ss": {"iq": (6.16, 0.04, -6.08), "duty_step": 0.840},
    "ff": {"iq": (7.03, 0.04, -6.95), "duty_step": 0.493},
}


def vtune_wire():
    return blockfit.wire_capacitance((ROOT / "blocks" / "alcove.spice").read_text(), "alcove", "vtune")


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def pins(prefix, code):
    return {f"{prefix}{len(code) - 1 - index}": int(bit) for index, bit in enumerate(code)}


def static_codes(band):
    codes = pins("band", format(band, "05b")) | pins("trim_iq", TRIM_IQ) | pins("trim_duty_i", TRIM_DUTY)
    codes |= pins("trim_duty_q", TRIM_DUTY) | pins("gain", GAIN) | {"swap": 0, "sel1": 0, "sel0": 0, "preset": 0}
    return codes | {"en": 1, "vco_en": 1}


def tied(codes):
    return [f"r_{name} {name} {'vdd' if level else '0'} 1k" for name, level in codes.items()]


def step_source(name, vdd, at, rising):
    start, end = (0, vdd) if rising else (vdd, 0)
    return [f"v{name} {name}_drive 0 pwl(0 {start} {at} {start} {at + 30e-12} {end})", f"r{name} {name}_drive {name} 200"]


def reference(vdd, first, name="ref"):
    """240 MHz through 100 ohm with 30 ps edges, crossing mid-supply rising at first + k periods."""
    delay = first % PERIOD - 15e-12
    return [f"v{name} {name}_drive 0 pulse(0 {vdd} {delay} 30p 30p {PERIOD / 2 - 30e-12} {PERIOD})",
            f"r{name} {name}_drive {name} 100"]


def bias_block(blocks_present):
    """The bias block, its top-level wires, and a diode on each output whose block is not in the deck."""
    outputs = " ".join(f"ibias_{name}" for name in BIAS_OUTPUTS)
    lines = [f"xbias en {outputs} vmid vdd 0 bias", "xw_vmid vmid 0 cparasitic C=20f"]
    lines += [f"xw_b{name} ibias_{name} 0 cparasitic C=15f" for name in BIAS_OUTPUTS]
    lines += [f"xdiode_{name} ibias_{name} ibias_{name} 0 0 sg13_lv_nmos {DIODES[name]}"
              for name in BIAS_OUTPUTS if name not in blocks_present]
    return lines


def chain_netlist(chain=CHAIN, name="alcove_chain", extra=()):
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
    kept = [line for line in instances if line.split()[0] in chain]
    nets = {net for line in kept for net in line.split()[1:]}
    wires = [line for line in instances if line.split()[0].startswith("xw_") and line.split()[1] in nets]
    fed = {net for line in kept if line.split()[0] != "xbias" for net in line.split()[1:]}
    diodes = [f"xdiode_{name} {name} {name} vss vss sg13_lv_nmos w=2u l=1u" for name in CHAIN_UNUSED_BIAS
              if name not in fed]
    body = [header.replace(".subckt alcove ", f".subckt {name} ", 1)] + kept + wires + diodes + list(extra) + [f".ends {name}"]
    return "\n".join(body) + "\n"


def control(stop, probes, step_max=STEP_MAX, start=0.0, options=""):
    return [f".options method=trap{options}", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            f"save {' '.join(probes)}", f"tran {step_max} {stop} {start} {step_max}",
            f"wrdata wave.txt {' '.join(probes)}", ".endc", ".end"]


def common(corner, band, codes=None):
    """Supply, static codes through 1 kohm, divider release, mixer load and the oscillator's start."""
    vdd = corner.vdd
    lines = ["vsupply vdd 0 {vdd}"]
    lines += tied(static_codes(band) | (codes or {}))
    lines += step_source("fb_rst", vdd, RELEASE, rising=False) + step_source("fb_rstb", vdd, RELEASE, rising=True)
    lines += [f"xload_{name} {name} 0 cap_cmim w=10u l=10u" for name in ("lo_ip", "lo_in", "lo_qp", "lo_qn")]

    # about 60 fC across the tank breaks the symmetry of the enabled operating point
    lines += ["ikick xdut.tankn xdut.tankp pulse(0 2m 10p 10p 10p 10p 1)"]
    return lines


def chain_file(corner, name="chain"):
    chain = corner.folder / f"{name}.spice"
    if not chain.exists():
        chain.write_text(chain_netlist() if name == "chain" else chain_netlist(WAKE_CHAIN, "alcove_wake", WAKE_EXTRA))
    return chain


def divider_start(vdd):
    """The divide-by-two's state at the operating point: I high, Q high.

    With the clock at rest the divider's two latches start from a balanced state and the tank's
    kick alone leaves either phase of I against the tank, one oscillator period apart. A chain run
    and a run of the whole IP can fall into different phases, so the feedback edge that the chain
    run finds is a period away from the whole IP's. Both start from this state instead.
    """
    high, low = vdd - 0.1, vdd - 0.6
    return [f".ic v(xdut.ip)={high:.3f} v(xdut.in)={low:.3f} v(xdut.qp)={high:.3f} v(xdut.qn)={low:.3f}"]


def chain_deck(corner, band, vtune_wave, stop, probes, title):
    lines = [title, corner.includes(), f'.include "{chain_file(corner)}"', ""]
    lines += common(corner, band) + divider_start(corner.vdd)
    lines += ["rpfd_en pfd_en 0 1k", "rref ref 0 1k", f"vtune_source vtune 0 {vtune_wave}"]
    lines += [f"xdut {PORTS} alcove_chain"]
    return "\n".join(lines + control(stop, probes)) + "\n"


def tank_edges(table):
    return edges_of.crossings(table["time"], table["v(xdut.tankp)"] - table["v(xdut.tankn)"], 0.0)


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


def band_scan(corner):
    """The band nearest 7.68 GHz at vmid, the vtune that a straight line through two points puts on it,
    and every band's frequency at vmid found on the way."""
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
    return band, min(max(vtune, 0.3), corner.vdd - 0.3), found


def choose_band(corner):
    band, vtune, _ = band_scan(corner)
    return band, vtune


def fit(corner, band, vtune):
    """One long chain run: the warm-up at the preset vtune, a staircase of vtune levels, then the window's ends.

    Each level gives the frequency and the oscillator's own current through vtune over whole
    periods in its last window, and each step of the staircase the charge that vtune delivers,
    from which the capacitance that the oscillator puts on vtune follows. The frequency and current
    are fitted with a term linear in time as well, because the oscillator is still drifting slowly
    after the warm-up. The quadratic, current and capacitance come from the staircase alone; the
    cubic takes the ends too. The run also gives the feedback edges that the whole-IP run will see
    after the same start.
    """
    ends_of_window = (WINDOW_MARGIN, corner.vdd - WINDOW_MARGIN)
    near = [vtune] + [vtune + offset for offset in LEVELS]
    levels = near + [ends_of_window[1], ends_of_window[0]]
    lengths = [WARM_UP] + [LEVEL] * len(LEVELS) + [END_LEVEL] * 2
    windows = [MEASURE] * len(near) + [END_MEASURE] * 2
    ends = np.cumsum(lengths)
    points = [f"0 {vtune:.6f}"]
    for index in range(1, len(levels)):
        at = ends[index - 1]
        points += [f"{at:.4e} {levels[index - 1]:.6f}", f"{at + 50e-12:.4e} {levels[index]:.6f}"]
    stop = ends[-1]
    probes = ["v(xdut.tankp)", "v(xdut.tankn)", "v(fb)", "i(vtune_source)"] + FEEDBACK_NODES
    folder = corner.folder / "fit"
    run(chain_deck(corner, band, f"pwl({' '.join(points)})", stop, probes, "fit run"), folder, "fit")
    table = waveform.read_table(folder / "wave.txt")
    time, drawn = table["time"], -table["i(vtune_source)"]
    edges = tank_edges(table)

    frequency, current, middle = [], [], []
    for end, window in zip(ends, windows):
        inside = loopcheck.whole_periods(edges, end - window, end)
        frequency.append(loopcheck.mean_frequency(inside))
        current.append(loopcheck.average(time, drawn, inside[0], inside[-1]))
        middle.append((inside[0] + inside[-1]) / 2)

    # charge into vtune beyond the new level's steady current, from the last edge before the step
    charges = []
    for index in range(1, len(near)):
        inside = loopcheck.whole_periods(edges, ends[index - 1] - MEASURE, ends[index])
        before = inside[inside <= ends[index - 1]][-1]
        window = (time >= before) & (time <= inside[-1])
        moved = np.trapezoid(drawn[window] - current[index], time[window])
        charges.append(moved / (levels[index] - levels[index - 1]))

    count = len(near)
    offset = np.array(levels) - vtune
    elapsed = np.array(middle) - middle[0]
    basis = np.column_stack([offset ** 2, offset, np.ones_like(offset), elapsed])[:count]
    quadratic, linear, constant, drift = np.linalg.lstsq(basis, np.array(frequency[:count]), rcond=None)[0]
    leak = np.linalg.lstsq(basis[:, 1:], np.array(current[:count]), rcond=None)[0]
    fb = edges_of.crossings(time, table["v(fb)"], corner.vdd / 2)
    roots = np.roots([quadratic, linear, constant - F_VCO]).real
    lock_offset = roots[np.argmin(np.abs(roots))]
    last = (time >= ends[count - 1] - MEASURE) & (time <= ends[count - 1])
    swings = {name: (table[name][last].min(), table[name][last].max()) for name in FEEDBACK_NODES}

    cubic, cubic_drift = blockfit.curve_with_drift(offset, np.array(frequency), elapsed, 3)
    current_cubic, current_drift = blockfit.curve_with_drift(offset, np.array(current), elapsed, 3)
    low, high = (level - vtune for level in ends_of_window)
    model_offset = blockfit.crossing_offset(cubic, F_VCO, low, high)
    return {"curve": np.array([quadratic, linear, constant]), "drift": drift, "current": leak[:2], "swings": swings,
            "lock_vtune": vtune + lock_offset,
            "capacitance": float(np.median(charges)), "fb": fb, "warm_frequency": frequency[0],
            "levels": np.array(levels), "frequencies": np.array(frequency), "currents": np.array(current),
            "cubic": cubic, "cubic_drift": cubic_drift, "model_lock_vtune": vtune + model_offset,
            "kvco": blockfit.slope(cubic, model_offset), "current_cubic": current_cubic,
            "current_drift": current_drift}


def table(index, values):
    """A B-source expression that takes values[k] at v(index) = k; runs of one value keep their two ends."""
    kept = [k for k in range(len(values))
            if k in (0, len(values) - 1) or values[k] != values[k - 1] or values[k] != values[k + 1]]
    if len(kept) < 2:
        return f"{values[0]:.6g}"
    pairs = ", ".join(f"{k}, {values[k]:.6g}" for k in kept)
    return f"pwl(v({index}), {pairs})"


def bridged(points, label, analog):
    """Points with BRIDGE interpolated ones between every two whose label differs, labelled "between".

    An input that jumps between points sends the solver into gmin stepping.
    """
    out = [points[0]]
    for before, after in zip(points, points[1:]):
        if before[label] != after[label]:
            for step in range(1, BRIDGE + 1):
                share = step / (BRIDGE + 1)
                middle = {key: before[key] + share * (after[key] - before[key]) for key in analog}
                out.append(middle | {label: "between"})
        out.append(after)
    return out


def sweep_plan(vdd, lock_vtune):
    """The points of the one DC sweep: pump settings with vout, and monitor settings with its input.

    Every DC analysis in ngspice starts from its own operating point, which here needs gmin stepping,
    so every setting is one point of a single sweep of an index source.
    """
    def setting(side, gain, vout, from_vmid=0):
        return {"side": side, "gain": gain, "up": float(side == "up"), "dn": float(side == "dn"),
                "gain1": float(gain >> 1), "gain0": float(gain & 1), "preset": float(side == "preset"),
                "vout": vout, "from_vmid": float(from_vmid)}

    # the first point holds both at the lock point with the pump idle
    pump = [setting("idle", 1, lock_vtune)]
    # up runs upwards and dn back down, so each change of setting comes at an unchanged vout; a jump
    # of 0.6 V in vout with the change stopped the sweep at tt
    vout = np.arange(WINDOW_MARGIN, vdd - WINDOW_MARGIN + SWEEP_STEP / 2, SWEEP_STEP)
    for gain in range(4):
        pump += [setting("up", gain, value) for value in vout]
        pump += [setting("dn", gain, value) for value in vout[::-1]]
    offsets = np.arange(-PRESET_SPAN, PRESET_SPAN + PRESET_STEP / 2, PRESET_STEP)
    pump += [setting("preset", 1, value, from_vmid=1) for value in offsets]

    # each comparator across its ladder tap, up and then down; below the tap less the span its output
    # is set low whatever came before, and above the tap plus the span it is set high
    span = np.arange(-MONITOR_SPAN, MONITOR_SPAN + MONITOR_STEP / 2, MONITOR_STEP)
    monitor = [{"sweep": "lock", "hi": 0.0, "lo": 0.0, "offset": lock_vtune}]
    for side in ("hi", "lo"):
        taps = {"hi": float(side == "hi"), "lo": float(side == "lo")}
        monitor += [{"sweep": f"{side}_up", "offset": value} | taps for value in span]
        monitor += [{"sweep": f"{side}_down", "offset": value} | taps for value in span[::-1]]
    monitor = bridged(monitor, "sweep", ("hi", "lo", "offset"))
    return pump, monitor


def sweep_deck(corner, lock_vtune):
    """Pump, preset and vtune monitor from one bias block, swept in DC by an index source."""
    vdd = corner.vdd
    pump, monitor = sweep_plan(vdd, lock_vtune)

    # one block moves at a time, because they share the bias block and vmid
    count = len(pump) + len(monitor)
    pump += [pump[0]] * len(monitor)
    monitor = [monitor[0]] * (count - len(monitor)) + monitor

    def control_line(name, levels):
        # the control reaches the pump through a kit inverter, so its source takes the inverse level
        return [f"b{name}_in {name}_in 0 v={table('index', [vdd * (1 - level) for level in levels])}",
                f"x{name}_drive {name} {name}_in vdd 0 sg13g2_inv_1"]

    def column(points, key):
        return [point[key] for point in points]

    lines = ["block sweeps: pump currents, preset, vtune monitor", corner.includes([]), "",
             f"vsupply vdd 0 {vdd}", "r_en en vdd 1k", "vindex index 0 0"]
    lines += bias_block({"cp", "vtmon"})
    lines += control_line("up", column(pump, "up")) + control_line("upb", [1 - level for level in column(pump, "up")])
    lines += control_line("dn", column(pump, "dn")) + control_line("dnb", [1 - level for level in column(pump, "dn")])
    for name in ("gain1", "gain0", "preset"):
        lines += control_line(name, column(pump, name))
    lines += [f"bout vout_drive 0 v={table('index', column(pump, 'vout'))}"
              f" + v(vmid) * {table('index', column(pump, 'from_vmid'))}",
              "vout vout vout_drive 0",
              "xcp up upb dn dnb vout ibias_cp en preset vmid gain1 gain0 vdd 0 cp"]
    lines += [f"bmonitor monitor_drive 0 v={table('index', column(monitor, 'offset'))}"
              f" + v(xvtmon.ref_hi) * {table('index', column(monitor, 'hi'))}"
              f" + v(xvtmon.ref_lo) * {table('index', column(monitor, 'lo'))}",
              "vmonitor monitor monitor_drive 0",
              "xvtmon monitor vmid hi lo ibias_vtmon en vdd 0 vtmon",
              "xload_hi hi_load hi vdd 0 sg13g2_inv_1", "xload_lo lo_load lo vdd 0 sg13g2_inv_1"]
    # A comparator's switch is a fold of the DC solution, where Newton can need more than the default
    # 50 iterations: at ff the sweep stopped there, and 200 let it through.
    steps = [".options itl2=200", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"dc vindex 0 {count - 1} 1",
             "wrdata sweep.txt i(vout) v(vout) i(vmonitor) v(monitor) v(hi) v(lo) v(vmid)", ".endc", ".end"]
    return "\n".join(lines + steps) + "\n", pump[:count], monitor[:count]


def static_deck(corner, lock_vtune, first, enable, stop, pump=True):
    """Detector and pump with ref through 100 ohm and fb from the feedback divider, the pump's output held at the lock point."""
    vdd = corner.vdd

    # the TSPC stages divide by eight
    clock = PERIOD / 8
    lines = ["static error: ref and the divider's fb into detector and pump", corner.includes(["fbdiv", "refdiv"]),
             "", f"vsupply vdd 0 {vdd}", "r_en en vdd 1k"]
    lines += step_source("pfd_en", vdd, enable, rising=True)
    lines += step_source("fb_rstb", vdd, STATIC_RELEASE, rising=True)
    lines += reference(vdd, first)
    lines += [f"vclock clock_drive 0 pulse(0 {vdd} 0 30p 30p {clock / 2 - 30e-12} {clock})",
              "rclock clock_drive f2cmos 100", "xw_f2c f2cmos 0 cparasitic C=5f",
              "xfbdiv f2cmos fb fb_rstb vdd 0 fbdiv", "xrefdiv ref clk en vdd 0 refdiv",
              "xw_ref ref 0 cparasitic C=10f", "xw_fb fb 0 cparasitic C=10f", "xw_clk clk 0 cparasitic C=20f",
              "xpfd ref fb up upb dn dnb pfd_en vdd 0 pfd"]
    lines += [f"xw_{name} {name} 0 cparasitic C=3f" for name in ("up", "upb", "dn", "dnb")]
    probes = ["v(ref)", "v(fb)"]
    if pump:
        lines += ["r_gain1 gain1 0 1k", "r_gain0 gain0 vdd 1k", "r_preset preset 0 1k"] + bias_block({"cp"})
        lines += [f"vout vout 0 {lock_vtune:.6f}", "xcp up upb dn dnb vout ibias_cp en preset vmid gain1 gain0 vdd 0 cp"]
        probes += ["v(up)", "v(dn)", "i(vout)"]
    return "\n".join(lines + control(stop, probes, STATIC_STEP)) + "\n"


def static_run(corner, lock_vtune):
    """Net pump current, reset width and fb's 20-80% edge with ref aligned to the divider's fb at mid-supply."""
    vdd = corner.vdd
    folder = corner.folder / "static_edges"
    never = 2 * STATIC_FIRST + 3 * PERIOD
    run(static_deck(corner, lock_vtune, STATIC_FIRST, never, STATIC_FIRST + 2.2 * PERIOD, pump=False),
        folder, "static_edges")
    table = waveform.read_table(folder / "wave.txt")
    fb = edges_of.crossings(table["time"], table["v(fb)"], vdd / 2)
    target = loopcheck.steady_edge(fb, PERIOD, after=STATIC_FIRST)
    if target is None:
        raise SimulationError("the feedback divider gives no steady fb edge in the first pass")
    shift, _ = blockfit.alignment_shift(edges_of.crossings(table["time"], table["v(ref)"], vdd / 2), fb, target)

    folder = corner.folder / "static"
    enable = target - PERIOD / 2
    run(static_deck(corner, lock_vtune, STATIC_FIRST + shift, enable, target + (STATIC_PERIODS + 0.6) * PERIOD),
        folder, "static")
    table = waveform.read_table(folder / "wave.txt")
    time = table["time"]
    offset, _ = blockfit.alignment_shift(edges_of.crossings(time, table["v(ref)"], vdd / 2),
                                         edges_of.crossings(time, table["v(fb)"], vdd / 2), enable)
    if abs(offset) > STATIC_ALIGNED:
        raise SimulationError(f"ref and fb are {offset * 1e12:.2f} ps apart at the detector in the aligned pass")
    start = target + PERIOD / 2
    current = loopcheck.average(time, table["i(vout)"], start, start + STATIC_PERIODS * PERIOD)
    widths = [blockfit.pulse_width(time, table[name], vdd / 2, enable + PERIOD / 4) for name in ("v(up)", "v(dn)")]
    low, high = (blockfit.step_delay(time, table["v(fb)"], enable, level * vdd, True) for level in (0.2, 0.8))
    return current, float(np.mean(widths)), high - low


def monitor_plan(thresholds):
    """The input's levels and the output edge that each step must give: (level, output, rising, threshold key)."""
    over = MONITOR_OVERDRIVE
    return [(thresholds["vtmon_hi_fall"] - over, None, None, None),
            (thresholds["vtmon_hi_rise"] + over, "hi", True, "vtmon_hi_rise"),
            (thresholds["vtmon_hi_fall"] - over, "hi", False, "vtmon_hi_fall"),
            (thresholds["vtmon_lo_fall"] + over, None, None, None),
            (thresholds["vtmon_lo_rise"] - over, "lo", True, "vtmon_lo_rise"),
            (thresholds["vtmon_lo_fall"] + over, "lo", False, "vtmon_lo_fall")]


def monitor_deck(corner, plan):
    points = [f"0 {plan[0][0]:.6f}"]
    for index, (level, *_) in enumerate(plan[1:], 1):
        at = index * MONITOR_HOLD
        points += [f"{at:.6e} {plan[index - 1][0]:.6f}", f"{at + MONITOR_EDGE:.6e} {level:.6f}"]
    lines = ["vtune monitor delay", corner.includes([]), "", f"vsupply vdd 0 {corner.vdd}", "r_en en vdd 1k"]
    lines += bias_block({"vtmon"})
    lines += [f"vmonitor monitor 0 pwl({' '.join(points)})",
              "xvtmon monitor vmid hi lo ibias_vtmon en vdd 0 vtmon",
              "xload_hi hi_load hi vdd 0 sg13g2_inv_1", "xload_lo lo_load lo vdd 0 sg13g2_inv_1",
              "xw_hi hi 0 cparasitic C=10f", "xw_lo lo 0 cparasitic C=10f"]
    return "\n".join(lines + control(len(plan) * MONITOR_HOLD, ["v(monitor)", "v(hi)", "v(lo)"], MONITOR_MAX_STEP)) + "\n"


def monitor_delays(corner, thresholds):
    """Delay of each edge of hi and lo after a step of MONITOR_OVERDRIVE past its threshold."""
    plan = monitor_plan(thresholds)
    folder = corner.folder / "monitor"
    run(monitor_deck(corner, plan), folder, "monitor")
    table = waveform.read_table(folder / "wave.txt")
    delays = {}
    for index, (_, output, rising, key) in enumerate(plan):
        if output is None:
            continue
        at = index * MONITOR_HOLD + MONITOR_EDGE / 2
        delay = blockfit.step_delay(table["time"], table[f"v({output})"], at, corner.vdd / 2, rising)
        if delay > MONITOR_HOLD - MONITOR_EDGE:
            raise SimulationError(f"{key}: the output moved {delay * 1e9:.1f} ns after the step, past its own step")
        delays[key] = delay
    return delays


def filter_deck(corner, lock_vtune):
    lines = ["filter impedance", corner.includes([]), "",
             f"vin vtune 0 dc {lock_vtune:.6f} ac 1", "xlpf vtune 0 lpf",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "ac dec 20 1k 1g", "let y = -i(vin)", "wrdata filter.txt real(y) imag(y)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def release_levels(vdd):
    """Swing, common mode and source resistance of the divide-by-two's I output, as fbdiv_release_tb.sp takes them."""
    if vdd < 1.17:
        return 0.375, 0.850, 377
    if vdd > 1.23:
        return 0.529, 1.004, 179
    return 0.541, 0.854, 266


def release_deck(corner):
    vdd = corner.vdd
    swing, level, source = release_levels(vdd)
    tref = 16 * INPUT_PERIOD + INPUT_PERIOD / RELEASES
    first = 1.5 * tref
    clear = first + 2.55 * tref
    stop = first + (2 * RELEASES - 1) * tref + 1.7 * tref
    edge = 50e-12
    lines = ["feedback divider release", corner.includes(["cml_div2", "fbdiv"]), "",
             f"vsupply vdd 0 {vdd}", f"vload vddload 0 {vdd}", "r_en en vdd 1k"]
    lines += bias_block({"cmldiv", "c2c", "bufi"})
    lines += [f"vckp srcp 0 sin({level} {swing / 2} {1 / INPUT_PERIOD} 0 0 0)",
              f"vckn srcn 0 sin({level} {swing / 2} {1 / INPUT_PERIOD} 0 0 180)",
              f"rsp srcp ip {source}", f"rsn srcn in {source}",
              "xw_ip ip 0 cparasitic C=5f", "xw_in in 0 cparasitic C=5f",
              "xbufi ip in lo_ip lo_in vddload 0 0 0 ibias_bufi vddload 0 cml_buf",
              "xw_loip lo_ip 0 cparasitic C=10f", "xw_loin lo_in 0 cparasitic C=10f",
              "xmixp lo_ip 0 cap_cmim w=10u l=10u", "xmixn lo_in 0 cap_cmim w=10u l=10u",
              "rfbrst fb_rst 0 1k",
              "xfbcml ip in f2p f2n ibias_cmldiv fb_rst vdd 0 cml_div2",
              "xw_f2p f2p 0 cparasitic C=5f", "xw_f2n f2n 0 cparasitic C=5f",
              "xc2c f2p f2n f2cmos ibias_c2c vdd 0 cml2cmos", "xw_f2c f2cmos 0 cparasitic C=5f",
              "xfbdiv f2cmos fb fb_rstb vdd 0 fbdiv", "xw_fb fb 0 cparasitic C=10f",
              "xdetector detector_q detector_qn fb vddload 0 vddload 0 sg13g2_dfrbp_1",
              "xcounter counter_clock fb vddload 0 sg13g2_buf_1",
              f"vrefsrc refsrc 0 pulse(0 {vdd} 0 {edge} {edge} {tref / 2 - edge} {tref})",
              "xrefbuf ref refsrc vddload 0 sg13g2_inv_1", "xw_ref ref 0 cparasitic C=10f",

              # a clear before each release holds the TSPC stages, and the flip-flop releases them on ref
              f"vclear clearsrc 0 pwl(0 0 {first - 0.4 * tref:.5e} 0 {first - 0.4 * tref + edge:.5e} {vdd} "
              f"{clear:.5e} {vdd} {clear + edge:.5e} 0 {clear + 0.25 * tref:.5e} 0 {clear + 0.25 * tref + edge:.5e} {vdd} "
              f"{clear + 2 * tref:.5e} {vdd}) r={clear:.5e}",
              "rclear clearsrc clearb 1k",
              "xrelease fb_rstb release_n ref vddload clearb vddload 0 sg13g2_dfrbp_1"]
    probes = ["v(ref)", "v(fb)", "v(fb_rstb)"]
    return "\n".join(lines + control(stop, probes, RELEASE_STEP)) + "\n"


def wake_deck(corner, band, lock_vtune):
    """The chain with the filter on vtune at the lock point, enabled through vco_en from the disabled state."""
    vdd = corner.vdd
    codes = static_codes(band)
    del codes["vco_en"]
    lines = ["wake-up run", corner.includes(), f'.include "{chain_file(corner, "wake_chain")}"', "", f"vsupply vdd 0 {vdd}"]
    lines += tied(codes)
    lines += step_source("vco_en", vdd, WAKE_ENABLE, rising=True)
    lines += step_source("fb_rst", vdd, RELEASE, rising=False) + step_source("fb_rstb", vdd, RELEASE, rising=True)
    lines += [f"xload_{name} {name} 0 cap_cmim w=10u l=10u" for name in ("lo_ip", "lo_in", "lo_qp", "lo_qn")]
    lines += ["rpfd_en pfd_en 0 1k", "rref ref 0 1k", "xlpf vtune 0 lpf",
              f".ic v(vtune)={lock_vtune:.6f} v(xlpf.mid)={lock_vtune:.6f}"]

    # Thermal noise of the coil's loss (1.7 uA rms) and of the divider's loads (1.4 uA rms), as in
    # wakeup_tb.sp, starts the tank and lets neither latch hold its balanced state.
    lines += ["itank xdut.tankp xdut.tankn dc 0 trrandom(2 20p 0 1.7u 0)",
              "inoise_i xdut.ip xdut.in dc 0 trrandom(2 20p 0 1.4u 0)",
              "inoise_q xdut.qp xdut.qn dc 0 trrandom(2 20p 0 1.4u 0)",
              f"xdut {PORTS} alcove_wake"]
    probes = ["v(xdut.tankp)", "v(xdut.tankn)", "v(xdut.ip)", "v(xdut.in)", "v(vco_en)"]
    return "\n".join(lines + control(WAKE_STOP, probes, WAKE_STEP)) + "\n"


def powerdown_deck(corner, band, lock_vtune):
    """Every block on vtune in power-down (vco_en, pfd_en and preset low, en high), vtune held at the lock point.

    The divide-by-two's inputs on the tank are gates, so it is left out; the rest of the IP has no
    path to vtune.
    """
    codes = pins("band", format(band, "05b")) | pins("gain", GAIN) | {"en": 1, "vco_en": 0, "pfd_en": 0, "preset": 0,
                                                                       "ref": 0, "fb": 0}
    lines = ["power-down current into vtune", corner.includes(["vco"]), "", f"vsupply vdd 0 {corner.vdd}"]
    lines += tied(codes) + bias_block({"cp", "vtmon", "vco"})
    lines += ["xpfd ref fb up upb dn dnb pfd_en vdd 0 pfd",
              "xcp up upb dn dnb vtune ibias_cp en preset vmid gain1 gain0 vdd 0 cp",
              "xlpf vtune 0 lpf", "xw_vtune vtune 0 cparasitic C=20f",
              "xvtmon vtune vmid hi lo ibias_vtmon en vdd 0 vtmon",
              "xvco vtune band4 band3 band2 band1 band0 tankp tankn ibias_vco vco_en vdd 0 vco",
              f"vtune_source vtune 0 {lock_vtune:.6f}",
              ".control", "set num_threads=1", "op", "let leak = i(vtune_source)", 'echo "leak_powerdown = $&leak"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


class Runs:
    """CPU seconds of each named run, for the bench's own account of its time."""

    def __init__(self):
        self.cpu = {}

    def __call__(self, name, work, *args):
        before = cpu_seconds()
        try:
            return work(*args)
        finally:
            self.cpu[name] = cpu_seconds() - before


def sweep_figures(table, pump, monitor, vdd, params, sources):
    """Pump fits, preset resistance, monitor thresholds and input current from the indexed sweep."""
    vmid = float(np.mean(table["v(vmid)"]))
    source = "DC run 'sweeps'"
    for gain in range(4):
        for side, sign in (("up", 1), ("dn", -1)):
            rows = [index for index, point in enumerate(pump) if point["side"] == side and point["gain"] == gain]
            current = sign * table["i(vout)"][rows]
            if (current <= 0).any():
                raise SimulationError(f"pump {side} at gain {gain} gives no current somewhere in the window")
            for power, value in enumerate(blockfit.quadratic(table["v(vout)"][rows] - vmid, current)):
                key = f"cp_{side}_g{gain}_c{power}"
                params[key] = value
                sources[key] = (f"{source}: pump with {side} held on at gain {gain}, vout {WINDOW_MARGIN} V to "
                                f"vdd - {WINDOW_MARGIN} V, quadratic in vout - vmid")
    rows = [index for index, point in enumerate(pump) if point["side"] == "preset"]
    params["preset_resistance"] = blockfit.resistance_at(table["v(vout)"][rows], table["i(vout)"][rows], vmid)
    sources["preset_resistance"] = f"{source}: pump with preset on, slope of its output current within 20 mV of vmid"

    half = vdd / 2
    for key, sweep, output in (("vtmon_hi_rise", "hi_up", "v(hi)"), ("vtmon_hi_fall", "hi_down", "v(hi)"),
                               ("vtmon_lo_fall", "lo_up", "v(lo)"), ("vtmon_lo_rise", "lo_down", "v(lo)")):
        rows = [index for index, point in enumerate(monitor) if point["sweep"] == sweep]
        params[key] = blockfit.threshold(table["v(monitor)"][rows], table[output][rows], half)
        sources[key] = (f"{source}: vtune monitor swept up and down in {MONITOR_STEP * 1e3:g} mV steps within "
                        f"{MONITOR_SPAN * 1e3:g} mV of its ladder taps, outputs into kit inverters, crossing of vdd/2")
    params["static_current_other"] = float(table["i(vmonitor)"][0])
    sources["static_current_other"] = f"{source}: input current of the vtune monitor into vtune at lock_vtune"
    params["vmid"] = vmid
    sources["vmid"] = f"{source}: the bias block's vmid"


def measure_all(corner):
    """Every block run at the corner. Returns params, sources, the oscillator fit and the CPU seconds of each run."""
    runs = Runs()
    params, sources = {}, {}

    def put(key, value, source):
        params[key] = float(value)
        sources[key] = source

    vdd = corner.vdd
    put("vdd", vdd, "supply of the corner")
    put("f_ref", F_REF, "the reference, not fitted")
    put("ratio", RATIO, "the divider's ratio, not fitted")

    # oscillator
    band, vtune, bands = runs("bands", band_scan, corner)
    found = runs("fit", fit, corner, band, vtune)
    band_source = (f"band runs 'bands': chain at vmid, frequency over {BAND_WINDOW * 1e9:g} ns from "
                   f"{(BAND_RUN - BAND_WINDOW) * 1e9:g} ns")
    put("band", band, band_source + ", the band nearest 7.68 GHz")
    codes = sorted(bands)
    band_a, band_s = blockfit.band_law(codes, [bands[code] for code in codes])
    put("band_a", band_a, band_source + f", 1/f^2 fitted over bands {', '.join(map(str, codes))}")
    put("band_s", band_s, sources["band_a"])
    fit_source = (f"fit run 'fit': chain in band {band}, vtune held {WARM_UP * 1e9:g} ns at {vtune:.4f} V, then "
                  f"{len(LEVELS)} levels of {LEVEL * 1e9:g} ns within 0.1 V")
    ends_source = fit_source + f" and the window's ends for {END_LEVEL * 1e9:g} ns each"
    cubic_source = ends_source + ", cubic with a drift term"
    put("osc_v0", vtune, fit_source)
    for power, key in enumerate(("osc_f0", "osc_k1", "osc_k2", "osc_k3")):
        put(key, found["cubic"][power], cubic_source)
    put("lock_vtune", found["model_lock_vtune"], cubic_source)
    put("kvco", found["kvco"], cubic_source)
    current_source = ends_source + ", current out of vtune over whole periods, cubic with a drift term, at the staircase's start"
    for power in range(4):
        put(f"osc_i{power}", found["current_cubic"][power], current_source)

    # the chain carries the top level's wire on vtune, which the model adds on its own
    wire = vtune_wire()
    put("c_vtune_wire", wire, "blocks/alcove.spice: top-level wire load on vtune")
    put("osc_cvt", found["capacitance"] - wire,
        fit_source + ", median charge per volt of the steps less the top-level wire on vtune")
    lock = params["lock_vtune"]

    # pump, preset and monitor
    folder = corner.folder / "sweeps"
    deck, pump, monitor = sweep_deck(corner, lock)
    runs("sweeps", run, deck, folder, "sweeps")
    table = blockfit.read_columns(folder / "sweep.txt", ["i(vout)", "v(vout)", "i(vmonitor)", "v(monitor)", "v(hi)",
                                                         "v(lo)", "v(vmid)"])
    if table["scale"].size != len(pump):
        raise SimulationError(f"the sweep ended after {table['scale'].size} of {len(pump)} points")
    sweep_figures(table, pump, monitor, vdd, params, sources)
    delays = runs("monitor", monitor_delays, corner, params)
    slowest = max(delays, key=delays.get)
    put("vtmon_delay", delays[slowest],
        f"transient 'monitor': largest of the four output delays, input stepped in {MONITOR_EDGE * 1e12:g} ps from "
        f"{MONITOR_OVERDRIVE * 1e3:g} mV beyond one threshold to {MONITOR_OVERDRIVE * 1e3:g} mV beyond the other, "
        f"outputs into kit inverters; the largest is at {slowest} "
        f"({', '.join(f'{key[6:]} {value * 1e9:.1f}' for key, value in delays.items())} ns)")
    x = lock - params["vmid"]
    icp = np.mean([sum(params[f"cp_{side}_g1_c{power}"] * x ** power for power in range(3)) for side in ("up", "dn")])
    put("icp", icp, "DC run 'sweeps': mean of the up and dn fits at gain 1 at lock_vtune")

    # detector, pump and their input edges together
    current, reset, fb_rise = runs("static", static_run, corner, lock)
    static_source = (f"transients 'static_edges' and 'static': detector and pump at gain 1, vout at lock_vtune, ref "
                     f"through 100 ohm with 30 ps edges, fb from the feedback divider on a 1.92 GHz clock "
                     f"({fb_rise * 1e12:.0f} ps 20-80% edge), aligned at vdd/2 at the detector's ports")
    put("cp_static_current", current, static_source + f", {STATIC_PERIODS} whole periods")
    put("pfd_reset", reset, static_source + ", mean width of up and dn at vdd/2")

    # filter
    folder = corner.folder / "filter"
    runs("filter", run, filter_deck(corner, lock), folder, "filter")
    table = blockfit.read_columns(folder / "filter.txt", ["real(y)", "imag(y)"])
    resistance, c1, c2 = blockfit.filter_elements(table["scale"], table["real(y)"] + 1j * table["imag(y)"])
    for key, value in (("lpf_r", resistance), ("lpf_c1", c1), ("lpf_c2", c2)):
        put(key, value, "AC run 'filter': admittance of lpf 1 kHz to 1 GHz, R-C1 branch across C2 fitted")

    # feedback divider release
    folder = corner.folder / "release"
    runs("release", run, release_deck(corner), folder, "release")
    table = waveform.read_table(folder / "wave.txt")
    time = table["time"]
    releases = blockfit.release_figures(edges_of.crossings(time, table["v(ref)"], vdd / 2),
                                        edges_of.crossings(time, table["v(fb_rstb)"], vdd / 2),
                                        edges_of.crossings(time, table["v(fb)"], vdd / 2), 16 * INPUT_PERIOD)
    if len(releases) != RELEASES:
        raise SimulationError(f"{len(releases)} releases in the release run, expected {RELEASES}")
    latency_min, latency_max, early = blockfit.release_summary(releases)
    early_edges = [value for value, _ in releases if value is not None]
    release_source = (f"transient 'release': CML divider free-running on the I output's levels, TSPC stages "
                      f"released by a kit flip-flop on ref at {RELEASES} phases across one input period")
    put("release_latency_min", latency_min, release_source)
    put("release_latency_max", latency_max, release_source)
    put("early_edge", early, release_source + f", mean of {len(early_edges)} early edges "
        f"({min(early_edges) * 1e12:.0f} to {max(early_edges) * 1e12:.0f} ps)")

    # wake-up and power-down
    folder = corner.folder / "wake"
    runs("wake", run, wake_deck(corner, band, lock), folder, "wake")
    table = waveform.read_table(folder / "wave.txt")
    time = table["time"]
    enable = edges_of.crossings(time, table["v(vco_en)"], vdd / 2)[0]
    oscillator = frequency_between(tank_edges(table), WAKE_STOP - 2e-9, WAKE_STOP)
    put("wake_divide", blockfit.divide_time(time, table["v(xdut.ip)"] - table["v(xdut.in)"], 1 / oscillator, enable,
                                            least=WAKE_PERIODS),
        f"transient 'wake': chain with the filter at lock_vtune, vco_en from low, noise as wakeup_tb.sp, "
        f"I divided for {WAKE_PERIODS} periods to the end of {WAKE_STOP * 1e9:g} ns")
    folder = corner.folder / "powerdown"
    text = runs("powerdown", run, powerdown_deck(corner, band, lock), folder, "powerdown")
    put("leak_powerdown", measures(text, ["leak_powerdown"])["leak_powerdown"],
        "DC run 'powerdown': detector, pump, filter, monitor and oscillator with the bias block, vco_en, pfd_en "
        "and preset low, en high, vtune held at lock_vtune")

    # divide-by-two trims
    name = corner.name
    if name not in DIVIDER_TABLE:
        raise SimulationError(f"no divide-by-two table for corner {name!r}")
    divider = DIVIDER_TABLE[name]
    low, centre, high = divider["iq"]
    assumption = (f"assumption, not run here: iq_duty at {name} (schematic, signoff sim on commit 4bf4769), "
                  "I/Q error at the mixer load at trim_iq 0 and 63")
    put("iq_centre_deg", centre, assumption + ", midway between them")
    put("iq_step_deg", (high - low) / 63, assumption + ", straight line through trim_iq 0 and 63")
    for side in ("i", "q"):
        put(f"duty_{side}_step_pct", divider["duty_step"],
            f"assumption, not run here: iq_duty at {name} (schematic, signoff sim on commit 4bf4769), "
            f"duty at the mixer load between codes 0 and 15, mean of I and Q, code 8 at 50%")
    return params, sources, found, runs.cpu


def measure(corner):
    params, sources, _, _ = measure_all(corner)
    return params, sources


def model_lines(params, sources):
    """NAME = VALUE lines with the run that made each beside it."""
    return [f"{key} = {params[key]:.6g}  # {sources[key]}" for key in params]
