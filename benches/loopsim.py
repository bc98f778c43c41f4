"""Behavioural loop: the OpenVAF oscillator, the blocks of model/loop.lib and ctrl in Verilator through d_cosim.

Each function writes one deck into its own folder, runs it with one ngspice thread and returns figures.
Nothing is printed here; benches/lock.py --model prints the figures.
"""

import math
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from alcove import loopsim, waveform  # noqa: E402
from alcove.ngspice import ROOT, SimulationError, run  # noqa: E402

MODEL = ROOT / "model"
RTL = ROOT / "rtl"
LOAD_FAILURE = "failed to load simulation binary"
BUILD_LIMIT_S = 600

# reference, reset and the detector's first edge
REF_EDGE = 30e-12
REF_FIRST = 1e-9
RESET_RELEASE = 50e-9
REFDIV_DELAY = 0.2e-9

# cold start, then a power-down from LOCKED and the wake-up, in one run
STANDBY_AT = 21e-6
POWER_DOWN = 2e-6
AFTER_WAKE = 3.5e-6
RELOCK_BAND = 2e-12
RELOCK_LIMIT = 3e-6
SETTLED_CYCLES = 20

# the centring case: the search leaves the target this far below the band's centre
SEARCH_OFFSET_STEPS = 0.35
CENTRE_STOP = 18.5e-6

# every band too slow for the target
FAIL_SCALE = 0.85

# the step run, released as the lock bench's transistor run: state taken SETTLE_RESET before the
# detector's release, the first reference edge half a period after it
SETTLE_RESET = 0.5e-9

MAX_STEP = 1e-9

# Time points close in on each fb edge in steps of SHRINK of the time left, then jump to just past it
# from within NEAR. The divided phase's rate is known to about 1e-3 before the edge, so 0.9 never
# oversteps; 0.35 gave the same errors within 1 fs at twice the CPU time.
SHRINK = 0.9
NEAR = 20e-12

# At the default reltol of 1e-3 the solver accepts dev, the divider's phase in oscillator cycles,
# about 1e-3 of its value off, so a step run moved by 0.5 ps at half the time step. The closed loop
# takes 1e-5, within 0.02 ps of 1e-6 in its static error at tt and a third cheaper.
RELTOL = 1e-5
RELTOL_STEP = 1e-6

# The duty errors at the centre codes and the detector's offset have no fit, so the model assumes
# them, large enough that the trim has to move every code.
DUTY_I_ERROR_PCT = 1.2
DUTY_Q_ERROR_PCT = -0.9
IQDET_OFFSET_DEG = 0.5
OFFSET_STEP_SHARE = 0.3

# fb passes three gates of 1 ps to the detector and ref one
FB_PATH_DELAY = 2e-12
GAIN_CODE = 1

# ctrl_cosim's output vectors, most significant bit first
DOUT = ["en", "vco_en", "pfd_en", "preset", "fb_rstb", "b4", "b3", "b2", "b1", "b0", "g1", "g0",
        "swap", "sel1", "sel0", "locked", "fail"]
DCODE = ([f"i{bit}" for bit in range(5, -1, -1)] + [f"di{bit}" for bit in range(3, -1, -1)]
         + [f"dq{bit}" for bit in range(3, -1, -1)] + [f"o{bit}" for bit in range(6, -1, -1)]
         + [f"r{bit}" for bit in range(7, -1, -1)])
CODES = DCODE[:21]
# reg_addr held at STATE, so reg_rdata[3:0] shows the sequencer state
REG_ADDR = "0010"

RECORDED = ["ref_d", "fb", "rst_n", "standby", "en", "vco_en", "pfd_en", "preset", "fb_rstb", "locked", "fail",
            "b4", "b3", "b2", "b1", "b0", "r3", "r2", "r1", "r0", "swap", "sel1", "sel0"] + CODES[:-7]


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


_built = {}


