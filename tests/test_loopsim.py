import json
import re
import shutil
import sys
from pathlib import Path

import numpy
import pytest

from alcove import loopsim
from alcove.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

PS = 1e-12
NS = 1e-9
US = 1e-6


# digital records

def test_vcd_known_times():
    changes = loopsim.read_vcd(CASES / "loopsim_digital.vcd")
    assert changes["ref_d"][0] == (0.0, "0")
    assert changes["ref_d"][1][0] == pytest.approx(1 * NS, abs=1e-18)
    assert changes["fb"][1][0] == pytest.approx(1.1 * NS, abs=1e-18)
    assert loopsim.level_at(changes, "fb", 1.5 * NS) == "1"
    assert loopsim.level_at(changes, "fb", 2.5 * NS) == "0"


def test_vcd_state_record():
    states = loopsim.state_record(loopsim.read_vcd(CASES / "loopsim_digital.vcd"))
    assert states == [(0.0, 0), (pytest.approx(50 * NS), 1), (pytest.approx(1.12 * US), 2)]


@pytest.mark.parametrize("name", ["loopsim_garbled.vcd", "loopsim_no_timescale.vcd", "loopsim_missing.vcd"])
def test_vcd_broken(name):
    with pytest.raises(MeasureError):
        loopsim.read_vcd(CASES / name)


def test_bus_value_order_and_unknown():
    changes = {"a": [(0.0, "1")], "b": [(0.0, "0")], "c": [(0.0, "x")]}
    assert loopsim.bus_value(changes, ["a", "b"], 1.0) == 2
    assert loopsim.bus_value(changes, ["b", "a"], 1.0) == 1
    with pytest.raises(MeasureError):
        loopsim.bus_value(changes, ["a", "c"], 1.0)


# phase errors

def test_phase_error_sign_and_pairing():
    ref = numpy.array([0, 4, 8, 12, 16]) * NS
    fb = numpy.array([0.1, 4.05, 7.98, 12.0, 16.0]) * NS
    times, errors = loopsim.phase_error_record(ref, fb, -1 * NS)
    assert errors == pytest.approx(numpy.array([100, 50, -20, 0, 0]) * PS, abs=1e-15)
    assert times[0] == 0.0


def test_phase_error_after_release_only():
    ref = numpy.array([0, 4, 8, 12]) * NS
    fb = numpy.array([1.5, 4.2, 8.1, 12.05]) * NS
    times, errors = loopsim.phase_error_record(ref, fb, 2 * NS)
    assert times == pytest.approx(numpy.array([4, 8, 12]) * NS)
    assert errors == pytest.approx(numpy.array([200, 100, 50]) * PS, abs=1e-15)


def test_phase_error_needs_edges():
    with pytest.raises(MeasureError):
        loopsim.phase_error_record([0.0, 4 * NS], [], 0.0)


# relock time

def test_relock_known_answer():
    times = numpy.arange(1, 8) * NS
    errors = numpy.array([50, 10, 3, -2.5, 1.9, -1.5, 0.5]) * PS
    # -2.5 ps at 4 ns is the last outside, so the error stays inside from 5 ns
    assert loopsim.relock_time(times, errors, 0.5 * NS, 2 * PS) == pytest.approx(4.5 * NS)


def test_relock_late_excursion_counts():
    times = numpy.arange(1, 8) * NS
    early = numpy.array([5, 1, 1, 1, 1, 1, 1]) * PS
    late = numpy.array([1, 1, 1, 1, 5, 1, 1]) * PS
    assert loopsim.relock_time(times, early, 0.0, 2 * PS) == pytest.approx(2 * NS)
    assert loopsim.relock_time(times, late, 0.0, 2 * PS) == pytest.approx(6 * NS)


def test_relock_inside_from_start():
    times = numpy.arange(1, 5) * NS
    assert loopsim.relock_time(times, numpy.full(4, 1 * PS), 0.0, 2 * PS) == pytest.approx(1 * NS)


