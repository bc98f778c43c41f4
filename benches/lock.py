#!/usr/bin/env python3
"""Closed loop of the whole IP at one corner, started from preset band and vtune with the reference advanced by 100 ps.

The whole 600 ns on transistors takes longer than CI allows, so by default two runs stand in for it:
a settling run in which the oscillator and feedback dividers are a behavioural model fitted at this
corner, and ten reference cycles of the whole IP on transistors, started in lock. With --full the
600 ns run is made on transistors alone.
"""

import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from alcove import measure, waveform  # noqa: E402
from alcove.ngspice import ROOT, Corner, SimulationError, run  # noqa: E402

F_REF = 240e6
PERIOD = 1 / F_REF
RATIO = 32
F_VCO = F_REF * RATIO
STEP = 100e-12
SETTLE = 600e-9
CHECK_CYCLES = 10
RELEASE = 3e-9
STEP_MAX = 2e-12

COMMON_MODE = {}

TRIM_IQ = "100000"
TRIM_DUTY = "10000"
GAIN = "01"

PORTS = ("ref en vco_en pfd_en preset fb_rst fb_rstb band4 band3 band2 band1 band0 "
         "trim_iq5 trim_iq4 trim_iq3 trim_iq2 trim_iq1 trim_iq0 "
         "trim_duty_i4 trim_duty_i3 trim_duty_i2 trim_duty_i1 trim_duty_i0 "
         "trim_duty_q4 trim_duty_q3 trim_duty_q2 trim_duty_q1 trim_duty_q0 "
         "gain1 gain0 swap sel1 sel0 lo_ip lo_in lo_qp lo_qn fb clk hi lo iqout vtune vdd 0")


def preset_filter(vtune, inside=""):
    """vtune and the filter's inner node both start at the preset, so the start holds no charge step."""
    return f".ic v(vtune)={vtune:.6f} v({inside}xlpf.mid)={vtune:.6f}"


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


def reference(vdd, delay):
    # the pulse source crosses mid-supply half its 30 ps edge after its delay
    return [f"vref ref_drive 0 pulse(0 {vdd} {delay - 15e-12} 30p 30p {PERIOD / 2 - 30e-12} {PERIOD})", "rref ref_drive ref 100"]


def tank_common_mode(corner):
    """The tank's own DC level, so that the start-up kick is differential and disturbs no bias node."""
    if corner.name not in COMMON_MODE:
        text = whole_ip(corner, 16, corner.vdd / 2, stop=None, probes=["v(xdut.tankp)", "v(xdut.tankn)"], title="tank level")
        log = run(text, corner.folder / "common_mode", "op")
        found = [float(value) for value in re.findall(r"(?m)^v\(xdut\.tank[pn]\)\s*=\s*(\S+)", log)]
        if len(found) != 2:
            raise SimulationError("the operating point printed no tank level")
        COMMON_MODE[corner.name] = sum(found) / 2
    return COMMON_MODE[corner.name]


def control(stop, probes, step_max):
    if stop is None:
        return [".control", "set num_threads=1", "op", f"print {' '.join(probes)}", ".endc", ".end"]
    return [".options method=trap", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            f"save {' '.join(probes)}", f"tran {step_max} {stop} 0 {step_max}",
            f"wrdata wave.txt {' '.join(probes)}", ".endc", ".end"]


def whole_ip(corner, band, vtune, *, stop, probes, ref_delay=None, pfd_on=None, title):
    """The IP with its mixer load, static codes through 1 kohm, the reference through 100 ohm."""
    vdd = corner.vdd
    lines = [title, corner.includes(), "", "vsupply vdd 0 {vdd}"]
    lines += [f"r_{name} {name} {'vdd' if level else '0'} 1k" for name, level in static_codes(band).items()]
    lines += step_source("fb_rst", vdd, RELEASE, rising=False) + step_source("fb_rstb", vdd, RELEASE, rising=True)
    lines += ["rpfd_en pfd_en 0 1k"] if pfd_on is None else step_source("pfd_en", vdd, pfd_on, rising=True)
    lines += reference(vdd, PERIOD / 2 if ref_delay is None else ref_delay)
    lines += [f"xload_{name} {name} 0 cap_cmim w=10u l=10u" for name in ("lo_ip", "lo_in", "lo_qp", "lo_qn")]
    lines += [f"xdut {PORTS} alcove"]
    lines += [preset_filter(vtune, "xdut."),
              kick(corner)]
    return "\n".join(lines + control(stop, probes, STEP_MAX)) + "\n"


