"""Per-block sign-off (issue 6) of the extractor, shift generators, splitter and mirror:
`vufemtoamp signoff BLOCK` end to end (DRC on every checker, LVS, C and R+C extraction,
the block's post-layout hook on schematic and extraction).  CI: the mirror and the
splitter whole, the splitter's Ma-drawn-as-5 fault (LVS, and the ratio on its
extraction; planted in a copy of the GDS), the block-limit rows, the extractor,
the shift block and the common-centroid splitter (plain and with dummies)."""
import sys
from pathlib import Path

import pytest

from vufemtoamp import registry
from vufemtoamp.blocks.splitter import Splitter
from vufemtoamp.layout import blockgen
from vufemtoamp.results import BenchResult, Figure
from vufemtoamp.signoff import flow, lvs

sys.path.insert(0, str(Path(__file__).with_name("cases")))
import plant  # noqa: E402

BLOCKS = ("extractor", "shift", "splitter", "mirror")


def _signoff(tmp_path, monkeypatch, name, block=None):
    monkeypatch.setenv("VUFEMTOAMP_BUILD", str(tmp_path / "build"))
    block = block or flow.block_by_name(name)
    rep = flow.signoff(block, tmp_path / "so", name=name)
    return rep, {r.check: r for r in rep.rows}


def _common(rep, rows):
    assert rep.passed, rep.table()
    for c in ("DRC magic", "DRC klayout_mr", "DRC klayout_fe", "DRC own", "LVS netgen",
              "LVS properties", "LVS unit sizes", "LVS pins", "LVS devices", "LVS ad/as/pd/ps",
              "extract C", "extract R+C"):
        assert rows[c].status == "PASS", rows[c]
    assert (rep.folder / f"{rep.cell}.png").stat().st_size > 1000
    post = [r for r in rep.rows if r.check.startswith("post ")]
    assert post and all("pre " in r.figure and "post " in r.figure for r in post)
    return post


def _pre_post(row):
    """(pre, post) values from a post row's figure text 'pre X / post Y unit'."""
    a, b = row.figure.split(" / ")
    return float(a.split()[1]), float(b.split()[1])


# --- cheap -------------------------------------------------------------------------

def test_registry_names_a_signoff_and_a_hook_for_each_block():
    for b in BLOCKS:
        assert b in registry.with_verb("signoff") and registry.get(b).signoff is None
        assert callable(flow.find_hook(b)), b


def test_block_limits_hold_figures_without_a_spec_row():
    lim = {"mirror_floor": dict(figure="floor", unit="A", max=10e-15)}
    post = BenchResult("m_post", [Figure("mirror_floor", 3e-15, "A", view="post"),
                                  Figure("mirror_floor", 30e-15, "A", "ss", view="post")],
                       data={"block_limits": lim})
    rows = flow.post_rows(None, post)
    assert [r.status for r in rows] == ["PASS", "FAIL"]
    assert rows[0].limit.endswith("(block)")
    # without the block's limit the same figure has no row: FAIL, never skipped
    assert flow.post_rows(None, BenchResult("m_post", post.figures[:1]))[0].status == "FAIL"


def test_a_block_limit_cannot_loosen_a_spec_row():
    loose = {"splitter_ratio": dict(figure="ratio", min=1.0, max=100.0)}
    post = BenchResult("s_post", [Figure("splitter_ratio", 20.0, view="post")],
                       data={"block_limits": loose})
    assert flow.post_rows(None, post)[0].status == "FAIL"


# --- CI: whole sign-offs of the small blocks, the splitter's planted fault ----------

def test_mirror_signoff_end_to_end(tmp_path, monkeypatch):
    rep, rows = _signoff(tmp_path, monkeypatch, "mirror")
    post = _common(rep, rows)
    floors = [r for r in post if r.check.startswith("post mirror_floor")]
    gains = [r for r in post if r.check.startswith("post mirror_gain")]
    assert len(floors) == 6 and len(gains) == 12          # n, p x tt ss ff (x 1 pA, 1 nA)
    for r in floors + gains:
        pre, pst = _pre_post(r)
        assert pst == pytest.approx(pre, rel=0.02), r     # layout adds no leakage path
    assert (tmp_path / "build" / "results" / "mirror_post.json").is_file()


def test_splitter_signoff_end_to_end(tmp_path, monkeypatch):
    rep, rows = _signoff(tmp_path, monkeypatch, "splitter")
    post = _common(rep, rows)
    steps = [r for r in post if r.check.startswith("post splitter_ratio")]
    assert len(steps) == 9                                  # I0/I1..I2/I3 x tt ss ff
    for r in steps:
        pre, pst = _pre_post(r)
        assert 7.5 <= pst <= 12.5 and pst == pytest.approx(pre, rel=0.01)
    # the DC femtoampere bench runs on the C extraction (splitter_bench.post_layout)
    assert rep.files["post_netlist"] == rep.files["netlist_c"]


