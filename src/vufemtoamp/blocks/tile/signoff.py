"""`vufemtoamp signoff tile`: the finished tile, end to end.

Steps (each timed, progress on stderr), reports under build/signoff/tile/:
  1. layout    the tile GDS from its own netlist (blockgen), picture, area row
  2. guard     the integrator node enclosed by a closed n+ tap ring on vrefp, and every
               nwell at it (S2, SX, the ring's nwell ring) on vrefp alone (klayout.db)
  3. fill      own density fill (signoff/fill.py) -> <cell>_fill.gds, the final GDS
  4. density   own check of every level against the kit's limits (tech.DENSITY), and
               the kit's KLayout density deck (met_min_ca_density.lydrc)
  5. DRC       the four checkers of signoff/drc.py on the filled tile
  6. LVS       Magic + netgen on the filled tile: unique match, properties, pins,
               device count, ad/as/pd/ps totals; no black box (flat own cells)
  7. extract   Magic C, and R+C after a clean LVS
  8. post      the tile benches on the schematic ("pre") and the C extraction ("post"):
               floor (input-open ramp), power and an 8-clock conversion (tt 27 C);
               the C and R+C extractions' operating points against the schematic's;
               each result held to the netlist it ran ("view netlists": the post one
               to this extraction byte for byte, the pre one to the schematic)
  9. power     the tile's power at every corner, 27 and 85 C (schematic, split by
               block), bar plot
One table (check, figure, limit, PASS/FAIL); exit status 1 on any FAIL.
"""
from __future__ import annotations

import json
import subprocess
import sys
import time
from dataclasses import asdict
from pathlib import Path

from ... import results, spec, tech
from . import bench as tb
from . import fullscale
from ...params import TileParams
from ...results import BenchResult, Figure
from ...sim import runner
from .block import Tile
from ...signoff import extract, fill, flow, lvs, picture
from ...signoff.flow import Row, SignoffReport, _row

DENSITY_DECK = "met_min_ca_density.lydrc"
# R+C operating point against the schematic: the metal resistance carries nA, so the
# bias levels must agree closely.  The supply current is reported, not held: with the
# clock stopped the latches may settle in either state, which moves it by microamps.
OP_V_ABS = 2e-3


def _say(msg: str) -> None:
    print(f"[signoff tile] {msg}", file=sys.stderr, flush=True)


