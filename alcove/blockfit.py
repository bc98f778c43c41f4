"""Fits and measurements behind the loop model's block parameters, from tables and waveforms in SI units."""

import re
from pathlib import Path

import numpy

from alcove.measure import MeasureError, _waveform, crossings


class FitError(ValueError):
    pass


def read_columns(path, names):
    """Columns of a table that ngspice's wrdata wrote with wr_singlescale and wr_vecnames.

    The first column is the scale (time, v-sweep or frequency) and is returned as "scale".
    Every name asked for must be in the header, and every row must hold a finite number in each column.
    """
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise FitError(f"{path}: cannot read ({error})") from None
    if len(lines) < 3:
        raise FitError(f"{path}: need a header and two rows")
    header = lines[0].split()
    missing = [name for name in names if name not in header[1:]]
    if missing:
        raise FitError(f"{path}: no column {', '.join(missing)} in {header}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise FitError(f"{path}:{number}: {len(fields)} columns where the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FitError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    data = numpy.array(rows)
    if not numpy.isfinite(data).all():
        raise FitError(f"{path}: NaN or inf in the table")
    table = {"scale": data[:, 0]}
    table.update({name: data[:, header.index(name)] for name in names})
    return table


def _series(*arrays, least=2):
    arrays = [numpy.asarray(array, dtype=float) for array in arrays]
    size = arrays[0].shape
    if any(array.ndim != 1 or array.shape != size for array in arrays):
        raise FitError(f"series of shapes {[array.shape for array in arrays]} can't be fitted together")
    if size[0] < least:
        raise FitError(f"{size[0]} points, need {least}")
    if not all(numpy.isfinite(array).all() for array in arrays):
        raise FitError("series hold NaN or inf")
    return arrays


def curve_with_drift(offset, value, elapsed, degree):
    """Polynomial in offset plus a term linear in time, by least squares.

    Returns the coefficients from the constant up and the drift per second. A curve needs more
    points than unknowns and degree + 1 distinct offsets.
    """
    offset, value, elapsed = _series(offset, value, elapsed, least=degree + 3)
    if numpy.unique(offset).size < degree + 1:
        raise FitError(f"{numpy.unique(offset).size} distinct offsets for a curve of degree {degree}")
    basis = numpy.column_stack([offset ** power for power in range(degree + 1)] + [elapsed])
    solution = numpy.linalg.lstsq(basis, value, rcond=None)[0]
    return solution[:-1], float(solution[-1])


def polynomial(coefficients, offset):
    return float(numpy.polynomial.polynomial.polyval(offset, coefficients))


def slope(coefficients, offset):
    return float(numpy.polynomial.polynomial.polyval(offset, numpy.polynomial.polynomial.polyder(coefficients)))


def crossing_offset(coefficients, target, low, high):
    """The offset inside [low, high] where the polynomial equals target, the one nearest zero if several do."""
    shifted = numpy.array(coefficients, dtype=float)
    if shifted.ndim != 1 or shifted.size < 2 or not numpy.isfinite(shifted).all():
        raise FitError("need finite coefficients of a polynomial of degree one or more")
    shifted[0] -= target
    roots = numpy.polynomial.polynomial.polyroots(shifted)
    real = roots[numpy.abs(roots.imag) <= 1e-9 * numpy.maximum(1.0, numpy.abs(roots.real))].real
    inside = real[(real >= low) & (real <= high)]
    if inside.size == 0:
        raise FitError(f"the curve does not reach {target:g} between offsets {low:g} and {high:g}")
    return float(inside[numpy.argmin(numpy.abs(inside))])


def band_law(codes, frequencies):
    """a and s of 1/f^2 = a + s * code over the bands run, by least squares."""
    codes, frequencies = _series(codes, frequencies)
    if (frequencies <= 0).any():
        raise FitError("band frequencies must be positive")
    if numpy.unique(codes).size < 2:
        raise FitError("need two distinct band codes")
    s, a = numpy.polyfit(codes, frequencies ** -2, 1)
    return float(a), float(s)


def quadratic(x, y):
    """c0, c1 and c2 of y = c0 + c1 x + c2 x^2 by least squares."""
    x, y = _series(x, y, least=4)
    if numpy.unique(x).size < 3:
        raise FitError("need three distinct points for a quadratic")
    c2, c1, c0 = numpy.polyfit(x, y, 2)
    return float(c0), float(c1), float(c2)


def filter_elements(frequency, admittance):
    """R, C1 and C2 of the filter (R in series with C1, both across C2) from its admittance at each frequency.

    Y / jw = C2 + C1 / (1 + jw R C1) is linear in C1 and C2 for a given time constant, so the time
    constant is searched and the capacitances come from least squares, every point weighted alike.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    admittance = numpy.asarray(admittance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != admittance.shape or frequency.size < 6:
        raise FitError("need at least six frequencies, each with an admittance")
    if not (numpy.isfinite(frequency).all() and numpy.isfinite(admittance).all()) or (frequency <= 0).any():
        raise FitError("frequencies must be positive and admittances finite")
    omega = 2 * numpy.pi * frequency
    capacitance = admittance / (1j * omega)
    weight = 1 / numpy.abs(capacitance)

    def solve(tau):
        columns = numpy.column_stack([numpy.ones_like(omega), 1 / (1 + 1j * omega * tau)]) * weight[:, None]
        target = capacitance * weight
        stacked = numpy.vstack([columns.real, columns.imag])
        values, *_ = numpy.linalg.lstsq(stacked, numpy.concatenate([target.real, target.imag]), rcond=None)
        residual = numpy.sum(numpy.abs(columns @ values - target) ** 2)
        return residual, values

    # coarse grid over the decades run, then golden section about the best point
    grid = numpy.logspace(numpy.log10(0.01 / omega.max()), numpy.log10(100 / omega.min()), 200)
    scores = [solve(tau)[0] for tau in grid]
    best = int(numpy.argmin(scores))
    low = numpy.log10(grid[max(best - 1, 0)])
    high = numpy.log10(grid[min(best + 1, grid.size - 1)])
    ratio = (numpy.sqrt(5) - 1) / 2
    for _ in range(60):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if solve(10 ** first)[0] < solve(10 ** second)[0]:
            high = second
        else:
            low = first
    tau = 10 ** ((low + high) / 2)
    residual, (c2, c1) = solve(tau)
    if c1 <= 0 or c2 <= 0 or residual > 1e-2 * frequency.size:
        raise FitError(f"the admittance is not an R-C1 branch across C2 (C1 {c1:g}, C2 {c2:g}, residual {residual:g})")
    return float(tau / c1), float(c1), float(c2)


def resistance_at(voltage, current, at, span=0.02):
    """Small-signal output resistance -dV/dI at `at`, with current flowing out of the circuit into the source.

    The slope is a straight line through the points within `span` of `at`.
    """
    voltage, current = _series(voltage, current, least=3)
    near = numpy.abs(voltage - at) <= span
    if numpy.count_nonzero(near) < 3:
        raise FitError(f"fewer than three points within {span:g} V of {at:g} V")
    gradient = numpy.polyfit(voltage[near], current[near], 1)[0]
    if gradient >= 0:
        raise FitError(f"the output does not oppose its load (dI/dV {gradient:g} S)")
    return float(-1 / gradient)


def threshold(level, output, switch):
    """The level where output crosses switch, in a sweep that must cross it exactly once."""
    level, output = _series(level, output)
    above = output >= switch
    changes = numpy.nonzero(above[:-1] != above[1:])[0]
    if changes.size != 1:
        raise FitError(f"the output crosses {switch:g} {changes.size} times in the sweep")
    index = changes[0]
    part = (switch - output[index]) / (output[index + 1] - output[index])
    return float(level[index] + part * (level[index + 1] - level[index]))


def pulse_width(time, value, level, start, least=2):
    """Mean width of the high pulses that rise after start and fall before the end."""
    try:
        rises = crossings(time, value, level, rising=True)
        falls = crossings(time, value, level, rising=False)
    except MeasureError as error:
        raise FitError(str(error)) from None
    rises = rises[rises >= start]
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if len(widths) < least:
        raise FitError(f"{len(widths)} whole pulses after {start:g} s, need {least}")
    return float(numpy.mean(widths))


def release_figures(ref_edges, rstb_rises, fb_edges, fb_period):
    """Early edge and latency of each release of the feedback divider.

    The releasing reference edge is the last one before fb_rstb rises. An fb edge within half an fb
    period of it is the early edge, and the next is the first regular one. The latency is the
    regular edge's delay after the releasing edge, less one fb period. Returns a list of
    (early or None, latency) per release.
    """
    ref, rises, fb = (numpy.asarray(edges, dtype=float) for edges in (ref_edges, rstb_rises, fb_edges))
    for name, edges in (("ref", ref), ("fb_rstb", rises), ("fb", fb)):
        if edges.ndim != 1 or not numpy.isfinite(edges).all() or (numpy.diff(edges) <= 0).any():
            raise FitError(f"{name} edges must be finite and increasing")
    if rises.size == 0:
        raise FitError("no release")
    if not fb_period > 0:
        raise FitError("the fb period must be positive")
    figures = []
    for rise in rises:
        before = ref[ref < rise]
        if before.size == 0:
            raise FitError(f"no reference edge before the release at {rise:g} s")
        edge = before[-1]
        after = fb[fb > edge]
        if after.size == 0:
            raise FitError(f"no fb edge after the release at {rise:g} s")
        early = after[0] - edge
        if early < fb_period / 2:
            if after.size < 2:
                raise FitError(f"no regular fb edge after the release at {rise:g} s")
            figures.append((float(early), float(after[1] - edge - fb_period)))
        else:
            figures.append((None, float(early - fb_period)))
    return figures


def release_summary(figures):
    """Least and largest latency and the mean early edge over the releases run."""
    if not figures:
        raise FitError("no release")
    latency = [late for _, late in figures]
    early = [value for value, _ in figures if value is not None]
    if not early:
        raise FitError("no early edge at any release")
    return min(latency), max(latency), float(numpy.mean(early))


def divide_time(time, differential, oscillator_period, enable, least=20, tolerance=0.01, fraction=0.9):
    """Time from enable to the first period of the run of divided periods that lasts to the end.

    A period of the divided output counts when it lies within `tolerance` of two oscillator periods
    and its peak is at least `fraction` of the last period's. The run must hold `least` periods.
    """
    time, differential = _waveform(time, differential)
    if not oscillator_period > 0:
        raise FitError("the oscillator period must be positive")
    rises = crossings(time, differential, 0.0)
    rises = rises[rises > enable]
    if rises.size < least + 1:
        raise FitError(f"{rises.size} rising crossings after the enable, need {least + 1}")
    peaks = [differential[(time >= start) & (time <= end)].max(initial=-numpy.inf)
             for start, end in zip(rises[:-1], rises[1:])]
    periods = numpy.diff(rises)
    good = (numpy.abs(periods / (2 * oscillator_period) - 1) < tolerance) & (numpy.array(peaks) > fraction * peaks[-1])
    if not good[-1]:
        raise FitError("the output does not divide at the end of the run")
    first = good.size - 1
    while first > 0 and good[first - 1]:
        first -= 1
    if good.size - first < least:
        raise FitError(f"{good.size - first} divided periods at the end of the run, need {least}")
    return float(rises[first] - enable)


def wire_capacitance(text, subcircuit, net):
    """Sum of the cparasitic capacitances on `net` (to the ground pin) at the top of `subcircuit`."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    try:
        start = next(index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", subcircuit])
        end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    except StopIteration:
        raise FitError(f"no subcircuit {subcircuit}") from None
    total, found = 0.0, 0
    for line in lines[start + 1:end]:
        words = line.split()
        if words[0][0].lower() != "x" or "cparasitic" not in words or net not in words[1:3]:
            continue
        value = re.search(r"(?i)\bC\s*=\s*([0-9.eE+-]+)([fpn]?)", line)
        if not value:
            raise FitError(f"no capacitance in {line!r}")
        total += float(value.group(1)) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}[value.group(2).lower()]
        found += 1
    if not found:
        raise FitError(f"no wire load on {net} in {subcircuit}")
    return total


def alignment_shift(ref_edges, fb_edges, after):
    """How far ref must move to cross with the first fb edge at or after `after`: that edge less the nearest ref edge."""
    ref, fb = (numpy.asarray(edges, dtype=float) for edges in (ref_edges, fb_edges))
    for name, edges in (("ref", ref), ("fb", fb)):
        if edges.ndim != 1 or not numpy.isfinite(edges).all() or (numpy.diff(edges) <= 0).any():
            raise FitError(f"{name} edges must be finite and increasing")
    later = fb[fb >= after]
    if later.size == 0 or ref.size == 0:
        raise FitError(f"no fb edge after {after:g} s or no ref edge")
    target = later[0]
    return float(target - ref[numpy.argmin(numpy.abs(ref - target))]), float(target)


def step_delay(time, output, at, level, rising):
    """Time from an input step at `at` to the output's first crossing of `level` in the given direction after it."""
    try:
        found = crossings(time, output, level, rising=rising)
    except MeasureError as error:
        raise FitError(str(error)) from None
    found = found[found > at]
    if found.size == 0:
        raise FitError(f"the output does not {'rise' if rising else 'fall'} through {level:g} after {at:g} s")
    return float(found[0] - at)


def over_bound(rose, cycles, bound):
    """Cycles beyond the bound for the fail flag, at most 0 when it rose in time; the whole bound when it never rose."""
    if not bound > 0:
        raise FitError("the bound must be positive")
    if not rose:
        return float(bound)
    if not 0 <= cycles:
        raise FitError(f"the fail flag rose at {cycles:g} cycles")
    return float(cycles - bound)


def subcircuits(text, names):
    """The .subckt ... .ends text of each name, in the order asked; a name not defined in text raises."""
    found = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            current = words[1] if words[1] in names and words[1] not in found else None
            if current:
                found[current] = []
        if current:
            found[current].append(line)
            if words and words[0].lower() == ".ends":
                current = None
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"no subcircuit {', '.join(missing)}")
    unclosed = [name for name in names if found[name][-1].split()[0].lower() != ".ends"]
    if unclosed:
        raise FitError(f"subcircuit {', '.join(unclosed)} has no .ends")
    return "\n".join("\n".join(found[name]) for name in names) + "\n"


def placed_kit_cells(text):
    """Names of the kit's standard cells placed by instances in a netlist's text."""
    return sorted({word for line in text.splitlines() if line[:1].lower() == "x"
                   for word in line.split()[1:] if re.fullmatch(r"sg13g2_[a-z0-9_]+", word)})
