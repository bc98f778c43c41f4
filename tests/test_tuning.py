import numpy
import pytest

from alcove import tuning

VTUNE = numpy.round(numpy.linspace(0.3, 0.9, 7), 6)
TARGET = 7.68e9
STEP = 0.006
CUBIC = 1000e6


def centre(band):
    return 7.8e9 * numpy.exp(-STEP * band)


def gain(band):
    return 300e6 + 20e6 * band


def table(bands=4):
    """f = F + K (v - 0.6) - C (v - 0.6)^3, monotonic in v, each band steps down by exactly 0.6 %."""
    offset = VTUNE - 0.6
    return numpy.array([centre(b) + gain(b) * offset - CUBIC * offset**3 for b in range(bands)])


def half_range(band):
    return 0.3 * gain(band) - CUBIC * 0.3**3


def figures(freq, vtune=VTUNE):
    return tuning.figures(vtune, freq, 0.3, 0.9, 0.6, TARGET)


def test_known_table():
    result = figures(table())

    # band 3 lies nearest 7.68 GHz at 0.6 V
    assert tuning.reference_band(VTUNE, table(), 0.3, 0.9, 0.6, TARGET) == 3
    assert result["kvco_mid_mhz_per_v"] == pytest.approx(360 - 1000 * 0.1**2)
    assert result["kvco_low_edge_mhz_per_v"] == pytest.approx(360 - 1000 * (0.3**3 - 0.2**3) / 0.1)
    assert result["kvco_high_edge_mhz_per_v"] == pytest.approx(360 - 1000 * (0.3**3 - 0.2**3) / 0.1)
    assert result["kvco_avg_ratio"] == pytest.approx((360 - 1000 * 0.3**2) / (360 - 1000 * 0.1**2))

    assert result["band_step_pct"] == pytest.approx(100 * STEP)
    assert result["f_max_ghz"] == pytest.approx((centre(0) + half_range(0)) / 1e9)
    assert result["f_min_ghz"] == pytest.approx((centre(3) - half_range(3)) / 1e9)
    assert result["margin_high_pct"] == pytest.approx(100 * (centre(0) + half_range(0) - TARGET) / TARGET)
    assert result["margin_low_pct"] == pytest.approx(100 * (TARGET - centre(3) + half_range(3)) / TARGET)

    # bands 0 and 1 overlap least; band 0 is the narrower
    shared = centre(1) + half_range(1) - centre(0) + half_range(0)
    assert result["band_overlap_pct"] == pytest.approx(100 * shared / (2 * half_range(0)))

    # band 0 spans the fewest steps
    width = numpy.log((centre(0) + half_range(0)) / (centre(0) - half_range(0)))
    assert result["band_width_steps"] == pytest.approx(width / STEP)


def test_band_order_does_not_matter():
    forward = figures(table())
    backward = figures(table()[::-1])
    for name, value in forward.items():
        assert backward[name] == pytest.approx(value), name
    assert tuning.reference_band(VTUNE, table()[::-1], 0.3, 0.9, 0.6, TARGET) == 0


def test_worst_overlap_in_either_place():
    overlaps = tuning.overlaps(table())
    assert numpy.argmin(overlaps) == 0
    assert numpy.argmin(tuning.overlaps(table()[::-1])) == overlaps.size - 1
    assert overlaps.min() == pytest.approx(figures(table())["band_overlap_pct"])


def test_gap_between_bands_is_negative():
    freq = table(2)
    freq[1] -= 200e6
    assert figures(freq)["band_overlap_pct"] < 0


def test_worst_width_in_either_place():
    freq = table()
    freq[3] = centre(3) + 0.2 * (freq[3] - centre(3))
    narrow = figures(freq)["band_width_steps"]
    assert narrow == pytest.approx(figures(freq[::-1])["band_width_steps"])
    assert narrow < 0.3 * figures(table())["band_width_steps"]


