"""The handed-over case c-second-opinion (tests/fixtures/c-second-opinion/case.json,
issue 50): two planted bugs, each applied alone to a copy of the package (never to the
product), each of which CI must catch.

  power_half               blocks/tile/bench.py, power_of's split-supply branch:
                           -0.5 * vdd_v * I per block instead of -vdd_v * I.
  floor_deck_without_temp  blocks/modulator/floor.sp without its `.temp ${temp}` line
                           (ngspice then runs at its default 27 C).

On the landed product (before issue 50) CI passed with either: the power read 1.16 uW
at tt 27 C (2.32 real) and the "85 C" floor was the 27 C one to every digit.  Here the
patched copy's own bench runs in its own process (the power at tt 27 C: one transient
and its operating point; the floor op and ramp at tt 85 C), and what it reports goes
through the same pairing and judge as make tile's figures (tests/test_second_opinion.py):
  * power_half: the copy's figure against its own operating point and against make
    tile's -- both outside the band (ratio 0.5);
  * floor_deck_without_temp: the runner refuses the run (ngspice said 27 C, the job 85 C);
    and with that refusal set aside, the op's 27 C current against make tile's 85 C ramp
    is outside the band by three decades.
Cost: about a minute of one core (the power transient), the rest seconds.
"""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from vufemtoamp.spec import second_opinion as so

sys.path.insert(0, str(Path(__file__).with_name("cases")))
import characterized  # noqa: E402
import second_pairs as sp  # noqa: E402

pytestmark = pytest.mark.xdist_group("make_tile")        # reads make tile's results
ROOT = Path(__file__).resolve().parents[1]
CASE = json.loads((Path(__file__).parent / "fixtures" / "c-second-opinion" / "case.json")
                  .read_text())
PATCH = {p["id"]: p for p in CASE["patches"]}

POWER_RUN = """
import json, sys
from dataclasses import asdict
from pathlib import Path
from vufemtoamp.blocks.tile import bench as tb
from vufemtoamp.blocks.tile.block import Tile
pw = tb.run_power(Tile(), ["tt"], [27.0], 8, Path(sys.argv[1]))
print(json.dumps(dict(module=tb.__file__, power=[asdict(p) for p in pw])))
"""

FLOOR_RUN = """
import json, sys
from pathlib import Path
from vufemtoamp.blocks.modulator import floor
from vufemtoamp.blocks.modulator.block import Modulator
from vufemtoamp.sim import runner
mod, out = Modulator(), {}
try:
    floor.run_floor(mod, ["tt"], [85.0], Path(sys.argv[1]) / "checked", ramp_s=0.02)
    out["refused"] = ""
except RuntimeError as e:
    out["refused"] = str(e)
# the refusal set aside: the op's own figure, as floor_of reads it
(r,) = runner.run(floor.floor_jobs(mod, ["tt"], [85.0]), Path(sys.argv[1]) / "raw",
                  progress=False)
f = floor.floor_of(r, mod)
out.update(module=floor.__file__, i_net_a=f.i_net_a, value_a=f.value_a, error=r.error)
print(json.dumps(out))
"""


def patched_copy(dest: Path, pid: str) -> Path:
    """A copy of the package with one of the case's patches, found by what the case says
    it is: exactly once, or the case is stale."""
    shutil.copytree(ROOT / "src" / "vufemtoamp", dest / "vufemtoamp",
                    ignore=shutil.ignore_patterns("__pycache__"))
    p = PATCH[pid]
    f = dest / p["file"].removeprefix("src/")
    text = f.read_text()
    if pid == "power_half":
        pat = r'by = \{k: -vdd_v \* m\[f"i_vdd_\{k\}"\] for k in SUPPLIES\}'
        new = 'by = {k: -0.5 * vdd_v * m[f"i_vdd_{k}"] for k in SUPPLIES}'
    else:
        pat, new = r"^\.temp \$\{temp\}\n", ""
    hits = re.findall(pat, text, re.M)
    assert len(hits) == 1, f"{pid}: the patched line is not in {p['file']} once: {len(hits)}"
    f.write_text(re.sub(pat, lambda _: new, text, flags=re.M))
    return dest


def run_copy(src: Path, code: str, folder: Path) -> dict:
    env = dict(os.environ, PYTHONPATH=str(src), VUFEMTOAMP_BUILD=str(folder / "build"))
    p = subprocess.run([sys.executable, "-c", code, str(folder / "run")], capture_output=True,
                       text=True, env=env, cwd=folder)
    assert p.returncode == 0, p.stderr[-3000:]
    out = json.loads(p.stdout.strip().splitlines()[-1])
    assert Path(out["module"]).is_relative_to(src), out["module"]      # the copy ran
    return out


def test_case_names_the_two_patches_and_what_must_fail():
    assert CASE["must_run_in_ci"] is True
    assert set(PATCH) == {"power_half", "floor_deck_without_temp"}
    assert all(p["expect"] == "at least one test fails" for p in CASE["patches"])
    assert "-0.5 * vdd_v" in PATCH["power_half"]["edit"]
    assert ".temp ${temp}" in PATCH["floor_deck_without_temp"]["edit"]


def test_a_halved_power_is_outside_its_second_opinion(tmp_path_factory, tmp_path):
    made = characterized.get(tmp_path_factory)
    src = patched_copy(tmp_path / "src", "power_half")
    out = run_copy(src, POWER_RUN, tmp_path)
    (p,) = out["power"]
    good = {sp.key(f["corner"], f["temp_c"]): f["value"]
            for f in made.result("tile_power")["figures"] if f["row"] == "power"}
    ref = sp.power_second(made.result("tile_power")["data"]["power"])
    k = sp.key("tt", 27.0)
    print(f"patched copy: {p['total_w']:.4g} W, its op {p['op_w']:.4g} W; make tile "
          f"{good[k]:.4g} W, op {ref[k]:.4g} W")
    assert p["total_w"] == pytest.approx(0.5 * good[k], rel=0.01)     # the patch took
    e = so.entry("tile_power", "power", 27.0)
    own = so.judge(e, [(sp.label(k), p["total_w"], p["op_w"])])
    theirs = so.judge(e, [(sp.label(k), p["total_w"], ref[k])])
    assert own and theirs, (own, theirs)
    assert so.judge(e, [(sp.label(k), good[k], ref[k])]) == []          # the product's agrees


def test_a_floor_deck_without_its_temperature_is_refused_and_disagrees(tmp_path_factory,
                                                                       tmp_path):
    made = characterized.get(tmp_path_factory)
    src = patched_copy(tmp_path / "src", "floor_deck_without_temp")
    out = run_copy(src, FLOOR_RUN, tmp_path)
    print(out)
    assert "ran at 27 C, not the job's 85 C" in out["refused"], out
    assert "ran at 27 C" in out["error"], out
    mod = made.result("modulator")
    k = sp.key("tt", 85.0)
    ramp = sp.floor_ramp(mod["data"]["floor"])[k]
    good = sp.figures(mod, "leakage_floor_85c")[k][0]
    e = so.entry("modulator", "leakage_floor_85c", 85.0)
    bad = so.judge(e, [(sp.label(k), out["value_a"], abs(ramp))])
    assert bad and abs(out["value_a"]) < 1e-3 * abs(ramp), (bad, out, ramp)
    assert so.judge(e, [(sp.label(k), good, abs(ramp))]) == []
