"""p+ poly resistor sky130_fd_pr__res_xhigh_po_0p35: devices.Res, layout/res.py, and a
12-unit divider string drawn by blockgen and signed off end to end (tests/cases/
res_string.py): DRC zero on every checker, LVS with properties and pins, C and R+C
extraction, the taps of the extracted layout within 0.1 % of the schematic's; a unit
cut shorter in a copy of the GDS fails LVS."""
import subprocess
import sys
from pathlib import Path

import pytest

from vufemtoamp import tech
from vufemtoamp.devices import Mos, Res
from vufemtoamp.layout import blockgen, checks, res
from vufemtoamp.layout.geom import Box
from vufemtoamp.layout.netlist import flat_devices
from vufemtoamp.signoff import drc, flow, lvs

sys.path.insert(0, str(Path(__file__).with_name("cases")))
import plant  # noqa: E402
import res_string as rs  # noqa: E402


# --- device -------------------------------------------------------------------

def test_res_instance_line_and_checks():
    r = Res(60)
    assert r.w == 0.35
    assert r.instance("R1", "a", "b", "vss") == \
        ["XR1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=60"]
    assert len(Res(10, m=3).instance("R", "a", "b", "vss")) == 3
    for bad in (dict(l=0.2), dict(l=60.001), dict(l=60, m=0)):
        with pytest.raises(ValueError):
            Res(**bad)
    with pytest.raises(ValueError, match="use Res"):
        Mos("res_xhigh_po_0p35", 0.35, 60)


def test_nominal_resistance_matches_ngspice(tmp_path):
    """r_ohm (the kit equations at nominal) against the combined model in ngspice at a
    10 mV bias, where the voltage coefficient is negligible."""
    deck = tmp_path / "r.sp"
    deck.write_text(f"""* r
.lib {tech.model_lib()} tt
.option gmin=1e-18 abstol=1e-18 reltol=1e-4 vntol=1e-7 chgtol=1e-20
.temp 25
V1 a 0 0.01
{Res(60).instance("R1", "a", "0", "0")[0]}
.control
set num_threads=1
op
let r = -0.01/i(V1)
echo "@@ r $&r"
.endc
.end
""")
    p = subprocess.run([tech.tool("ngspice"), "-b", str(deck)], capture_output=True, text=True)
    r = float(next(l.split()[2] for l in p.stdout.splitlines() if l.startswith("@@ r")))
    assert r == pytest.approx(Res(60).r_ohm, rel=1e-3)
    assert 4.4e5 < r < 4.45e5


# --- one unit ---------------------------------------------------------------------

def test_unit_geometry_follows_the_rules():
    u = res.unit(Res(60))
    (body,) = u.shapes["poly_res"]
    (poly,) = u.shapes["poly"]
    assert (body.w, body.h) == (350, 60000)                  # the extracted l is this
    assert body.y0 - poly.y0 == poly.y1 - body.y1 == 2080    # licon.1c + licon.8a
    for lic in u.shapes["licon1"]:
        assert (lic.w, lic.h) == (190, 2000)                 # licon.1b / licon.1c
        assert lic.x0 - poly.x0 == poly.x1 - lic.x1 == 80    # licon.8a
        assert lic.y1 == body.y0 or lic.y0 == body.y1        # POLYRES to the cut edge
    (ps,), (npc,), (urpm,) = u.shapes["psdm"], u.shapes["npc"], u.shapes["urpm"]
    assert ps == poly.grow(110) and npc == poly.grow(95)     # rpm.4, rpm.5
    assert urpm.contains(poly.grow(200)) and urpm.w >= 1270  # rpm.3, urpm.1a
    assert res.pitch_nm() - 350 == 480                        # poly.9


def test_unit_drc_clean_and_fe_deck_still_checks_resistor_licons(tmp_path):
    u = res.unit(Res(5), name="r1")
    for t in ("a", "b"):
        (_, m), = u.terms[t]
        u.pin(t, "met1", m)
    gds = u.gds(tmp_path / "r1.gds")
    ok = drc.run_drc(gds, "r1", tmp_path / "ok", devices=u.devices, threads=2)
    assert ok.clean, ok.text()
    # a 0.17 x 1.0 um licon in a resistor head: licon.1b/c in the old deck (taught
    # urpm) and the own check; a 0.17 x 2.0 um one only the own check sees (the deck
    # flags a slot with neither edge right, the mr deck and Magic nothing)
    lic = u.shapes["licon1"][0]
    u.shapes["licon1"][0] = Box(lic.x0 + 10, lic.y0 + 1000, lic.x1 - 10, lic.y1)
    bad = drc.run_drc(u.gds(tmp_path / "r1b.gds"), "r1", tmp_path / "bad",
                      checkers=("klayout_fe", "own"), threads=2)
    assert bad.count("klayout_fe", "licon.1b/c") == 1, bad.text()
    assert bad.count("own", "own.res.licon") == 1, bad.text()
    u.shapes["licon1"][0] = Box(lic.x0 + 10, lic.y0, lic.x1 - 10, lic.y1)
    gds = u.gds(tmp_path / "r1c.gds")
    assert checks.implant_check(gds, "r1").get("own.res.licon") == 1


