#!/usr/bin/env python3
"""Regeneration of both divide-by-two latches on the running divider's balanced trajectory.

M5 and M1 of each latch are found by their nets in the corner's netlist, so the same bench runs on the
hierarchical schematic and on the flat extraction, whose devices are renumbered.
"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from alcove.ngspice import ROOT, Corner, SimulationError, find, flatten, measures, run  # noqa: E402

CELL = "div2"
CODES = (32, 0, 63)
FIN = 7.68e9
FIN_FAST = 8.9e9

# The clocked gates settle through their bias resistors for several ns after the clock starts; at 10 ns
# the figures lie within 2% of a 20 ns run.
STOP = 10e-9
WIDTH_TOLERANCE = 0.01

# Smallest single-ended swing of the oscillator at each supply, where its swing follows the supply: the tank swing of the vco bench (swing_min_mv, V) at each supply, as in div2_tank.spice
OSCILLATOR_SWING = {1.2: 0.393, 1.14: 0.290, 1.26: 0.439}
SWING_TOLERANCE = 0.01
CALIBRATION_RUNS = 4
SETTLED_TOLERANCE = 0.01
VALUES = "ac_values.txt"

# output pair and instance of each latch in cells/div2.spice, where the master drives I
LATCHES = {"master": ("ip", "in", "xmaster"), "slave": ("qp", "qn", "xslave")}
TIES = {"master": "vtie_i", "slave": "vtie_q"}
QUANTITIES = ("t", "qgm", "qgds", "qvsd", "qids")

CIRCUIT = """
.param vcm=0.70
.param ac_clk=0
.param ac_master=0
.param ac_slave=0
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

* Norton form of the oscillator: the coil with its centre tap at the common mode, an ideal
* capacitor that tunes coil and divider to the run's frequency, and a differential drive current
vct ct 0 {vcm}
xcoil tank_p tank_n ct vss coil
ctune tank_p tank_n {ctune}
iclk tank_n tank_p dc 0 ac {ac_clk} sin(0 {idrive} {fin} 0 0 0)
vsense_p tank_p ckp 0
vsense_n tank_n ckn 0

* trim_iq from code_iq, duty codes at their centre (8)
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
+ ibias_div2 en vdd vss div2
xw_ip ip vss cparasitic C=5f
xw_in in vss cparasitic C=5f
xw_qp qp vss cparasitic C=5f
xw_qn qn vss cparasitic C=5f

* The ties hold each latch on its balanced trajectory with the clock running.
* By symmetry that trajectory carries no current through them, so it is the
* one that the free divider leaves only by regeneration. In the AC runs a tie
* also drives its latch's outputs, while the other tie holds the other latch.
vtie_i ip in dc 0 ac {ac_master}
vtie_q qp qn dc 0 ac {ac_slave}

* the loads of div2_kick_tb
xbufi ip in lo_ip lo_in code_high code_low code_low code_low ibias_bufi vdd vss cml_buf
xbufq qp qn lo_qp lo_qn code_high code_low code_low code_low ibias_bufq vdd vss cml_buf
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


def tag(frequency):
    return f"f{round(frequency / 1e6)}"


def prefix(frequency, code):
    return f"{tag(frequency)}_c{code}_"


# small-signal runs

def admittance_lines(name, expression):
    """ngspice lines that append the real and imaginary part of a complex expression, as name_yr and name_yi,
    to the values file.

    The values go to a file of their own because ngspice's notes on stderr can split a line of its log.
    """
    return [f"let {name}_yr = real({expression})", f"let {name}_yi = imag({expression})",
            f"print {name}_yr {name}_yi >> {VALUES}"]


def small_signal_control(codes=CODES, frequencies=(FIN, FIN_FAST)):
    """Control lines of the AC runs at the balanced DC point, with the clock at its common mode.

    For each code: the clock's differential admittance and each clock pin's own at each frequency, from
    1 A into the coil with the tuning capacitor left out, then each latch's output admittance at half
    the highest input frequency, from 1 V across its tie with the other latch's tie held at 0 V.
    """
    lines = []
    for code in codes:
        for frequency in frequencies:
            label = f"c{code}_{tag(frequency)}"
            lines += [f"alterparam code_iq = {code}", "alterparam ac_clk = 1", "alterparam ac_master = 0",
                      "alterparam ac_slave = 0", "reset", f"ac lin 1 {frequency:.6g} {frequency:.6g}"]
            lines += admittance_lines(f"{label}_tank", "1 / (v(tank_p) - v(tank_n))")
            lines += admittance_lines(f"{label}_pinp", "i(vsense_p) / v(ckp)")
            lines += admittance_lines(f"{label}_pinn", "i(vsense_n) / v(ckn)")
            lines.append("destroy all")
        for latch, tie in TIES.items():
            other = "slave" if latch == "master" else "master"
            lines += [f"alterparam code_iq = {code}", "alterparam ac_clk = 0", f"alterparam ac_{latch} = 1",
                      f"alterparam ac_{other} = 0", "reset",
                      f"ac lin 1 {FIN_FAST / 2:.6g} {FIN_FAST / 2:.6g}"]
            lines += admittance_lines(f"c{code}_{latch}_out", f"-i({tie})")
            lines.append("destroy all")
    return lines