def build_ctrl(folder):
    """ctrl_cosim.so in folder, built by ngspice vlnggen from the RTL."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    package = RTL / "ctrl_pkg.sv"
    modules = sorted(path for path in RTL.glob("*.sv") if path != package)
    # Verilator's own runtime is compiled without optimisation, which saves a third of the build
    command = ["ngspice", "vlnggen", "--", "--top-module", "ctrl_cosim", "-MAKEFLAGS", "OPT_GLOBAL=-O0",
               str(RTL / "ctrl_cosim.v"), str(package), *map(str, modules)]
    if shutil.which("ngspice") is None or shutil.which("verilator") is None:
        raise SimulationError("ngspice or verilator is missing")
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=BUILD_LIMIT_S)
    (folder / "vlnggen.log").write_text(done.stdout + done.stderr)
    library = folder / "ctrl_cosim.so"
    if done.returncode != 0 or not library.is_file():
        raise SimulationError(f"vlnggen failed in {folder}: {done.stderr.strip()[-500:]}")
    ports = (folder / "ctrl_cosim_obj_dir" / "outputs.h").read_text()
    if not ports.index("dout,16,0") < ports.index("dcode,28,0"):
        raise SimulationError("Verilator put dcode before dout")
    _built[rtl_stamp()] = library
    return library


def rtl_stamp():
    return tuple((path.name, path.stat().st_mtime_ns, path.stat().st_size) for path in sorted(RTL.glob("*.*v")))


def ctrl_library(folder):
    """The library built earlier in this process from the same RTL, or a new build in folder."""
    library = _built.get(rtl_stamp())
    if library is not None and library.is_file():
        return library
    return build_ctrl(folder)


def compile_oscillator(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "vco.osdi"
    done = subprocess.run(["openvaf", str(MODEL / "vco.va"), "-o", str(target)], capture_output=True, text=True,
                          timeout=BUILD_LIMIT_S)
    if done.returncode != 0 or not target.is_file():
        raise SimulationError(f"openvaf failed: {(done.stdout + done.stderr).strip()[-500:]}")
    return target


# frequency of the model

def lock_band_frequency(params, vtune):
    d = vtune - params["osc_v0"]
    low, high = 0.3 - params["osc_v0"], params["vdd"] - 0.3 - params["osc_v0"]
    clipped = min(max(d, low), high)
    value = params["osc_f0"] + clipped * (params["osc_k1"] + clipped * (params["osc_k2"] + clipped * params["osc_k3"]))
    slope = params["osc_k1"] + clipped * (2 * params["osc_k2"] + 3 * clipped * params["osc_k3"])
    return value + slope * (d - clipped)


def band_frequency(params, band, vtune):
    weight = (params["band_a"] + params["band_s"] * params["band"]) / (params["band_a"] + params["band_s"] * band)
    return lock_band_frequency(params, vtune) * math.sqrt(weight)


def band_step(params):
    """Relative frequency step between the lock band and the next slower one, at vmid (ln units)."""
    band = params["band"]
    return math.log(band_frequency(params, band, params["vmid"]) / band_frequency(params, band + 1, params["vmid"]))


# deck

def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def pump_parameters(params):
    words = []
    for direction, prefix in (("up", "u"), ("dn", "d")):
        for gain in range(4):
            for power in range(3):
                words.append(f"{prefix}{gain}{power}={params[f'cp_{direction}_g{gain}_c{power}']:.6e}")
    return words


def static_current(params):
    """Static current into vtune in lock beyond what the model's own detector and pump give."""
    x = params["lock_vtune"] - params["vmid"]
    up = sum(params[f"cp_up_g{GAIN_CODE}_c{power}"] * x ** power for power in range(3))
    down = sum(params[f"cp_dn_g{GAIN_CODE}_c{power}"] * x ** power for power in range(3))
    own = (up - down) * params["pfd_reset"] * params["f_ref"]
    return params["cp_static_current"] - own + params["static_current_other"]


def latency(params, which):
    """Release latency from the releasing ref edge as the model sees it: ctrl releases from clk."""
    value = {"min": params["release_latency_min"], "max": params["release_latency_max"],
             "mid": (params["release_latency_min"] + params["release_latency_max"]) / 2}[which]
    return value + REFDIV_DELAY