@pytest.mark.parametrize("errors", [[1, 1, 1, 3], [1, numpy.nan, 1, 1], [1, 1, 1]])
def test_relock_broken(errors):
    times = numpy.arange(1, 5) * NS
    with pytest.raises(MeasureError):
        loopsim.relock_time(times, numpy.array(errors) * PS, 0.0, 2 * PS)


# cold lock time

SEQUENCE = [(0.0, 0), (50 * NS, 1), (1.12 * US, 2), (2.45 * US, 3), (12.2 * US, 4), (12.25 * US, 5),
            (13.4 * US, 6), (13.47 * US, 7), (15.5 * US, 8)]


def test_cold_lock_known_answer():
    assert loopsim.cold_lock_time(SEQUENCE, 50 * NS) == pytest.approx(15.45 * US)


def test_cold_lock_needs_trim_first():
    # a LOCKED before any TRIM (a forced band's wait, say) is not the end of the calibration
    record = SEQUENCE[:6] + [(13.0 * US, 8), (13.1 * US, 9), (13.4 * US, 7), (15.9 * US, 8)]
    assert loopsim.cold_lock_time(record, 50 * NS) == pytest.approx(15.85 * US)


@pytest.mark.parametrize("record", [
    SEQUENCE[:-1],
    SEQUENCE[:-1] + [(15.5 * US, 12)],
    SEQUENCE[:-1] + [(15.5 * US, 13)],
    SEQUENCE[:4] + [(1.0 * US, 4)] + SEQUENCE[5:],
    [],
])
def test_cold_lock_broken(record):
    with pytest.raises(MeasureError):
        loopsim.cold_lock_time(record, 50 * NS)


# fail flag bound

def test_fail_bound_from_counts():
    # 2 + 64 + 80 + 6 * (1 + 2 + 112 + 2) + 2 + (2 + 256 + 2) + 8
    assert loopsim.fail_bound_clk() == 1118


def test_fail_bound_counts_match_rtl():
    text = (ROOT / "rtl" / "ctrl.sv").read_text()
    found = dict(re.findall(r"parameter int (\w+)\s*=\s*(\d+)", text))
    assert int(found["BIAS_WAIT_REF"]) == loopsim.BIAS_WAIT_REF
    assert int(found["PRESET_WAIT_REF"]) == loopsim.PRESET_WAIT_REF
    assert int(found["SEARCH_WINDOW_UPPER"]) == loopsim.SEARCH_WINDOW
    assert int(found["SEARCH_WINDOW_LOWER"]) == loopsim.SEARCH_WINDOW
    assert int(found["BAND_SETTLE_CLK"]) == loopsim.BAND_SETTLE_CLK
    assert int(found["LOCK_WINDOW"]) == loopsim.LOCK_WINDOW
    assert int(found["LOCK_TIMEOUT_WINDOWS"]) == loopsim.LOCK_TIMEOUT_WINDOWS


CLK = 4 / 240e6
HALTED = [(0.0, 0), (50 * NS, 1), (10 * US, 5), (18 * US, 12)]


def test_fail_check_known_answer():
    rise = [(0.0, "0"), (50 * NS + 1000 * CLK, "1")]
    verdict = loopsim.fail_check(rise, HALTED, 50 * NS, CLK, 1118)
    assert verdict["fail_cycles"] == pytest.approx(1000)
    assert verdict == verdict | {"fail_rose": 1, "within": 1, "halted": 1, "end_state": 12}


def test_fail_check_late_and_missing():
    late = loopsim.fail_check([(50 * NS + 1200 * CLK, "1")], HALTED, 50 * NS, CLK, 1118)
    assert late["within"] == 0 and late["fail_rose"] == 1
    never = loopsim.fail_check([(0.0, "0")], HALTED, 50 * NS, CLK, 1118)
    assert never["fail_rose"] == 0 and never["within"] == 0 and never["fail_cycles"] == -1


def test_fail_check_leaving_halt():
    left = loopsim.fail_check([(20 * US, "1")], HALTED + [(19 * US, 10)], 50 * NS, CLK, 1118)
    assert left["halted"] == 0


