import math

import pytest

from alcove import loopmodel
from alcove.loopmodel import LoopModelError

NOMINAL = {
    "icp": 250e-6,
    "kvco": 300e6,
    "lpf_r": 9.3e3,
    "lpf_c1": 24e-12,
    "lpf_c2": 1.2e-12,
    "osc_cvt": 0.0,
    "c_vtune_wire": 0.0,
    "osc_i1": 0.0,
    "ratio": 32.0,
    "f_ref": 240e6,
}

# a reference this fast leaves the half-period delay at about 1e-22 degrees
NO_DELAY = 1e30


def second_order(params):
    """Closed forms of the loop without C2 and without delay: G = A (1 + s tau) / s^2."""
    gain = params["icp"] * params["kvco"] / (params["ratio"] * params["lpf_c1"])
    tau = params["lpf_r"] * params["lpf_c1"]
    omega_c = math.sqrt((gain**2 * tau**2 + math.sqrt(gain**4 * tau**4 + 4 * gain**2)) / 2)
    damping = tau * math.sqrt(gain) / 2
    spread = 1 + 2 * damping**2
    omega_3db = math.sqrt(gain) * math.sqrt(spread + math.sqrt(spread**2 + 1))
    return {
        "crossover_hz": omega_c / (2 * math.pi),
        "phase_margin_deg": math.degrees(math.atan(omega_c * tau)),
        "bandwidth_hz": omega_3db / (2 * math.pi),
    }


def without_c2(**changes):
    params = dict(NOMINAL, lpf_c2=0.0, f_ref=NO_DELAY)
    params.update(changes)
    return params


# closed forms

@pytest.mark.parametrize("icp", [100e-6, 250e-6, 600e-6])
def test_second_order_loop_matches_closed_form(icp):
    params = without_c2(icp=icp)
    expected = second_order(params)
    assert loopmodel.crossover_hz(params) == pytest.approx(expected["crossover_hz"], rel=1e-6)
    assert loopmodel.phase_margin_deg(params) == pytest.approx(expected["phase_margin_deg"], abs=1e-6)
    assert loopmodel.bandwidth_hz(params) == pytest.approx(expected["bandwidth_hz"], rel=1e-6)


def test_second_order_nominal_values():
    expected = second_order(without_c2())
    assert expected["crossover_hz"] == pytest.approx(3.539e6, rel=1e-3)
    assert expected["phase_margin_deg"] == pytest.approx(78.61, abs=0.01)


def test_delay_costs_half_a_period_at_crossover():
    free = without_c2()
    delayed = without_c2(f_ref=240e6)
    crossing = loopmodel.crossover_hz(free)
    assert loopmodel.crossover_hz(delayed) == pytest.approx(crossing, rel=1e-9)
    cost = 360 * crossing * (1 / 240e6) / 2
    assert cost == pytest.approx(2.654, abs=0.001)
    margin = loopmodel.phase_margin_deg(free) - loopmodel.phase_margin_deg(delayed)
    assert margin == pytest.approx(cost, abs=1e-6)


def test_delay_shows_in_the_phase_of_g():
    delayed = without_c2(f_ref=240e6)
    crossing = loopmodel.crossover_hz(delayed)
    gain = loopmodel.open_loop(delayed, crossing)
    assert abs(gain) == pytest.approx(1, rel=1e-9)
    wrapped = math.degrees(math.atan2(gain.imag, gain.real))
    assert 180 + wrapped == pytest.approx(loopmodel.phase_margin_deg(delayed), abs=1e-6)


# vtune node

def test_oscillator_capacitance_and_wire_add_to_c2():
    split = dict(NOMINAL, lpf_c2=0.8e-12, osc_cvt=0.3e-12, c_vtune_wire=0.1e-12)
    for f in (1e5, 3.3e6, 1e8):
        assert loopmodel.impedance(split, f) == pytest.approx(loopmodel.impedance(NOMINAL, f), rel=1e-12)


def test_c2_alone_at_high_frequency():
    f = 1e11
    expected = 1 / (2j * math.pi * f * 1.2e-12)
    assert loopmodel.impedance(NOMINAL, f) == pytest.approx(expected, rel=1e-3)


def test_oscillator_conductance_sets_the_dc_impedance():
    params = dict(NOMINAL, osc_i1=2e-6)
    z = loopmodel.impedance(params, 1e-3)
    assert z.real == pytest.approx(5e5, rel=1e-4)
    assert abs(z.imag) < 1e-3 * z.real


