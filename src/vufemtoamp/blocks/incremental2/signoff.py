"""`vufemtoamp signoff incremental2`: the generic flow (DRC on the three checkers, LVS with
properties, C and R+C extraction, the post-layout hook on the C extraction) plus the
guarded input's layout checks, the modulator's own (its guard_rows): iin inside a closed
n+ tap ring on vrefp, every nwell around it on vrefp.  The post-layout hook also fits the
full scale at the kit's R/C extremes (ll: the MIM low, hh: high), the short form on the
extraction only.

The planted fault (issue 14): Cint2 drawn at half its units (layout only; the netlist
keeps four).  LVS fails on the missing units and the post-layout swing row fails on vo2's
doubled excursion (fault_rows)."""
from __future__ import annotations

from functools import partial
from pathlib import Path

from ... import tech
from ...layout import blockgen
from ...signoff import flow
from ..modulator.signoff import signoff_guarded
from . import bench
from .block import Incremental2


def signoff_incremental2(out: str | Path | None = None, blk: Incremental2 | None = None,
                         short: bool = False, **kw) -> int:
    blk = blk or Incremental2()
    rc = tuple(tech.rc_extremes())
    if short:    # make tile's form: the post-layout swing of one short 10 pA conversion at
        # tt, and the full scale at the R/C extremes on the extraction only (ll reads low,
        # hh high; the schematic's are the bench's): two 24-clock conversions each
        kw.setdefault("hook", partial(bench.post_layout, cycles=bench.SHORT_CYCLES,
                                      currents=bench.POST_SHORT_CURRENTS, rc_corners=rc,
                                      rc_views=("post",)))
    else:        # the long form: tt's four 48-clock conversions, and the R/C extremes'
        kw.setdefault("hook", partial(bench.post_layout, rc_corners=rc))
    return signoff_guarded(blk, out, "incremental2", **kw)


class HalfCint2(Incremental2):
    """The block with Cint2 drawn at half its units (the netlist unchanged)."""

    def layout(self):
        return blockgen.generate(self, faults=blockgen.Faults(
            drawn=(("CINT2", self.cint2_units // 2),)))

    def gds(self, path=None):
        from ...results import build_dir
        path = Path(path) if path else build_dir() / "layout" / f"{self.cell}_half_cint2.gds"
        return self.layout().gds(path)


def fault_half_cint2(out: Path, currents: tuple = bench.POST_SHORT_CURRENTS,
                     cycles: int = bench.SHORT_CYCLES) -> list[flow.Row]:
    """The half-Cint2 layout: LVS (Magic + netgen) and its extraction's conversions (post
    view only), the swing held against the inc2_swing row like the good block's."""
    from ...signoff import extract, lvs
    blk = HalfCint2()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    gds = blk.gds(out / f"{blk.cell}.gds")
    rows = flow.lvs_rows(lvs.run_lvs(gds, blk.cell, blk.spice(), blk.pins, out / "lvs"))
    ext = extract.run_magic(gds, blk.cell, out / "extract_c", "c")
    net = extract.bench_netlist(ext, blk.pins, allow_shorts=True)
    post = bench.post_layout(net, "post", out / "post", currents=currents, cycles=cycles)
    return rows + flow.netlist_rows(None, post, None, net) + flow.post_rows(None, post)
