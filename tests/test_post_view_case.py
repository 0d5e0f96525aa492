"""The handed-over case c-post-view (tests/fixtures/c-post-view/case.json, issue 38): the
tile's sign-off with its post-layout benches handed the schematic.

The case's patch is applied to a copy of the package (never to the product): in
blocks/tile/signoff.py, the one call that submits the tile's post_layout for view "post"
gets the schematic netlist (pre_net) where it passes the C extraction (nets["c"]).  The
patched copy's sign-off benches (signoff.post_benches, what `signoff tile` runs after
the extraction) then run in their own process on make tile's own extraction: they must
not produce a post figure, and must FAIL naming the view and the netlist.  On the landed
product (before issue 38) they ran the schematic twice and printed post = pre to every
digit (full scale tt 27 C 2.866 / 2.866 nA), and every test passed.

The rest of what the case expects is held on make tile's own run (tests/test_make_tile.py):
the sign-off's "view netlists" row (the post result ran this extraction, byte for byte;
the pre result the schematic), the record in tile_post.json against the file on disk, the
post full scale against the pre one plus what the extraction's packet-node wiring adds,
and no post point failing where the open list does not name it (ll -20 C passes).  Other
netlists handed to a view (the schematic to post or the extraction to pre, another
extraction, a result that records nothing): tests/test_post_view.py and
tests/test_signoff_flow.py.

Cost: the patched copy stops its post bench at once; its pre bench (the schematic's
floor ramp and one 1 nA conversion) runs to the end, about a minute of one core.
"""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).with_name("cases")))
import characterized  # noqa: E402

pytestmark = pytest.mark.xdist_group("make_tile")        # reads make tile's extraction
ROOT = Path(__file__).resolve().parents[1]
CASE = json.loads((Path(__file__).parent / "fixtures" / "c-post-view" / "case.json").read_text())
TARGET = "src/vufemtoamp/blocks/tile/signoff.py"

RUN = """
import json, sys
from dataclasses import asdict
from pathlib import Path
from vufemtoamp.blocks.tile import signoff
from vufemtoamp.blocks.tile.block import Tile
from vufemtoamp.signoff import extract
folder, c_net = Path(sys.argv[1]), Path(sys.argv[2])
tile = Tile()
pre_net = extract.schematic_netlist(tile.spice(), folder / "pre" / f"{tile.cell}.spice")
rows, _ = signoff.post_benches(tile, folder, {"c": c_net}, pre_net, short=True,
                               power=False, write_results=False)
print(json.dumps(dict(module=signoff.__file__, rows=[asdict(r) for r in rows])))
"""


def patched_copy(dest: Path) -> Path:
    """A copy of the package with the case's patch: the post call's nets["c"] -> pre_net.
    The call is found by what the case says it is (tb.post_layout submitted for view
    "post"); it must be there exactly once, with the C extraction, or the case is stale."""
    shutil.copytree(ROOT / "src" / "vufemtoamp", dest / "vufemtoamp",
                    ignore=shutil.ignore_patterns("__pycache__"))
    f = dest / TARGET.removeprefix("src/")
    text = f.read_text()
    calls = list(re.finditer(r'pool\.submit\(tb\.post_layout,\s*nets\["c"\],\s*"post"', text))
    assert len(calls) == 1, f"the case's call is not in {TARGET} once: {len(calls)}"
    (m,) = calls
    f.write_text(text[:m.start()] + m.group(0).replace('nets["c"]', "pre_net") + text[m.end():])
    return dest


def test_case_names_the_patch_and_what_must_fail():
    assert CASE["must_run_in_ci"] is True
    assert "pre_net" in CASE["patch_on_a_copy"] and 'nets["c"]' in CASE["patch_on_a_copy"]
    assert TARGET.removeprefix("src/vufemtoamp/") in CASE["patch_on_a_copy"]


def test_the_patched_sign_off_makes_no_post_figure_and_fails(tmp_path_factory, tmp_path):
    made = characterized.get(tmp_path_factory)
    c_net = made.build / "signoff" / "tile" / "extract_c" / "vfa_tile.c.bench.spice"
    assert c_net.is_file(), c_net
    src = patched_copy(tmp_path / "src")
    env = dict(os.environ, PYTHONPATH=str(src), VUFEMTOAMP_BUILD=str(tmp_path / "build"))
    p = subprocess.run([sys.executable, "-c", RUN, str(tmp_path / "so"), str(c_net)],
                       capture_output=True, text=True, env=env, cwd=tmp_path)
    assert p.returncode == 0, p.stderr[-3000:]
    out = json.loads(p.stdout.strip().splitlines()[-1])
    assert Path(out["module"]).is_relative_to(src), out["module"]     # the copy ran
    rows = out["rows"]
    print("\n".join(f"{r['check']}: {r['status']} {r['note'][:160]}" for r in rows))
    assert not [r for r in rows if r["check"].startswith("post ")], rows   # no post figure
    bad = [r for r in rows if r["status"] == "FAIL"]
    assert bad and "view 'post'" in bad[0]["note"] and "schematic" in bad[0]["note"], rows
    assert str(tmp_path / "so" / "pre" / "vfa_tile.spice") in bad[0]["note"], bad[0]
