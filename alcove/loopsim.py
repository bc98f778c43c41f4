"""Measurements of the behavioural loop runs, from digital records and edge times in seconds."""

import re

import numpy

from alcove.measure import MeasureError, _edges

ST_LOCKED = 8
ST_TRIM = 7
ST_CENTRE = 6
ST_HALT = 12
STATE_BITS = ("r3", "r2", "r1", "r0")

# ctrl's counts (rtl/ctrl.sv parameters), in reference cycles unless named _CLK
BIAS_WAIT_REF = 256
PRESET_WAIT_REF = 320
SEARCH_WINDOW = 448
SEARCH_WINDOWS = 6
BAND_SETTLE_CLK = 1
CLOSE_REF = 8
LOCK_WINDOW = 64
LOCK_TIMEOUT_WINDOWS = 16

UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}

# parameters of the loop model, as benches/loopfit.py names them
PARAMETERS = (["vdd", "vmid", "f_ref", "ratio", "band", "band_a", "band_s", "osc_v0", "osc_f0", "osc_k1", "osc_k2",
               "osc_k3", "lock_vtune", "kvco", "osc_i0", "osc_i1", "osc_i2", "osc_i3", "osc_cvt", "c_vtune_wire"]
              + [f"cp_{side}_g{gain}_c{power}" for gain in range(4) for side in ("up", "dn") for power in range(3)]
              + ["icp", "cp_static_current", "static_current_other", "pfd_reset", "lpf_r", "lpf_c1", "lpf_c2",
                 "release_latency_min", "release_latency_max", "early_edge", "wake_divide", "leak_powerdown",
                 "vtmon_hi_rise", "vtmon_hi_fall", "vtmon_lo_fall", "vtmon_lo_rise", "vtmon_delay",
                 "preset_resistance", "iq_centre_deg", "iq_step_deg", "duty_i_step_pct", "duty_q_step_pct"])

FIT_LINE = re.compile(r"^(\w+) = (\S+)(?:\s+# (.+))?$")


def check_params(params):
    """A missing or non-finite parameter raises; extra keys are allowed."""
    missing = [key for key in PARAMETERS if key not in params]
    if missing:
        raise MeasureError(f"loop model parameters missing: {', '.join(missing)}")
    bad = [key for key in PARAMETERS if not numpy.isfinite(float(params[key]))]
    if bad:
        raise MeasureError(f"loop model parameters not finite: {', '.join(bad)}")


def read_fit_log(text):
    """Parameters and their sources from the `NAME = VALUE  # source` lines of a loopfit printout.

    The CPU-time lines (`*_cpu_s`, no source) are skipped; any other line, a value that is not a
    number, a parameter without a source or one given twice raises.
    """
    params, sources = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        found = FIT_LINE.match(line.strip())
        if not found:
            raise MeasureError(f"line {number}: unparsed {line.strip()!r}")
        name, value, source = found.groups()
        try:
            value = float(value)
        except ValueError:
            raise MeasureError(f"line {number}: {name} = {value!r} is not a number") from None
        if name.endswith("_cpu_s") and source is None:
            continue
        if source is None:
            raise MeasureError(f"line {number}: {name} has no source")
        if name in params:
            raise MeasureError(f"line {number}: {name} given twice")
        params[name] = value
        sources[name] = source
    if not params:
        raise MeasureError("no parameters in the printout")
    return params, sources


