"""The handed-over case c-lvs-damage (tests/fixtures/c-lvs-damage/case.json, issue 35):
LVS of the tile as `gen` writes it, against copies of its schematic damaged in one place.

The case's gen command runs as written (shlex-split, no shell) into a fresh folder; the
GDS stays as gen drew it; each damage edits one line of a copy of vfa_tile.spice; the
package's own LVS (`signoff.lvs.run_lvs`, the function the sign-off calls) must fail it.
The edits are read from the case's words (the line's start, the two port names, the
old and new width), so the test does what the case says, not a copy of it.

The landed LVS passed both: netgen matches a top cell's pins by name (a GDS has no pin
order), so a swap in the top `.subckt` line changes nothing it sees; and the kit's setup
merges parallel devices (w add), so one unit of nine 1.5 % wide is 0.17 % of the sum,
inside the kit's 1 %.  Now the top line must list the pins in the views' order, and a
second netgen comparison, with no parallel or series merging, sets each drawn device
against one schematic device.

Beyond the case (other inputs): the same unit 1.5 % narrow, one segment of a series
resistor chain 1.7 % long (series merging hides it the same way: l add), vdd and vss
exchanged in the top line, two ports exchanged in the modulator's own line on the
modulator's own GDS; and inside the kit's tolerance (0.5 %) the same edits pass, so the
per-device comparison is the kit's 1 %, not tighter.
"""
import json
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

import pytest

from vufemtoamp.blocks.tile.block import Tile
from vufemtoamp.signoff import extract, lvs

pytestmark = pytest.mark.xdist_group("c-lvs-damage")    # one gen, one worker
ROOT = Path(__file__).resolve().parents[1]
CASE = json.loads((Path(__file__).parent / "fixtures" / "c-lvs-damage" / "case.json").read_text())
DAMAGES = {d["id"]: d for d in CASE["damages"]}
CELL = "vfa_tile"
PINS = Tile().pins                     # the order of vfa_tile.sym, .v and instance lines


# --- the edits, read from the case's words ----------------------------------------

def swap_ports(text: str, line_start: str, a: str, b: str) -> str:
    """Exchange ports a and b in the one line that starts with line_start."""
    lines = text.splitlines(keepends=True)
    hits = [i for i, ln in enumerate(lines) if ln.startswith(line_start)]
    assert len(hits) == 1, (line_start, hits)
    tok = lines[hits[0]].split()
    ia, ib = tok.index(a), tok.index(b)
    tok[ia], tok[ib] = tok[ib], tok[ia]
    lines[hits[0]] = " ".join(tok) + "\n"
    return "".join(lines)


def set_param(text: str, line_start: str, key: str, old: str, new: str) -> str:
    """key=old -> key=new in the one line that starts with line_start."""
    lines = text.splitlines(keepends=True)
    hits = [i for i, ln in enumerate(lines) if ln.startswith(line_start)]
    assert len(hits) == 1, (line_start, hits)
    ln, n = re.subn(rf"(?<=\s){key}={re.escape(old)}(?=\s|$)", f"{key}={new}", lines[hits[0]])
    assert n == 1, (lines[hits[0]], key, old)
    lines[hits[0]] = ln
    return "".join(lines)


def case_edit(damage: dict, text: str) -> str:
    e = damage["edit"]
    start = re.search(r"starts '([^']+)'", e).group(1)
    m = re.search(r"exchange the two port names '(\S+)' and '(\S+)'", e)
    if m:
        return swap_ports(text, start, m.group(1), m.group(2))
    m = re.search(r"(\w+)=([\d.]+) -> \1=([\d.]+)", e)
    assert m, e
    return set_param(text, start, m.group(1), m.group(2), m.group(3))


def one_line_differs(a: str, b: str) -> bool:
    la, lb = a.splitlines(), b.splitlines()
    return len(la) == len(lb) and sum(x != y for x, y in zip(la, lb)) == 1


# --- the case's inputs ------------------------------------------------------------

@pytest.fixture(scope="module")
def genout(tmp_path_factory):
    """The case's gen command as written, OUT/ a fresh folder."""
    cmd = CASE["make_inputs"].split("  (")[0]
    out = tmp_path_factory.mktemp("c-lvs-damage") / "out"
    argv = [a.replace("OUT/", f"{out}/") for a in shlex.split(cmd)]
    assert argv[0] == "vufemtoamp"
    argv[0] = str(Path(sys.prefix) / "bin" / "vufemtoamp")
    env = {k: v for k, v in os.environ.items() if not k.startswith("VUFEMTOAMP_")}
    p = subprocess.run(argv, capture_output=True, text=True, env=env)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    return out


def _lvs(out: Path, text: str, tmp_path: Path, cell: str = CELL, pins=PINS):
    return lvs.run_lvs(out / f"{cell}.gds", cell, text, pins, tmp_path / "lvs")