def test_oscillator_conductance_moves_the_integrator_pole():
    # a conductance out of vtune turns the integrator into a pole at g/(C1 + C2), which lags
    # less than a pole at zero, so the margin rises with a positive osc_i1 and falls with a negative one
    margin = loopmodel.phase_margin_deg(NOMINAL)
    assert loopmodel.phase_margin_deg(dict(NOMINAL, osc_i1=10e-6)) > margin + 0.5
    assert loopmodel.phase_margin_deg(dict(NOMINAL, osc_i1=-10e-6)) < margin - 0.5


def test_more_c2_costs_phase():
    heavier = dict(NOMINAL, osc_cvt=0.36e-12)
    assert loopmodel.phase_margin_deg(heavier) < loopmodel.phase_margin_deg(NOMINAL) - 1


# bandwidth search

def test_bandwidth_lies_above_the_peaking():
    top, height = loopmodel.peak(NOMINAL)
    edge = loopmodel.bandwidth_hz(NOMINAL)
    assert height > 1
    assert edge > top
    assert abs(loopmodel.closed_loop(NOMINAL, edge)) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert abs(loopmodel.closed_loop(NOMINAL, edge * 1.01)) < 1 / math.sqrt(2)
    assert abs(loopmodel.closed_loop(NOMINAL, edge * 0.99)) > 1 / math.sqrt(2)


def test_closed_loop_is_one_at_low_frequency():
    assert loopmodel.closed_loop(NOMINAL, 1.0) == pytest.approx(1, rel=1e-9)


def test_gain_scale_goes_through_icp():
    found = loopmodel.figures(NOMINAL)
    higher = dict(NOMINAL, icp=1.45 * NOMINAL["icp"])
    assert found["high_gain_bandwidth_hz"] == pytest.approx(loopmodel.bandwidth_hz(higher), rel=1e-9)
    assert found["low_gain_crossover_hz"] < found["crossover_hz"] < found["high_gain_crossover_hz"]


# design review finding 3

def test_nominal_loop():
    found = loopmodel.figures(NOMINAL)
    assert found["crossover_hz"] == pytest.approx(3.3e6, rel=0.05)
    assert found["bandwidth_hz"] == pytest.approx(5.2e6, rel=0.05)
    assert found["phase_margin_deg"] == pytest.approx(62, abs=2)


@pytest.mark.parametrize("name", ["low_gain", "high_gain"])
def test_loop_gain_spread(name):
    found = loopmodel.figures(NOMINAL)
    assert 3e6 <= found[f"{name}_bandwidth_hz"] <= 8e6
    assert found[f"{name}_phase_margin_deg"] >= 55


# garbled input

@pytest.mark.parametrize("key", sorted(NOMINAL))
def test_missing_parameter_fails(key):
    params = dict(NOMINAL)
    del params[key]
    with pytest.raises(LoopModelError, match=key):
        loopmodel.figures(params)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, "9.3k", None, True])
@pytest.mark.parametrize("key", ["lpf_r", "osc_i1", "osc_cvt"])
def test_garbled_parameter_fails(key, value):
    with pytest.raises(LoopModelError, match=key):
        loopmodel.figures(dict(NOMINAL, **{key: value}))


@pytest.mark.parametrize("key", ["icp", "kvco", "lpf_r", "lpf_c1", "lpf_c2", "osc_cvt", "c_vtune_wire", "ratio", "f_ref"])
def test_negative_parameter_fails(key):
    with pytest.raises(LoopModelError, match=key):
        loopmodel.figures(dict(NOMINAL, **{key: -abs(NOMINAL[key]) - 1e-12}))


@pytest.mark.parametrize("key", ["icp", "kvco", "lpf_r", "lpf_c1", "ratio", "f_ref"])
def test_zero_parameter_fails(key):
    with pytest.raises(LoopModelError, match=key):
        loopmodel.crossover_hz(dict(NOMINAL, **{key: 0.0}))


def test_parameters_must_be_a_dict():
    with pytest.raises(LoopModelError):
        loopmodel.figures(list(NOMINAL.items()))


@pytest.mark.parametrize("f", [0.0, -1e6, math.nan])
def test_bad_frequency_fails(f):
    with pytest.raises(LoopModelError):
        loopmodel.open_loop(NOMINAL, f)