def read_vcd(path):
    """Value changes of an ngspice eprvcd file: {name: [(time_s, level), ...]}, levels as '0', '1', 'x', 'z'."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not scale:
        raise MeasureError(f"{path}: no timescale")
    tick = int(scale.group(1)) * UNITS[scale.group(2)]
    codes, changes, now = {}, {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "$dumpvars":
            now = 0.0
        elif words[0] == "$var":
            if len(words) < 6:
                raise MeasureError(f"{path}:{number}: short $var line")
            codes[words[3]] = words[4]
            changes[words[4]] = []
        elif words[0].startswith("#"):
            try:
                now = int(words[0][1:]) * tick
            except ValueError:
                raise MeasureError(f"{path}:{number}: bad time {words[0]!r}") from None
        elif words[0][0] in "01xzXZ" and words[0][1:] in codes:
            if now is None:
                raise MeasureError(f"{path}:{number}: value before any time")
            changes[codes[words[0][1:]]].append((now, words[0][0].lower()))
        elif words[0][0] == "$" or words[0] in ("$end",):
            continue
        else:
            raise MeasureError(f"{path}:{number}: unparsed line {line.strip()!r}")
    if not changes:
        raise MeasureError(f"{path}: no signals")
    return changes


def level_at(changes, name, time):
    """Level of a recorded signal at `time`, 'x' before its first change."""
    if name not in changes:
        raise MeasureError(f"{name} is not recorded")
    level = "x"
    for when, value in changes[name]:
        if when > time:
            break
        level = value
    return level


def held(changes, name, level, start, end):
    """Whether a recorded signal is at `level` from `start` to `end` with no change between."""
    if not start < end:
        raise MeasureError(f"empty interval {start:g} to {end:g} s")
    if level_at(changes, name, start) != level:
        return False
    return all(value == level for when, value in changes[name] if start < when <= end)


def bus_value(changes, names, time):
    """Unsigned value of the bits `names` (most significant first) at `time`; an unknown bit raises."""
    bits = "".join(level_at(changes, name, time) for name in names)
    if set(bits) - {"0", "1"}:
        raise MeasureError(f"bus {names[0]}.. is {bits} at {time:g} s")
    return int(bits, 2)


def bus_changes(changes, names, after=0.0):
    """Successive values of a bus from `after` on: [(time, value), ...], each a change of value."""
    times = sorted({when for name in names for when, _ in changes[name] if when >= after})
    result = []
    for time in [after] + times:
        value = bus_value(changes, names, time)
        if not result or result[-1][1] != value:
            result.append((time, value))
    return result


def state_record(changes):
    """The sequencer state (reg_rdata[3:0] with reg_addr at STATE) as [(time, state), ...]."""
    for name in STATE_BITS:
        if name not in changes:
            raise MeasureError(f"state bit {name} is not recorded")
    times = sorted({when for name in STATE_BITS for when, _ in changes[name]})
    record = []
    for time in times:
        bits = "".join(level_at(changes, name, time) for name in STATE_BITS)
        if set(bits) - {"0", "1"}:
            continue
        state = int(bits, 2)
        if not record or record[-1][1] != state:
            record.append((time, state))
    if not record:
        raise MeasureError("the state is never known")
    return record


def phase_error_record(ref_edges, fb_edges, after):
    """fb minus ref (s) at each ref edge after `after`, taking the nearest fb edge; positive when fb lags.

    Unlike measure.phase_errors, an edge without an fb edge within half a period is kept, because a
    relock may start far from lock; the error is then that of the nearest fb edge.
    """
    ref = _edges(ref_edges, "ref")
    fb = _edges(fb_edges, "fb")
    ref = ref[ref > after]
    fb = fb[fb > after]
    if ref.size < 2 or fb.size == 0:
        raise MeasureError(f"{ref.size} ref and {fb.size} fb edges after {after:g} s")
    later = numpy.clip(numpy.searchsorted(fb, ref), 0, fb.size - 1)
    earlier = numpy.clip(later - 1, 0, fb.size - 1)
    nearest = numpy.where(numpy.abs(fb[later] - ref) < numpy.abs(fb[earlier] - ref), later, earlier)
    return ref, fb[nearest] - ref


def relock_time(times, errors, start, band):
    """Time from `start` to the first ref edge after which |error| stays within `band` to the end (s).

    The last error must lie within the band, and the record must hold at least two errors after start.
    """
    times = _edges(times, "ref")
    errors = numpy.asarray(errors, dtype=float)
    if errors.shape != times.shape:
        raise MeasureError(f"{times.size} times and {errors.size} errors")
    if not numpy.isfinite(errors).all():
        raise MeasureError("errors hold NaN or inf")
    if band <= 0:
        raise MeasureError("the band must be positive")
    inside = times >= start
    times, errors = times[inside], errors[inside]
    if times.size < 2:
        raise MeasureError(f"{times.size} errors after {start:g} s, need two")
    outside = numpy.nonzero(numpy.abs(errors) > band)[0]
    if outside.size and outside[-1] == errors.size - 1:
        raise MeasureError(f"the error is {errors[-1] * 1e12:.2f} ps at the end of the run, outside +-{band * 1e12:g} ps")
    settled = times[outside[-1] + 1] if outside.size else times[0]
    return float(settled - start)


def cold_lock_time(states, release):
    """Time from the reset's release to the first entry into LOCKED after TRIM (s)."""
    trimmed = False
    previous = None
    for time, state in states:
        if previous is not None and time < previous:
            raise MeasureError("the state record goes back in time")
        previous = time
        if not 0 <= state <= 12:
            raise MeasureError(f"state {state} at {time:g} s is not a state of ctrl")
        if time < release:
            continue
        if state == ST_TRIM:
            trimmed = True
        elif state == ST_LOCKED and trimmed:
            return float(time - release)
        elif state == ST_HALT:
            raise MeasureError(f"HALT at {time:g} s before LOCKED")
    raise MeasureError("LOCKED never follows TRIM")