@pytest.mark.parametrize("period, states", [(0.0, HALTED), (CLK, [])])
def test_fail_check_broken(period, states):
    with pytest.raises(MeasureError):
        loopsim.fail_check([(1 * US, "1")], states, 50 * NS, period, 1118)


# step comparison

def test_step_gap_known_answer():
    model = numpy.array([100, 80, 60, 45]) * PS
    transistor = numpy.array([100, 70, 65, 45]) * PS
    assert loopsim.step_gap(model, transistor, 100 * PS) == (pytest.approx(10.0), 1)
    assert loopsim.step_gap(transistor, model, 100 * PS) == (pytest.approx(-10.0), 1)


def test_step_gap_worst_in_both_orders():
    base = numpy.zeros(3)
    first = numpy.array([-12, 10, 0]) * PS
    second = numpy.array([10, -12, 0]) * PS
    assert loopsim.step_gap(first, base, 100 * PS) == (pytest.approx(-12.0), 0)
    assert loopsim.step_gap(second, base, 100 * PS) == (pytest.approx(-12.0), 1)


@pytest.mark.parametrize("model, transistor, step", [
    ([1, 2], [1, 2, 3], 100 * PS),
    ([1, numpy.nan], [1, 2], 100 * PS),
    ([], [], 100 * PS),
    ([1, 2], [1, 2], 0.0),
])
def test_step_gap_broken(model, transistor, step):
    with pytest.raises(MeasureError):
        loopsim.step_gap(numpy.array(model, dtype=float), numpy.array(transistor, dtype=float), step)


# parameter sets

def test_fit_log_known_answer():
    params, sources = loopsim.read_fit_log((CASES / "loopsim_fits.log").read_text())
    assert params == {"vdd": 1.14, "band": 12.0, "osc_k1": 3.77981e8, "osc_i0": -1.16861e-7}
    assert sources["osc_i0"] == "fit run 'fit': chain in band 12, current at the staircase's start"


@pytest.mark.parametrize("name", ["loopsim_fits_garbled.log", "loopsim_fits_no_source.log", "loopsim_fits_twice.log",
                                  "loopsim_fits_not_number.log"])
def test_fit_log_broken(name):
    with pytest.raises(MeasureError):
        loopsim.read_fit_log((CASES / name).read_text())


def test_fit_log_empty():
    with pytest.raises(MeasureError):
        loopsim.read_fit_log("\n")


def corner_params(corner="tt"):
    return json.loads((CASES / f"loopsim_params_{corner}.json").read_text())["params"]


def test_params_complete_and_missing():
    params = corner_params()
    loopsim.check_params(params)
    del params["wake_divide"]
    with pytest.raises(MeasureError, match="wake_divide"):
        loopsim.check_params(params)
    params = corner_params() | {"osc_i3": float("nan")}
    with pytest.raises(MeasureError, match="osc_i3"):
        loopsim.check_params(params)


def fit_log_of(params, leave_out=()):
    return "\n".join(f"{key} = {value!r}  # run of {key}" for key, value in params.items() if key not in leave_out)


def test_generator_placeholders():
    sys.path.insert(0, str(CASES))
    generator = pytest.importorskip("loopsim_params")
    params = corner_params()
    data = generator.parameter_set(fit_log_of(params, ("osc_i2", "osc_i3", "vtmon_delay")), "run 1")
    assert data["params"]["vtmon_delay"] == 50e-9
    assert data["params"]["osc_i2"] == 0.0 and data["params"]["osc_i3"] == 0.0
    assert "not fitted yet" in data["sources"]["osc_i2"]
    assert data["sources"]["osc_k1"] == "run of osc_k1 (run 1)"
    assert "osc_i2, osc_i3, vtmon_delay" in data["note"]
    fitted = generator.parameter_set(fit_log_of(params | {"osc_i2": 2e-6, "vtmon_delay": 30e-9}), "run 2")
    assert fitted["params"]["osc_i2"] == 2e-6 and fitted["params"]["vtmon_delay"] == 30e-9
    assert "placeholders" not in fitted["note"]
    with pytest.raises(MeasureError, match="lpf_r"):
        generator.parameter_set(fit_log_of(params, ("lpf_r",)), "run 3")


