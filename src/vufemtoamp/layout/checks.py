"""Layout checks no kit DRC deck makes (klayout.db on the flattened cell).

implant_check: every gate and every diff/tap has exactly one of nsdm/psdm, of the
type its well needs; every poly contact sits in NPC (licon.15 enclosure), no
diff/tap contact touches NPC; and, given the layout's device list, every gate
carries the markers its model needs (lvtn, hvi, areaid.lvNative, nwell) and no
other; every poly resistor body lies under POLYRES, URPM, NPC and PSDM, clear of
diff, tap and NSDM, and every licon on URPM poly is a 0.19 x 2.0 um slot.  An absent implant or marker is invisible to the decks (they check
enclosures of what is drawn, not what is missing): this is the check that sees it.

guard_ring_check: lives in guard.py.
"""
from __future__ import annotations

from pathlib import Path

from .. import tech


def load_flat(gds: str | Path, cell: str):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise ValueError(f"cell '{cell}' not in {gds}")
    return ly, top


def region(ly, top, name: str):
    import klayout.db as kdb
    ln, dt = tech.LAYERS[name]
    li = ly.find_layer(ln, dt)
    if li is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(li)).merged()


def _n(reg) -> int:
    return reg.merged().count()


def implant_check(gds: str | Path, cell: str, devices=None) -> dict[str, int]:
    """Violations per own rule id (all zero when clean)."""
    import klayout.db as kdb
    from .mos import style
    ly, top = load_flat(gds, cell)
    g = {n: region(ly, top, n) for n in
         ("diff", "tap", "poly", "licon1", "npc", "nsdm", "psdm", "nwell", "lvtn", "hvi",
          "areaid_lvn", "capm", "met3", "via3", "urpm", "poly_res")}
    dbu = ly.dbu
    out: dict[str, int] = {}
    gate = g["diff"] & g["poly"]
    imp = g["nsdm"] + g["psdm"]
    out["own.implant.missing"] = _n((g["diff"] + g["tap"]) - imp)
    out["own.implant.both"] = _n((g["diff"] + g["tap"]) & g["nsdm"] & g["psdm"])
    # well type: p+ diff and n+ tap inside nwell, n+ diff and p+ tap outside
    out["own.implant.well"] = (_n((g["diff"] & g["psdm"]) - g["nwell"])
                               + _n(g["diff"] & g["nsdm"] & g["nwell"])
                               + _n((g["tap"] & g["nsdm"]) - g["nwell"])
                               + _n(g["tap"] & g["psdm"] & g["nwell"]))
    poly_lic = g["licon1"].interacting(g["poly"])
    enc = round(tech.rule("npc.4") / dbu)
    out["own.npc.missing"] = _n(poly_lic.sized(enc) - g["npc"])
    out["own.npc.on_diff_contact"] = _n(g["licon1"].interacting(g["diff"] + g["tap"]) & g["npc"])
    # poly resistor heads: every licon on URPM poly is one 0.19 x 2.0 um slot
    # (licon.1b/1c; the kit decks flag only a slot with neither edge length right)
    rlic = g["licon1"].interacting(g["poly"] & g["urpm"])
    w, l = round(tech.rule("licon.1b") / dbu), round(tech.rule("licon.1c") / dbu)
    out["own.res.licon"] = sum(1 for pg in rlic.each() if not pg.is_box() or
                               sorted((pg.bbox().width(), pg.bbox().height())) != [w, l])
    # MIM: capm only over met3, with via3 on it
    out["own.mim.no_met3"] = _n(g["capm"] - g["met3"])
    out["own.mim.no_via3"] = g["capm"].not_interacting(g["via3"]).count()
    if devices:
        bad = {"own.lvtn": 0, "own.hvi": 0, "own.lvid": 0, "own.nwell": 0, "own.implant.type": 0}
        for d in devices:
            pol = tech.device(d.model).polarity
            if pol == "res":
                bad["own.res.markers"] = bad.get("own.res.markers", 0) + _res_bad(d, g)
                continue
            if pol == "cap":
                continue
            st = style(d.model)
            for b in d.gates:
                gb = kdb.Region(kdb.Box(b.x0, b.y0, b.x1, b.y1))
                for rule, layer, want in (("own.lvtn", "lvtn", st.lvt), ("own.hvi", "hvi", st.thick),
                                          ("own.lvid", "areaid_lvn", st.native),
                                          ("own.nwell", "nwell", st.pmos),
                                          ("own.implant.type", "psdm", st.pmos),
                                          ("own.implant.type", "nsdm", not st.pmos)):
                    covered = (gb - g[layer]).is_empty()
                    touched = not (gb & g[layer]).is_empty()
                    if (want and not covered) or (not want and touched):
                        bad[rule] += 1
                # the gate must be drawn where the record says
                if not (gb - gate).is_empty():
                    bad.setdefault("own.gate.missing", 0)
                    bad["own.gate.missing"] += 1
        out.update(bad)
    return {k: v for k, v in out.items() if v}


def _res_bad(d, g) -> int:
    """A poly resistor body (record box) not covered by poly, POLYRES, URPM, NPC and
    PSDM, or touched by diff/tap or NSDM: Magic would not see the device, or the
    implant would change its sheet resistance."""
    import klayout.db as kdb
    n = 0
    for b in d.gates:
        gb = kdb.Region(kdb.Box(b.x0, b.y0, b.x1, b.y1))
        for layer in ("poly", "poly_res", "urpm", "npc", "psdm"):
            n += not (gb - g[layer]).is_empty()
        for layer in ("diff", "tap", "nsdm"):
            n += not (gb & g[layer]).is_empty()
    return n
