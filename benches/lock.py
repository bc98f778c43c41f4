#!/usr/bin/env python3
"""Closed loop of the whole IP at one corner, started from preset band and vtune with the reference advanced by 100 ps.

The whole 600 ns on transistors takes longer than CI allows, so by default two runs stand in for it:
ten reference cycles of the whole IP on transistors, and a settling run from the same state in which
the oscillator and feedback dividers are a behavioural model fitted at this corner. The block runs of
loopfit.py come first, and the behavioural loop is run from the ten cycles' state against them. With
--full the 600 ns run is made on transistors alone. With --model it prints the loop model's
parameters from the block runs, each with the run that made it, the linear model's figures and those
of the behavioural loop's runs.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from alcove import blockfit, loopcheck, loopmodel, loopsim, measure, waveform  # noqa: E402
from alcove.ngspice import ROOT, Corner, SimulationError, run  # noqa: E402
from benches import loopfit  # noqa: E402
from benches import loopsim as behaviour  # noqa: E402
from benches.loopfit import (  # noqa: E402
    chain_deck, choose_band, common, control, cpu_seconds, fit, frequency_between, reference, step_source,
    tank_edges,
)

F_REF = loopfit.F_REF
PERIOD = loopfit.PERIOD
RATIO = loopfit.RATIO
F_VCO = loopfit.F_VCO
STEP = 100e-12
SETTLE = 600e-9
CHECK_CYCLES = 10
GAIN = loopfit.GAIN
PORTS = loopfit.PORTS

# The settling run steps at most 20 ps, with the truncation error held tight (trtol 1), so that the
# steps shrink at the detector's and pump's edges alone. In copies of the tt settling run, run outside
# CI, this left the static error 0.66 ps and every cycle's error at most 1.1 ps from a run at 5 ps
# steps, about as 10 ps steps with the default tolerance did (0.62 and 0.70 ps), for 30% less CPU.
SETTLE_STEP = 20e-12
SETTLE_OPTIONS = " trtol=1"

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

FEEDBACK_NODES = loopfit.FEEDBACK_NODES


def whole_ip(corner, band, vtune, *, stop, probes, ref_first, pfd_on, title, start=0.0):
    """The IP with its mixer load; vtune and the filter's inner node start at the preset."""
    lines = [title, corner.includes(), ""]
    lines += common(corner, band)
    lines += step_source("pfd_en", corner.vdd, pfd_on, rising=True)
    lines += reference(corner.vdd, ref_first)
    lines += [f"xdut {PORTS} alcove", f".ic v(vtune)={vtune:.6f} v(xdut.xlpf.mid)={vtune:.6f}"]
    lines += loopfit.divider_start(corner.vdd)
    return "\n".join(lines + control(stop, probes, start=start)) + "\n"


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

    # the fitted capacitance holds the chain's own wire on vtune, which this deck places as xw_vtune
    cvt = found["capacitance"] - loopfit.vtune_wire()
    codes = {"en": 1, "preset": 0, "gain1": int(GAIN[0]), "gain0": int(GAIN[1])}
    lines = ["settling run, behavioural oscillator and dividers", corner.includes([]),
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
              f"i0={offset:.6e} i1={slope:.6e} cvt={cvt:.6e} t0={delay:.6e}"]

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


BLOCK_RUNS = "the block runs of loopfit.py at this corner"


def linear_figures(params):
    """The linear model's figures, with the oscillator's conductance taken at the lock point."""
    at_lock = params["lock_vtune"] - params["osc_v0"]
    conductance = blockfit.slope([params[f"osc_i{power}"] for power in range(4)], at_lock)
    found = loopmodel.figures(params | {"osc_i1": conductance})
    return found, conductance


def print_figures(figures, source, prefix, kept=()):
    """NAME = VALUE lines of every finite number in figures, each with its source.

    Names get the prefix unless they start with it or with one of `kept`.
    """
    for key, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            continue
        name = key if key.startswith((prefix, *kept)) else prefix + key
        print(f"{name} = {value:.6g}  # {source}")


