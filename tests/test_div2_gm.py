import math
import sys
from pathlib import Path

import pytest

from alcove.ngspice import NetlistError, SimulationError, flatten, measures, number, run

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import div2_gm_tb  # noqa: E402

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def paths(found):
    return {latch: {role: sorted(device.path for device in chosen) for role, chosen in roles.items()}
            for latch, roles in found.items()}


def test_numbers():
    assert number("2.6u") == pytest.approx(2.6e-6)
    assert number("5.0U") == pytest.approx(5e-6)
    assert number("1meg") == pytest.approx(1e6)
    assert number("15f") == pytest.approx(15e-15)
    assert number("0.13") == pytest.approx(0.13)
    with pytest.raises(NetlistError):
        number("wide")


def test_schematic_hierarchy():
    devices = flatten(read("div2_gm_schematic.spice"), "div2")
    assert len(devices) == 10
    m5 = next(device for device in devices if device.path == "xslave.xm5")
    assert m5.nets == ("qn", "qp", "xslave_regen", "vss")
    assert m5.probe("gm") == "@n.xdut.xslave.xm5.nsg13_lv_nmos[gm]"
    assert paths(div2_gm_tb.latch_devices(read("div2_gm_schematic.spice"))) == {
        "master": {"m5": ["xmaster.xm5"], "m1": ["xmaster.xm1"]},
        "slave": {"m5": ["xslave.xm5"], "m1": ["xslave.xm1"]},
    }


def test_extraction_fingers_and_swapped_channel():
    found = div2_gm_tb.latch_devices(read("div2_gm_extracted.spice"))
    assert paths(found) == {
        "master": {"m5": ["x0"], "m1": ["x2", "x3"]},
        "slave": {"m5": ["x5"], "m1": ["x6"]},
    }
    assert sum(device.width for device in found["master"]["m1"]) == pytest.approx(5e-6)
    assert found["slave"]["m5"][0].width == pytest.approx(2.6e-6)
    assert found["master"]["m1"][0].probe("ids") == "@n.xdut.x2.nsg13_lv_pmos[ids]"
    div2_gm_tb.check_widths(found, div2_gm_tb.latch_devices(read("div2_gm_schematic.spice")))


def test_missing_finger_fails():
    found = div2_gm_tb.latch_devices(read("div2_gm_missing_finger.spice"))
    with pytest.raises(div2_gm_tb.RegenerationError, match="m1 of the master"):
        div2_gm_tb.check_widths(found, div2_gm_tb.latch_devices(read("div2_gm_schematic.spice")))


def test_garbled_netlists_fail():
    with pytest.raises(NetlistError, match="no .ends"):
        flatten(read("div2_gm_unclosed.spice"), "div2")
    with pytest.raises(NetlistError, match="no subcircuit"):
        flatten(read("div2_gm_extracted.spice"), "div2_latch")
    wrong_ports = read("div2_gm_schematic.spice").replace("xmaster qn qp ip in ckn vdd vss lat", "xmaster qn qp ip in vdd vss lat")
    with pytest.raises(NetlistError, match="ports of lat"):
        flatten(wrong_ports, "div2")
    without_slave_m5 = read("div2_gm_extracted.spice").replace("X5 xslave_regen qp qn", "X5 xslave_regen qn qp")
    with pytest.raises(div2_gm_tb.RegenerationError, match="no m5 of the slave"):
        div2_gm_tb.latch_devices(without_slave_m5)


def test_duty_legs_are_not_holding_loads():
    found = div2_gm_tb.latch_devices(read("div2_gm_duty_legs.spice"))
    assert paths(found) == {
        "master": {"m5": ["x0"], "m1": ["x2"]},
        "slave": {"m5": ["x7"], "m1": ["x9"]},
    }
    div2_gm_tb.check_widths(found, div2_gm_tb.latch_devices(read("div2_gm_schematic.spice")))


# figures from measured values

SLOW, FAST = div2_gm_tb.FIN, div2_gm_tb.FIN_FAST
OUTPUT = 2 * math.pi * FAST / 2