def oscillator_model(params, anchor, fine=1):
    return (f".model alcove_vco alcove_vco f_ref={params['f_ref']:.9e} ratio={params['ratio']:g} anchor={anchor:.12e} "
            f"shrink={SHRINK / fine:g} near={NEAR / fine:.3e} "
            f"v0={params['osc_v0']:.6f} f0={params['osc_f0']:.9e} k1={params['osc_k1']:.6e} k2={params['osc_k2']:.6e} "
            f"k3={params['osc_k3']:.6e} v_low=0.3 v_high={params['vdd'] - 0.3:.4f} band_a={params['band_a']:.9e} "
            f"band_s={params['band_s']:.9e} band_lock={params['band']:g} i0={params['osc_i0']:.6e} "
            f"i1={params['osc_i1']:.6e} i2={params['osc_i2']:.6e} i3={params['osc_i3']:.6e} cvt={params['osc_cvt']:.6e}")


def analog_blocks(params, up="up_a", dn="dn_a", gains=("g1_a", "g0_a"), en="en_a", preset="preset_a",
                  vco_en="vco_en_a"):
    vdd, vmid = params["vdd"], params["vmid"]
    pump = (f"xpump {up} {dn} {gains[0]} {gains[1]} {en} {preset} {vco_en} vtune pump vdd={vdd:.4f} vmid={vmid:.5f} "
            + " ".join(pump_parameters(params))
            + f" rpreset={params['preset_resistance']:.6e} static={static_current(params):.6e}"
            f" off={params['leak_powerdown']:.6e}")
    filter_line = (f"xlpf vtune lpf r={params['lpf_r']:.6e} c1={params['lpf_c1']:.6e} c2={params['lpf_c2']:.6e} "
                   f"cwire={params['c_vtune_wire']:.6e}")
    return [pump, filter_line]


def reference_lines(params):
    vdd = params["vdd"]
    return ["nref ref alcove_ref",
            f".model alcove_ref alcove_ref f_ref={params['f_ref']:.9e} first={REF_FIRST:.6e} rise={REF_EDGE:.3e} "
            f"vdd={vdd:.4f}",
            "aref_in [ref] [ref_d] bridge_ref",
            f".model bridge_ref adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1p fall_delay=1p)"]


def control(stop, digital, analog, osdi, fine=1, reltol=None):
    return [f".options method=trap reltol={reltol or RELTOL:g}", ".control", f"pre_osdi {osdi}", "set num_threads=1",
            "set wr_singlescale", "set wr_vecnames", f"tran 10p {stop:.6e} 0 {MAX_STEP / fine:.3e}",
            f"eprvcd {' '.join(digital)} > digital.vcd", f"wrdata analog.txt {' '.join(analog)}", ".endc", ".end"]


