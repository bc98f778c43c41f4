from pathlib import Path

import numpy
import pytest

from alcove.waveform import WaveformError, read_table

CASES = Path(__file__).parent / "cases"

HEADER = " time            v(ref)          v(fb)          \n"


def write(tmp_path, text, name="wave.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def row(*values):
    return "".join(f" {value: .8e} " for value in values) + "\n"


def test_ngspice_file():
    # written by ngspice wrdata from a 30 ps ramp of 0 to 1.2 V into 1 kohm and 50 fF
    table = read_table(CASES / "wrdata_rc.txt")

    assert list(table) == ["time", "v(a)", "v(b)"]
    assert len(table["time"]) == 8
    assert table["time"][-1] == pytest.approx(3.2e-12)
    numpy.testing.assert_allclose(table["v(a)"], 1.2 / 30e-12 * table["time"], rtol=1e-7)
    assert table["v(b)"][2] == pytest.approx(5.99200999e-06)


def test_columns_in_order(tmp_path):
    path = write(tmp_path, HEADER + row(0, 0, 1.2) + row(1e-12, 0.6, 0.9) + row(2e-12, 1.2, 0.3))
    table = read_table(path)

    assert list(table) == ["time", "v(ref)", "v(fb)"]
    numpy.testing.assert_array_equal(table["time"], [0, 1e-12, 2e-12])
    numpy.testing.assert_array_equal(table["v(ref)"], [0, 0.6, 1.2])
    numpy.testing.assert_array_equal(table["v(fb)"], [1.2, 0.9, 0.3])


def test_string_path_and_blank_lines(tmp_path):
    path = write(tmp_path, "\n" + HEADER + row(0, 0, 0) + "\n" + row(1e-12, 1, 2) + "\n\n")
    table = read_table(str(path))

    numpy.testing.assert_array_equal(table["v(fb)"], [0, 2])


def test_repeated_time_keeps_first(tmp_path):
    text = HEADER + row(0, 0, 0) + row(1e-12, 0.2, 0.1) + row(1e-12, 0.9, 0.8) + row(2e-12, 1.2, 1.1)
    table = read_table(write(tmp_path, text))

    numpy.testing.assert_array_equal(table["time"], [0, 1e-12, 2e-12])
    numpy.testing.assert_array_equal(table["v(ref)"], [0, 0.2, 1.2])
    numpy.testing.assert_array_equal(table["v(fb)"], [0, 0.1, 1.1])


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError):
        read_table(tmp_path / "absent.txt")


def test_folder_instead_of_file(tmp_path):
    with pytest.raises(WaveformError):
        read_table(tmp_path)


@pytest.mark.parametrize("text", ["", "\n\n", "   \n"], ids=["empty", "newlines", "spaces"])
def test_empty_file(tmp_path, text):
    with pytest.raises(WaveformError, match="empty"):
        read_table(write(tmp_path, text))


def test_header_only(tmp_path):
    with pytest.raises(WaveformError, match="without data"):
        read_table(write(tmp_path, HEADER))


@pytest.mark.parametrize(
    "header",
    [
        " v(ref)          v(fb)          \n",
        " t               v(ref)         \n",
        " v(ref)          time           \n",
    ],
    ids=["no-time", "other-name", "time-second"],
)
def test_header_without_time(tmp_path, header):
    with pytest.raises(WaveformError, match="time column"):
        read_table(write(tmp_path, header + row(0, 0) + row(1e-12, 1)))


def test_header_missing(tmp_path):
    # wrdata without wr_vecnames starts straight with numbers
    with pytest.raises(WaveformError, match="time column"):
        read_table(write(tmp_path, row(0, 0, 0) + row(1e-12, 1, 1)))


def test_header_without_singlescale(tmp_path):
    header = " time            v(ref)          time            v(fb)          \n"
    with pytest.raises(WaveformError, match="wr_singlescale"):
        read_table(write(tmp_path, header + row(0, 0, 0, 0) + row(1e-12, 1, 1e-12, 1)))


def test_repeated_name(tmp_path):
    header = " time            v(ref)          v(ref)         \n"
    with pytest.raises(WaveformError, match="repeated"):
        read_table(write(tmp_path, header + row(0, 0, 0) + row(1e-12, 1, 1)))


@pytest.mark.parametrize(
    "bad",
    [
        " 1.00000000e-12  1.00000000e+00 \n",
        " 1.00000000e-12  1.00000000e+00  1.00000000e+00  1.00000000e+00 \n",
    ],
    ids=["short", "long"],
)
def test_row_width(tmp_path, bad):
    text = HEADER + row(0, 0, 0) + bad + row(2e-12, 1, 1)
    with pytest.raises(WaveformError, match=":3: .* columns"):
        read_table(write(tmp_path, text))


def test_every_row_short(tmp_path):
    text = HEADER + row(0, 0) + row(1e-12, 1)
    with pytest.raises(WaveformError, match="columns"):
        read_table(write(tmp_path, text))


@pytest.mark.parametrize("field", ["abc", "1.0e-0x", "1_0", "--1", "#"])
def test_text_in_number(tmp_path, field):
    text = HEADER + row(0, 0, 0) + f" 1.00000000e-12  {field}  1.0 \n"
    with pytest.raises(WaveformError, match="not a number"):
        read_table(write(tmp_path, text))


@pytest.mark.parametrize("field", ["nan", "-nan", "NaN", "inf", "-inf", "1e400"])
def test_not_finite(tmp_path, field):
    text = HEADER + row(0, 0, 0) + f" 1.00000000e-12  0.5  {field} \n" + row(2e-12, 1, 1)
    with pytest.raises(WaveformError, match=":3: .*v\\(fb\\)"):
        read_table(write(tmp_path, text))


def test_not_finite_time(tmp_path):
    text = HEADER + row(0, 0, 0) + " nan  0.5  0.5 \n"
    with pytest.raises(WaveformError, match="time"):
        read_table(write(tmp_path, text))


def test_time_going_back(tmp_path):
    text = HEADER + row(0, 0, 0) + row(2e-12, 1, 1) + row(1e-12, 0.5, 0.5) + row(3e-12, 1, 1)
    with pytest.raises(WaveformError, match=":4: time goes back"):
        read_table(write(tmp_path, text))


def test_error_is_value_error():
    assert issubclass(WaveformError, ValueError)
