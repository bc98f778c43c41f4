import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from alcove import blockfit

ROOT = Path(__file__).resolve().parent.parent

KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# levels above the leaf cells, in the order a deck must read them
BLOCKS = ["vco", "cml_div2", "fbdiv", "refdiv", "iqdet", "alcove"]

# kit transistors, which the kit defines as subcircuits around one device named n<model>
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

FAILURE = re.compile(r"(?im)^(error|fatal)\b.*|could not find|timestep too small|singular matrix|aborted")


class SimulationError(RuntimeError):
    pass


class NetlistError(SimulationError):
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


@dataclass
class Device:
    path: str
    model: str
    nets: tuple
    params: dict = field(default_factory=dict)

    @property
    def drain(self):
        return self.nets[0]

    @property
    def gate(self):
        return self.nets[1]

    @property
    def source(self):
        return self.nets[2]

    @property
    def width(self):
        """Total width in metres, w times m."""
        return number(self.params.get("w", "0")) * number(self.params.get("m", "1"))

    def probe(self, quantity, instance="xdut"):
        """ngspice's name for an operating-point value of the kit device inside the given instance."""
        return f"@n.{instance}.{self.path}.n{self.model}[{quantity}]"


def number(text):
    """A SPICE number with its scale suffix (2.6u, 5.0U, 1meg); anything else raises."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        raise NetlistError(f"not a number: {text!r}")
    return float(found.group(1)) * SCALE.get(found.group(2) or "", 1.0)


def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def read_subcircuits(text):
    """Every subcircuit of a netlist: name to (ports, instance lines)."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            if current in found:
                raise NetlistError(f"subcircuit {current} is defined twice")
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None and words[0][0] == "x":
            found[current][1].append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return found


def split_instance(words):
    """Name, nets, subcircuit or model, and parameters of an X line."""
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) < 2:
        raise NetlistError(f"instance without nets: {' '.join(words)}")
    return words[0], positional[:-1], positional[-1], params


def flatten(text, top):
    """The transistors of subcircuit top, flat, with nets named as an extraction names them (x1/n is x1_n)."""
    subcircuits = read_subcircuits(text)
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    devices = []

    def walk(name, prefix, binding):
        _, instances = subcircuits[name]
        for words in instances:
            instance, nets, model, params = split_instance(words)
            outer = tuple(binding.get(net, prefix.replace(".", "_") + net) for net in nets)
            if model in subcircuits:
                inner_ports = subcircuits[model][0]
                if len(inner_ports) != len(outer):
                    raise NetlistError(f"{prefix}{instance}: {len(outer)} nets for {len(inner_ports)} ports of {model}")
                walk(model, f"{prefix}{instance}.", dict(zip(inner_ports, outer)))
            elif model in MOS_MODELS:
                if len(outer) != 4:
                    raise NetlistError(f"{prefix}{instance}: a transistor with {len(outer)} nets")
                devices.append(Device(prefix + instance, model, outer, params))

    walk(top, "", {port: port for port in subcircuits[top][0]})
    return devices


def find(devices, model, gate, channel):
    """Transistors of the model with that gate whose drain and source are the two channel nets, either way round."""
    return [device for device in devices if device.model == model and device.gate == gate
            and {device.drain, device.source} == set(channel)]
