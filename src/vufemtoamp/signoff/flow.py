"""`vufemtoamp signoff BLOCK`: DRC, LVS, extraction and post-layout re-simulation.

For any Block with .gds(), in order, each step timed:
  1. layout   the block's GDS and a PNG of it (build/signoff/<block>/)
  2. DRC      part A's runners (signoff/drc.py): all three checkers at zero
  3. LVS      Magic + netgen, pins, properties, junctions (signoff/lvs.py)
  4. extract  Magic C always; R+C only after a clean LVS (extresist can crash on
              shorted layouts)
  5. post     the block's post-layout hook (below), run on the schematic ("pre")
              and on the extracted netlist ("post"); every post figure is held
              against its spec row
and one table at the end: check, figure, limit, PASS/FAIL.  Any FAIL, or a step
that could not run, makes the exit status non-zero.

Post-layout hook contract (also in docs/INTERFACES.md): the block's registry Entry
names it (Entry.post_layout, with Entry.extraction the netlist it wants, "c" or "rc")

    post_layout(netlist: Path, view: str, out: Path) -> results.BenchResult

`netlist` holds `.subckt <block.cell> <block.pins in order>` (the schematic with
its children for view "pre", the extracted layout for "post"); the hook
.includes it in place of block.spice(), runs its short bench (tt at least) with
runner.SimOptions, writes work files under `out`, and returns its figures with
Figure.view == view and a bench name that ends in "_<view>", and in its conditions
what extract.View(view, netlist).conditions() records of the netlist it ran (a View
refuses "post" on a netlist Magic did not write).  The flow writes the "post" result
to build/results/ so `vufemtoamp check` sees it, and holds the two results to their
netlists (netlist_rows): the post figures are this sign-off's extraction's, byte for
byte, and the pre figures the schematic's (issue 38).
"""
from __future__ import annotations

import json
import sys
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import Callable

from .. import registry, results, spec
from ..block import Block, LayoutNotReady
from . import extract, lvs, picture

Hook = Callable[[Path, str, Path], results.BenchResult]


@dataclass(frozen=True)
class Row:
    check: str
    figure: str
    limit: str
    status: str          # PASS or FAIL
    note: str = ""


@dataclass
class SignoffReport:
    block: str
    cell: str
    folder: Path
    rows: list[Row] = field(default_factory=list)
    seconds: dict[str, float] = field(default_factory=dict)
    files: dict[str, str] = field(default_factory=dict)

    @property
    def passed(self) -> bool:
        return bool(self.rows) and all(r.status == "PASS" for r in self.rows)

    def table(self) -> str:
        hdr = ("check", "figure", "limit", "status")
        body = [(r.check, r.figure, r.limit, r.status + (f": {r.note}" if r.note else ""))
                for r in self.rows]
        w = [max(len(x[i]) for x in (hdr, *body)) for i in range(3)]
        line = lambda x: "  ".join(c.ljust(w[i]) if i < 3 else c for i, c in enumerate(x))
        out = [f"sign-off {self.block} ({self.cell})", line(hdr),
               line(tuple("-" * n for n in w) + ("------",)), *[line(b) for b in body]]
        out.append("time: " + ", ".join(f"{k} {v:.1f} s" for k, v in self.seconds.items()))
        out.append(f"result: {'PASS' if self.passed else 'FAIL'}  (reports in {self.folder})")
        return "\n".join(out)

    def write(self) -> Path:
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "report.txt").write_text(self.table() + "\n")
        doc = {"block": self.block, "cell": self.cell, "passed": self.passed,
               "rows": [asdict(r) for r in self.rows], "seconds": self.seconds,
               "files": self.files}
        (self.folder / "report.json").write_text(json.dumps(doc, indent=1))
        return self.folder / "report.txt"


def _row(check: str, ok: bool, figure: str, limit: str, note: str = "") -> Row:
    return Row(check, figure, limit, "PASS" if ok else "FAIL", note)


# --- steps ----------------------------------------------------------------------

