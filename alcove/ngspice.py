import os
import re
import subprocess
from pathlib import Path

from alcove import blockfit

ROOT = Path(__file__).resolve().parent.parent

KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# levels above the leaf cells, in the order a deck must read them
BLOCKS = ["vco", "div2", "cml_div2", "fbdiv", "refdiv", "iqdet", "alcove"]

FAILURE = re.compile(r"(?im)^(error|fatal)\b.*|could not find|timestep too small|singular matrix|aborted")


class SimulationError(RuntimeError):
    pass


class Corner:
    """What signoff tells a command bench about its corner, read from the environment."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not environment.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        self.header = Path(environment["SIGNOFF_HEADER"])
        self.netlist = Path(environment["SIGNOFF_NETLIST"])
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.name = environment.get("SIGNOFF_CORNER", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")

    def includes(self, blocks=BLOCKS):
        """The corner's header and netlist, the given block levels, and the kit cells that they place.

        A bench's cell list names leaf cells, so a kit cell that only a block level places (fbdiv's
        sg13g2_buf_8) is missing from the corner's netlist; it is copied from the kit's library into
        kit_cells.spice in the run folder.
        """
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        placed = set()
        for name in blocks:
            placed.update(blockfit.placed_kit_cells((ROOT / "blocks" / f"{name}.spice").read_text()))
        defined = self.netlist.read_text().lower()
        missing = sorted(name for name in placed if f".subckt {name} " not in defined)
        if missing:
            cells = self.folder / "kit_cells.spice"
            cells.write_text(blockfit.subcircuits(KIT_LIBRARY.read_text(), missing))
            lines.append(f'.include "{cells}"')
        lines += [f'.include "{ROOT / "blocks" / (name + ".spice")}"' for name in blocks]
        return "\n".join(lines)


def run(deck_text, folder, name):
    """Run one deck in folder; return the log text. Any ngspice error is a failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = FAILURE.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0) if found else f"exit {done.returncode}"
        raise SimulationError(f"{deck}: {reason}")
    return text


def measures(text, names):
    """The named .meas results of a log; a missing or failed one is an error."""
    values = {}
    for name in names:
        found = re.search(rf"(?im)^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
        if not found or re.search(rf"(?im)^\s*meas\w*\s+\w+\s+{re.escape(name)}\b.*failed", text):
            raise SimulationError(f"measure {name} failed")
        values[name] = float(found.group(1))
    return values