def test_case_command_is_the_readmes():
    readme = " ".join((ROOT / "README.md").read_text().split())
    cmd = CASE["make_inputs"].split("  (")[0]
    assert f".venv/bin/{cmd.replace('OUT/', 'build/')}" in readme
    assert CASE["must_run_in_ci"] and set(DAMAGES) == {"port_swap_top",
                                                       "unit_width_just_past_tolerance"}


def test_undamaged_passes_and_views_share_the_pin_order(genout, tmp_path):
    text = (genout / f"{CELL}.spice").read_text()
    assert extract.parse_subckts(text)[CELL].ports == PINS
    sym = (genout / f"{CELL}.sym").read_text()
    assert tuple(re.findall(r"^B 5 .*?\{name=(\S+) ", sym, re.M)) == PINS
    v = (genout / f"{CELL}.v").read_text()
    head = re.search(rf"module {CELL}\s*\(([^)]*)\)", v).group(1)
    assert tuple(item.split()[-1].lstrip("\\") for item in head.split(",")) == PINS
    verdict = _lvs(genout, text, tmp_path)
    assert verdict.passed, verdict.reasons()
    assert verdict.port_order_ok and verdict.units_ok


@pytest.mark.parametrize("did", sorted(DAMAGES))
def test_case_damage_fails_lvs(genout, tmp_path, did):
    damage = DAMAGES[did]
    assert "FAIL" in damage["expect"]
    text = (genout / f"{CELL}.spice").read_text()
    bad = case_edit(damage, text)
    assert one_line_differs(text, bad)
    v = _lvs(genout, bad, tmp_path)
    assert not v.passed, v.reasons()
    if did == "port_swap_top":
        # netgen alone still matches (by name); the order of the line is what fails
        assert v.unique_match and not v.property_errors and v.units_ok
        assert not v.port_order_ok and not v.pins_match
        assert v.ports_schematic.index("iin") == PINS.index("clk")
        assert any(r.startswith("port order") for r in v.reasons())
    else:
        # merged (the kit's setup) it passes; each device against one device fails
        assert v.unique_match and not v.property_errors and v.pins_match
        assert v.units_match and v.unit_property_errors
        assert any("Ma1_3" in p and '"1.015"' in p for p in v.unit_property_errors)


# other inputs than the case's: (line start, key, old, new, fails, the kit's merged
# comparison sees it too).  The splitter's Ma units are nine in parallel (w adds, l must
# be equal to merge); the shifter's RD segments are eight in series (l adds); the
# modulator's CC units are two MIMs in parallel.
OTHER = {
    "unit_w_minus_1p5pct": ("XMa1_3 ", "w", "1", "0.985", True, False),
    "unit_w_plus_0p5pct": ("XMa1_3 ", "w", "1", "1.005", False, False),
    "unit_l_minus_1p5pct": ("XMa1_3 ", "l", "4", "3.94", True, True),
    "series_r_l_plus_1p7pct": ("XRD_3 ", "l", "15", "15.25", True, False),
    "series_r_l_minus_1p7pct": ("XRD_3 ", "l", "15", "14.75", True, False),
    "series_r_l_plus_0p5pct": ("XRD_3 ", "l", "15", "15.07", False, False),
    "mim_unit_w_plus_1p6pct": ("XCC_0 ", "w", "4.85", "4.93", True, True),
}


@pytest.mark.parametrize("name", sorted(OTHER))
def test_other_size_damages(genout, tmp_path, name):
    start, key, old, new, fails, merged_sees = OTHER[name]
    text = (genout / f"{CELL}.spice").read_text()
    bad = set_param(text, start, key, old, new)
    assert one_line_differs(text, bad)
    v = _lvs(genout, bad, tmp_path)
    if not fails:
        assert v.passed, v.reasons()
        return
    assert not v.passed and not v.units_ok, v.reasons()
    dev = start.strip()[1:]
    assert any(dev in p and f'"{new}"' in p for p in v.unit_property_errors), v.reasons()
    # merged (the kit's setup), a unit of a sum inside 1 % is not seen
    assert bool(v.property_errors or not v.unique_match) == merged_sees, v.reasons()


@pytest.mark.parametrize("cell,a,b", [(CELL, "vdd", "vss"), ("vfa_modulator", "clk", "iin")])
def test_other_port_swaps(genout, tmp_path, cell, a, b):
    text = (genout / f"{cell}.spice").read_text()
    pins = extract.parse_subckts(text)[cell].ports
    if cell != CELL:                   # the tile's own clean run is the test above
        assert _lvs(genout, text, tmp_path / "ok", cell, pins).passed
    bad = swap_ports(text, f".subckt {cell} ", a, b)
    assert one_line_differs(text, bad)
    v = _lvs(genout, bad, tmp_path / "bad", cell, pins)
    assert not v.passed and not v.port_order_ok, v.reasons()
    assert v.unique_match and v.units_ok          # netgen, by name, sees no fault
