import importlib.util
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from alcove.loopsim import level_at, read_vcd

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES = Path(__file__).parent / "cases"
PACKAGE = RTL / "ctrl_pkg.sv"
WRAPPER = RTL / "ctrl_cosim.v"
MODULES = sorted(path for path in RTL.glob("*.sv") if path != PACKAGE)
BUILD_LIMIT_S = 600

spec = importlib.util.spec_from_file_location("logic_reset", ROOT / "benches" / "logic_reset.py")
logic_reset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_reset)


def tool(name):
    path = shutil.which(name)
    assert path, f"missing tool: {name}"
    return path


def run(command, cwd, timeout=BUILD_LIMIT_S):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    assert result.returncode == 0, f"{command[0]} failed:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}"
    return result.stdout + result.stderr


def first_rise(changes, name):
    rises = [when for when, level in changes[name] if level == "1"]
    assert rises, f"{name} never rises"
    return rises[0]


def test_icarus_compiles(tmp_path):
    run([tool("iverilog"), "-g2012", "-o", str(tmp_path / "ctrl.vvp"), str(PACKAGE), *map(str, MODULES), str(WRAPPER)], tmp_path)


def test_yosys_maps_without_latch(tmp_path):
    files = " ".join(str(path) for path in [PACKAGE, *MODULES])
    script = (
        f"read_slang {files} --top ctrl; synth -top ctrl; stat; "
        "select -assert-none t:$_DLATCH* t:$_SR_* t:$dlatch* t:$adlatch t:$sr; "
        "select -assert-min 100 t:$_DFF*"
    )
    log = run([tool("yosys"), "-p", script], tmp_path)
    assert "Latch inferred" not in log


def test_cosim_library_clocks(tmp_path):
    tool("verilator")
    ngspice = tool("ngspice")

    started = time.monotonic()
    run([ngspice, "vlnggen", "--", "--top-module", "ctrl_cosim", str(WRAPPER), str(PACKAGE), *map(str, MODULES)], tmp_path)
    print(f"vlnggen build: {time.monotonic() - started:.1f} s")
    assert (tmp_path / "ctrl_cosim.so").is_file()

    # the deck lists the output nodes in the order that Verilator gives the two vectors
    ports = (tmp_path / "ctrl_cosim_obj_dir" / "outputs.h").read_text()
    assert ports.index("dout,16,0") < ports.index("dcode,28,0")

    shutil.copy(CASES / "ctrl_cosim.sp", tmp_path)
    log = run([ngspice, "-b", "ctrl_cosim.sp"], tmp_path)
    assert "failed to load simulation binary" not in log
    assert "error" not in log.lower()

    changes = read_vcd(tmp_path / "ctrl_cosim.vcd")
    release = first_rise(changes, "rst_n")
    enable = first_rise(changes, "en")
    assert 45e-9 < release < 55e-9
    assert release < enable < release + 100e-9
    assert level_at(changes, "preset", enable) == "1"

    state = lambda when: int("".join(level_at(changes, bit, when) for bit in ("s3", "s2", "s1", "s0")), 2)
    assert state(release) == 0
    assert state(enable) == 1

    # the oscillator starts with PRESET, 256 reference cycles after BIAS
    oscillator = first_rise(changes, "vco_en")
    assert state(oscillator) == 2
    assert oscillator - enable == pytest.approx(256 * 4166.67e-12, abs=20e-9)


def test_reset_report_known_answer():
    text = (CASES / "reset_known.txt").read_text()
    assert logic_reset.parse_report(text, "x", "toggle") == 3


@pytest.mark.parametrize("name", ["reset_garbled.txt", "reset_unfinished.txt"])
def test_reset_report_broken(name):
    with pytest.raises(logic_reset.ResetTestError):
        logic_reset.parse_report((CASES / name).read_text(), "x", "toggle")


def test_reset_report_other_case():
    with pytest.raises(logic_reset.ResetTestError):
        logic_reset.parse_report((CASES / "reset_known.txt").read_text(), "0", "hold")


def test_reset_report_empty():
    with pytest.raises(logic_reset.ResetTestError):
        logic_reset.parse_report("", "x", "toggle")