def model_bench(corner, started):
    """Block runs, the linear model and the behavioural loop's runs, each figure with the runs that fed it."""
    params, sources, _, runs = loopfit.measure_all(corner)
    for line in loopfit.model_lines(params, sources):
        print(line)
    for name, seconds in runs.items():
        print(f"fit_{name}_cpu_s = {seconds:.1f}")
    print(f"fit_cpu_s = {cpu_seconds() - started:.0f}")

    linear, conductance = linear_figures(params)
    source = (f"linear model (alcove/loopmodel.py) from {BLOCK_RUNS}: icp from 'sweeps', kvco and osc_cvt from 'fit', "
              f"lpf from 'filter', the oscillator's conductance from 'fit' at lock_vtune")
    print(f"osc_conductance_lock = {conductance:.6g}  # fit run 'fit': slope of the oscillator's vtune current at lock_vtune")
    for key, value in linear.items():
        name = key.replace("_hz", "_mhz")
        print(f"{name} = {value / 1e6 if key.endswith('_hz') else value:.6g}  # {source}")

    folder = corner.folder / "behaviour"
    before = cpu_seconds()
    behaviour.build_ctrl(folder / "ctrl")
    print(f"ctrl_build_cpu_s = {cpu_seconds() - before:.1f}")
    fed = f"behavioural loop (benches/loopsim.py) with ctrl in Verilator, from {BLOCK_RUNS}"

    cold = behaviour.cold_start(params, folder / "cold", with_relock=True)

    # The relock time is judged against the settled phase error, as lock itself is. The static error of
    # detector, pump and the oscillator's vtune current (settled_error_ps) can lie outside 2 ps, and an
    # error within 2 ps of zero then never comes; relock_zero_within_run says whether it did.
    cold["relock_zero_within_run"] = int(np.isfinite(cold["relock_us"]))
    cold["relock_us"] = cold.pop("relock_to_settled_us")
    cold["relock_settled_error_ps"] = cold.pop("settled_error_ps")
    cold["status_fail"] = int(str(cold["status_fail"]) == "1")
    print_figures(cold, fed + ", cold start and a relock after a power-down in one run", "cold_", kept=("relock_",))

    fail = behaviour.failing_calibration(params, folder / "fail")
    fail["fail_bound_cycles"] = fail.pop("bound_cycles")
    fail["fail_cycles_over_bound"] = blockfit.over_bound(fail["fail_rose"], fail["fail_cycles"],
                                                         fail["fail_bound_cycles"])
    print_figures(fail, fed + ", a target above every band", "fail_")

    if corner.name == "ss":
        centre = behaviour.centring_case(params, folder / "centre")
        centre["band_changes"] = len(centre.pop("band_steps")) - 1
        centre["entered"] = int(centre.get("vtune_before_v") is not None)
        centre["fail"] = int(str(centre["fail"]) == "1")
        print_figures(centre, fed + ", lock point a band step from the band's centre", "centre_")
    print(f"behaviour_cpu_s = {cpu_seconds() - before:.0f}")
    print(f"total_cpu_s = {cpu_seconds() - started:.0f}")


# The recorded 600 ns transistor run at tt (make lock-full on commit d2347a6, README) had the
# unbuffered fb edge, on which the detector and pump netted +1.68 uA with aligned edges
# (static_edges_tb at tt on commit 16bdc97), so the model takes that static current in its place.
RECORDED = {"first_error_ps": 118.2, "undershoot_ps": -43.0, "undershoot_ns": 170.0, "final_ps": -30.6,
            "settle_ns": 491.7, "start_offset_mv": 7.0}
RECORDED_STATIC_CURRENT = 1.68e-6