# power-down and wake-up

def test_held_known_answer():
    changes = {"preset": [(0.0, "0"), (1 * US, "1"), (3 * US, "0")]}
    assert loopsim.held(changes, "preset", "1", 1 * US, 2.9 * US)
    assert not loopsim.held(changes, "preset", "1", 0.9 * US, 2.9 * US)
    assert not loopsim.held(changes, "preset", "1", 1.1 * US, 3.1 * US)
    with pytest.raises(MeasureError):
        loopsim.held(changes, "preset", "1", 2 * US, 1 * US)
    with pytest.raises(MeasureError):
        loopsim.held(changes, "vco_en", "1", 1 * US, 2 * US)


def test_floating_droop():
    bench = pytest.importorskip("loopsim")
    params = {"lpf_c1": 20e-12, "lpf_c2": 1e-12, "c_vtune_wire": 0.5e-12, "osc_cvt": 0.5e-12, "leak_powerdown": 1e-9}
    # 1 nA for 2 us on 22 pF
    assert bench.floating_droop(params, 2 * US) == pytest.approx(2e-15 / 22e-12)
    assert bench.floating_droop(params | {"leak_powerdown": -3e-9}, 2 * US) == pytest.approx(-3 * 2e-15 / 22e-12)


# the lock band's curve

def straight_band(**changes):
    return {"vdd": 1.2, "osc_v0": 0.6, "osc_f0": 7.68e9, "osc_k1": 300e6, "osc_k2": 0.0, "osc_k3": 0.0,
            "band": 9, "band_a": 1.5e-20, "band_s": 2e-22} | changes


def test_band_vtune_known_answer():
    bench = pytest.importorskip("loopsim")
    assert bench.band_vtune(straight_band(), 9, 7.71e9) == pytest.approx(0.7, abs=1e-9)
    assert bench.band_vtune(straight_band(), 9, 7.62e9) == pytest.approx(0.4, abs=1e-9)
    # band 8 runs faster, so the same frequency needs a lower vtune
    slower = bench.band_frequency(straight_band(), 8, 0.6)
    assert bench.band_vtune(straight_band(), 8, slower) == pytest.approx(0.6, abs=1e-9)
    assert bench.band_vtune(straight_band(), 8, 7.68e9) < 0.6


def test_band_vtune_out_of_reach():
    bench = pytest.importorskip("loopsim")
    from alcove.ngspice import SimulationError
    with pytest.raises(SimulationError):
        bench.band_vtune(straight_band(), 9, 8.5e9)


# the decks themselves

def development_params():
    return corner_params("tt")


def test_deck_needs_every_parameter(tmp_path):
    bench = pytest.importorskip("loopsim")
    params = development_params()
    del params["vtmon_delay"]
    with pytest.raises(MeasureError, match="vtmon_delay"):
        bench.step_run(params, {"vtune": 0.52, "mid": 0.52}, 100 * PS, 20, tmp_path)
    assert not (tmp_path / "step.sp").exists()


@pytest.mark.skipif(shutil.which("openvaf") is None, reason="openvaf missing")
def test_step_run_pulls_in(tmp_path):
    bench = pytest.importorskip("loopsim")
    params = development_params()
    result = bench.step_run(params, {"vtune": params["lock_vtune"], "mid": params["lock_vtune"]}, 100 * PS, 20,
                            tmp_path)
    errors = result["errors"]
    assert errors[0] == pytest.approx(100 * PS, abs=0.5 * PS)
    assert numpy.all(numpy.diff(errors) < 0)
    assert 0 < errors[9] < 60 * PS


def test_missing_library_fails(tmp_path):
    bench = pytest.importorskip("loopsim")
    from alcove.ngspice import SimulationError
    params = development_params()
    bench._built[bench.rtl_stamp()] = tmp_path / "missing.so"
    (tmp_path / "missing.so").write_text("not a library")
    deck = bench.closed_loop_deck(params, tmp_path, "missing library", 20 * NS)
    bench._built.clear()
    with pytest.raises(SimulationError, match="simulation binary|error"):
        bench.simulate(deck, tmp_path, "missing")
