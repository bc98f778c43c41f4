#!/usr/bin/env python3
"""g_m,56 R_on,14 of both divide-by-two latches on the running divider's balanced trajectory.

M5 and M1 of each latch are found by their nets in the corner's netlist, so the same bench runs on the
hierarchical schematic and on the flat extraction, whose devices are renumbered.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from alcove.ngspice import ROOT, Corner, SimulationError, find, flatten, measures, run  # noqa: E402

CELL = "div2"
CODES = (32, 0, 63)
FIN = 7.68e9
STOP = 2e-9
WIDTH_TOLERANCE = 0.01

# output pair and instance of each latch in cells/div2.spice, where the master drives I
LATCHES = {"master": ("ip", "in", "xmaster"), "slave": ("qp", "qn", "xslave")}
QUANTITIES = ("t", "qgm", "qgds", "qvsd", "qids")

CIRCUIT = """
.param fin=7.68e9
.param amp=0.465
.param rtank=145
.param vcm=0.70
.param code_iq=32
.options method=trap

vdd vdd 0 {vdd}
vss vss 0 0
ven_src en_src 0 {vdd}
ren en_src en 1k

* bias block; outputs without a block here sink into diodes of their loads' size
xbias en ibias_cp ibias_vtmon ibias_vco ibias_div2 ibias_bufi ibias_bufq ibias_cmldiv ibias_cmldum ibias_c2c ibias_iqdet vmid vdd vss bias
xd_cp ibias_cp ibias_cp vss vss sg13_lv_nmos w=2u l=1u
xd_vtmon ibias_vtmon ibias_vtmon vss vss sg13_lv_nmos w=2u l=1u
xd_vco ibias_vco ibias_vco vss vss sg13_lv_nmos w=1u l=0.26u
xd_c2c ibias_c2c ibias_c2c vss vss sg13_lv_nmos w=1u l=0.13u
xd_iqdet ibias_iqdet ibias_iqdet vss vss sg13_lv_nmos w=2u l=0.5u ng=2
xw_bdiv ibias_div2 vss cparasitic C=15f
xw_bbi ibias_bufi vss cparasitic C=15f
xw_bbq ibias_bufq vss cparasitic C=15f
xw_bcd ibias_cmldiv vss cparasitic C=15f
xw_bcm ibias_cmldum vss cparasitic C=15f

* the clock of div2_kick_tb: full swing through the coil's loss resistance per side
vckp srcp 0 sin({vcm} {amp} {fin} 0 0 0)
vckn srcn 0 sin({vcm} {amp} {fin} 0 0 180)
rckp srcp ckp {rtank}
rckn srcn ckn {rtank}

* trim_iq from code_iq, duty codes at their centre (16)
vt_iq5 s_iq5 0 {vdd*(floor(code_iq/32)%2)}
vt_iq4 s_iq4 0 {vdd*(floor(code_iq/16)%2)}
vt_iq3 s_iq3 0 {vdd*(floor(code_iq/8)%2)}
vt_iq2 s_iq2 0 {vdd*(floor(code_iq/4)%2)}
vt_iq1 s_iq1 0 {vdd*(floor(code_iq/2)%2)}
vt_iq0 s_iq0 0 {vdd*(code_iq%2)}
rt_iq5 s_iq5 trim_iq5 1k
rt_iq4 s_iq4 trim_iq4 1k
rt_iq3 s_iq3 trim_iq3 1k
rt_iq2 s_iq2 trim_iq2 1k
rt_iq1 s_iq1 trim_iq1 1k
rt_iq0 s_iq0 trim_iq0 1k
vhigh high 0 {vdd}
rhigh high code_high 1k
rlow vss code_low 1k

xdut ckp ckn ip in qp qn trim_iq5 trim_iq4 trim_iq3 trim_iq2 trim_iq1 trim_iq0
+ code_high code_low code_low code_low code_low
+ code_high code_low code_low code_low code_low ibias_div2 en vdd vss div2
xw_ip ip vss cparasitic C=5f
xw_in in vss cparasitic C=5f
xw_qp qp vss cparasitic C=5f
xw_qn qn vss cparasitic C=5f