def closed_loop_deck(params, folder, title, stop, *, scale="dc 1", standby="dc 0", latency_case="mid",
                     iq_settings=None, scale_lines=None):
    """The whole loop around ctrl from the reset's release."""
    loopsim.check_params(params)
    anchor = REF_FIRST + latency(params, latency_case)
    osdi = compile_oscillator(folder)
    library = ctrl_library(folder)
    iq = iq_parameters(params) | (iq_settings or {})
    inputs = ["clk", "rst_n", "ref_d", "fb", "hi", "lo", "iq_out", "standby", "zero"]
    inputs += [{"0": "zero", "1": "one"}[bit] for bit in REG_ADDR] + ["zero"] * 8
    digital_out = ["en", "vco_en", "preset", "fb_rstb", "b4", "b3", "b2", "b1", "b0", "g1", "g0",
                   "swap", "sel1", "sel0", *CODES]

    lines = [title, f'.include "{MODEL / "loop.lib"}"', ""]
    lines += reference_lines(params)
    lines += ["xrefdiv ref_d clk refdiv delay=0.2n",
              f"vrst rst_a 0 {pwl([(0, 0), (RESET_RELEASE, 0), (RESET_RELEASE + 10e-12, 1)])}",
              f"vstandby standby_a 0 {standby}", "vone one_a 0 1", "vzero zero_a 0 0",
              "ain [rst_a standby_a one_a zero_a] [rst_n standby one zero] bridge_in",
              f"actrl [{' '.join(inputs)}] [{' '.join(DOUT + DCODE)}] ctrl",
              f'.model ctrl d_cosim simulation="{library}" delay=1p',
              f"aout [{' '.join(digital_out)}] [{' '.join(name + '_a' for name in digital_out)}] bridge_out",
              f"xfbdiv fbr fb_rstb fb fbdiv early={params['early_edge']:.6e}",
              f"xpfd ref_d fb pfd_en up dn up_a dn_a pfd reset={params['pfd_reset']:.6e}",
              *(scale_lines or [f"vscale scale 0 {scale}"]),
              f"xwake vco_en running wake delay={params['wake_divide']:.6e}",
              "nvco vtune b4_a b3_a b2_a b1_a b0_a scale running fb_rstb_a dev fbr alcove_vco",
              oscillator_model(params, anchor)]
    lines += analog_blocks(params)
    lines += [f"xvtmon vtune en hi lo vtmon hi_rise={params['vtmon_hi_rise']:.5f} hi_fall={params['vtmon_hi_fall']:.5f} "
              f"lo_fall={params['vtmon_lo_fall']:.5f} lo_rise={params['vtmon_lo_rise']:.5f} "
              f"delay={params['vtmon_delay']:.4e}",
              "xiqdet clk en " + " ".join(name + "_a" for name in CODES) + " swap_a sel1_a sel0_a iq_out iqdet "
              + " ".join(f"{key}={value:.6g}" for key, value in iq.items()),
              f".ic v(vtune)={params['vmid']:.5f} v(xlpf.mid)={params['vmid']:.5f}"]
    lines += control(stop, RECORDED, ["v(vtune)", "v(xlpf.mid)", "v(dev)"], osdi)
    return "\n".join(lines) + "\n"


def iq_parameters(params):
    return {"iq_centre": params["iq_centre_deg"], "iq_step": params["iq_step_deg"],
            "duty_i_step": params["duty_i_step_pct"], "duty_q_step": params["duty_q_step_pct"],
            "duty_i_error": DUTY_I_ERROR_PCT, "duty_q_error": DUTY_Q_ERROR_PCT, "offset": IQDET_OFFSET_DEG,
            "offset_step": OFFSET_STEP_SHARE * abs(params["iq_step_deg"])}


def simulate(deck, folder, name):
    """Run a deck; a d_cosim that could not load its library fails the run."""
    folder = Path(folder).resolve()
    before = cpu_seconds()
    log = run(deck, folder, name)
    if LOAD_FAILURE in log:
        raise SimulationError(f"{folder / name}.log: {LOAD_FAILURE}")
    digital = loopsim.read_vcd(folder / "digital.vcd")
    return log, digital, cpu_seconds() - before


def edge_times(digital, name):
    return np.array([time for time, level in digital[name] if level == "1"])


def first_time(digital, name, level="1", after=0.0):
    for time, value in digital[name]:
        if time >= after and value == level:
            return time
    return None


def codes_at(digital, time):
    value = {}
    for group, names in (("band", ["b4", "b3", "b2", "b1", "b0"]), ("trim_iq", CODES[0:6]),
                         ("trim_duty_i", CODES[6:10]), ("trim_duty_q", CODES[10:14])):
        value[group] = loopsim.bus_value(digital, names, time)
    return value


# cases

def cold_start(params, folder, *, with_relock=True):
    """Reset release to LOCKED with band search and I/Q trim; with_relock goes on to a power-down and a wake-up."""
    folder = Path(folder).resolve()
    stop = STANDBY_AT + POWER_DOWN + AFTER_WAKE if with_relock else STANDBY_AT
    standby = pwl([(0, 0), (STANDBY_AT, 0), (STANDBY_AT + 10e-12, 1), (STANDBY_AT + POWER_DOWN, 1),
                   (STANDBY_AT + POWER_DOWN + 10e-12, 0)]) if with_relock else "dc 0"
    deck = closed_loop_deck(params, folder, "behavioural loop: cold start and relock", stop, standby=standby,
                            latency_case="max")
    log, digital, cpu = simulate(deck, folder, "cold")
    states = loopsim.state_record(digital)
    result = {"cpu_s": cpu, "folder": str(folder)}
    result["cold_lock_us"] = loopsim.cold_lock_time(states, RESET_RELEASE) * 1e6
    locked_at = RESET_RELEASE + result["cold_lock_us"] * 1e-6
    result |= codes_at(digital, locked_at + 50e-9)
    result["status_fail"] = loopsim.level_at(digital, "fail", locked_at + 50e-9)
    if with_relock:
        result |= relock_figures(params, folder, digital)
    return result


