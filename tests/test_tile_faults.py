"""Planted layout faults on the whole tile (issue 7), each caught for its own reason,
each beside the clean tile passing the same check.  Every fault is an edit of a copy
of the GDS the product wrote (tests/cases/plant.py, issue 39), found by connectivity,
never a switch of the generator:

  * Vnsh shorted to ground in the layout (a metal bridge where the two nets come
    closest): LVS fails (vnsh merged into vss).  The brief's
    other symptom, the floor rising past its row, is held as an expected failure (open
    list vnsh_short_floor): since issue 17 the floor no longer sees vnsh (every switch on
    iin is a PMOS T-switch whose middle node is parked at vrefp, in a well at vrefp), so
    the floor on the faulted layout's extraction stays under its row; the fault's other
    spec symptom is the modulator's packet (Cref*V(vrefp), 2.3x; tests/test_modulator.py);
  * Ma drawn as 5 units instead of 9 (the channels of 4 of one leg's 9 parallel
    units cut out of diff): LVS fails;
  * a spacing cut in the tile's own MIM array: DRC fails on capm spacing;
  * the guard ring opened (a 1 um gap in the drawn n+ tap ring): the guard-ring check
    fails; its nwell ring opened the same way: the well-potential check fails (no closed
    nwell ring on vrefp around iin);
  * every via cut of the vrefp net on one via layer removed: LVS fails.
(The schematic-level faults -- Ma = 5 failing the splitter ratio, the mirror's
shifter opened failing the floor -- are in test_splitter.py and test_mirror.py.)
"""
import copy
import sys
from pathlib import Path

import pytest

from vufemtoamp import check, spec, tech
from vufemtoamp.blocks.tile import bench as tb
from vufemtoamp.results import Figure
from vufemtoamp.signoff import drc, extract, lvs
from vufemtoamp.blocks.tile.block import Tile

sys.path.insert(0, str(Path(__file__).with_name("cases")))
import plant  # noqa: E402
import tile_cache  # noqa: E402

TILE = Tile()


@pytest.fixture
def shared(tmp_path_factory):
    """The tile layout drawn once per test run (shared by the xdist workers)."""
    tile_cache.prime(tile_cache.shared_dir(tmp_path_factory), TILE)
FLOOR = next(r for r in spec.load() if r.id == "leakage_floor")


def _floor_a(tmp_path, gds, tag):
    ext = extract.run_magic(gds, TILE.cell, tmp_path / f"x_{tag}", "c")
    net = extract.bench_netlist(ext, TILE.pins, allow_shorts=True)
    (r,) = tb._run([tb.ramp_job(tb.Dut.from_file(net, TILE), TILE.params, name=f"ramp_{tag}")],
                   tmp_path / "sim", tag)
    return abs(tb.floor_from_ramp(r, TILE.blocks()["modulator"].cint.c_f, 0.02)), net


def _verdict(value):
    f = Figure("leakage_floor", value, "A", "tt", 27.0, view="post")
    # the row needs tt and two extremes: the same value stands in for them here, the
    # point being whether the value itself passes the limit
    figs = [("t", dict(f.__dict__, corner=c), {}) for c in ("tt", "ss", "ff")]
    return check.judge(FLOOR, figs)


def _vnsh_shorted(tmp_path):
    """A copy of the tile's GDS with vnsh bridged to vss on metal."""
    return plant.short_nets(TILE.gds(tmp_path / "t.gds"), TILE.cell, "vnsh", "vss",
                            tmp_path / "short.gds")


@pytest.mark.parametrize("fault", [False, True], ids=["clean", "vnsh_short"])
def test_vnsh_short_in_layout_fails_lvs_floor_guarded(tmp_path, shared, fault):
    gds = _vnsh_shorted(tmp_path) if fault else TILE.gds(tmp_path / "t.gds")
    v = lvs.run_lvs(gds, TILE.cell, TILE.spice(), TILE.pins, tmp_path / "lvs")
    if fault:
        assert not v.passed and not v.pins_match, v.reasons()
        ext = extract.run_magic(gds, TILE.cell, tmp_path / "x_f", "c")
        net = extract.bench_netlist(ext, TILE.pins, allow_shorts=True).read_text()
        assert "Rshort_vnsh vnsh vss" in net or "Rshort_vss vss vnsh" in net
    else:
        assert v.passed, v.reasons()
        i_floor, _ = _floor_a(tmp_path, gds, "ok")
        assert i_floor < FLOOR.max, i_floor
        verdict = _verdict(i_floor)
        assert verdict.status == "PASS", verdict.why


@pytest.mark.xfail(raises=AssertionError, strict=True,
                   reason="open list vnsh_short_floor: the guarded input does not see vnsh")
def test_vnsh_short_in_layout_raises_the_floor_past_its_row(tmp_path, shared):
    """The brief: "Vnsh shorted to ground in the layout: the floor rises past its limit,
    and LVS fails."  LVS fails (above); the floor, measured on the faulted layout's C
    extraction as on the clean one, does not rise: since issue 17 every junction and
    channel on iin has its other side at vrefp, not vnsh."""
    i_floor, _ = _floor_a(tmp_path, _vnsh_shorted(tmp_path), "f")
    assert _verdict(i_floor).status == "FAIL", i_floor
    assert i_floor > FLOOR.max, i_floor