def drc_rows(gds: Path, cell: str, wd: Path, devices=None) -> list[Row]:
    """Part A's DRC runners (signoff/drc.py): one row per checker, limit 0 errors.

    devices: the layout's own device list (layout.geom.DeviceRecord), when the block
    exposes it through .layout(), so the own check can hold each gate's markers."""
    from . import drc
    try:
        res = drc.run_drc(gds, cell, wd, devices=devices)
    except drc.DrcError as e:
        return [_row("DRC", False, "did not run", "0 errors", str(e)[:200])]
    rows = []
    for checker in res.ran:
        n = res.count(checker)
        worst = sorted((r for r in res.rows if r.checker == checker), key=lambda r: -r.count)
        rows.append(_row(f"DRC {checker}", n == 0, f"{n} errors", "0 errors",
                         ", ".join(f"{r.rule} x{r.count}" for r in worst[:4])))
    return rows or [_row("DRC", False, "no checker ran", "0 errors")]


def lvs_rows(v: lvs.LvsVerdict) -> list[Row]:
    bad_j = [j for j in v.junctions if not j.ok]
    reasons = v.reasons()
    return [
        _row("LVS netgen", v.unique_match and not v.problems,
             "match uniquely" if v.unique_match else "no unique match",
             "unique match", "; ".join(v.problems)[:200]),
        _row("LVS properties", not v.property_errors, f"{len(v.property_errors)} errors",
             "0 errors", "; ".join(v.property_errors)[:200]),
        _row("LVS unit sizes", v.units_ok,
             f"{len(v.unit_property_errors)} errors" if v.units_match else "no unique match",
             "0 errors, each device unmerged",
             "; ".join(r for r in reasons if r.startswith("per device"))[:200]),
        _row("LVS pins", v.pins_match, f"{len(v.pins_layout)} of {len(v.pins_schematic)}",
             "all, by name; .subckt in pin order", "" if v.pins_match else
             "; ".join(r for r in reasons if r.startswith(("pins", "port order")))[:200]),
        _row("LVS devices", v.devices_layout == v.devices_schematic,
             f"{v.devices_layout} drawn", f"{v.devices_schematic} (schematic)"),
        _row("LVS ad/as/pd/ps", v.junctions_ok,
             f"{len(v.junctions) - len(bad_j)} of {len(v.junctions)} net totals equal",
             "all within 0.1%",
             "; ".join(r for r in reasons if r.startswith("junction"))[:200]),
    ]


def find_hook(block_name: str) -> Hook | None:
    try:
        return registry.get(block_name).post_layout
    except KeyError:
        return None


def _extraction(block_name: str) -> str:
    try:
        return registry.get(block_name).extraction
    except KeyError:
        return "rc"


def block_limits(res: results.BenchResult | None) -> dict[str, spec.Row]:
    """The limits a block states for itself (a block without a spec row: shift, mirror),
    carried by the hook's result as data["block_limits"] = {id: {figure, unit, min, max,
    reason}}.  A spec row of the same id always wins (a hook cannot loosen the table)."""
    out = {}
    for rid, d in ((res.data.get("block_limits") or {}) if res else {}).items():
        out[rid] = spec.Row(rid, d["figure"], "", d.get("unit", ""), d.get("min"), d.get("max"),
                            "", "none", (), "block", d.get("reason", ""))
    return out


def post_rows(pre: results.BenchResult | None, post: results.BenchResult) -> list[Row]:
    """Every post figure against its spec row (or, for an id the table lacks, against the
    limit the block states itself: block_limits), the pre figure beside it."""
    rows_by_id = block_limits(post) | {r.id: r for r in spec.load()}
    pre_by_key = {}
    for f in (pre.figures if pre else []):
        pre_by_key[(f.row, f.corner, f.temp_c, f.note)] = f
    out = []
    if not post.figures:
        return [_row("post-layout", False, "no figures", "spec rows", "the hook measured nothing")]
    for f in post.figures:
        where = f"{f.corner} {'' if f.temp_c is None else f'{f.temp_c:g}C'}".strip()
        check = f"post {f.row} {where}" + (f" {f.note}" if f.note else "")
        if f.view != "post":
            out.append(_row(check, False, f"view={f.view}", "view=post", "mislabelled figure"))
            continue
        row = rows_by_id.get(f.row)
        p = pre_by_key.get((f.row, f.corner, f.temp_c, f.note))
        fig = (f"pre {p.value:.4g} / " if p else "pre - / ") + f"post {f.value:.4g} {f.unit}"
        if row is None:
            out.append(_row(check, False, fig, "?", f"no spec row '{f.row}'"))
            continue
        out.append(_row(check, row.passes(f.value), fig.strip(),
                        row.limit_text() + (" (block)" if row.status == "block" else "")))
    return out