def small_signal_names(codes=CODES, frequencies=(FIN, FIN_FAST)):
    listed = []
    for code in codes:
        for frequency in frequencies:
            for node in ("tank", "pinp", "pinn"):
                listed += [f"c{code}_{tag(frequency)}_{node}_{part}" for part in ("yr", "yi")]
        for latch in LATCHES:
            listed += [f"c{code}_{latch}_out_{part}" for part in ("yr", "yi")]
    return listed


def side_admittance(yr, yi, frequency):
    """Capacitance and conductance of one side from the differential admittance (1 V across the pair).

    The pair is driven differentially, so each side sees half the voltage and the admittance of one side
    to the pair's midpoint is twice the pair's.
    """
    return 2 * yi / (2 * math.pi * frequency), 2 * yr


def tuning_capacitance(yi, frequency):
    """The ideal capacitor across the clock pins that cancels the susceptance of coil and divider."""
    capacitance = -yi / (2 * math.pi * frequency)
    if not capacitance > 0:
        raise RegenerationError(f"coil and divider are capacitive at {frequency / 1e9:.4g} GHz "
                                f"({yi:.4g} S): no tuning capacitor resonates them")
    return capacitance


def pin_capacitance(yi, frequency):
    return yi / (2 * math.pi * frequency)


def drive_current(amplitude, yr):
    """Drive amplitude for a single-ended swing at resonance, where the tank's admittance is its conductance."""
    if not yr > 0:
        raise RegenerationError(f"tank conductance {yr:.4g} S: not a lossy resonator")
    return 2 * amplitude * yr


# transient runs

def total(chosen, quantity, absolute=False):
    terms = [device.probe(quantity) for device in chosen]
    if absolute:
        terms = [f"abs({term})" for term in terms]
    return "(" + " + ".join(terms) + ")"


def transient_control(found, frequency, code):
    step = 1 / (50 * frequency)
    start = STOP - 4 / frequency
    early = start - 4 / frequency
    label = prefix(frequency, code)
    probes = " ".join(device.probe(quantity) for roles in found.values() for chosen in roles.values()
                      for device in chosen for quantity in ("gm", "gds", "ids"))
    lines = [f"save vdd ip qp ckp ckn i(vtie_i) i(vtie_q) {probes}",
             f"tran {step:.6g} {STOP:g} 0 {step:.6g}",
             "let tie = abs(i(vtie_i)) + abs(i(vtie_q))",
             "let clock = v(ckp) - v(ckn)"]

    # the master latches while ckn is above ckp, the slave in the other half
    for latch, (q, _, _) in LATCHES.items():
        latching = "v(ckn) gt v(ckp)" if latch == "master" else "v(ckp) gt v(ckn)"
        m5, m1 = found[latch]["m5"], found[latch]["m1"]
        lines += [f"let latching = {latching}",
                  f"let gm56 = {total(m5, 'gm')} * latching",
                  f"let gds14 = {total(m1, 'gds')} * latching",
                  f"let vsd14 = (v(vdd) - v({q})) * latching",
                  f"let ids14 = {total(m1, 'ids', absolute=True)} * latching"]
        for name, vector in zip(QUANTITIES, ("latching", "gm56", "gds14", "vsd14", "ids14")):
            lines.append(f"meas tran {label}{latch}_{name} integ {vector} from={start:.6g} to={STOP:g}")
    lines += [f"meas tran {label}level_i avg v(ip) from={start:.6g} to={STOP:g}",
              f"meas tran {label}level_q avg v(qp) from={start:.6g} to={STOP:g}",
              f"meas tran {label}tie max tie from={start:.6g} to={STOP:g}",
              f"meas tran {label}clock pp clock from={start:.6g} to={STOP:g}",
              f"meas tran {label}clock_early pp clock from={early:.6g} to={start:.6g}"]
    return lines