def test_splitter_ma_drawn_as_5_units_fails_lvs_on_properties(tmp_path):
    """The fault is planted on a copy of the splitter's own GDS: one middle Ma leg (9
    parallel unit channels on the gate line, no side on vss) loses 4 channels."""
    s = Splitter()
    clean = s.gds(tmp_path / "clean.gds")
    legs = plant.parallel_units(plant.mos_gates(clean, s.cell), s.ratio - 1)
    assert len(legs) == s.taps                              # Ma0..Ma7 (Min is the diode)
    leg = next(g for g in legs if "vss" not in g[0].labels)
    assert {(u.w_nm, u.l_nm) for u in leg} == {(round(s.unit.w * 1000), round(s.unit.l * 1000))}
    gds = plant.remove_channels(clean, s.cell, leg[:4], tmp_path / "ma5.gds")
    assert len(plant.mos_gates(gds, s.cell)) == len(plant.mos_gates(clean, s.cell)) - 4
    v = lvs.run_lvs(gds, s.cell, s.spice(), s.pins, tmp_path / "lvs")
    assert not v.passed
    assert v.devices_layout == v.devices_schematic - 4
    assert v.property_errors or not v.unique_match, v.reasons()
    assert not v.junctions_ok


def test_splitter_ma_drawn_as_5_units_fails_the_ratio_on_its_extraction(tmp_path):
    """The brief's fault as drawn: every Ma leg of a copy of the splitter's GDS loses 4
    of its 9 unit channels; the sign-off's post hook on that copy's C extraction reads
    the step ratio 6.2 (measured 2026-12-20; 9.8..9.9 on the clean layout): each step
    FAILs its row.  (One leg alone at 5 units moves one step to 11.2: inside the row.)"""
    from vufemtoamp.blocks.splitter import bench as splitter_bench
    from vufemtoamp.signoff import extract
    s = Splitter()
    clean = s.gds(tmp_path / "clean.gds")
    unit = (round(s.unit.w * 1000), round(s.unit.l * 1000))
    legs = [g for g in plant.parallel_units(plant.mos_gates(clean, s.cell), s.ratio - 1)
            if (g[0].w_nm, g[0].l_nm) == unit]
    assert len(legs) == s.taps
    gds = plant.remove_channels(clean, s.cell, [u for g in legs for u in g[:4]],
                                tmp_path / "ma5.gds")
    net = extract.bench_netlist(extract.run_magic(gds, s.cell, tmp_path / "x", "c"), s.pins)
    post = splitter_bench.post_layout(net, "post", tmp_path / "post")
    steps = [r for r in flow.post_rows(None, post) if r.check.startswith("post splitter_ratio")]
    assert len(steps) == 9 and all(r.status == "FAIL" for r in steps), steps
    assert all(5.0 < f.value < 7.5 for f in post.figures if f.row == "splitter_ratio"), post


# --- long form ----------------------------------------------------------------------

def test_extractor_signoff_end_to_end(tmp_path, monkeypatch):
    rep, rows = _signoff(tmp_path, monkeypatch, "extractor")
    (r,) = _common(rep, rows)
    pre, pst = _pre_post(r)
    assert pst <= 2.0 and pst == pytest.approx(pre, rel=0.01)


def test_shift_signoff_end_to_end(tmp_path, monkeypatch):
    rep, rows = _signoff(tmp_path, monkeypatch, "shift")
    post = _common(rep, rows)
    assert len(post) == 9 * 3      # 7 block limits (Vref unloaded, min and max over load) x tt ss ff
    for r in post:
        if "shift_vnsh" in r.check or "shift_vpsh" in r.check:
            pre, pst = _pre_post(r)
            assert pst == pytest.approx(pre, abs=2e-3), r
        if "shift_vref" in r.check:
            # the divider's taps in the R+C extraction (its met1 serpentine and the heads'
            # contacts) moved Vref by 3.5 mV (0.3025 -> 0.299 V, tt 27 C): the row holds it
            # to +/- 6 mV, this to 5 mV so a real layout fault still shows
            pre, pst = _pre_post(r)
            assert pst == pytest.approx(pre, abs=5e-3), r


@pytest.mark.parametrize("dummies", [False, True])
def test_common_centroid_splitter_signs_off(tmp_path, monkeypatch, dummies):
    s = Splitter(centroid=True, dummies=dummies)
    assert blockgen.area_um2(blockgen.generate(s)) > blockgen.area_um2(blockgen.generate(Splitter()))
    rep, rows = _signoff(tmp_path, monkeypatch, "splitter", block=s)
    _common(rep, rows)
    assert rows["LVS devices"].figure == f"{226 + s.n_dummies()} drawn"