def kick(corner):
    if corner.name not in COMMON_MODE:
        return "* no kick for the operating point"
    level = COMMON_MODE[corner.name]
    return f".ic v(xdut.tankp)={level + 0.05:.4f} v(xdut.tankn)={level - 0.05:.4f}"


def tank_frequency(folder, start):
    table = waveform.read_table(folder / "wave.txt")
    difference = table["v(xdut.tankp)"] - table["v(xdut.tankn)"]
    return measure.frequency(table["time"], difference, 0.0, start)


def oscillator_at(corner, band, vtune):
    """Free-running frequency of the whole IP's oscillator, pump idle, vtune held by the filter."""
    label = f"band{band}_v{vtune:.4f}"
    folder = corner.folder / "fit" / label
    run(whole_ip(corner, band, vtune, stop=4e-9, probes=["v(xdut.tankp)", "v(xdut.tankn)"], title=f"fit {label}"),
        folder, "fit")
    return tank_frequency(folder, 2e-9)


def fit(corner):
    """The band nearest 7.68 GHz at vmid, the vtune that gives it, and a quadratic through vtune ± 0.1 V."""
    vmid = corner.vdd / 2
    tank_common_mode(corner)
    found = {band: oscillator_at(corner, band, vmid) for band in (0, 31)}

    # the bank adds capacitance in equal steps, so 1/f^2 is nearly linear in the code
    inverse = {band: frequency ** -2 for band, frequency in found.items()}
    guess = round(31 * (F_VCO ** -2 - inverse[0]) / (inverse[31] - inverse[0]))
    band = min(max(guess, 0), 31)
    while True:
        if band not in found:
            found[band] = oscillator_at(corner, band, vmid)
        step = 1 if (found[band] > F_VCO) == (found[31] < found[0]) else -1
        neighbour = band + step
        if not 0 <= neighbour <= 31:
            break
        if neighbour not in found:
            found[neighbour] = oscillator_at(corner, neighbour, vmid)
        if (found[neighbour] - F_VCO) * (found[band] - F_VCO) <= 0:
            break
        band = neighbour
    low, high = sorted((band, min(max(band + step, 0), 31)))
    band, f_band = min(((low, found[low]), (high, found[high])), key=lambda pair: abs(pair[1] - F_VCO))

    points = [(vmid, f_band)]
    points.append((vmid + 0.05, oscillator_at(corner, band, vmid + 0.05)))
    for _ in range(4):
        (v0, f0), (v1, f1) = points[-2:]
        if f1 == f0:
            raise SimulationError("the oscillator does not tune")
        guess = min(max(v1 + (F_VCO - f1) * (v1 - v0) / (f1 - f0), 0.2), corner.vdd - 0.2)
        points.append((guess, oscillator_at(corner, band, guess)))
        if abs(points[-1][1] - F_VCO) < 5e-5 * F_VCO:
            break
    vtune = points[-1][0]
    for offset in (-0.1, 0.1):
        points.append((vtune + offset, oscillator_at(corner, band, vtune + offset)))
    volts, hertz = np.array(points).T
    near = np.abs(volts - vtune) < 0.15
    curve = np.polyfit(volts[near] - vtune, hertz[near], 2)
    return band, vtune, curve


def edges(table, name, level):
    return measure.crossings(table["time"], table[name], level)


def steady_feedback_edge(corner, band, vtune):
    """The first feedback edge after the divider's release that a full reference period follows.

    The TSPC stages leave reset with one early edge, so the first edge of all is not a divided one.
    """
    folder = corner.folder / "release"
    run(whole_ip(corner, band, vtune, stop=RELEASE + 14e-9, probes=["v(fb)"], title="release"), folder, "release")
    found = edges(waveform.read_table(folder / "wave.txt"), "v(fb)", corner.vdd / 2)
    for this, following in zip(found, found[1:]):
        if abs(following - this - PERIOD) < 0.01 * PERIOD:
            return this
    return None