def kit_density(gds: Path, cell: str, wd: Path) -> tuple[int, str]:
    """The kit's KLayout density deck: violations and the log's density lines."""
    deck = tech.kit_file("klayout", "drc", DENSITY_DECK)
    rep = wd / "density.lyrdb"
    p = subprocess.run([tech.tool("klayout"), "-b", "-r", str(deck), "-rd", f"input={gds}",
                        "-rd", f"top_cell={cell}", "-rd", f"report={rep}"],
                       capture_output=True, text=True)
    (wd / "density.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not rep.is_file():
        raise RuntimeError(f"kit density deck failed (exit {p.returncode}); see {wd}/density.log")
    from ...signoff.drc import parse_lyrdb
    n = sum(parse_lyrdb(rep).values())
    lines = [l.strip() for l in p.stdout.splitlines() if "ca_density is" in l]
    return n, "; ".join(l.split()[0] + "=" + f"{float(l.split()[-1]):.2f}" for l in lines)


def density_rows(levels: list[fill.Density]) -> list[Row]:
    """One row per level of tech.DENSITY, each held against its own two limits."""
    return [_row(f"density {d.level}", d.ok, f"{100 * d.value:.1f}%",
                 f"{100 * d.lo:.0f}..{100 * d.hi:.0f}%") for d in levels]


def guard_rows(gds: Path, tile: Tile) -> list[Row]:
    """The tile's guard (issue 17, the modulator's): iin inside a closed tap ring on the
    hints' ring net (vrefp), and every nwell at iin -- S2's and SX's T-switch wells and
    the ring's own nwell ring -- tied to that net and to nothing else."""
    from ...layout.guard import guard_ring_check, well_potential_check
    h = tile.layout_hints()
    node, well = h.guard
    g = guard_ring_check(gds, tile.cell, node, well)
    w = well_potential_check(gds, tile.cell, node, well, ring=h.guard_kind == "ntap")
    return [_row(f"guard ring {node}/{well}", g.ok, f"closed ring on {well}" if g.ok else "no",
                 "integrator node enclosed", str(g.why)[:200]),
            _row(f"well potential {node}/{well}", w.ok, "all on " + well if w.ok else "no",
                 f"every nwell at {node} on {well}", str(w.why)[:200])]


def area_figure(tile: Tile) -> Figure:
    from ...layout.blockgen import area_um2
    return Figure("area", area_um2(tile.layout()) / 1e6, "mm2", corner="-", temp_c=None,
                  view="post", note="bounding box of the tile GDS (prBoundary), pads excluded")


def op_rows(pre: runner.SimResult, post_c: runner.SimResult,
            post_rc: runner.SimResult) -> list[Row]:
    rows = []
    for name, r in (("C", post_c), ("R+C", post_rc)):
        a, b = pre.measures, r.measures
        dv = max(abs(b[k] - a[k]) for k in ("viin", "vnsh", "vpsh"))
        rows.append(_row(f"post op {name} vs schematic", dv <= OP_V_ABS,
                         f"bias levels within {1e3 * dv:.2f} mV", f"<= {1e3 * OP_V_ABS:g} mV",
                         f"iin {b['viin']:.4f} V, vnsh {b['vnsh']:.4f} V, vpsh {b['vpsh']:.4f} V; "
                         f"I(vdd) {-b['ivdd'] * 1e9:.0f} nA (schematic {-a['ivdd'] * 1e9:.0f} nA,"
                         " latch state, not held)"))
    return rows


def power_rows(points, row: spec.Row) -> list[Row]:
    """One row per power point (corner, temperature), each held against the power row on
    its own: one point past the limit fails its row and no other."""
    return [_row(f"power {p.corner} {p.temp_c:g}C", row.passes(p.total_w),
                 f"{p.total_w * 1e6:.3f} uW", row.limit_text(),
                 ", ".join(f"{k} {w * 1e6:.3f}" for k, w in p.by_block_w.items()))
            for p in points]


def op_views(pre_net: Path, c_net: Path, rc_net: Path) -> tuple[list, str]:
    """The op rows' three netlists as Views ("pre", "c", "rc"), and why not ("" if they
    are): the schematic, a C extraction (no parasitic R) and an R+C one (issue 38)."""
    try:
        ops = [("pre", extract.View("pre", pre_net)), ("c", extract.View("post", c_net)),
               ("rc", extract.View("post", rc_net))]
    except extract.ViewError as e:
        return [], str(e)
    r = {k: v.facts()["netlist_r"] for k, v in ops}
    if r["c"] or not r["rc"]:
        return [], (f"the C extraction {c_net} has {r['c']} R, the R+C one {rc_net} "
                    f"{r['rc']}: expected none and some")
    return ops, ""


def post_benches(tile: Tile, folder: Path, nets: dict[str, Path], pre_net: Path, *,
                 short: bool = False, power: bool = True, write_results: bool = True,
                 area: Figure | None = None, fill_squares: dict | None = None
                 ) -> tuple[list[Row], list]:
    """The sign-off's benches: the tile's post_layout on the schematic `pre_net` ("pre")
    and on the C extraction nets["c"] ("post"), held to their netlists (flow.netlist_rows)
    and the post figures to their rows (flow.post_rows); the op of the schematic, C and
    R+C (when nets has "rc"); the power points (power=True).  Returns the rows and the
    power points."""
    rows: list[Row] = []
    params = tile.params
    fs_pts = SHORT_FS_POINTS if short else None
    # every bench at once (the runner shares the cores between them), the slowest first:
    # the post-layout full scale on the C extraction is the longest single job
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=4) as pool:
        f_post = (pool.submit(tb.post_layout, nets["c"], "post", folder / "post",
                              fs_points=fs_pts) if "c" in nets else None)
        # short form: the schematic's full-scale and packet-line points are bench tile's
        # (the same deck on the same netlist), not measured twice
        f_pre = pool.submit(tb.post_layout, pre_net, "pre", folder / "pre",
                            fs_points=() if short else None)
        f_op = None
        if "c" in nets and "rc" in nets:
            ops, why = op_views(pre_net, nets["c"], nets["rc"])
            if why:
                rows.append(_row("post op netlists", False, "not run", "bias levels", why))
            else:
                jobs = [tb.op_job(tb.Dut.from_file(v.netlist, tile), params, name=f"op_{k}")
                        for k, v in ops]
                f_op = pool.submit(tb._run, jobs, folder / "op", "op")
        f_pw = None
        if power:
            pts = ([(c, [tc]) for c, tc in SHORT_POWER_POINTS] if short else
                   [(c, list(tb.POWER_TEMPS)) for c in tech.corners()])
            f_pw = [pool.submit(tb.run_power, tile, [c], tcs, 8,
                                folder / "power" / f"{c}_{'_'.join(f'{t:g}' for t in tcs)}")
                    for c, tcs in pts]
        post = None
        try:
            pre, post = f_pre.result(), (f_post.result() if f_post is not None else None)
        except extract.ViewError as e:      # a bench asked to call a netlist what it is not
            rows.append(_row("post-layout", False, "not run", "spec rows", str(e)))
        if post is not None:
            if area is not None:
                post.figures.append(area)
            post.data["fill_squares"] = fill_squares
            # the post figures are the C extraction's and the pre the schematic's (issue 38)
            rows += flow.netlist_rows(pre, post, pre_net, nets["c"])
            rows += flow.post_rows(pre, post)
            if write_results:
                post.write()
            if f_op is not None:
                rows += op_rows(*f_op.result())
        elif f_post is None:
            rows.append(_row("post-layout", False, "not run", "spec rows", "no extraction"))
        pw = [x for f in (f_pw or []) for x in f.result()]
    return rows, pw