def relock_figures(params, folder, digital):
    states = loopsim.state_record(digital)
    before = [state for time, state in states if time <= STANDBY_AT]
    if before[-1] != loopsim.ST_LOCKED:
        raise SimulationError(f"ctrl is in state {before[-1]}, not LOCKED, when standby rises")
    wake = first_time(digital, "vco_en", "1", after=STANDBY_AT + POWER_DOWN)
    if wake is None:
        raise SimulationError("vco_en never rose after the power-down")
    ref = edge_times(digital, "ref_d")
    fb = edge_times(digital, "fb")
    detector = first_time(digital, "pfd_en", "1", after=wake)
    if detector is None:
        raise SimulationError("the detector was never released after the wake-up")
    times, errors = loopsim.phase_error_record(ref, fb, detector)
    table = waveform.read_table(Path(folder) / "analog.txt")
    locked_vtune = float(np.interp(STANDBY_AT, table["time"], table["v(vtune)"]))
    wake_vtune = float(np.interp(wake, table["time"], table["v(vtune)"]))
    relocked = first_time(digital, "locked", "1", after=wake)

    # The static phase error can hold the error outside the band about zero for good. The relock
    # time is then infinite, and the time to settle about the final error is given beside it.
    settled = float(np.mean(errors[-SETTLED_CYCLES:]))
    if abs(errors[-1]) > RELOCK_BAND:
        relock_us = math.inf
    else:
        relock_us = loopsim.relock_time(times, errors, wake, RELOCK_BAND) * 1e6
    stopped = first_time(digital, "vco_en", "0", after=STANDBY_AT)
    if stopped is None or stopped > wake:
        raise SimulationError("vco_en never fell in the power-down")
    preset_on = first_time(digital, "preset", "1", after=stopped)
    if preset_on is None or preset_on > wake:
        raise SimulationError("preset never rose in the power-down")
    return {"relock_us": relock_us, "relock_limit_us": RELOCK_LIMIT * 1e6,
            "settled_error_ps": settled * 1e12,
            "relock_to_settled_us": loopsim.relock_time(times, errors - settled, wake, RELOCK_BAND) * 1e6,
            "locked_after_wake_us": (relocked - wake) * 1e6 if relocked else float("nan"),
            "power_down_us": POWER_DOWN * 1e6, "vtune_locked_v": locked_vtune, "vtune_at_wake_v": wake_vtune,
            "preset_after_stop_ns": (preset_on - stopped) * 1e9,
            "preset_held_to_wake": int(loopsim.held(digital, "preset", "1", preset_on, wake)),
            "vtune_at_wake_from_vmid_mv": (wake_vtune - params["vmid"]) * 1e3,
            "floating_droop_mv": floating_droop(params, POWER_DOWN) * 1e3,
            "relock_first_error_ps": float(errors[0]) * 1e12}


def floating_droop(params, length):
    """Change of an undriven vtune over a power-down of `length` from leak_powerdown (V, positive up).

    The filter's time constant is tens of ns, so every capacitance on vtune shares the charge.
    """
    capacitance = params["lpf_c1"] + params["lpf_c2"] + params["c_vtune_wire"] + params["osc_cvt"]
    return params["leak_powerdown"] * length / capacitance


def relock(params, folder):
    """The relock figures of the shared cold start and relock run.

    The power-down lasts POWER_DOWN from standby's rise. ctrl holds preset through STANDBY, so vtune
    wakes at vmid and leak_powerdown never acts on it; floating_droop_mv is what it would do to a
    vtune left floating for the same time.
    """
    return cold_start(params, folder, with_relock=True)