def transistor_run(corner, band, vtune, cycles, label):
    """The whole IP on transistors, the reference STEP ahead of the feedback from its first cycle."""
    steady = steady_feedback_edge(corner, band, vtune)
    if steady is None:
        return None
    target = steady - STEP
    ref_delay, pfd_on = target % PERIOD, target - PERIOD / 2
    probes = ["v(ref)", "v(fb)", "v(xdut.tankp)", "v(xdut.tankn)", "v(vtune)", "i(vsupply)"]
    folder = corner.folder / label
    run(whole_ip(corner, band, vtune, stop=target + cycles * PERIOD + PERIOD / 4, probes=probes, ref_delay=ref_delay,
                 pfd_on=pfd_on, title=f"closed loop on transistors, {label}"), folder, label)
    table = waveform.read_table(folder / "wave.txt")
    ref = edges(table, "v(ref)", corner.vdd / 2)
    ref = ref[ref > pfd_on]
    fb = edges(table, "v(fb)", corner.vdd / 2)
    oscillator = measure.crossings(table["time"], table["v(xdut.tankp)"] - table["v(xdut.tankn)"], 0.0)
    return table, ref, fb, oscillator


def settling_run(corner, vtune, curve):
    """Pump, detector, filter, bias and vtune monitor on transistors around the fitted oscillator and dividers."""
    vdd = corner.vdd
    k2, k1, f0 = curve / RATIO
    codes = {"en": 1, "preset": 0, "gain1": int(GAIN[0]), "gain0": int(GAIN[1])}
    lines = ["settling run, behavioural oscillator and dividers", corner.includes(blocks=[]),
             f'.include "{ROOT / "benches" / "fbchain.spice"}"', "", "vsupply vdd 0 {vdd}"]
    lines += [f"r_{name} {name} {'vdd' if level else '0'} 1k" for name, level in codes.items()]

    # the fitted model's first rising edge comes half a feedback period after the start
    first = 0.5 / f0
    lines += reference(vdd, first - STEP)

    # the detector leaves reset just before the first reference edge, as in the transistor run,
    # because flip-flops that power up set would dump charge on vtune before any edge
    lines += step_source("pfd_en", vdd, first - STEP - 0.3e-9, rising=True)
    lines += ["xbias en ibias_cp ibias_vtmon ibias_vco ibias_div2 ibias_bufi ibias_bufq ibias_cmldiv ibias_cmldum "
              "ibias_c2c ibias_iqdet vmid vdd 0 bias",
              "xpfd ref fb up upb dn dnb pfd_en vdd 0 pfd",
              "xcp up upb dn dnb vtune ibias_cp en preset vmid gain1 gain0 vdd 0 cp",
              "xlpf vtune 0 lpf",
              "xvtmon vtune vmid hi lo ibias_vtmon en vdd 0 vtmon",
              f"xchain vtune fb vdd 0 fbchain f0={f0:.6e} v0={vtune:.6f} k1={k1:.6e} k2={k2:.6e}"]

    # the bias outputs that feed no block here sink into the diodes that the blocks would be
    for name in ("vco", "div2", "bufi", "bufq", "cmldiv", "cmldum", "c2c", "iqdet"):
        lines += [f"xdiode_{name} ibias_{name} ibias_{name} 0 0 sg13_lv_nmos w=2u l=1u"]
    lines += ["xw_vtune vtune 0 cparasitic C=20f", "xw_fb fb 0 cparasitic C=10f",
              preset_filter(vtune),
              ".ic v(xchain.x)=-1 v(xchain.y)=0"]
    probes = ["v(ref)", "v(fb)", "v(vtune)"]
    folder = corner.folder / "settle"
    run("\n".join(lines + control(first + SETTLE, probes, 10e-12)) + "\n", folder, "settle")
    table = waveform.read_table(folder / "wave.txt")
    ref = edges(table, "v(ref)", vdd / 2)
    fb = edges(table, "v(fb)", vdd / 2)

    # the model has no oscillator waveform, so each cycle is counted from its own feedback edge
    report = measure.lock_report(ref, fb, fb, ratio=1, cycles=20, band=2e-12)
    return report, table