def signoff_tile(out: str | Path | None = None, params: TileParams | None = None,
                 write_results: bool = True, short: bool = False) -> int:
    # the short form (make tile) leaves the power to `bench tile --short`, which ran before
    rep = run(out, params, write_results, short=short, power=not short)
    print(rep.table())
    return 0 if rep.passed else 1


# CI's short form of the benches: the post-layout full scale at tt 27 C, the worst R/C
# point on each side (ll -20 C, hh 85 C; ~1 min of one core each on the C extraction) and
# fs 85 C (the long form's worst post point; with its 1 nA conversion also the
# nonlinearity row's worst post point, issue 32), the power at tt 27 and the two extremes
SHORT_FS_POINTS = (("tt", 27.0),) + fullscale.RC_POST_POINTS + (("fs", 85.0),)
SHORT_POWER_POINTS = (("tt", 27.0), ("ss", 27.0), ("fs", 85.0))


def run(out: str | Path | None = None, params: TileParams | None = None,
        write_results: bool = True, benches: bool = True, short: bool = False,
        power: bool = True) -> SignoffReport:
    """The sign-off; benches=False stops after extraction; short=True runs the benches'
    short form (SHORT_FS_POINTS, SHORT_POWER_POINTS)."""
    params = params or TileParams()
    tile = Tile(params)
    folder = Path(out or results.build_dir() / "signoff" / "tile").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "params.json").write_text(json.dumps(asdict(params), indent=1) + "\n")
    rep = SignoffReport("tile", tile.cell, folder)
    rows_by_id = {r.id: r for r in spec.load()}
    t = time.monotonic()

    def step(name: str) -> None:
        nonlocal t
        now = time.monotonic()
        _say(f"{name} ...")
        t = now

    def done(name: str) -> None:
        rep.seconds[name] = time.monotonic() - t
        _say(f"{name} done in {rep.seconds[name]:.0f} s")

    step("layout")
    gds0 = tile.gds(folder / f"{tile.cell}_nofill.gds")
    area = area_figure(tile)
    rep.rows.append(_row("area", rows_by_id["area"].passes(area.value),
                         f"{area.value:.4f} mm2", rows_by_id["area"].limit_text()))
    done("layout")

    step("guard ring")
    rep.rows += guard_rows(gds0, tile)
    done("guard ring")

    step("fill")
    gds = folder / f"{tile.cell}.gds"
    counts = fill.add_fill(gds0, tile.cell, gds)
    rep.files["gds"] = str(gds)
    rep.files["png"] = str(picture.render(gds0, tile.cell, folder / f"{tile.cell}.png"))
    done("fill")

    step("density")
    rep.rows += density_rows(fill.density(gds, tile.cell))
    try:
        n, text = kit_density(gds, tile.cell, folder)
        rep.rows.append(_row("density kit deck", n == 0, f"{n} errors", "0 errors", text))
    except RuntimeError as e:
        rep.rows.append(_row("density kit deck", False, "did not run", "0 errors", str(e)))
    done("density")

    step("DRC (four checkers, filled tile)")
    rep.rows += flow.drc_rows(gds, tile.cell, folder / "drc", tile.layout().devices)
    done("drc")

    step("LVS")
    v = lvs.run_lvs(gds, tile.cell, tile.spice(), tile.pins, folder / "lvs")
    rep.rows += flow.lvs_rows(v)
    rep.files["lvs_report"] = str(v.report)
    done("lvs")

    nets: dict[str, Path] = {}
    for mode in ("c", "rc"):
        step(f"extract {mode.upper()}")
        if mode == "rc" and not v.passed:
            rep.rows.append(_row("extract R+C", False, "not run", "netlist",
                                 "LVS not clean (extresist may crash on a short)"))
            continue
        try:
            ext = extract.run_magic(gds, tile.cell, folder / f"extract_{mode}", mode)
            nets[mode] = extract.bench_netlist(ext, tile.pins, allow_shorts=True)
        except extract.ExtractionError as e:
            rep.rows.append(_row(f"extract {mode.upper()}", False, "failed", "netlist", str(e)))
            continue
        lines = nets[mode].read_text().splitlines()
        n_c = sum(1 for l in lines if l[:1] == "C")
        n_r = sum(1 for l in lines if l[:1] == "R" and not l.startswith("Rshort_"))
        shorts = [l.split()[1] for l in lines if l.startswith("Rshort_")]
        rep.rows.append(_row(f"extract {'R+C' if mode == 'rc' else 'C'}", not shorts,
                             f"{n_c} C, {n_r} R", "netlist",
                             f"pins shorted: {', '.join(shorts)}" if shorts else ""))
        rep.files[f"netlist_{mode}"] = str(nets[mode])
        done(f"extract_{mode}")

    if not benches:
        rep.write()
        return rep
    step("post-layout benches (pre: schematic, post: C extraction; R+C op) and power")
    pre_net = extract.schematic_netlist(tile.spice(), folder / "pre" / f"{tile.cell}.spice")
    rows, pw = post_benches(tile, folder, nets, pre_net, short=short, power=power,
                            write_results=write_results, area=area, fill_squares=counts)
    rep.rows += rows
    done("post")
    if pw:
        # the plot: typical and the two process extremes at 27 C, and the worst point
        shown = [p for p in pw if p.temp_c == 27.0 and p.corner in ("tt", "ss", "ff")]
        shown += [max(pw, key=lambda p: p.total_w)]
        tb.plot_power(shown, results.build_dir() / "plots" / "power_by_block.png")
        rep.rows += power_rows(pw, rows_by_id["power"])
        if write_results:
            BenchResult("tile_power", [Figure("power", p.total_w, "W", p.corner, p.temp_c,
                                              note="whole tile, average over 8 clocks at 1 nA")
                                       for p in pw], tb.TRAN_OPTS.record(),
                        dict(corners=sorted({p.corner for p in pw}),
                             temps=sorted({p.temp_c for p in pw}), cycles=8,
                             iin_a=tb.POWER_IIN_A),
                        dict(power=[asdict(p) for p in pw])).write()
    rep.write()
    return rep


if __name__ == "__main__":
    sys.exit(signoff_tile())