def netlist_rows(pre: results.BenchResult | None, post: results.BenchResult,
                 schematic: Path | None, extraction: Path) -> list[Row]:
    """The figures labelled post are the extraction's (issue 38): one row, PASS only if
    the post result records (its hook's View.conditions) that it ran `extraction` -- the
    same bytes, a netlist Magic wrote, with parasitic capacitors -- and, when a pre
    result is given, that it ran `schematic` and not the extraction.  A sign-off that
    hands its post benches the schematic (post = pre to every digit), the other
    extraction, a stale one, or a result that does not say what it ran, FAILs here."""
    why = []

    def ran(res: results.BenchResult, view: str, want: Path, kind: str) -> dict:
        c = res.conditions
        if "netlist_sha256" not in c:
            why.append(f"{view}: the result does not record the netlist it ran")
            return c
        if c.get("netlist_kind") != kind:
            why.append(f"{view}: ran the {c.get('netlist_kind')} {c.get('netlist')}, not the {kind}")
        sha = extract.sha256(want)
        if c["netlist_sha256"] != sha:
            why.append(f"{view}: ran {c.get('netlist')} (sha256 {c['netlist_sha256'][:12]}), "
                       f"not {want} (sha256 {sha[:12]})")
        return c

    c = ran(post, "post", Path(extraction), "extraction")
    if "netlist_sha256" in c and not c.get("netlist_c"):
        why.append("post: the netlist it ran has no parasitic capacitor")
    fig = (f"post: {c.get('netlist_kind', '?')}, {c.get('netlist_devices', '?')} devices, "
           f"{c.get('netlist_c', '?')} C, {c.get('netlist_r', '?')} R")
    if pre is not None:
        if schematic is None:
            why.append("pre: no schematic to hold it to")
        else:
            cp = ran(pre, "pre", Path(schematic), "schematic")
            fig += (f"; pre: {cp.get('netlist_kind', '?')}, "
                    f"{cp.get('netlist_devices', '?')} devices")
            if cp.get("netlist_sha256") and cp.get("netlist_sha256") == c.get("netlist_sha256"):
                why.append("pre and post ran the same netlist")
    return [_row("view netlists", not why, fig,
                 "post: this sign-off's extraction; pre: the schematic", "; ".join(why))]


# --- the flow ---------------------------------------------------------------------

