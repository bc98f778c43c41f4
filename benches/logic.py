#!/usr/bin/env python3
"""The logic's two figures: failed checks of the closed-loop bench, and unknown outputs of the reset test."""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import logic_bench  # noqa: E402

ROOT = logic_bench.ROOT
RESET_TIMEOUT_S = 600
# the cases that calibrate from reset as the IP does after power-up
CALIBRATING = ("spot", "relock")


def reset_test(work):
    """reset_unknown from benches/logic_reset.py, or None with the reason when it did not report."""
    try:
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic_reset.py"), str(work)],
                              capture_output=True, text=True, timeout=RESET_TIMEOUT_S, cwd=ROOT)
    except subprocess.TimeoutExpired:
        return None, f"timed out after {RESET_TIMEOUT_S} s"
    (work / "reset.log").parent.mkdir(parents=True, exist_ok=True)
    (work / "reset.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        return None, f"exit {done.returncode}: {done.stderr.strip()[-500:]}"
    try:
        return logic_bench.reset_figure(done.stdout), ""
    except logic_bench.BenchError as error:
        return None, str(error)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    started = logic_bench.children_cpu()

    unknown, reason = reset_test(work / "reset")
    if unknown is None:
        print(f"reset test did not report: {reason}", file=sys.stderr)

    results = logic_bench.run_all(work / "loop")
    failures = 0
    for result in results:
        failures += result.failures
        for item, passed, details in result.checks:
            if not passed:
                print(f"failed {item}: {details}")
        for problem in result.problems:
            print(f"problem in {result.name} {result.corner}: {problem}")
        if not result.ended:
            print(f"case {result.name} {result.corner} did not report to its end")
        for name, value in result.figures.items():
            print(f"{name} = {value:g}")
        print(f"case {result.name} {result.corner}: {len(result.checks)} checks, {result.failures} failed, "
              f"{result.cpu_s:.1f} CPU s")

    print(f"failures = {failures}")

    # trim_end and detector_stuck at the end of each full calibration from reset
    flags = [value for result in results for name, value in result.figures.items() if name.endswith("_trim_flags")]
    calibrating = sum(1 for name, _, _ in logic_bench.CASES if name in CALIBRATING)
    if len(flags) == calibrating:
        print(f"calibration_trim_flags = {sum(flags):g}")
    else:
        print(f"{len(flags)} of {calibrating} full calibrations reported their trim flags", file=sys.stderr)
    if unknown is not None:
        print(f"reset_unknown = {unknown}")
    print(f"cpu_s = {logic_bench.children_cpu() - started:.1f}")
    return 0 if unknown is not None else 1


if __name__ == "__main__":
    sys.exit(main())