def values(products=None, gm=None, cout=None, clock=(1.72, 1.72)):
    """A full set of measured values whose figures are known.

    Over a 0.25 ns latching half, g_m,56 is 1 mS and R_on,14 is 3 kohm unless products (at 7.68 GHz) or
    gm (mS, at 8.9 GHz) say otherwise; C_out is 50 fF a side unless cout (fF) says otherwise.
    """
    products, gm, cout = products or {}, gm or {}, cout or {}
    measured = {}
    for code in div2_gm_tb.CODES:
        for frequency in (SLOW, FAST):
            label = f"c{code}_{div2_gm_tb.tag(frequency)}"
            measured.update({f"{label}_tank_yr": 4e-3, f"{label}_tank_yi": -0.03,
                             f"{label}_pinp_yr": 8e-4, f"{label}_pinp_yi": 2 * math.pi * frequency * 120e-15,
                             f"{label}_pinn_yr": 8e-4, f"{label}_pinn_yi": 2 * math.pi * frequency * 118e-15})
            run_label = div2_gm_tb.prefix(frequency, code)
            for latch in div2_gm_tb.LATCHES:
                product = products.get((code, latch), 3.0) if frequency == SLOW else 3.0
                conductance = gm.get((code, latch), 1.0) if frequency == FAST else 1.0
                measured.update({f"{run_label}{latch}_t": 2.5e-10, f"{run_label}{latch}_qgm": conductance * 2.5e-13,
                                 f"{run_label}{latch}_qgds": 5e-14, f"{run_label}{latch}_qvsd": product * 1e-11,
                                 f"{run_label}{latch}_qids": 1e-14})
            measured.update({f"{run_label}level_i": 1.0, f"{run_label}level_q": 0.98, f"{run_label}tie": 1.2e-5,
                             f"{run_label}clock": clock[1], f"{run_label}clock_early": clock[0]})
        for latch in div2_gm_tb.LATCHES:
            side = cout.get((code, latch), 50.0) * 1e-15
            measured.update({f"c{code}_{latch}_out_yr": 4e-4, f"c{code}_{latch}_out_yi": OUTPUT * side / 2})
    return measured


def test_known_products():
    figures = div2_gm_tb.figures(values({(32, "master"): 2.0}))
    assert figures["gm56_ms_code32"] == pytest.approx(1.0)
    assert figures["ron14_ohm_code32"] == pytest.approx(2000)
    assert figures["ron14_incremental_ohm_code32"] == pytest.approx(5000)
    assert figures["gm56_ron14_master_code32"] == pytest.approx(2.0)
    assert figures["gm56_ron14_slave_code32"] == pytest.approx(3.0)
    assert figures["gm56_over_gds14_min"] == pytest.approx(5.0)
    assert figures["balanced_level_mv"] == pytest.approx(990)
    assert figures["tie_current_ua"] == pytest.approx(12)
    assert figures["gm56_ron14_min"] == pytest.approx(2.0)


def test_worst_in_both_orders():
    low_first = div2_gm_tb.figures(values({(0, "master"): 1.3, (63, "slave"): 1.7}))
    low_last = div2_gm_tb.figures(values({(0, "master"): 1.7, (63, "slave"): 1.3}))
    assert low_first["gm56_ron14_min"] == pytest.approx(1.3)
    assert low_last["gm56_ron14_min"] == pytest.approx(1.3)
    assert low_last["gm56_ron14_slave_code63"] == pytest.approx(1.3)


def test_known_speed():
    # (1 mS - 1/3 kohm) x 56.18 ps / 50 fF
    expected = (1e-3 - 1 / 3000) / (2 * FAST) / 50e-15
    figures = div2_gm_tb.figures(values())
    assert expected == pytest.approx(0.7491, abs=1e-4)
    assert figures["cout_ff_master_code32"] == pytest.approx(50)
    assert figures["regeneration_speed_slave_code63"] == pytest.approx(expected)
    assert figures["regeneration_speed_min"] == pytest.approx(expected)
    assert figures["clock_swing_mv"] == pytest.approx(430)
    assert figures["clock_cin_ckp_ff"] == pytest.approx(120)
    assert figures["clock_cin_ckn_ff"] == pytest.approx(118)


