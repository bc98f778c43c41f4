import sys
from pathlib import Path

import pytest

from alcove.ngspice import NetlistError, flatten, number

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


def integrals(products):
    """Integrals for which every product is known: t 0.25 ns, g_m 1 mS, V_SD over I_D the product in kohm."""
    values = {}
    for code in div2_gm_tb.CODES:
        for latch in div2_gm_tb.LATCHES:
            product = products.get((code, latch), 3.0)
            values.update({f"c{code}_{latch}_t": 2.5e-10, f"c{code}_{latch}_qgm": 2.5e-13,
                           f"c{code}_{latch}_qgds": 5e-14, f"c{code}_{latch}_qvsd": product * 1e-11,
                           f"c{code}_{latch}_qids": 1e-14})
        values.update({f"c{code}_level_i": 1.0, f"c{code}_level_q": 0.98, f"c{code}_tie": 1.2e-5})
    return values


def test_known_products():
    figures = div2_gm_tb.figures(integrals({(32, "master"): 2.0}))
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
    low_first = div2_gm_tb.figures(integrals({(0, "master"): 1.3, (63, "slave"): 1.7}))
    low_last = div2_gm_tb.figures(integrals({(0, "master"): 1.7, (63, "slave"): 1.3}))
    assert low_first["gm56_ron14_min"] == pytest.approx(1.3)
    assert low_last["gm56_ron14_min"] == pytest.approx(1.3)
    assert low_last["gm56_ron14_slave_code63"] == pytest.approx(1.3)


def test_failed_or_missing_integrals_fail():
    values = integrals({})
    values["c63_slave_qids"] = -1
    with pytest.raises(div2_gm_tb.RegenerationError, match="c63_slave_qids"):
        div2_gm_tb.figures(values)
    values = integrals({})
    values["c0_master_t"] = float("nan")
    with pytest.raises(div2_gm_tb.RegenerationError):
        div2_gm_tb.figures(values)
    values = integrals({})
    del values["c32_level_q"]
    with pytest.raises(div2_gm_tb.RegenerationError, match="c32_level_q"):
        div2_gm_tb.figures(values)
