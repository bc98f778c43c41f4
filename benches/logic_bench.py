"""Closed-loop bench of ctrl: synthesis to flip-flops with an aperture, Icarus runs of each case, and their judgement."""

import re
import resource
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic"
SOURCES = ["top.sv", "model.sv"]
TOOLS = ["yosys", "iverilog", "vvp"]

# (case, corner, netlist); each is one vvp run. The synthesised netlist, whose flip-flops take data
# inside their aperture at random, runs the cases where clock crossings decide the result; the RTL
# runs the rest, several times faster.
CASES = [
    ("cold", "tt", "rtl"), ("cold", "ss", "rtl"), ("cold", "ff", "rtl"),
    ("spot", "ff", "gates"),
    ("decision", "tt", "rtl"), ("decision", "ss", "rtl"), ("decision", "ff", "rtl"),
    ("centre", "ss", "rtl"),
    ("relock", "tt", "gates"), ("relock", "ss", "gates"),
    ("fail", "tt", "rtl"),
    ("slow", "tt", "rtl"),
    ("phase", "tt", "gates"),
    ("registers", "tt", "rtl"),
]
SEED = 11
# a guard against a hung simulator; every case is bounded by its own cycle counts far below this
RUN_TIMEOUT_S = 600

FLIP_FLOPS = " ".join(
    f"-cell $_DFF_{kind}_ x" for kind in ("P", "N", "PN0", "PN1", "NN0", "NN1", "PP0", "PP1", "NP0", "NP1")
)

CHECK = re.compile(r"^logic: check (\S+) (pass|fail)(?: (.*))?$")
FIGURE = re.compile(r"^logic: figure (\S+) (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")
START = re.compile(r"^logic: case (\S+) (\S+) start$")
END = re.compile(r"^logic: case (\S+) (\S+) end checks=(\d+) failed=(\d+)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\S+\)$")


@dataclass
class CaseResult:
    name: str
    corner: str
    checks: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)
    started: bool = False
    ended: bool = False
    cpu_s: float = 0.0

    @property
    def failures(self):
        """Failed checks, plus one for each thing that kept the case from reporting in full."""
        count = sum(1 for _, passed, _ in self.checks if not passed) + len(self.problems)
        if not self.started or not self.ended:
            count += 1
        if not self.checks:
            count += 1
        return count


def parse(text, name, corner):
    """Reads the simulator's output of one case. Every line must be one of the bench's own."""
    result = CaseResult(name, corner)
    declared = None
    for line in text.splitlines():
        line = line.rstrip()
        if not line:
            continue
        if found := START.match(line):
            if (found[1], found[2]) != (name, corner) or result.started:
                result.problems.append(f"unexpected start: {line}")
            result.started = True
        elif found := CHECK.match(line):
            result.checks.append((found[1], found[2] == "pass", found[3] or ""))
        elif found := FIGURE.match(line):
            result.figures[found[1]] = float(found[2])
        elif found := END.match(line):
            if (found[1], found[2]) != (name, corner) or not result.started or result.ended:
                result.problems.append(f"unexpected end: {line}")
            result.ended = True
            declared = (int(found[3]), int(found[4]))
        elif FINISH.match(line):
            continue
        else:
            result.problems.append(f"unparsed line: {line}")
    if declared is not None:
        failed = sum(1 for _, passed, _ in result.checks if not passed)
        if declared != (len(result.checks), failed):
            result.problems.append(f"end line counts {declared} but {len(result.checks)} checks, {failed} failed were read")
    return result


class BenchError(RuntimeError):
    pass


RESET = re.compile(r"^reset_unknown = (\d+)$")


def reset_figure(text):
    """The one reset_unknown line of the reset test's output."""
    found = [int(match[1]) for line in text.splitlines() if (match := RESET.match(line.strip()))]
    if len(found) != 1:
        raise BenchError(f"reset test printed {len(found)} reset_unknown lines")
    return found[0]


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def missing_tools():
    return [tool for tool in TOOLS if shutil.which(tool) is None]


def synthesize(rtl, work):
    """ctrl as a netlist whose flip-flops are aperture_dff, from every .sv file under rtl."""
    files = rtl_files(rtl)
    script = work / "synth.ys"
    netlist = work / "ctrl_gates.v"
    script.write_text("\n".join([
        "read_slang " + " ".join(str(path) for path in files) + " --top ctrl",
        "synth -top ctrl -flatten",
        f"dfflegalize {FLIP_FLOPS}",
        f"techmap -map {BENCH / 'dffmap.v'}",
        "opt_clean",
        "stat",
        f"write_verilog -noattr {netlist}",
        "",
    ]))
    done = subprocess.run(["yosys", "-q", "-l", str(work / "synth.log"), "-s", str(script)],
                          capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    if done.returncode != 0 or not netlist.exists():
        raise BenchError(f"synthesis failed: {(done.stderr or done.stdout).strip()[-2000:]}")
    text = netlist.read_text()
    if "aperture_dff" not in text or re.search(r"\$_(DFF|SDFF|DFFE|DLATCH|SR)", text):
        raise BenchError("synthesis left flip-flops or latches that the bench does not model")
    return netlist


def rtl_files(rtl):
    files = sorted(rtl.glob("*.sv"), key=lambda path: (not path.name.endswith("_pkg.sv"), path.name))
    if not files:
        raise BenchError(f"no SystemVerilog under {rtl}")
    return files


def compile_bench(design, work, name):
    """design: the RTL files, or the netlist with the aperture flip-flop."""
    binary = work / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-I", str(BENCH), "-s", "logic_top", "-o", str(binary)]
    command += [str(BENCH / source) for source in SOURCES] + [str(path) for path in design]
    done = subprocess.run(command, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    if done.returncode != 0 or not binary.exists():
        raise BenchError(f"compile failed: {(done.stderr or done.stdout).strip()[-2000:]}")
    return binary


def run_case(binary, work, name, corner, netlist, seed=SEED):
    command = ["vvp", "-n", str(binary), f"+case={name}", f"+corner={corner}", f"+seed={seed}"]
    if netlist == "gates":
        command.append("+gates")
    log = work / f"{name}_{corner}_{netlist}.log"
    before = children_cpu()
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=RUN_TIMEOUT_S, cwd=work)
    except subprocess.TimeoutExpired:
        result = CaseResult(name, corner)
        result.problems.append(f"timed out after {RUN_TIMEOUT_S} s")
        return result
    log.write_text(done.stdout + done.stderr)
    result = parse(done.stdout, name, corner)
    result.cpu_s = children_cpu() - before
    if done.returncode != 0:
        result.problems.append(f"vvp exit {done.returncode}")
    for line in done.stderr.splitlines():
        if line.strip():
            result.problems.append(f"stderr: {line.strip()}")
    return result


def run_all(work, rtl=ROOT / "rtl", cases=CASES, seed=SEED):
    """All cases; a bench that can't build yields one result that holds the reason."""
    work.mkdir(parents=True, exist_ok=True)
    missing = missing_tools()
    if missing:
        result = CaseResult("build", "-")
        result.problems.append(f"missing tools: {' '.join(missing)}")
        return [result]
    try:
        binaries = {
            "rtl": compile_bench(rtl_files(rtl), work, "rtl"),
            "gates": compile_bench([BENCH / "aperture_dff.v", synthesize(rtl, work)], work, "gates"),
        }
    except (BenchError, subprocess.TimeoutExpired) as error:
        result = CaseResult("build", "-")
        result.problems.append(str(error))
        return [result]
    return [run_case(binaries[netlist], work, name, corner, netlist, seed) for name, corner, netlist in cases]