* The ties hold each latch on its balanced trajectory with the clock running.
* By symmetry that trajectory carries no current through them, so it is the
* one that the free divider leaves only by regeneration.
vtie_i ip in 0
vtie_q qp qn 0

* the loads of div2_kick_tb
xbufi ip in lo_ip lo_in ibias_bufi vdd vss cml_buf
xbufq qp qn lo_qp lo_qn ibias_bufq vdd vss cml_buf
xmix_ip lo_ip vss cap_cmim w=10u l=10u
xmix_in lo_in vss cap_cmim w=10u l=10u
xmix_qp lo_qp vss cap_cmim w=10u l=10u
xmix_qn lo_qn vss cap_cmim w=10u l=10u
xw_loip lo_ip vss cparasitic C=10f
xw_loin lo_in vss cparasitic C=10f
xw_loqp lo_qp vss cparasitic C=10f
xw_loqn lo_qn vss cparasitic C=10f
rrst vss rst 1k
xfbcml ip in f2p f2n ibias_cmldiv rst vdd vss cml_div2
xdumcml qp qn d2p d2n ibias_cmldum rst vdd vss cml_div2
xw_f2p f2p vss cparasitic C=9f
xw_f2n f2n vss cparasitic C=9f
xw_d2p d2p vss cparasitic C=9f
xw_d2n d2n vss cparasitic C=9f
"""


class RegenerationError(ValueError):
    pass


def latch_devices(text):
    """M5 and M1 of each latch in a netlist's div2: latch to {"m5": [...], "m1": [...]}.

    M5 is the NMOS from qb to the latch's regen node with its gate on q, M1 the PMOS from qb to vdd
    with its gate on phold. A device drawn as several fingers is found as all of them.
    """
    devices = flatten(text, CELL)
    found = {}
    for latch, (q, qb, instance) in LATCHES.items():
        found[latch] = {
            "m5": find(devices, "sg13_lv_nmos", q, (qb, f"{instance}_regen")),
            "m1": find(devices, "sg13_lv_pmos", f"{instance}_phold", (qb, "vdd")),
        }
        for role, chosen in found[latch].items():
            if not chosen:
                raise RegenerationError(f"no {role} of the {latch} latch in the netlist")
    return found


def check_widths(found, reference):
    """Each device found must have the schematic's total width, so a finger missed or one too many fails."""
    for latch, roles in found.items():
        for role, chosen in roles.items():
            drawn = sum(device.width for device in chosen)
            meant = sum(device.width for device in reference[latch][role])
            if abs(drawn / meant - 1) > WIDTH_TOLERANCE:
                raise RegenerationError(f"{role} of the {latch} latch is {drawn * 1e6:.3g} um wide, "
                                        f"{meant * 1e6:.3g} um in the schematic")


def total(chosen, quantity, absolute=False):
    terms = [device.probe(quantity) for device in chosen]
    if absolute:
        terms = [f"abs({term})" for term in terms]
    return "(" + " + ".join(terms) + ")"