def transient_names(frequency, code):
    label = prefix(frequency, code)
    listed = [f"{label}{latch}_{name}" for latch in LATCHES for name in QUANTITIES]
    return listed + [f"{label}{name}" for name in ("level_i", "level_q", "tie", "clock", "clock_early")]


def clock_amplitude(values, frequency, code):
    """Single-ended clock amplitude at the pins over the measured window; the tank must have settled."""
    label = prefix(frequency, code)
    late, early = values[f"{label}clock"], values[f"{label}clock_early"]
    if not (late > 0 and early > 0):
        raise RegenerationError(f"{label}clock: no clock at the pins ({early:.4g}, {late:.4g} V peak to peak)")
    if abs(early / late - 1) > SETTLED_TOLERANCE:
        raise RegenerationError(f"{label}clock: tank still settling, {early:.4g} then {late:.4g} V peak to peak")
    return late / 4


def oscillator_swing(vdd):
    for supply, swing in OSCILLATOR_SWING.items():
        if abs(vdd - supply) < 1e-3:
            return swing
    raise RegenerationError(f"no oscillator swing known for a {vdd:g} V supply")


def regeneration_speed(gm56, ron14, capacitance, frequency):
    """(g_m,56 - 1/R_on,14) T/2 / C_out, with T the input period."""
    if not capacitance > 0:
        raise RegenerationError(f"output capacitance {capacitance:.4g} F: not a load")
    return (gm56 - 1 / ron14) / (2 * frequency) / capacitance


def names():
    listed = small_signal_names()
    for frequency in (FIN, FIN_FAST):
        for code in CODES:
            listed += transient_names(frequency, code)
    return listed


def checked(values):
    missing = [name for name in names() if name not in values]
    if missing:
        raise RegenerationError(f"not measured: {', '.join(missing)}")
    for name, value in values.items():
        if not math.isfinite(value):
            raise RegenerationError(f"{name} = {value}: not a measured value")
        if name.endswith("_tie") and value < 0:
            raise RegenerationError(f"{name} = {value}: not a peak current")


def latch_terms(values, frequency, code, latch):
    """g_m,56 as the mean g_m of M5 over the latching half, R_on,14 as the mean V_SD of M1 over its mean current."""
    get = {}
    for quantity in QUANTITIES:
        name = f"{prefix(frequency, code)}{latch}_{quantity}"
        get[quantity] = values[name]
        if not get[quantity] > 0:
            raise RegenerationError(f"{name} = {get[quantity]}: not a measured integral")
    return get["qgm"] / get["t"], get["qvsd"] / get["qids"], get


def figures(values):
    """The printed figures from the AC runs and from the integrals over the latching half of each latch.

    g_m,56 over g_ds,14 is the incremental product. The speed figure takes g_m,56 and R_on,14 at the
    highest input frequency and C_out from the output admittance at half that frequency.
    """
    checked(values)
    products, incremental, speeds, printed = {}, {}, {}, {}
    for code in CODES:
        for latch in LATCHES:
            gm56, ron14, get = latch_terms(values, FIN, code, latch)
            products[code, latch] = gm56 * ron14
            incremental[code, latch] = get["qgm"] / get["qgds"]
            printed[f"gm56_ron14_{latch}_code{code}"] = gm56 * ron14
            if code == 32 and latch == "master":
                printed["gm56_ms_code32"] = 1e3 * gm56
                printed["ron14_ohm_code32"] = ron14
                printed["ron14_incremental_ohm_code32"] = get["t"] / get["qgds"]

            gm56_fast, ron14_fast, _ = latch_terms(values, FIN_FAST, code, latch)
            yr, yi = values[f"c{code}_{latch}_out_yr"], values[f"c{code}_{latch}_out_yi"]
            capacitance, _ = side_admittance(yr, yi, FIN_FAST / 2)
            speeds[code, latch] = regeneration_speed(gm56_fast, ron14_fast, capacitance, FIN_FAST)
            printed[f"cout_ff_{latch}_code{code}"] = 1e15 * capacitance
            printed[f"regeneration_speed_{latch}_code{code}"] = speeds[code, latch]
            if code == 32 and latch == "master":
                printed["gm56_ms_fast_code32"] = 1e3 * gm56_fast
                printed["ron14_ohm_fast_code32"] = ron14_fast

    fast = prefix(FIN_FAST, 32)
    slow = prefix(FIN, 32)
    printed["balanced_level_mv"] = 500 * (values[f"{slow}level_i"] + values[f"{slow}level_q"])
    printed["tie_current_ua"] = 1e6 * values[f"{slow}tie"]
    printed["tie_current_fast_ua"] = 1e6 * values[f"{fast}tie"]
    printed["clock_swing_mv"] = 1e3 * clock_amplitude(values, FIN, 32)
    printed["clock_swing_fast_mv"] = 1e3 * clock_amplitude(values, FIN_FAST, 32)
    for pin in ("p", "n"):
        printed[f"clock_cin_ck{pin}_ff"] = 1e15 * pin_capacitance(values[f"c32_{tag(FIN)}_pin{pin}_yi"], FIN)
    printed["gm56_over_gds14_min"] = min(incremental.values())
    printed["gm56_ron14_min"] = min(products.values())
    printed["regeneration_speed_min"] = min(speeds.values())
    return printed