def test_speed_takes_the_fast_run_and_the_net_conductance():
    # g_m,56 below 1/R_on,14 at 8.9 GHz gives a negative figure, whatever the 7.68 GHz run says
    figures = div2_gm_tb.figures(values({(32, "slave"): 9.0}, gm={(32, "slave"): 0.25}))
    assert figures["gm56_ron14_slave_code32"] == pytest.approx(9.0)
    assert figures["regeneration_speed_slave_code32"] == pytest.approx((0.25e-3 - 1 / 3000) / (2 * FAST) / 50e-15)
    assert figures["regeneration_speed_slave_code32"] < 0
    assert figures["regeneration_speed_min"] == figures["regeneration_speed_slave_code32"]
    assert div2_gm_tb.regeneration_speed(1e-3, 2000, 50e-15, 8.9e9) == pytest.approx(0.5618, abs=1e-4)
    assert div2_gm_tb.regeneration_speed(1e-3, 2000, 50e-15, 4.45e9) == pytest.approx(1.1236, abs=1e-4)


def test_worst_speed_in_both_orders():
    heavy_master = div2_gm_tb.figures(values(cout={(0, "master"): 90.0, (63, "slave"): 60.0}))
    heavy_slave = div2_gm_tb.figures(values(cout={(0, "master"): 60.0, (63, "slave"): 90.0}))
    worst = (1e-3 - 1 / 3000) / (2 * FAST) / 90e-15
    assert heavy_master["regeneration_speed_min"] == pytest.approx(worst)
    assert heavy_slave["regeneration_speed_min"] == pytest.approx(worst)
    assert heavy_slave["cout_ff_slave_code63"] == pytest.approx(90)
    weak_first = div2_gm_tb.figures(values(gm={(32, "master"): 0.6, (0, "slave"): 0.8}))
    weak_last = div2_gm_tb.figures(values(gm={(32, "master"): 0.8, (0, "slave"): 0.6}))
    assert weak_first["regeneration_speed_min"] == pytest.approx(weak_last["regeneration_speed_min"])
    assert weak_last["regeneration_speed_min"] == weak_last["regeneration_speed_slave_code0"]


def test_capacitor_and_conductance_per_side():
    # 1 V across a pair of 40 fF and 1/(10 kohm) a side drives half a volt into each side
    omega = 2 * math.pi * 4.45e9
    capacitance, conductance = div2_gm_tb.side_admittance(0.5e-4, omega * 40e-15 / 2, 4.45e9)
    assert 1e15 * capacitance == pytest.approx(40)
    assert 1e6 * conductance == pytest.approx(100)


def test_tuning_and_drive():
    inductor = 0.6e-9
    omega = 2 * math.pi * 7.68e9
    tuned = div2_gm_tb.tuning_capacitance(-1 / (omega * inductor), 7.68e9)
    assert 1e15 * tuned == pytest.approx(1e15 / (omega ** 2 * inductor))
    assert 1e3 * div2_gm_tb.drive_current(0.43, 1 / 300) == pytest.approx(2.8667, abs=1e-4)
    with pytest.raises(div2_gm_tb.RegenerationError, match="capacitive"):
        div2_gm_tb.tuning_capacitance(omega * 100e-15, 7.68e9)
    with pytest.raises(div2_gm_tb.RegenerationError, match="conductance"):
        div2_gm_tb.drive_current(0.43, -1e-3)


def test_oscillator_swing_by_supply():
    assert div2_gm_tb.oscillator_swing(1.2) == pytest.approx(0.393)
    assert div2_gm_tb.oscillator_swing(1.14) == pytest.approx(0.290)
    assert div2_gm_tb.oscillator_swing(1.26) == pytest.approx(0.439)
    with pytest.raises(div2_gm_tb.RegenerationError, match="1.3 V"):
        div2_gm_tb.oscillator_swing(1.3)


