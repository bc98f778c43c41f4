#!/usr/bin/env python3

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TESTBENCH = Path(__file__).resolve().parent / "logic_reset" / "reset_tb.sv"
PACKAGE = "ctrl_pkg.sv"

CASES = [(inputs, clocks) for clocks in ("hold", "toggle") for inputs in ("x", "0", "1")]
RESULT = re.compile(r"reset_tb inputs=(\S+) clocks=(\S+) unknown=(\d+)")
TIMEOUT_S = 120


class ResetTestError(Exception):
    pass


def sources():
    package = RTL / PACKAGE
    modules = sorted(path for path in RTL.glob("*.sv") if path.name != PACKAGE)
    if not package.is_file() or not modules:
        raise ResetTestError(f"no RTL under {RTL}")
    return [package, *modules, TESTBENCH]


def parse_report(text, inputs, clocks):
    """Unknown-bit count of one vvp run; any other line, or a missing one, is an error."""
    found = None
    done = False
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line == "reset_tb done":
            done = True
            continue
        match = RESULT.fullmatch(line)
        if not match or found is not None:
            raise ResetTestError(f"unparsed line: {line!r}")
        if (match[1], match[2]) != (inputs, clocks):
            raise ResetTestError(f"report of another case: {line!r}")
        found = int(match[3])
    if found is None or not done:
        raise ResetTestError(f"incomplete report of inputs={inputs} clocks={clocks}")
    return found


def run(work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"missing tool: {tool}")
    work.mkdir(parents=True, exist_ok=True)
    compiled = work / "reset_tb.vvp"

    build = subprocess.run(
        ["iverilog", "-g2012", "-s", "reset_tb", "-o", str(compiled), *map(str, sources())],
        capture_output=True, text=True, timeout=TIMEOUT_S,
    )
    (work / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not compiled.is_file():
        raise ResetTestError("iverilog failed:\n" + build.stdout + build.stderr)

    total = 0
    for inputs, clocks in CASES:
        result = subprocess.run(
            ["vvp", "-n", str(compiled), f"+inputs={inputs}", f"+clocks={clocks}"],
            capture_output=True, text=True, timeout=TIMEOUT_S, cwd=work,
        )
        (work / f"vvp_{inputs}_{clocks}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise ResetTestError(f"vvp failed for inputs={inputs} clocks={clocks}:\n{result.stderr}")
        unknown = parse_report(result.stdout, inputs, clocks)
        print(f"inputs {inputs}, clocks {clocks}: {unknown} unknown output bits")
        total += unknown
    return total


def main(argv):
    if len(argv) > 2:
        print("usage: logic_reset.py [WORK_FOLDER]", file=sys.stderr)
        return 2
    given = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    try:
        if given:
            total = run(Path(given))
        else:
            with tempfile.TemporaryDirectory(prefix="logic_reset_") as folder:
                total = run(Path(folder))
    except (ResetTestError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknown = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