def control(found):
    step = 1 / (50 * FIN)
    start = STOP - 4 / FIN
    probes = " ".join(device.probe(quantity) for roles in found.values() for chosen in roles.values()
                      for device in chosen for quantity in ("gm", "gds", "ids"))
    lines = [".control", "set num_threads=1"]
    for code in CODES:
        lines += [f"alterparam code_iq = {code}", "reset",
                  f"save vdd ip qp ckp ckn i(vtie_i) i(vtie_q) {probes}",
                  f"tran {step:.6g} {STOP:g} 0 {step:.6g}",
                  "let tie = abs(i(vtie_i)) + abs(i(vtie_q))"]

        # the master latches while ckn is above ckp, the slave in the other half
        for latch, (q, _, _) in LATCHES.items():
            label = f"c{code}_{latch}"
            latching = "v(ckn) gt v(ckp)" if latch == "master" else "v(ckp) gt v(ckn)"
            m5, m1 = found[latch]["m5"], found[latch]["m1"]
            lines += [f"let latching = {latching}",
                      f"let gm56 = {total(m5, 'gm')} * latching",
                      f"let gds14 = {total(m1, 'gds')} * latching",
                      f"let vsd14 = (v(vdd) - v({q})) * latching",
                      f"let ids14 = {total(m1, 'ids', absolute=True)} * latching"]
            for name, vector in zip(QUANTITIES, ("latching", "gm56", "gds14", "vsd14", "ids14")):
                lines.append(f"meas tran {label}_{name} integ {vector} from={start:.6g} to={STOP:g}")
        lines += [f"meas tran c{code}_level_i avg v(ip) from={start:.6g} to={STOP:g}",
                  f"meas tran c{code}_level_q avg v(qp) from={start:.6g} to={STOP:g}",
                  f"meas tran c{code}_tie max tie from={start:.6g} to={STOP:g}",
                  "destroy all"]
    return lines + [".endc", ".end", ""]


def deck(corner, found):
    title = "div2 regeneration: g_m,56 R_on,14 of both latches at the balanced point, trim_iq 0, 32 and 63"
    return "\n".join([title, corner.includes(blocks=["cml_div2"]), CIRCUIT] + control(found))


def names():
    listed = [f"c{code}_{latch}_{name}" for code in CODES for latch in LATCHES for name in QUANTITIES]
    return listed + [f"c{code}_{name}" for code in CODES for name in ("level_i", "level_q", "tie")]


def figures(values):
    """The printed figures from the integrals over the latching half of each latch at each code.

    g_m,56 is the mean g_m of M5 over the half, R_on,14 the mean V_SD of M1 over its mean current, as
    the on-resistance of the large-signal method; g_m,56 over g_ds,14 is the incremental product.
    """
    missing = [name for name in names() if name not in values]
    if missing:
        raise RegenerationError(f"not measured: {', '.join(missing)}")
    for name, value in values.items():
        floor = 0 if name.endswith("_tie") else 1e-30
        if not value >= floor:
            raise RegenerationError(f"{name} = {value}: not a measured integral")
    products, incremental, printed = {}, {}, {}
    for code in CODES:
        for latch in LATCHES:
            get = {name: values[f"c{code}_{latch}_{name}"] for name in QUANTITIES}
            gm56 = get["qgm"] / get["t"]
            ron14 = get["qvsd"] / get["qids"]
            products[code, latch] = gm56 * ron14
            incremental[code, latch] = get["qgm"] / get["qgds"]
            printed[f"gm56_ron14_{latch}_code{code}"] = gm56 * ron14
            if code == 32 and latch == "master":
                printed["gm56_ms_code32"] = 1e3 * gm56
                printed["ron14_ohm_code32"] = ron14
                printed["ron14_incremental_ohm_code32"] = get["t"] / get["qgds"]
    printed["balanced_level_mv"] = 500 * (values["c32_level_i"] + values["c32_level_q"])
    printed["tie_current_ua"] = 1e6 * values["c32_tie"]
    printed["gm56_over_gds14_min"] = min(incremental.values())
    printed["gm56_ron14_min"] = min(products.values())
    return printed


def main():
    corner = Corner()
    found = latch_devices(corner.netlist.read_text())
    check_widths(found, latch_devices((ROOT / "build" / "cells" / f"{CELL}.spice").read_text()))
    for latch, roles in found.items():
        for role, chosen in roles.items():
            print(f"{latch} {role}: {', '.join(device.path for device in chosen)}", file=sys.stderr)

    text = run(deck(corner, found), corner.folder, "gm")
    for name, value in figures(measures(text, names())).items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, RegenerationError, OSError) as error:
        print(f"div2_gm_tb failed: {error}", file=sys.stderr)
        sys.exit(1)