def test_own_check_sees_a_missing_resistor_marker(tmp_path):
    u = res.unit(Res(5), name="r2")
    u.shapes.pop("psdm")
    gds = u.gds(tmp_path / "r2.gds")
    assert checks.implant_check(gds, "r2", u.devices).get("own.res.markers", 0) >= 1


# --- the divider string in a block --------------------------------------------------

def test_flat_devices_reads_resistors():
    b = rs.ResString()
    devs = flat_devices(b.spice(), b.cell)
    rr = [d for d in devs if d.res]
    assert len(rr) == 14 and sum(d.dummy for d in rr) == 2
    assert {d.net["sub"] for d in rr} == {"vss"}
    assert [d.name for d in res.chain_order([d for d in rr if not d.dummy])] == \
        [f"XRs_{k}" for k in range(12)]


def test_string_gds_byte_identical_and_areas(tmp_path):
    b = rs.ResString()
    a = blockgen.generate(b).gds(tmp_path / "a.gds").read_bytes()
    c = blockgen.generate(b).gds(tmp_path / "b.gds").read_bytes()
    assert a == c
    lay = blockgen.generate(b)
    assert sum(1 for d in lay.devices if d.model == "res_xhigh_po_0p35") == 14


def test_string_signoff_end_to_end(tmp_path):
    b = rs.ResString()
    rep = flow.signoff(b, tmp_path / "so", hook=rs.post_layout, write_results=False)
    print(rep.table())
    assert rep.passed, rep.table()
    by = {r.check: r for r in rep.rows}
    for c in drc.CHECKERS:
        assert by[f"DRC {c}"].figure == "0 errors"
    assert by["LVS devices"].figure == "16 drawn"
    assert by["extract R+C"].status == "PASS" and by["extract C"].status == "PASS"
    # the taps of the extracted R+C layout against the schematic's, within 0.1 %
    pre = rs.post_layout(tmp_path / "so" / "pre" / f"{b.cell}.spice", "pre", tmp_path / "p1")
    post = rs.post_layout(rep.files["post_netlist"], "post", tmp_path / "p2")
    assert "rc" in Path(rep.files["post_netlist"]).name
    for fp, fq in zip(pre.figures, post.figures):
        assert fq.value == pytest.approx(fp.value, rel=1e-3), (fp, fq)


def test_fault_one_unit_drawn_shorter_fails_lvs(tmp_path):
    """A copy of the string's GDS with one unit's POLYRES body cut short at one end
    (60 -> 30 um; the poly beyond it stays, a plain poly wire): LVS fails on l."""
    import klayout.db as kdb
    b = rs.ResString()
    clean = blockgen.generate(b).gds(tmp_path / "clean.gds")
    ly = kdb.Layout()
    ly.read(str(clean))
    bodies = sorted((p.bbox() for p in kdb.Region(ly.cell(b.cell).begin_shapes_rec(
        ly.layer(*tech.LAYERS["poly_res"]))).merged().each()), key=lambda x: x.left)
    assert len(bodies) == rs.UNITS + 2 and {x.height() for x in bodies} == {60000}
    x = bodies[len(bodies) // 2]                 # a unit of the string, not a row-end dummy
    gds = plant.cut_box(clean, b.cell, "poly_res", (x.left, x.top - 30000, x.right, x.top),
                        tmp_path / "f.gds")
    v = lvs.run_lvs(gds, b.cell, b.spice(), b.pins, tmp_path / "lvs")
    assert not v.passed
    assert v.property_errors, v.reasons()


def test_string_alone_draws_its_substrate_tap(tmp_path):
    """Without an NMOS nothing else ties the substrate: Magic would name the third
    terminal VSUBS; the row's own p+ tap puts it on vss."""
    b = rs.ResString(nmos=False)
    lay = blockgen.generate(b)
    assert lay.shapes.get("tap")
    gds = lay.gds(tmp_path / "s.gds")
    res_ = drc.run_drc(gds, b.cell, tmp_path / "drc", devices=lay.devices, threads=2)
    assert res_.clean, res_.text()
    v = lvs.run_lvs(gds, b.cell, b.spice(), b.pins, tmp_path / "lvs")
    assert v.passed, v.reasons()
