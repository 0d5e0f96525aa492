"""Magic C and R+C extraction of a hand-drawn cell, re-simulated against the schematic."""
import sys
from pathlib import Path

import pytest

from vufemtoamp.sim import runner
from vufemtoamp.signoff import extract

CASES = Path(__file__).with_name("cases")
sys.path.insert(0, str(CASES))
import tiny_cells  # noqa: E402

PINS = ("d", "g", "s", "b")


def _op(netlist: Path, root: Path) -> float:
    vals = runner.common_values("tt", 27.0, runner.SimOptions()) | {"dut": str(netlist.resolve()), "vg": "0.45"}
    job = runner.Job(f"op_{netlist.stem.replace('.', '_')}",
                     runner.render(CASES / "tiny_nfet_op.sp", **vals))
    (r,) = runner.run([job], root, progress=False)
    assert r.ok, r.error
    return r.measures["id"]


@pytest.mark.parametrize("mode", ["c", "rc"])
def test_extracted_netlist_simulates_like_schematic(tmp_path, mode):
    gds = tiny_cells.nfet_cell(tmp_path / "c.gds")
    ext = extract.run_magic(gds, "tiny_nfet", tmp_path / mode, mode)
    post = extract.bench_netlist(ext, PINS)
    text = post.read_text()
    assert ".subckt tiny_nfet d g s b" in text
    assert "FLOATING" not in text
    # parasitics are really there: capacitors, and resistors for R+C
    assert any(l.startswith("C") for l in text.splitlines())
    assert any(l.startswith("R") for l in text.splitlines()) == (mode == "rc")
    pre = extract.schematic_netlist(tiny_cells.nfet_schematic(), tmp_path / "pre.spice")
    i_pre, i_post = _op(pre, tmp_path / "sim"), _op(post, tmp_path / "sim")
    assert i_pre > 1e-9
    assert i_post == pytest.approx(i_pre, rel=1e-3)


def test_bench_netlist_rejects_missing_pin(tmp_path):
    gds = tiny_cells.nfet_cell(tmp_path / "c.gds", short_ds=True)
    ext = extract.run_magic(gds, "tiny_nfet", tmp_path, "c")
    with pytest.raises(extract.ExtractionError, match="missing"):
        extract.bench_netlist(ext, PINS)


def test_missing_cell_is_an_error(tmp_path):
    gds = tiny_cells.nfet_cell(tmp_path / "c.gds")
    with pytest.raises(extract.ExtractionError):
        extract.run_magic(gds, "no_such_cell", tmp_path, "lvs")


def test_view_labels_figures(tmp_path):
    from vufemtoamp.results import Figure
    net = tmp_path / "x.spice"          # a netlist Magic wrote (its mark), for view post
    net.write_text(f"{extract.MAGIC_MARK}x.ext - technology: sky130A\n.subckt x a\n.ends\n")
    v = extract.View("post", net)
    (f,) = v.label([Figure(row="leakage_floor", value=1e-15)])
    assert f.view == "post"
    with pytest.raises(ValueError):
        extract.View("postlayout", net)