def signoff(block: Block, out: str | Path | None = None, *, hook: Hook | None = None,
            run_drc: bool = True, write_results: bool = True,
            name: str | None = None, extraction: str | None = None) -> SignoffReport:
    """Sign one block off; nothing is skipped silently (a step that cannot run FAILs).

    name: the block's registry name (default block.name), which finds the hook and
    names the report folder build/signoff/<name>/."""
    name = name or block.name
    folder = Path(out) if out else results.build_dir() / "signoff" / name
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rep = SignoffReport(name, block.cell, folder)

    t0 = time.monotonic()
    gds = folder / f"{block.cell}.gds"
    try:
        block.gds(gds)
    except LayoutNotReady as e:
        rep.rows.append(_row("layout", False, "no GDS", "GDS", str(e)))
        rep.write()
        return rep
    rep.files["gds"] = str(gds)
    rep.files["png"] = str(picture.render(gds, block.cell, folder / f"{block.cell}.png"))
    rep.seconds["layout"] = time.monotonic() - t0

    if run_drc:
        t0 = time.monotonic()
        lay = getattr(block, "layout", None)
        devices = lay().devices if callable(lay) else None
        rep.rows += drc_rows(gds, block.cell, folder / "drc", devices)
        rep.seconds["drc"] = time.monotonic() - t0

    t0 = time.monotonic()
    v = lvs.run_lvs(gds, block.cell, block.spice(), block.pins, folder / "lvs")
    rep.rows += lvs_rows(v)
    rep.files["lvs_report"] = str(v.report)
    rep.seconds["lvs"] = time.monotonic() - t0

    t0 = time.monotonic()
    post_net: Path | None = None
    for mode in ("c", "rc"):
        if mode == "rc" and not v.passed:
            rep.rows.append(_row("extract R+C", False, "not run", "netlist",
                                 "LVS not clean (extresist may crash on a short)"))
            continue
        try:
            ext = extract.run_magic(gds, block.cell, folder / f"extract_{mode}", mode)
            # A shorted layout still gets simulated (pins tied by the drawn short), so
            # the post figures show the fault; LVS has already failed it.
            net = extract.bench_netlist(ext, block.pins, allow_shorts=True)
        except extract.ExtractionError as e:
            rep.rows.append(_row(f"extract {mode.upper()}", False, "failed", "netlist", str(e)))
            continue
        lines = net.read_text().splitlines()
        n_c = sum(1 for l in lines if l[:1] == "C")
        n_r = sum(1 for l in lines if l[:1] == "R" and not l.startswith("Rshort_"))
        shorts = [l.split()[1] + "=" + l.split()[2] for l in lines if l.startswith("Rshort_")]
        rep.rows.append(_row(f"extract {'R+C' if mode == 'rc' else 'C'}", not shorts,
                             f"{n_c} C, {n_r} R", "netlist",
                             f"pins shorted in the layout: {', '.join(shorts)}" if shorts else ""))
        rep.files[f"netlist_{mode}"] = str(net)
        post_net = net
        rep.seconds[f"extract_{mode}"] = ext.seconds

    t0 = time.monotonic()
    hook = hook or find_hook(name)
    if hook is None:
        rep.rows.append(_row("post-layout", False, "not run", "spec rows",
                             f"no post_layout hook for '{name}' (see docs/INTERFACES.md)"))
    elif post_net is None:
        rep.rows.append(_row("post-layout", False, "not run", "spec rows", "no extracted netlist"))
    else:
        # A block may ask for the C-only extraction (Entry.extraction = "c"): a DC
        # femtoampere bench cannot resolve its currents through R+C's milliohm network.
        want = extraction or _extraction(name)
        post_net = Path(rep.files.get(f"netlist_{want}", post_net))
        rep.files["post_netlist"] = str(post_net)
        pre_net = extract.schematic_netlist(block.spice(), folder / "pre" / f"{block.cell}.spice")
        try:
            pre = hook(pre_net, "pre", folder / "pre")
            post = hook(post_net, "post", folder / "post")
        except extract.ViewError as e:
            rep.rows.append(_row("post-layout", False, "not run", "spec rows", str(e)))
        else:
            rep.rows += netlist_rows(pre, post, pre_net, post_net)
            rep.rows += post_rows(pre, post)
            if write_results:
                rep.files["post_result"] = str(post.write())
        rep.seconds["post"] = time.monotonic() - t0
    rep.write()
    return rep


def block_by_name(name: str) -> Block:
    """The block built from the default tile parameters (its registry factory)."""
    from ..params import TileParams
    return registry.get(name).factory(TileParams())


def signoff_block(name: str, out: str | Path | None = None, short: bool = False) -> int:
    """Sign a block off by name (its own flow when its Entry has one, in its short form
    when asked), print the table, 0 only on PASS."""
    own = registry.get(name).signoff
    if own is not None:
        return own(out, short=short) if short else own(out)
    rep = signoff(block_by_name(name), out, name=name)
    print(rep.table())
    return 0 if rep.passed else 1


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: python -m vufemtoamp.signoff.flow BLOCK", file=sys.stderr)
        sys.exit(2)
    sys.exit(signoff_block(sys.argv[1]))