def test_ma_drawn_as_five_units_fails_lvs(tmp_path, shared):
    """One splitter leg (9 parallel ladder units on one gate, drain and source, its
    source not on vss: not Ma0) with 4 of its units' channels cut out: LVS fails."""
    gds = TILE.gds(tmp_path / "t.gds")
    spl = TILE.blocks()["splitter"]
    u = spl.unit
    legs = [g for g in plant.parallel_units(plant.mos_gates(gds, TILE.cell), spl.ratio - 1)
            if (g[0].w_nm, g[0].l_nm) == (round(u.w * 1000), round(u.l * 1000))
            and "vss" not in g[0].labels]
    assert len(legs) == spl.taps - 1, len(legs)           # Ma1..Ma7
    bad = plant.remove_channels(gds, TILE.cell, legs[len(legs) // 2][:4], tmp_path / "ma5.gds")
    v = lvs.run_lvs(bad, TILE.cell, TILE.spice(), TILE.pins, tmp_path / "lvs")
    assert not v.passed
    assert v.devices_layout == v.devices_schematic - 4
    assert v.property_errors or not v.unique_match


@pytest.mark.parametrize("cut", [False, True], ids=["clean", "capm_cut"])
def test_spacing_cut_in_tile_mim_array_fails_drc(tmp_path, shared, cut):
    lay = copy.deepcopy(TILE.layout())
    if cut:
        capm = sorted(lay.shapes["capm"], key=lambda b: (b.y0, b.x0))
        a, b = next((a, b) for a, b in zip(capm, capm[1:]) if a.y0 == b.y0 and b.x0 > a.x1)
        gap = round(tech.rule("capm.2a") * 1000) - 40          # 0.80 um against 0.84 um
        lay.shapes["capm"][lay.shapes["capm"].index(b)] = b.moved(a.x1 + gap - b.x0, 0)
    res = drc.run_drc(lay.gds(tmp_path / "t.gds"), TILE.cell, tmp_path / "drc",
                      checkers=("klayout_mr",), threads=2)
    if cut:
        assert res.count("klayout_mr", "capm.2a") >= 1, res.text()
    else:
        assert res.clean, res.text()


# --- faults drawn into the finished tile's GDS (klayout.db) --------------------------------

def _edit_gds(src: Path, dst: Path, edit) -> Path:
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(src))
    edit(ly, ly.cell(TILE.cell))
    ly.write(str(dst))
    return dst


def _guard_ring(ly, top, gds, layers=("tap", "diff")):
    """The ring: the smallest merged polygon with a hole whose box holds iin, on the
    first of `layers` that has one."""
    import klayout.db as kdb
    from vufemtoamp.layout.guard import extract_nets
    l2n, L = extract_nets(gds, TILE.cell)
    circ = next(l2n.netlist().each_circuit_top_down())
    iin = next(n for n in circ.each_net() if "iin" in (n.name or "").split(","))
    box = l2n.shapes_of_net(iin, L["met1"], True).bbox()
    found = []
    for name in layers:
        li = ly.layer(*tech.LAYERS[name])
        for poly in kdb.Region(top.begin_shapes_rec(li)).merged().each():
            if poly.holes() and poly.bbox().contains(box.p1) and poly.bbox().contains(box.p2):
                found.append((poly.bbox().area(), li, poly))
    assert found, "no ring around iin"
    _, li, poly = min(found, key=lambda f: f[0])
    return li, poly


@pytest.mark.parametrize("opened", [None, "tap", "nwell"],
                         ids=["clean", "ring_opened", "well_ring_opened"])
def test_guard_ring_opened_fails_the_guard_check(tmp_path, shared, opened):
    """The tile's guard (issue 17): an n+ tap ring in an nwell ring, both on vrefp.  A 1 um
    gap across the tap ring fails the ring check; a 1 um gap across the nwell ring (the tap
    ring left whole) fails the well check; the clean tile passes both."""
    import klayout.db as kdb
    from vufemtoamp.layout.guard import guard_ring_check, well_potential_check
    h = TILE.layout_hints()
    assert (h.guard, h.guard_kind) == (("iin", "vrefp"), "ntap")
    gds = TILE.gds(tmp_path / "t.gds")

    def cut(ly, top):
        li, ring = _guard_ring(ly, top, gds, (opened,) if opened == "nwell" else ("tap", "diff"))
        b = ring.bbox()
        # a 1 um gap across the ring's left side, at its middle
        gap = kdb.Box(b.left - 1000, b.center().y - 500, b.left + 3000, b.center().y + 500)
        reg = (kdb.Region(top.shapes(li)) - kdb.Region(gap))
        top.shapes(li).clear()
        top.shapes(li).insert(reg)
    if opened:
        gds = _edit_gds(gds, tmp_path / "opened.gds", cut)
    g = guard_ring_check(gds, TILE.cell, "iin", "vrefp")
    w = well_potential_check(gds, TILE.cell, "iin", "vrefp", ring=True)
    assert g.ok is (opened != "tap"), g.why
    assert w.ok is (opened != "nwell"), w.why


@pytest.mark.parametrize("removed", [False, True], ids=["clean", "via_removed"])
def test_one_via_removed_on_vrefp_fails_lvs(tmp_path, shared, removed):
    """Every via cut of the vrefp net on one via layer (the connection of the reference
    level between the shift generator and the modulator) removed: LVS fails."""
    import klayout.db as kdb
    from vufemtoamp.layout.guard import extract_nets
    gds = TILE.gds(tmp_path / "t.gds")

    def drop(ly, top):
        l2n, L = extract_nets(gds, TILE.cell)
        circ = next(l2n.netlist().each_circuit_top_down())
        net = next(n for n in circ.each_net() if "vrefp" in (n.name or "").split(","))
        for vl in ("via", "via2", "via3"):
            cuts = l2n.shapes_of_net(net, L[vl], True)
            if not cuts.is_empty():
                li = ly.layer(*tech.LAYERS[vl])
                keep = kdb.Region(top.shapes(li)) - cuts
                top.shapes(li).clear()
                top.shapes(li).insert(keep)
                return
        raise AssertionError("vrefp has no via")
    if removed:
        gds = _edit_gds(gds, tmp_path / "novia.gds", drop)
    v = lvs.run_lvs(gds, TILE.cell, TILE.spice(), TILE.pins, tmp_path / "lvs")
    assert v.passed is (not removed), v.reasons()


# --- schematic faults caught by the tile's conversion count ---------------------------------

def _count_ok(conv, iin_a: float, fs_a: float) -> bool:
    """The tile's conversion check: the count within two of Iin/FS x N (quantisation, the
    start-up decision) and no over-range."""
    return abs(conv.count - iin_a / fs_a * conv.cycles) <= 2 and not conv.over_range


@pytest.mark.parametrize("opened", [False, True], ids=["clean", "ota_bias_opened"])
def test_ota_bias_opened_fails_the_conversion_count(tmp_path, opened):
    """The glue's MPIB (the OTA's bias copy) drain lifted off ibias: with no tail current
    the integrator does not hold iin, and 1 nA no longer counts as 1 nA."""
    from vufemtoamp.blocks.modulator import bench as mb
    net = TILE.spice()
    if opened:
        lines = [(ln.replace(" ibias ", " ibias_open ", 1) if ln.startswith("XMPIB") else ln)
                 for ln in net.splitlines()]
        assert sum(ln.startswith("XMPIB") and " ibias_open " in ln for ln in lines) >= 1
        net = "\n".join(lines) + "\n"
    path = tmp_path / "tile.spice"
    path.write_text(net)
    n, iin = 12, 1e-9
    mod = TILE.blocks()["modulator"]
    (r,) = tb._run([tb.tran_job(tb.Dut.from_file(path, TILE), TILE.params, iin, n,
                                name="bias_open" if opened else "clean")], tmp_path / "sim", "ota")
    conv = mb.conversion(mod, r, iin, n)
    assert _count_ok(conv, iin, mod.full_scale_drawn_a) is (not opened), conv


def test_cref_drawn_with_half_its_units_fails_lvs_and_the_full_scale(tmp_path):
    """The packet capacitor drawn with one of its two MIM units (one capm plate and its
    via3 removed from a copy of the GDS): LVS fails on the device count, and the full
    scale measured on the extracted tile (tt 27 C) leaves its row."""
    from vufemtoamp.blocks.tile import fullscale
    mod = TILE.blocks()["modulator"]
    assert mod.cref.m == 2
    clean = TILE.gds(tmp_path / "clean.gds")
    # Cref: the pair of plates between one unlabelled node (p) and vss
    groups: dict = {}
    for pl in plant.mim_plates(clean, TILE.cell):
        groups.setdefault((pl.top, pl.bottom, pl.labels), []).append(pl)
    (cref,) = [g for (_, _, lab), g in groups.items() if lab == ("vss",) and len(g) == mod.cref.m]
    gds = plant.remove_plates(clean, TILE.cell, cref[:1], tmp_path / "t.gds")
    v = lvs.run_lvs(gds, TILE.cell, TILE.spice(), TILE.pins, tmp_path / "lvs")
    assert not v.passed and v.devices_layout == v.devices_schematic - 1, v.reasons()
    ext = extract.run_magic(gds, TILE.cell, tmp_path / "x", "c")
    net = extract.bench_netlist(ext, TILE.pins, allow_shorts=True)
    (f,) = fullscale.run(TILE, [("tt", 27.0)], tmp_path / "fs", tb.Dut.from_file(net, TILE),
                         view="post", cycles=8)
    row = next(r for r in spec.load() if r.id == "full_scale")
    assert not row.passes(f.fs_a), f
    # the packet of one unit plus the wiring: about 55 of 100 fF
    assert f.saturated or f.fs_a < 0.7 * TILE.params.full_scale_a, f