def main(argv):
    corner = Corner()
    started = cpu_seconds()
    band, vtune, curve = fit(corner)
    kvco = curve[1]
    print(f"band_code = {band}")
    print(f"vtune_start_v = {vtune:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")

    if "--full" in argv:
        before = cpu_seconds()
        found = transistor_run(corner, band, vtune, round(SETTLE / PERIOD), "loop")
        if found is None:
            raise SimulationError("the feedback divider never divided after its release")
        table, ref, fb, oscillator = found
        report = measure.lock_report(ref, fb, oscillator, ratio=RATIO, cycles=20, band=2e-12)
        window = table["time"] >= ref[-21]
        current = -np.trapezoid(table["i(vsupply)"][window], table["time"][window]) / (table["time"][window][-1] - ref[-21])
        print(f"locked = {report['locked']}")
        print(f"settle_ns = {report['settle_ns']:.3f}")
        print(f"phase_error_ps = {report['phase_error_ps']:.3f}")
        print(f"band_ps = {report['band_ps']:.3f}")
        print(f"miscounts = {report['miscounts']}")
        print(f"power_mw = {current * corner.vdd * 1e3:.3f}")
        print(f"vtune_end_v = {table['v(vtune)'][-1]:.4f}")
        print(f"loop_cpu_s = {cpu_seconds() - before:.0f}")
        print(f"total_cpu_s = {cpu_seconds() - started:.0f}")
        return

    # settling run, fitted oscillator and dividers
    settle, settled = settling_run(corner, vtune, curve)
    print(f"settle_locked = {settle['locked']}")
    print(f"settle_ns = {settle['settle_ns']:.3f}")
    print(f"phase_error_ps = {settle['phase_error_ps']:.3f}")
    print(f"band_ps = {settle['band_ps']:.3f}")
    print(f"settle_vtune_end_v = {settled['v(vtune)'][-1]:.4f}")

    # ten reference cycles on transistors, started in lock with the same step
    before = cpu_seconds()
    found = transistor_run(corner, band, vtune, CHECK_CYCLES, "cycles")

    # a divider chain that never settles into division is the circuit's failure, not the bench's
    print(f"cycles_divides = {int(found is not None)}")
    if found is None:
        print("cycles_count_ok = 0")
        print("locked = 0")
        print(f"total_cpu_s = {cpu_seconds() - started:.0f}")
        return
    table, ref, fb, oscillator = found
    errors = measure.phase_errors(ref[:CHECK_CYCLES], fb)

    # the count is the divider's, oscillator periods in each feedback period: while the loop pulls
    # the phase in, a reference cycle can hold one oscillator edge more without any miscount
    first = fb[np.argmin(np.abs(fb - ref[0]))]
    counts = measure.cycle_counts(fb[fb >= first][:CHECK_CYCLES + 1], oscillator)
    vtune_path = np.interp(ref[:CHECK_CYCLES], table["time"], table["v(vtune)"])

    # the reference leads, so the pump must raise the frequency: vtune moves along Kvco's sign
    moved = (vtune_path[-1] - vtune_path[0]) * np.sign(kvco)
    right_sign = int(moved > 0 and abs(errors[-1]) < abs(errors[0]))
    right_count = int(counts.size == CHECK_CYCLES and np.all(counts == RATIO))
    window = (table["time"] >= ref[0]) & (table["time"] <= ref[CHECK_CYCLES])
    current = -np.trapezoid(table["i(vsupply)"][window], table["time"][window]) / (ref[CHECK_CYCLES] - ref[0])
    print(f"cycles_count_ok = {right_count}")
    print(f"cycles_sign_ok = {right_sign}")
    print(f"cycles_first_error_ps = {errors[0] * 1e12:.2f}")
    print(f"cycles_last_error_ps = {errors[-1] * 1e12:.2f}")
    print(f"cycles_vtune_change_mv = {(vtune_path[-1] - vtune_path[0]) * 1e3:.3f}")
    print(f"cycles_power_mw = {current * corner.vdd * 1e3:.3f}")
    print(f"cycles_cpu_s = {cpu_seconds() - before:.0f}")
    print(f"locked = {int(settle['locked'] and right_count and right_sign)}")
    print(f"total_cpu_s = {cpu_seconds() - started:.0f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SimulationError, ValueError, KeyError) as error:
        print(f"lock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
