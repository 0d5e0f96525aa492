"""The handed-over case c-xschem-tb (tests/fixtures/c-xschem-tb/case.json, issue 34): the
README's own xschem testbench flow on the output of the README's own `gen` command.

The case's three commands run as written (shlex-split, no shell), from a fresh folder
that stands for the repository root: it holds `.venv` (a link to the venv running this
test) and nothing else, so `-o build/` writes a fresh build/.  HOME is an empty folder
with a `.xschem` in it, as the case says.  What is held (the case's `expect`):

* gen, xschem and ngspice exit 0; xschem names nothing MISSING;
* the netlist instantiates `x1 <the tile's pins in SPICE order> vfa_tile`, and its one
  `.include` is build/vfa_tile.spice, a file that exists after gen has finished;
* ngspice prints `@@ count N of 16` with N one of the case's counts (5 or 6: 16 x 1 nA
  over a 2.7..3.3 nA full scale), the same N counted again from the waveform it wrote
  (build/tran.dat, bits at 3/4 of each clock), and within 1 of 16 x 1 nA / the drawn
  full scale Cref Vref fclk (an independent figure: the block's own arithmetic).

The landed fault (gen built in a temporary folder and wrote that folder's name into the
xschemrc and the .include) is caught more widely than the case: no file gen wrote names
any folder (the temporary one, build/ or the root), and the same files, moved to another
folder whose name has a space and netlisted from another working folder into a third
folder, still netlist with the .include in the moved folder.
"""
import json
import os
import re
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from vufemtoamp import registry
from vufemtoamp.blocks.tile import testbench as tbench
from vufemtoamp.params import TileParams

pytestmark = pytest.mark.xdist_group("c-xschem-tb")     # one gen, one worker
CASE = json.loads((Path(__file__).parent / "fixtures" / "c-xschem-tb" / "case.json").read_text())
GEN, XSCHEM, NGSPICE = CASE["commands"]
CELL = "vfa_tile"


def _run(cmd: list[str], cwd: Path, home: Path) -> subprocess.CompletedProcess:
    env = {k: v for k, v in os.environ.items() if not k.startswith("VUFEMTOAMP_")}
    env["HOME"] = str(home)
    return subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True)


@pytest.fixture(scope="module")
def case_run(tmp_path_factory):
    """The case's gen and xschem commands, as written, in a fresh root."""
    root = tmp_path_factory.mktemp("c-xschem-tb") / "root"
    root.mkdir()
    venv = Path(sys.prefix)
    assert (venv / "bin" / "vufemtoamp").is_file(), f"no vufemtoamp in {venv}/bin"
    (root / ".venv").symlink_to(venv)
    home = root.parent / "home"
    (home / ".xschem").mkdir(parents=True)
    gen = _run(shlex.split(GEN), root, home)
    assert gen.returncode == 0, gen.stdout[-2000:] + gen.stderr[-2000:]
    written = {f.name: f.read_bytes().decode(errors="replace")
               for f in (root / "build").rglob("*")
               if f.is_file() and f.suffix not in (".gds", ".png")}
    xs = _run(shlex.split(XSCHEM), root, home)
    return root, home, written, xs


def test_commands_are_the_readmes():
    """The case's commands are the README's (section Use), word for word."""
    readme = (Path(__file__).parents[1] / "README.md").read_text()
    flat = " ".join(readme.split())
    assert f"`{XSCHEM}`" in flat and f"`{NGSPICE}`" in flat
    make = (Path(__file__).parents[1] / "Makefile").read_text()
    m = re.search(r"^gen:.*\n\t\$\(BIN\)/vufemtoamp (gen tile [^\n]*) -o \$\(OUT\)$", make, re.M)
    assert m and GEN == f".venv/bin/vufemtoamp {m.group(1)} -o build/"