def recorded_comparison(corner, started):
    """The model at tt against the figures of the recorded 600 ns transistor run."""
    params, sources, _, _ = loopfit.measure_all(corner)
    params = params | {"cp_static_current": RECORDED_STATIC_CURRENT}
    level = params["lock_vtune"] + RECORDED["start_offset_mv"] * 1e-3
    cycles = round(SETTLE / PERIOD)
    model = behaviour.step_run(params, {"vtune": level, "mid": level}, RECORDED["first_error_ps"] * 1e-12, cycles,
                               corner.folder / "recorded")
    errors, times = model["errors"] * 1e12, model["times"] - model["times"][0]
    low = int(np.argmin(errors))
    final = float(np.mean(errors[-20:]))
    settle = loopsim.relock_time(times, (errors - final) * 1e-12, times[0], 1e-12)
    source = "behavioural loop step run at this corner with the recorded run's static current and start"
    figures = {"undershoot_ps": errors[low], "undershoot_ns": times[low] * 1e9, "final_ps": final,
               "settle_ns": settle * 1e9}
    for name, value in figures.items():
        print(f"recorded_model_{name} = {value:.3f}  # {source}")
        print(f"recorded_transistor_{name} = {RECORDED[name]:.3f}  # make lock-full at tt on commit d2347a6, README")
    for name in ("undershoot_ps", "final_ps"):
        print(f"recorded_gap_{name.removesuffix('_ps')}_pct = {abs(figures[name] - RECORDED[name]) / (STEP * 1e12) * 100:.2f}"
              f"  # model less transistors, in % of the 100 ps step")
    print(f"total_cpu_s = {cpu_seconds() - started:.0f}")


def main(argv):
    corner = Corner()
    started = cpu_seconds()

    # every parameter of the loop model with the run that made it; signoff reads "name = number" and
    # passes over what follows the number, so the source can stand on the same line
    if "--model" in argv:
        model_bench(corner, started)
        return
    if "--recorded" in argv:
        recorded_comparison(corner, started)
        return

    alone = {"--hold", "--held", "--full"} & set(argv)
    if alone:
        band, vtune = choose_band(corner)
    else:
        params, sources, found, runs = loopfit.measure_all(corner)
        band, vtune = int(params["band"]), params["osc_v0"]
        for line in loopfit.model_lines(params, sources):
            print(line)
        for name, seconds in runs.items():
            print(f"fit_{name}_cpu_s = {seconds:.1f}")
    if "--hold" in argv:
        starts, frequency, level, settled = hold_run(corner, band, vtune)
        print(f"band_code = {band}")
        print(f"vtune_v = {vtune:.4f}")
        for start, value, centre in zip(starts, frequency, level):
            print(f"hold_{start * 1e9:.0f}ns_mhz = {(value - F_VCO) / 1e6:.3f}")
            print(f"hold_{start * 1e9:.0f}ns_i_common_mv = {centre * 1e3:.1f}")
        print(f"hold_settled_ns = {settled * 1e9:.0f}")
        print(f"hold_change_after_settled_mhz = {np.ptp(frequency[starts >= settled]) / 1e6:.3f}")
        print(f"total_cpu_s = {cpu_seconds() - started:.0f}")
        return
    if alone:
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

    # the behavioural loop from the ten cycles' own state and first error, against their errors
    before = cpu_seconds()
    start = state | {"frequency": frequency}
    model = behaviour.step_run(params, start, verdict["first_error"], CHECK_CYCLES, corner.folder / "step")
    signed, cycle = loopsim.step_gap(model["errors"], errors, STEP)
    source = (f"behavioural loop (benches/loopsim.py step_run) from {BLOCK_RUNS}, against the transistor run "
              f"'cycles', started from its vtune, filter and oscillator frequency")
    print(f"model_error_pct = {abs(signed):.3f}  # {source}, largest gap of the {CHECK_CYCLES} phase errors in % of the "
          f"{STEP * 1e12:.0f} ps step")
    print(f"model_error_signed_pct = {signed:.3f}  # {source}, model less transistors")
    print(f"model_error_cycle = {cycle}  # {source}, reference cycle of the largest gap, from 0")
    print(f"model_first_error_ps = {model['errors'][0] * 1e12:.2f}  # {source}")
    print(f"model_tenth_error_ps = {model['errors'][CHECK_CYCLES - 1] * 1e12:.2f}  # {source}")
    print(f"model_step_cpu_s = {cpu_seconds() - before:.1f}")
    print(f"locked = {int(settle['locked'] and verdict['count_ok'] and verdict['sign_ok'])}")
    print(f"total_cpu_s = {cpu_seconds() - started:.0f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SimulationError, ValueError, KeyError) as error:
        print(f"lock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