# runs

def deck(corner, heading, parameters, control):
    settings = "\n".join(f".param {name}={value:.8g}" for name, value in parameters.items())
    return "\n".join([f"div2 regeneration: {heading}", corner.includes(blocks=["cml_div2"]), settings, CIRCUIT, ".control",
                      "set num_threads=1", *control, ".endc", ".end", ""])


def small_signal(corner):
    parameters = {"code_iq": 32, "fin": FIN, "ctune": 0, "idrive": 0}
    written = corner.folder / VALUES
    written.unlink(missing_ok=True)
    run(deck(corner, "clock and output admittances at the balanced point", parameters, small_signal_control()),
        corner.folder, "ac")
    return measures(written.read_text(), small_signal_names())


def transient(corner, found, frequency, code, capacitance, current):
    parameters = {"code_iq": code, "fin": frequency, "ctune": capacitance, "idrive": current}
    heading = f"g_m,56 and R_on,14 at trim_iq {code}, {frequency / 1e9:g} GHz"
    text = run(deck(corner, heading, parameters, transient_control(found, frequency, code)),
               corner.folder, f"tran_{prefix(frequency, code)[:-1]}")
    return measures(text, transient_names(frequency, code))


def calibrate(corner, found, capacitance, conductance, target):
    """Drive current that gives the oscillator's swing at the pins at 7.68 GHz and code 32, and that run's values."""
    current = drive_current(target, conductance)
    for _ in range(CALIBRATION_RUNS):
        values = transient(corner, found, FIN, 32, capacitance, current)
        swing = clock_amplitude(values, FIN, 32)
        print(f"drive {current * 1e3:.4g} mA: clock {swing * 1e3:.4g} mV", file=sys.stderr)
        if abs(swing / target - 1) <= SWING_TOLERANCE:
            return current, values
        current *= target / swing
    raise RegenerationError(f"clock swing {swing * 1e3:.4g} mV after {CALIBRATION_RUNS} runs, "
                            f"{target * 1e3:.4g} mV wanted")


def main():
    corner = Corner()
    found = latch_devices(corner.netlist.read_text())
    check_widths(found, latch_devices((ROOT / "build" / "cells" / f"{CELL}.spice").read_text()))
    for latch, roles in found.items():
        for role, chosen in roles.items():
            print(f"{latch} {role}: {', '.join(device.path for device in chosen)}", file=sys.stderr)

    values = small_signal(corner)
    tuning = {(frequency, code): tuning_capacitance(values[f"c{code}_{tag(frequency)}_tank_yi"], frequency)
              for frequency in (FIN, FIN_FAST) for code in CODES}
    target = oscillator_swing(corner.vdd)
    current, calibrated = calibrate(corner, found, tuning[FIN, 32], values[f"c32_{tag(FIN)}_tank_yr"], target)
    values.update(calibrated)

    # the drive found at 7.68 GHz is kept at 8.9 GHz, as a real tank's current is
    for frequency in (FIN, FIN_FAST):
        for code in CODES:
            if (frequency, code) != (FIN, 32):
                values.update(transient(corner, found, frequency, code, tuning[frequency, code], current))

    printed = figures(values)
    printed["clock_target_mv"] = 1e3 * target
    printed["clock_drive_ma"] = 1e3 * current
    printed["clock_tuning_ff"] = 1e15 * tuning[FIN, 32]
    printed["clock_tuning_fast_ff"] = 1e15 * tuning[FIN_FAST, 32]
    for name, value in printed.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, RegenerationError, OSError) as error:
        print(f"div2_gm_tb failed: {error}", file=sys.stderr)
        sys.exit(1)