def centring_case(params, folder, direction="up"):
    """Lock point a full band step from the band's centre after the search, to be centred by vtmon.

    The search finds the lock band with the target SEARCH_OFFSET_STEPS below its centre; at the detector's
    first release the oscillator's curve moves so that the target lies a full step above the centre
    (direction "up", vtune high) or below it ("down").
    """
    folder = Path(folder).resolve()
    sign = {"up": 1, "down": -1}[direction]
    step = band_step(params)
    band = params["band"]
    target = params["f_ref"] * params["ratio"]
    centre = band_frequency(params, band, params["vmid"])
    before = target * math.exp(SEARCH_OFFSET_STEPS * step) / centre
    after = target * math.exp(-sign * step) / centre
    lock_point = band_vtune(params, band, target / after)

    # the shift follows the detector's first release and stays
    lines = [f"bscale scale 0 v={before:.9f}+{after - before:.9f}*v(shifted)",
             "ashift one pfd_en null null shifted_d null shift_flop",
             ".model shift_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)",
             "ashift_out [shifted_d] [shifted] bridge_out"]
    deck = closed_loop_deck(params, folder, "behavioural loop: centring by vtmon", CENTRE_STOP, scale_lines=lines)
    log, digital, cpu = simulate(deck, folder, "centre")
    table = waveform.read_table(folder / "analog.txt")
    release = first_time(digital, "pfd_en", "1")
    if release is None:
        raise SimulationError("the loop was never closed")
    bits = ["b4", "b3", "b2", "b1", "b0"]
    searched = loopsim.bus_value(digital, bits, release)
    bands = [code for _, code in loopsim.bus_changes(digital, bits, after=release)]
    states = loopsim.state_record(digital)
    entries = [time for time, state in states if state == loopsim.ST_CENTRE]
    if not entries:
        raise SimulationError("ctrl never entered CENTRE")
    end = table["time"][-1]
    vtune_after = float(table["v(vtune)"][-1])
    final = bands[-1]
    return {"cpu_s": cpu, "direction": direction, "band_step_pct": step * 100, "searched_band": searched,
            "band_steps": bands, "final_band": final,
            "band_toward_centre": int(final == searched - sign),
            "lock_point_v": lock_point, "lock_point_from_vmid_v": lock_point - params["vmid"],
            "vtune_before_v": float(np.interp(entries[0], table["time"], table["v(vtune)"])),
            "vtune_after_v": vtune_after, "vtune_after_from_vmid_v": vtune_after - params["vmid"],
            "locked": int(states[-1][1] == loopsim.ST_LOCKED), "final_state": states[-1][1],
            "fail": int(loopsim.level_at(digital, "fail", end) == "1"), "stop_us": CENTRE_STOP * 1e6}


def band_vtune(params, band, frequency):
    """vtune where `band` runs at `frequency`, by bisection over the rails; outside them raises."""
    low, high = 0.0, params["vdd"]
    error = lambda vtune: band_frequency(params, band, vtune) - frequency  # noqa: E731
    if error(low) > 0 or error(high) < 0:
        raise SimulationError(f"band {band:g} can't reach {frequency / 1e9:.4f} GHz")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if error(middle) < 0 else (low, middle)
    return (low + high) / 2


def failing_calibration(params, folder):
    """Target above every band: ctrl must set fail and stop, within the bound from its own counts."""
    folder = Path(folder).resolve()
    bound = loopsim.fail_bound_clk()
    stop = RESET_RELEASE + (bound + 40) * 4 / params["f_ref"]
    deck = closed_loop_deck(params, folder, "behavioural loop: calibration that can't succeed", stop,
                            scale=f"dc {FAIL_SCALE}")
    log, digital, cpu = simulate(deck, folder, "fail")
    states = loopsim.state_record(digital)
    verdict = loopsim.fail_check(digital["fail"], states, RESET_RELEASE, 4 / params["f_ref"], bound)
    return verdict | {"cpu_s": cpu, "scale": FAIL_SCALE,
                      "band": loopsim.bus_value(digital, ["b4", "b3", "b2", "b1", "b0"], stop)}


