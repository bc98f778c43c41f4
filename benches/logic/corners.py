#!/usr/bin/env python3
"""Writes corners.svh, the analog figures of the logic bench's model at tt, ss and ff.

    python3 benches/logic/corners.py RUN_FOLDER

RUN_FOLDER is the folder of a `signoff sim signoff/alcove.toml vco --corner tt,ss,ff` run; its
tuning.csv and hold.txt of each corner give the band curves.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from alcove import tuning  # noqa: E402
import vco  # noqa: E402

CORNERS = ("tt", "ss", "ff")
VDD = {"tt": 1.2, "ss": 1.14, "ff": 1.26}

# the vco run that made the tables; quoted in the include
VCO_RUN = "signoff sim signoff/alcove.toml vco --corner tt,ss,ff on commit ed2a2f4, schematic"

# typed in from the block benches, schematic, each with its run
TYPED = {
    # bias_tb (doc/notes/bias.rst)
    "vmid": {"tt": 0.600, "ss": 0.570, "ff": 0.630},
    # cp_tb, up current at 0.6 V and gain 01, signoff sim at each corner (doc/notes/pump.rst)
    "icp01_ma": {"tt": 0.263, "ss": 0.222, "ff": 0.290},
    # lpf_tb, earlier runner, not rerun (doc/notes/pump.rst)
    "r_kohm": {"tt": 9.30, "ss": 10.43, "ff": 8.30},
    "c1_pf": {"tt": 24.01, "ss": 26.42, "ff": 21.61},
    "c2_pf": {"tt": 1.21, "ss": 1.27, "ff": 1.19},
    # cp_tb preset_cap_settle_ns from 0 V, signoff sim at each corner; gives the follower's resistance
    "preset_cap_settle_ns": {"tt": 1226.0, "ss": 1652.0, "ff": 904.0},
    # pfd_tb reset pulse; a ref edge 222 ps after en is missed at ss, 372 ps answered, 202 to 211 ps answered at tt and ff
    "pfd_reset_ns": {"tt": 0.348, "ss": 0.490, "ff": 0.254},
    "pfd_recovery_ns": {"tt": 0.2, "ss": 0.3, "ff": 0.2},
    # vtmon_tb switching points (doc/notes/bias.rst)
    "hi_rise_v": {"tt": 0.759, "ss": 0.722, "ff": 0.795},
    "hi_fall_v": {"tt": 0.738, "ss": 0.699, "ff": 0.777},
    "lo_fall_v": {"tt": 0.439, "ss": 0.416, "ff": 0.463},
    "lo_rise_v": {"tt": 0.459, "ss": 0.437, "ff": 0.480},
    # wakeup_tb in CI run 6: I divides with full swing this long after vco_en
    "divide_ns": {"tt": 15.6, "ss": 19.5, "ff": 13.4},
    # fbdiv_release_tb, signoff sim at each corner on c84ee06: the regular edges' latency after fb_rstb
    # rises (smallest of 16 release phases), the early edge after fb_rstb, and the kit flip-flop's delay
    # from the ref edge to fb_rstb, which the logic's own release path has too
    "latency_fixed_ns": {"tt": 0.146, "ss": 0.301, "ff": 0.027},
    "early_min_ns": {"tt": 0.339, "ss": 0.480, "ff": 0.248},
    "early_max_ns": {"tt": 0.616, "ss": 0.766, "ff": 0.512},
    "release_flop_ns": {"tt": 0.247, "ss": 0.346, "ff": 0.174},
    # iq_duty, I/Q error and duty of the buffer outputs at the mixer load at each end of the trims
    # (trim_iq 0 with duty code 0, 63 with 15), signoff sim at each corner on commit 4bf4769
    "iq_at_0_deg": {"tt": 5.330, "ss": 6.161, "ff": 7.027},
    "iq_at_63_deg": {"tt": -5.265, "ss": -6.080, "ff": -6.946},
    "duty_i_at_0": {"tt": 45.344, "ss": 43.647, "ff": 45.903},
    "duty_i_at_15": {"tt": 54.017, "ss": 56.059, "ff": 53.287},
    "duty_q_at_0": {"tt": 44.844, "ss": 42.691, "ff": 45.703},
    "duty_q_at_15": {"tt": 53.697, "ss": 55.492, "ff": 53.110},
    # iqdet_tb (doc/notes/iqdet.rst): gains and the decision error left after swap averaging
    "phase_gain_mv": {"tt": 2.73, "ss": 2.02, "ff": 2.96},
    "duty_gain_mv": {"tt": 6.06, "ss": 7.17, "ff": 5.37},
    "residual_deg": {"tt": 0.074, "ss": 0.164, "ff": 0.032},
}

def band_curves(folder, corner):
    """Centre, slope, curvature and cubic term of each band about the middle of the window."""
    bands, vtune, freq = tuning.read_table(folder / corner / "tuning.csv")
    vdd = VDD[corner]
    low, high = 0.3, vdd - 0.3
    if abs(vtune[0] - low) > 1e-6 or abs(vtune[-1] - high) > 1e-6 or len(bands) != 32:
        raise SystemExit(f"{corner}: tuning.csv is not 32 bands at {low} and {high} V")
    levels = numpy.array([low, vdd / 2, high])
    held = vco.hold_figures(folder / corner / vco.HOLD_WAVE, levels, 1)[0]
    half = (high - low) / 2

    # local slope at the middle from the held run's two 20 mV steps, its ratio to the window slope
    # of the reference band, and the bow of that band from its middle against its own two edges
    reference = tuning.reference_band(vtune, freq, low, high, vdd / 2, vco.TARGET)
    kvco_mid = (held[1] - held[2]) / (2 * vco.STEP)
    ratio = (freq[reference, -1] - freq[reference, 0]) / (high - low) / kvco_mid
    bow = held[0] / ((held[3] + held[4]) / 2) - 1

    curves = []
    for row in freq:
        mean = (row[0] + row[1]) / 2
        slope = (row[1] - row[0]) / (high - low)
        centre = mean * (1 + bow)
        local = slope / ratio
        curves.append((centre / 1e9, local / 1e9, (mean - centre) / half**2 / 1e9, (slope - local) / half**2 / 1e9))
    return low, high, curves, kvco_mid, ratio, bow, reference


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run_folder", type=Path)
    args = parser.parse_args()

    lines = [
        "// generated by benches/logic/corners.py; do not edit",
        f"// band curves: {VCO_RUN}",
        "// other figures: block benches, as listed in corners.py",
        "",
        "task load_corner(input integer index);",
        "  case (index)",
    ]
    for index, corner in enumerate(CORNERS):
        low, high, curves, kvco_mid, ratio, bow, reference = band_curves(args.run_folder, corner)
        lines.append(f"    {index}: begin")
        lines.append(f'      corner_name = "{corner}";')
        lines.append(f"      // reference band {reference}, Kvco at the middle {kvco_mid / 1e6:.1f} MHz/V, "
                     f"window slope / Kvco {ratio:.4f}, bow {bow * 100:+.4f}%")
        lines.append(f"      vdd = {VDD[corner]:.3f};")
        lines.append(f"      window_low = {low:.3f};")
        lines.append(f"      window_high = {high:.3f};")
        for name, values in TYPED.items():
            if name == "preset_cap_settle_ns":
                continue
            lines.append(f"      {name} = {values[corner]:.4f};")
        settle = TYPED["preset_cap_settle_ns"][corner]
        follower = settle / (math.log(TYPED["vmid"][corner] / 0.01) * TYPED["c1_pf"][corner]) - TYPED["r_kohm"][corner]
        lines.append(f"      preset_kohm = {follower:.3f};")
        for code, (centre, slope, curve, cube) in enumerate(curves):
            lines.append(f"      centre_ghz[{code}] = {centre:.6f}; slope_ghz_per_v[{code}] = {slope:.6f}; "
                         f"curve_ghz_per_v2[{code}] = {curve:.6f}; cube_ghz_per_v3[{code}] = {cube:.6f};")
        lines.append("    end")
    lines += [
        '    default: $fatal(1, "no corner %0d", index);',
        "  endcase",
        "  band_step_ln = $ln(centre_ghz[0] / centre_ghz[31]) / 31.0;",
        "endtask",
        "",
    ]
    (Path(__file__).parent / "corners.svh").write_text("\n".join(lines))


if __name__ == "__main__":
    main()
