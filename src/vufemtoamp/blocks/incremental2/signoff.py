"""`vufemtoamp signoff incremental2`: the generic flow (DRC on the three checkers, LVS with
properties, C and R+C extraction, the post-layout hook on the C extraction) plus the
guarded input's layout checks, the modulator's own (its guard_rows): iin inside a closed
n+ tap ring on vrefp, every nwell around it on vrefp.  The post-layout hook also fits the
full scale at the kit's R/C extremes (ll: the MIM low, hh: high), the short form on the
extraction only.  The planted fault of issue 14 (Cint2 drawn at half its units) is a copy
of the signed GDS edited by tests/test_incremental2.py."""
from __future__ import annotations

from functools import partial
from pathlib import Path

from ... import tech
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

