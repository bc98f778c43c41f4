"""The kit's space rules beside wide lines (Mn.e, Mn.f) on the drawn div2.

signoff's DRC runs the kit's KLayout deck, which takes these rules as the
separation of a metal from its own wide parts in shielded mode, where a wide
part's own edge shields it from a facing wide line; layout/wide_space.drc
takes the space on the merged metal instead. The GDS is the one that make
layout writes, which make test builds first.
"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/div2.gds"
RULES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
EXPECTED = [f"M{n}.{r}" for n in range(1, 6) for r in "ef"]


def test_wide_line_space():
    assert GDS.is_file(), f"{GDS} is missing: run make layout"
    assert RULES.is_file(), f"the kit's rule table {RULES} is missing"
    run = subprocess.run(
        ["klayout", "-b", "-r", str(ROOT / "layout/wide_space.drc"), "-rd", f"gds={GDS}", "-rd", f"rules={RULES}"],
        capture_output=True, text=True, timeout=600, check=False,
    )
    assert run.returncode == 0, run.stderr
    counts = {}
    where = []
    for line in run.stdout.splitlines():
        if m := re.fullmatch(r"(M\d\.[ef]) (\d+)", line):
            counts[m[1]] = int(m[2])
        elif line.startswith("  at "):
            where.append(f"{list(counts)[-1]}{line[4:]}")
        else:
            raise AssertionError(f"unparsed line from wide_space.drc: {line!r}")
    assert list(counts) == EXPECTED, run.stdout
    assert sum(counts.values()) == 0, "; ".join(where)
