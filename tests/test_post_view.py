"""A figure labelled post is the extraction's (issue 38): extract.View refuses a view its
netlist is not, and flow.netlist_rows holds a sign-off's post result to its own extraction
and the pre result to the schematic -- each gate with its just-past cases, one byte or one
element away from passing.  The whole flows: tests/test_signoff_flow.py (the one-device
block), tests/test_make_tile.py (the tile: the rows, the record, and the post figures
against what the extraction adds); the handed-over case: tests/test_post_view_case.py."""
from pathlib import Path

import pytest

from vufemtoamp.results import BenchResult, Figure
from vufemtoamp.signoff import extract, flow

SCHEMATIC = """* schematic
.subckt cell a b
XM1 a b 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
.ends cell
"""
EXTRACTION = """* cell: Magic 'c' extraction of the layout, pins in the block's order
* NGSPICE file created from cell.ext - technology: sky130A

.subckt cell a b
X0 a b 0 0 sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
C0 a 0 0.21f
.ends
"""


def _files(tmp_path: Path, schematic: str = SCHEMATIC, extraction: str = EXTRACTION):
    s, e = tmp_path / "pre" / "cell.spice", tmp_path / "extract_c" / "cell.c.bench.spice"
    for p, t in ((s, schematic), (e, extraction)):
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(t)
    return s, e


def _ran(view: str, netlist: Path) -> BenchResult:
    """What a hook returns: its figure and its View's record of the netlist it ran."""
    v = extract.View(view, netlist)
    return BenchResult(f"cell_{view}", v.label([Figure("leakage_floor", 1e-15, "A")]),
                       conditions=v.conditions())


def _row(pre, post, s, e) -> flow.Row:
    (r,) = flow.netlist_rows(pre, post, s, e)
    assert r.check == "view netlists"
    return r


def test_view_reads_what_its_netlist_is(tmp_path):
    s, e = _files(tmp_path)
    assert extract.netlist_facts(s)["netlist_kind"] == "schematic"
    f = extract.netlist_facts(e)
    assert (f["netlist_kind"], f["netlist_devices"], f["netlist_c"], f["netlist_r"]) == \
        ("extraction", 1, 1, 0)
    assert extract.View("pre", s).conditions()["view"] == "pre"
    assert extract.View("post", e).conditions()["netlist_sha256"] == f["netlist_sha256"]
    with pytest.raises(extract.ViewError, match="schematic"):
        extract.View("post", s)              # the break: post on the schematic
    with pytest.raises(extract.ViewError, match="extraction"):
        extract.View("pre", e)               # the swap the other way
    # Magic's mark is what makes a netlist an extraction: the same text without it is not
    bare = tmp_path / "bare.spice"
    bare.write_text(EXTRACTION.replace(extract.MAGIC_MARK, "* "))
    with pytest.raises(extract.ViewError):
        extract.View("post", bare)


def test_netlist_rows_pass_the_sign_offs_own_pair(tmp_path):
    s, e = _files(tmp_path)
    r = _row(_ran("pre", s), _ran("post", e), s, e)
    assert r.status == "PASS", r
    assert "post: extraction, 1 devices, 1 C" in r.figure and "pre: schematic" in r.figure
    assert _row(None, _ran("post", e), None, e).status == "PASS"


def test_netlist_rows_just_past_each_side(tmp_path):
    """Each FAILs alone, the reason naming it."""
    s, e = _files(tmp_path)
    pre, post = _ran("pre", s), _ran("post", e)
    # another extraction one byte away (a stale one, the other mode's): not this sign-off's
    other = tmp_path / "other.c.bench.spice"
    other.write_text(EXTRACTION.replace("0.21f", "0.22f"))
    r = _row(pre, _ran("post", other), s, e)
    assert r.status == "FAIL" and "post: ran" in r.note and "sha256" in r.note, r
    # the post result ran the schematic (a hook that does not label through View)
    forged = BenchResult("cell_post", post.figures, conditions=extract.View("pre", s).conditions())
    r = _row(pre, forged, s, e)
    assert r.status == "FAIL" and "post: ran the schematic" in r.note, r
    # the pre result ran the extraction
    r = _row(BenchResult("cell_pre", pre.figures, conditions=post.conditions), post, s, e)
    assert r.status == "FAIL" and "pre: ran the extraction" in r.note, r
    assert "pre and post ran the same netlist" in r.note
    # an extraction without one parasitic capacitor is not what "post" claims
    s2, e2 = _files(tmp_path / "noc", extraction=EXTRACTION.replace("C0 a 0 0.21f\n", ""))
    r = _row(_ran("pre", s2), _ran("post", e2), s2, e2)
    assert r.status == "FAIL" and "no parasitic capacitor" in r.note, r
    # a result that does not say what it ran
    for bare_pre, bare_post in ((pre, BenchResult("cell_post", post.figures)),
                                (BenchResult("cell_pre", pre.figures), post)):
        r = _row(bare_pre, bare_post, s, e)
        assert r.status == "FAIL" and "does not record" in r.note, r
    # a pre result with no schematic to hold it to
    assert _row(pre, post, None, e).status == "FAIL"


def test_tile_op_rows_take_the_schematic_a_c_and_an_rc_extraction(tmp_path):
    """The tile's op rows (post op C / R+C vs schematic) on their three netlists: each
    one swapped for another is refused before anything runs."""
    from vufemtoamp.blocks.tile.signoff import op_views
    s, c = _files(tmp_path)
    rc = tmp_path / "extract_rc" / "cell.rc.bench.spice"
    rc.parent.mkdir()
    rc.write_text(EXTRACTION.replace("C0 a 0 0.21f", "C0 a.t1 0 0.21f\nR0 a a.t1 12.5"))
    ops, why = op_views(s, c, rc)
    assert not why and [k for k, _ in ops] == ["pre", "c", "rc"]
    for swapped in ((c, c, rc), (s, s, rc), (s, c, s), (s, rc, rc), (s, c, c)):
        ops, why = op_views(*swapped)
        assert not ops and why, swapped