def test_xschem_netlists_genout(case_run):
    root, _, _, xs = case_run
    assert xs.returncode == CASE["expect"]["xschem_exit"] == 0, xs.stdout + xs.stderr
    net = (root / "build" / f"tb_{CELL}.spice").read_text()
    assert "MISSING" not in net + xs.stdout + xs.stderr
    pins = list(registry.get("tile").factory(TileParams()).pins)
    assert re.search(rf"^x1 {' '.join(pins)} {CELL}$", net, re.M)
    includes = re.findall(r'^\.include\s+"?([^"\n]+)"?$', net, re.M)
    assert len(includes) == 1
    assert Path(includes[0]).is_file()
    assert Path(includes[0]).samefile(root / "build" / f"{CELL}.spice")


def test_gen_output_names_no_folder(case_run):
    """Nothing gen wrote names a folder: not its temporary one, not build/, not the root."""
    root, _, written, _ = case_run
    assert {"xschemrc", f"tb_{CELL}.sch", f"{CELL}.spice", f"{CELL}.sym"} <= set(written)
    for f, text in written.items():
        assert ".vfa-gen-" not in text, f
        assert str(root) not in text and str(root.resolve()) not in text, f
    assert not list(root.glob(".vfa-gen-*")) and not list(root.glob("build/.vfa-gen-*"))


def test_moved_folder_netlists_anywhere(case_run, tmp_path):
    """gen's files moved to a folder with a space in its name, netlisted from / into a third
    folder: the .include is the moved folder's vfa_tile.spice."""
    root, home, _, _ = case_run
    moved = tmp_path / "moved tile"
    shutil.copytree(root / "build", moved,
                    ignore=shutil.ignore_patterns(f"tb_{CELL}.spice", "tran.dat"))
    outdir = tmp_path / "netlists"
    outdir.mkdir()
    xs = _run(["xschem", "-n", "-s", "-q", "-x", "-r", "-o", str(outdir), "--rcfile",
               str(moved / "xschemrc"), str(moved / f"tb_{CELL}.sch")], Path("/"), home)
    assert xs.returncode == 0, xs.stdout + xs.stderr
    net = (outdir / f"tb_{CELL}.spice").read_text()
    assert "MISSING" not in net + xs.stdout
    assert re.search(rf"^x1 .* {CELL}$", net, re.M)
    includes = re.findall(r'^\.include\s+"([^"\n]+)"$', net, re.M)
    assert includes == [str(moved / f"{CELL}.spice")]


def test_ngspice_counts(case_run):
    """ngspice on the netlist, as the case runs it: the count of 16 at 1 nA."""
    root, home, _, xs = case_run
    assert xs.returncode == 0, xs.stdout + xs.stderr
    r = _run(shlex.split(NGSPICE), root, home)
    assert r.returncode == CASE["expect"]["ngspice_exit"] == 0, r.stdout[-3000:] + r.stderr
    m = re.search(r"@@ count\s+(\S+) of (\d+)", r.stdout)
    assert m, r.stdout[-3000:] + r.stderr[-3000:]
    count, of = int(float(m.group(1))), int(m.group(2))
    assert of == tbench.LAST == 16
    allowed = {int(x) for x in re.findall(r"\d+", CASE["expect"]["count_of_16_at_1nA"]
                                          .split("(")[0])}
    assert allowed == {5, 6} and count in allowed, f"count {count} of {of}"
    # the same count from the waveform ngspice wrote beside the netlist ($inputdir)
    data = np.loadtxt(root / "build" / "tran.dat")             # columns: t bit t vo
    T = 1 / TileParams().fclk_hz
    ks = np.arange(tbench.CYCLES - tbench.LAST, tbench.CYCLES)
    bits = np.interp((ks + 0.75) * T, data[:, 0], data[:, 1]) > 0.6
    assert count == int(bits.sum())
    assert not (root / "tran.dat").exists()
    from vufemtoamp.blocks.modulator.block import Modulator
    assert abs(count - 1e-9 / Modulator().full_scale_drawn_a * of) <= 1, f"count {count}"