FIXTURE = """admittance fixture: known pins, tank and outputs in the bench's node names
.param code_iq=32 ac_clk=0 ac_master=0 ac_slave=0
iclk tank_n tank_p dc 0 ac {ac_clk}
lcoil tank_p tank_n 0.6n
vsense_p tank_p ckp 0
vsense_n tank_n ckn 0
cpin_p ckp 0 100f
rpin_p ckp 0 2k
cpin_n ckn 0 120f
rpin_n ckn 0 2k
vtie_i ip in dc 0 ac {ac_master}
cip ip 0 40f
rip ip 0 10k
cin in 0 40f
rin in 0 10k
vtie_q qp qn dc 0 ac {ac_slave}
cqp qp 0 70f
cqn qn 0 70f
rqp qp 0 5k
rqn qn 0 5k
.control
"""


def test_admittance_runs_known_answer(tmp_path):
    frequencies = (div2_gm_tb.FIN,)
    lines = div2_gm_tb.small_signal_control(codes=(32,), frequencies=frequencies)
    run(FIXTURE + "\n".join(lines) + "\n.endc\n.end\n", tmp_path, "fixture")
    measured = measures((tmp_path / div2_gm_tb.VALUES).read_text(),
                        div2_gm_tb.small_signal_names(codes=(32,), frequencies=frequencies))
    f = div2_gm_tb.FIN
    omega = 2 * math.pi * f
    in_units = (1e15, 1e6)
    for latch, expected in (("master", (40, 100)), ("slave", (70, 200))):
        side = div2_gm_tb.side_admittance(measured[f"c32_{latch}_out_yr"], measured[f"c32_{latch}_out_yi"], FAST / 2)
        assert [scale * value for scale, value in zip(in_units, side)] == pytest.approx(expected, rel=1e-4)
    for pin, expected in (("p", 100), ("n", 120)):
        assert 1e15 * div2_gm_tb.pin_capacitance(measured[f"c32_f7680_pin{pin}_yi"], f) == pytest.approx(expected, rel=1e-4)

    # the coil across the two pins in series
    pin_p, pin_n = 1 / 2000 + 1j * omega * 100e-15, 1 / 2000 + 1j * omega * 120e-15
    tank = 1 / (1j * omega * 0.6e-9) + pin_p * pin_n / (pin_p + pin_n)
    tuned = div2_gm_tb.tuning_capacitance(measured["c32_f7680_tank_yi"], f)
    assert 1e15 * tuned == pytest.approx(-1e15 * tank.imag / omega, rel=1e-4)
    assert 1e6 * measured["c32_f7680_tank_yr"] == pytest.approx(1e6 * tank.real, rel=1e-4)


def test_garbled_admittances_fail():
    with pytest.raises(SimulationError, match="c32_master_out_yi"):
        measures("c32_master_out_yr = 1e-3\nc32_master_out_yi = \n", ["c32_master_out_yr", "c32_master_out_yi"])
    measured = values()
    measured["c0_slave_out_yi"] = -1e-4
    with pytest.raises(div2_gm_tb.RegenerationError, match="not a load"):
        div2_gm_tb.figures(measured)
    measured = values()
    measured["c63_master_out_yr"] = float("nan")
    with pytest.raises(div2_gm_tb.RegenerationError, match="c63_master_out_yr"):
        div2_gm_tb.figures(measured)
    measured = values()
    del measured["c32_f8900_tank_yi"]
    with pytest.raises(div2_gm_tb.RegenerationError, match="c32_f8900_tank_yi"):
        div2_gm_tb.figures(measured)


def test_clock_must_have_settled():
    with pytest.raises(div2_gm_tb.RegenerationError, match="settling"):
        div2_gm_tb.figures(values(clock=(1.60, 1.72)))
    with pytest.raises(div2_gm_tb.RegenerationError, match="no clock"):
        div2_gm_tb.figures(values(clock=(0.0, 0.0)))


def test_failed_or_missing_integrals_fail():
    measured = values()
    measured["f8900_c63_slave_qids"] = -1
    with pytest.raises(div2_gm_tb.RegenerationError, match="f8900_c63_slave_qids"):
        div2_gm_tb.figures(measured)
    measured = values()
    measured["f7680_c0_master_t"] = float("nan")
    with pytest.raises(div2_gm_tb.RegenerationError):
        div2_gm_tb.figures(measured)
    measured = values()
    del measured["f7680_c32_level_q"]
    with pytest.raises(div2_gm_tb.RegenerationError, match="f7680_c32_level_q"):
        div2_gm_tb.figures(measured)
