"""Two-stage Miller OTA: NMOS pair with a PMOS mirror load (node n1), PMOS common-source
second stage with an NMOS current-source load, Miller capacitor (kit MIM) from out to n1.

    vdd ─ M3 (diode) ─ a ─ M1 (gate inp) ─┐        M5 (kx, gate n1) ─ out ─ M6 (kx) ─ vss
    vdd ─ M4 ─ n1 ─ M2 (gate inn) ────────┴─ t ─ MT (2 sink units, gate ibias) ─ vss
    ibias ─ MB (diode, one tail unit) ─ vss;  Cc: n1 ─ out

The input on `inp` drives the pair's side whose drain is the mirror diode, so through the
inverting second stage out = -A (inp - inn).  Bias: the current into `ibias` in MB, one
`tail` unit; MT is two and M6 k = stage2_units (default 2) `sink` units, each carrying
(sink W / tail W) x the bias (sink = tail by default: tail 2x, M6 kx).  Devices
`<prefix>_MB, _MT, _M1.._M6` and `CC` (names kept from the modulator).
"""
from __future__ import annotations

from ..devices import Mim, Mos


def miller(inp: str, inn: str, out: str, ibias: str, pair: Mos, load: Mos, tail: Mos,
           cc: Mim, prefix: str = "OTA", cc_name: str = "CC", vdd: str = "vdd",
           vss: str = "vss", second: Mos | None = None, stage2_units: int = 2,
           sink: Mos | None = None, sink_units: tuple[int, int] | None = None) -> list[str]:
    """second: the second stage's PMOS unit (M5 is `stage2_units` of them); default the
    load's.  stage2_units: M5 and its sink M6 as that many units each (the second stage
    runs stage2_units/2 times the tail current); default 2.  sink: the unit of MT and M6,
    mirrored from MB (one `tail` unit), sink_units (MT, M6) of it; default `tail`, (2,
    stage2_units) (a wider sink scales every current of the OTA but the bias by its W
    ratio)."""
    a, n1, t = (f"{prefix.lower()}_{x}" for x in ("a", "n1", "t"))
    sink = sink or tail
    n_mt, n_m6 = sink_units or (2, stage2_units)
    return [*tail.instance(f"{prefix}_MB", ibias, ibias, vss, vss),
            *sink.scaled(n_mt).instance(f"{prefix}_MT", t, ibias, vss, vss),
            *pair.instance(f"{prefix}_M1", a, inp, t, vss),
            *pair.instance(f"{prefix}_M2", n1, inn, t, vss),
            *load.instance(f"{prefix}_M3", a, a, vdd, vdd),
            *load.instance(f"{prefix}_M4", n1, a, vdd, vdd),
            *(second or load).scaled(stage2_units).instance(f"{prefix}_M5", out, n1, vdd, vdd),
            *sink.scaled(n_m6).instance(f"{prefix}_M6", out, ibias, vss, vss),
            *cc.instance(cc_name, n1, out)]