def fail_bound_clk():
    """clk periods from the reset's release to HALT with lock_timeout when every band is slow.

    Reset synchroniser 2, BIAS and PRESET waits, six search windows (five bits and band 0), each
    with its settling clock, the arm and release clocks and the capture's two, CLOSE, and the lock
    wait's 16 windows after its arm and release; 8 clocks are added for the state changes between.
    """
    window = BAND_SETTLE_CLK + 2 + SEARCH_WINDOW // 4 + 2
    lock_wait = 2 + LOCK_TIMEOUT_WINDOWS * LOCK_WINDOW // 4 + 2
    return 2 + BIAS_WAIT_REF // 4 + PRESET_WAIT_REF // 4 + SEARCH_WINDOWS * window + CLOSE_REF // 4 + lock_wait + 8


def fail_check(fail_changes, states, release, clk_period, bound):
    """Whether fail rose, the clk periods it took from the release, and whether ctrl then stayed in HALT.

    Keys: fail_rose (0/1), fail_cycles (clk periods, -1 when fail never rose), bound_cycles, within (0/1),
    halted (0/1: HALT reached and never left), end_state.
    """
    if clk_period <= 0 or bound <= 0:
        raise MeasureError("the clk period and the bound must be positive")
    if not states:
        raise MeasureError("empty state record")
    rises = [time for time, level in fail_changes if level == "1" and time >= release]
    cycles = (rises[0] - release) / clk_period if rises else -1.0
    halts = [index for index, (_, state) in enumerate(states) if state == ST_HALT]
    halted = bool(halts) and halts[0] == len(states) - 1
    return {"fail_rose": int(bool(rises)), "fail_cycles": float(cycles), "bound_cycles": int(bound),
            "within": int(bool(rises) and cycles <= bound), "halted": int(halted), "end_state": states[-1][1]}


def step_gap(model, transistor, step):
    """Largest gap between the model's and the transistor run's phase errors, cycle by cycle, in % of step.

    Returns (gap_pct with its sign, model minus transistor, and the cycle where it lies).
    """
    model = numpy.asarray(model, dtype=float)
    transistor = numpy.asarray(transistor, dtype=float)
    if model.ndim != 1 or model.shape != transistor.shape or model.size == 0:
        raise MeasureError(f"series of {model.shape} and {transistor.shape} can't be compared")
    if not (numpy.isfinite(model).all() and numpy.isfinite(transistor).all()):
        raise MeasureError("series hold NaN or inf")
    if not step > 0:
        raise MeasureError("the step must be positive")
    gaps = model - transistor
    worst = int(numpy.argmax(numpy.abs(gaps)))
    return float(gaps[worst] / step * 100), worst
