import io
from pathlib import Path

import numpy


class WaveformError(ValueError):
    pass


def read_table(path) -> dict[str, numpy.ndarray]:
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the columns by the names in the header line, in file order, with
    the first column under "time" (seconds). Rows that repeat the time of the
    row before them are dropped, keeping the first.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot read ({error})") from None

    lines = text.splitlines()
    numbered = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise WaveformError(f"{path}: empty file")

    # header
    header_line, header = numbered[0]
    names = header.split()
    if names[0].lower() != "time":
        raise WaveformError(
            f"{path}:{header_line}: header must start with a time column, found {names[0]!r}"
            " (write it with wr_vecnames set)"
        )
    if "time" in (name.lower() for name in names[1:]):
        raise WaveformError(f"{path}:{header_line}: time repeated in the header (set wr_singlescale)")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}:{header_line}: repeated column name in {names}")
    names[0] = "time"

    rows = numbered[1:]
    if not rows:
        raise WaveformError(f"{path}: header without data rows")

    # rows
    body = io.StringIO("\n".join(line for _, line in rows))
    try:
        data = numpy.loadtxt(body, dtype=float, comments=None, ndmin=2)
    except ValueError as error:
        _find_bad_row(path, rows, len(names))
        raise WaveformError(f"{path}: {error}") from None
    if data.shape[1] != len(names):
        _find_bad_row(path, rows, len(names))

    bad = ~numpy.isfinite(data)
    if bad.any():
        row, column = numpy.argwhere(bad)[0]
        raise WaveformError(f"{path}:{rows[row][0]}: {data[row, column]} in column {names[column]}")

    # time axis
    time = data[:, 0]
    step = numpy.diff(time)
    if (step < 0).any():
        row = int(numpy.argmax(step < 0)) + 1
        raise WaveformError(f"{path}:{rows[row][0]}: time goes back from {time[row - 1]:g} to {time[row]:g}")
    keep = numpy.concatenate(([True], step > 0))
    data = data[keep]

    return {name: numpy.ascontiguousarray(data[:, column]) for column, name in enumerate(names)}


def _find_bad_row(path, rows, width):
    for number, line in rows:
        fields = line.split()
        if len(fields) != width:
            raise WaveformError(f"{path}:{number}: {len(fields)} columns where the header has {width}")
        for field in fields:
            try:
                float(field)
            except ValueError:
                raise WaveformError(f"{path}:{number}: not a number: {field!r}") from None
            # float() reads "1_0" as ten
            if "_" in field:
                raise WaveformError(f"{path}:{number}: not a number: {field!r}")