def test_points_outside_window_are_left_out():
    vtune = numpy.concatenate(([0.1, 0.2], VTUNE, [1.0]))
    offset = vtune - 0.6
    freq = numpy.array([centre(b) + gain(b) * offset - CUBIC * offset**3 for b in range(4)])
    assert figures(freq, vtune) == pytest.approx(figures(table()))


def test_window_edges_must_be_simulated():
    with pytest.raises(tuning.TuningError):
        tuning.figures(VTUNE[1:], table()[:, 1:], 0.3, 0.9, 0.6, TARGET)
    with pytest.raises(tuning.TuningError):
        tuning.figures(VTUNE, table(), 0.3, 0.9, 0.65, TARGET)


def test_bad_values_raise():
    freq = table()
    freq[2, 3] = numpy.nan
    with pytest.raises(tuning.TuningError):
        figures(freq)
    with pytest.raises(tuning.TuningError):
        figures(-table())
    with pytest.raises(tuning.TuningError):
        figures(table()[:, ::-1], VTUNE[::-1])


def test_table_round_trip(tmp_path):
    path = tmp_path / "tuning.csv"
    tuning.write_table(path, range(4), VTUNE, table())
    bands, vtune, freq = tuning.read_table(path)
    assert list(bands) == [0, 1, 2, 3]
    assert vtune == pytest.approx(VTUNE)
    assert freq == pytest.approx(table(), rel=1e-6)


def test_missing_table_raises(tmp_path):
    with pytest.raises(tuning.TuningError):
        tuning.read_table(tmp_path / "tuning.csv")


@pytest.mark.parametrize("text", [
    "",
    "band,0.3,0.6,0.9\n",
    "vtune,0.3,0.6,0.9\n0,7.1,7.2,7.3\n1,7.0,7.1,7.2\n",
    "band,0.3,0.6,0.9\n0,7.1,7.2\n1,7.0,7.1,7.2\n",
    "band,0.3,0.6,0.9\n0,7.1,7.2,x\n1,7.0,7.1,7.2\n",
    "band,0.3,0.6,0.9\n0,7.1,7.2,nan\n1,7.0,7.1,7.2\n",
    "band,0.3,0.6,0.9\n1,7.1,7.2,7.3\n0,7.0,7.1,7.2\n",
    "band,0.3,0.6,0.9\n0,7.1,7.2,7.3\n0.5,7.0,7.1,7.2\n",
    "band,0.6,0.3,0.9\n0,7.1,7.2,7.3\n1,7.0,7.1,7.2\n",
    "band,0.3,0.6,0.9\n0,7.1,7.2,7.3\n1,7.0,7.1,7.2,7.3\n",
])
def test_garbled_table_raises(tmp_path, text):
    path = tmp_path / "tuning.csv"
    path.write_text(text)
    with pytest.raises(tuning.TuningError):
        tuning.read_table(path)


def test_binary_file_raises(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_bytes(b"\xff\xfe\x00band")
    with pytest.raises(tuning.TuningError):
        tuning.read_table(path)


def test_edges_alone():
    edges = [0, VTUNE.size - 1]
    result = tuning.edge_figures(VTUNE[edges], table()[:, edges], 0.3, 0.9, TARGET)
    whole = figures(table())
    for name in ("margin_low_pct", "margin_high_pct", "band_overlap_pct", "f_min_ghz", "f_max_ghz"):
        assert result[name] == pytest.approx(whole[name])

    # the band gain grows with the code, so the step at the edges is close to the step at the middle, not equal
    assert result["band_step_pct"] == pytest.approx(100 * STEP, rel=0.01)
    width = numpy.log((centre(0) + half_range(0)) / (centre(0) - half_range(0)))
    assert result["band_width_steps"] == pytest.approx(100 * width / result["band_step_pct"])
    assert tuning.reference_band(VTUNE[edges], table()[:, edges], 0.3, 0.9, 0.6, TARGET) == 3
    with pytest.raises(tuning.TuningError):
        figures(table()[:, edges], VTUNE[edges])