def step_run(params, start, first_error, cycles, folder, fine=1):
    """The model from the transistor run's state; returns the phase error at each of `cycles` reference edges.

    start holds vtune and the filter's inner node taken SETTLE_RESET before the detector's release, and
    may hold the oscillator's frequency before the first reference edge, which then scales the model's curve.
    """
    loopsim.check_params(params)
    folder = Path(folder).resolve()
    period = 1 / params["f_ref"]
    pfd_on = SETTLE_RESET
    osdi = compile_oscillator(folder)
    vtune = start["vtune"]
    scale = 1.0
    if "frequency" in start:
        scale = start["frequency"] / band_frequency(params, params["band"], vtune)
    code = format(int(params["band"]), "05b")
    gain = format(GAIN_CODE, "02b")
    levels = {f"b{4 - index}_a": int(bit) for index, bit in enumerate(code)}
    levels |= {"g1_a": int(gain[0]), "g0_a": int(gain[1]), "en_a": 1, "vco_en_a": 1, "preset_a": 0, "fb_rstb_a": 1}
    stop = pfd_on + period / 2 + (cycles + 0.5) * period

    # time runs from the state SETTLE_RESET before the release; fb's own 2 ps of gates come off the anchor
    anchor = pfd_on + period / 2 + first_error - FB_PATH_DELAY
    lines = ["behavioural loop: step run from the transistor run's state", f'.include "{MODEL / "loop.lib"}"', ""]
    lines += [f"v{name} {name} 0 {level}" for name, level in levels.items()]
    lines += ["vone one_a 0 1", "vzero zero_a 0 0", "ain [one_a zero_a] [one zero] bridge_in"]
    lines += [line.replace(f"first={REF_FIRST:.6e}", f"first={pfd_on + period / 2:.6e}") for line in reference_lines(params)]
    lines += [f"vpfd pfd_a 0 {pwl([(0, 0), (pfd_on, 0), (pfd_on + 10e-12, 1)])}",
              "apfd_in [pfd_a] [pfd_en] bridge_in",
              "arstb_in [fb_rstb_a] [fb_rstb] bridge_in",
              f"xfbdiv fbr fb_rstb fb fbdiv early={params['early_edge']:.6e} armed=1",
              f"xpfd ref_d fb pfd_en up dn up_a dn_a pfd reset={params['pfd_reset']:.6e}",
              f"vscale scale 0 dc {scale:.9f}",
              "nvco vtune b4_a b3_a b2_a b1_a b0_a scale vco_en_a fb_rstb_a dev fbr alcove_vco",
              oscillator_model(params, anchor, fine)]
    lines += analog_blocks(params)
    lines += [f".ic v(vtune)={vtune:.6f} v(xlpf.mid)={start['mid']:.6f} v(dev)=0"]
    lines += control(stop, ["ref_d", "fb", "up", "dn"], ["v(vtune)", "v(xlpf.mid)", "v(dev)"], osdi, fine,
                     RELTOL_STEP)
    deck = "\n".join(lines) + "\n"
    log, digital, cpu = simulate(deck, folder, "step")
    ref = edge_times(digital, "ref_d")
    fb = edge_times(digital, "fb")
    times, errors = loopsim.phase_error_record(ref, fb, pfd_on)
    if errors.size < cycles:
        raise SimulationError(f"{errors.size} reference edges after the release, need {cycles}")
    return {"errors": errors[:cycles], "times": times[:cycles], "cpu_s": cpu, "scale": scale}


def half_step_check(params, folder, cycles=150):
    """The step run at the usual and at half the time step; the largest gap of their phase errors (s)."""
    folder = Path(folder).resolve()
    start = {"vtune": params["lock_vtune"], "mid": params["lock_vtune"]}
    usual = step_run(params, start, 100e-12, cycles, folder / "usual")
    half = step_run(params, start, 100e-12, cycles, folder / "half", fine=2)
    gap, cycle = loopsim.step_gap(usual["errors"], half["errors"], 1e-12)
    return {"gap_ps": gap / 100, "gap_cycle": cycle, "cpu_s": usual["cpu_s"] + half["cpu_s"]}
