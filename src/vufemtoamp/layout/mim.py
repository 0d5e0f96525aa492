"""MIM capacitor pair (cap_mim_m3_1) as a common-centroid array of equal unit caps.

One unit: met3 bottom plate, capm over it, a row of via3 on capm up to a met4
strip.  The bottom plate extends beyond capm on north and south so that a row of
via2 (down to met2) sits >= capm.m2 from capm; each unit takes its bottom via2
row on the side facing the channel where its device's tracks run.

Routing (no crossings on one layer):
  channel k lies between rows k-1 and k.  Device A's units send their top (met4)
  and bottom (met2) stubs north, device B's south.  In every channel the A
  tracks lie below the B tracks, so no stub crosses a foreign track.  A tracks
  join a left spine, B tracks a right spine (met4 for tops, met2 for bottoms).
Pins: <a>_top, <a>_bot, <b>_top, <b>_bot on the spines.
"""
from __future__ import annotations

from ..devices import Mim
from .array import DUMMY, common_centroid
from .geom import Box, DeviceRecord, Layout, nm, r
from .route import cut_array

TRACK_W = 400          # nm, met2/met4 track width (above both minima)
TRACK_SP = 500         # nm, between the two tracks of a channel


def _rule_nm(x_um: float) -> int:
    v = round(x_um * 1000)
    return v + (-v) % 5


def unit_geometry(mim: Mim) -> dict[str, int]:
    """Distances (nm) the unit and array are drawn with."""
    capm_via2 = r("capm.m2") + r("via2.5")         # met2 pad edge >= capm.m2 from capm
    ext = capm_via2 + r("via2.1a") + r("m3.4")     # plate beyond capm on the via2 sides
    return {"w": nm(mim.w), "l": nm(mim.l), "enc": r("capm.3"), "ext": ext,
            "via2_off": capm_via2, "plate_sp": r("capm.2b")}


def mim_unit(mim: Mim, side: str) -> Layout:
    """One unit with capm at (0,0)-(w,l); bottom via2 row on `side` ('n' or 's')."""
    g = unit_geometry(mim)
    w, l, enc, ext = g["w"], g["l"], g["enc"], g["ext"]
    lay = Layout("mim_unit")
    cap = lay.rect("capm", Box(0, 0, w, l))
    lay.rect("met3", Box(-enc, -ext, w + enc, l + ext))
    # One row of via3 along the edge facing the channel: a met4 plate over the whole
    # capm would be a "huge" (>3 um) met4 whose joints to any wire the older deck
    # flags (m4.5ab); a strip keeps every met4 shape under 3 um in one direction.
    v = r("via3.1")
    e = r("capm.4")
    band = Box(e, l - e - v, w - e, l - e) if side == "n" else Box(e, e, w - e, e + v)
    vs = cut_array(lay, "via3", band, v, r("via3.2"))
    vb = Box(vs[0].x0, vs[0].y0, vs[-1].x1, vs[-1].y1).grow(r("m4.3"))
    strip = Box(0, vb.y0, w, vb.y1)
    lay.rect("met4", strip)
    lay.term("top", "met4", strip)
    y0 = l + g["via2_off"] if side == "n" else -g["via2_off"] - r("via2.1a")
    row = Box(r("capm.m2"), y0, w - r("capm.m2"), y0 + r("via2.1a"))
    cuts = cut_array(lay, "via2", row, r("via2.1a"), r("via2.2"))
    cb = Box(cuts[0].x0, cuts[0].y0, cuts[-1].x1, cuts[-1].y1)
    m2 = lay.rect("met2", cb.grow(r("via2.5")))
    lay.term("bot", "met2", m2)
    lay.devices.append(DeviceRecord(mim.model, mim.w, mim.l, 1, (cap,), None))
    return lay


def mim_pair(a: Mim, b: Mim, names: tuple[str, str] = ("cint", "cref"),
             cols: int | None = None, name: str = "mim_pair",
             grid: list[list[str]] | None = None, ab_sp: int = TRACK_SP,
             edge_sp: int = TRACK_SP) -> Layout:
    """Common-centroid array of a.m units of a and b.m units of b (equal unit sizes).
    ab_sp: nm between a's and b's tracks in a channel; edge_sp: nm at least between a
    channel's tracks and the plates beside it, and between the spines and the array
    (wider: less coupling from one device's top-plate tracks to the other's bottom
    plates -- the modulator's packet node p and vo, issue 32)."""
    if (a.w, a.l) != (b.w, b.l):
        raise ValueError(f"unit caps differ ({a.w}x{a.l} vs {b.w}x{b.l} um): a ratio by unit "
                         "count needs equal units")
    na, nb = names
    if grid is None:
        grid = common_centroid({na: a.m, nb: b.m}, cols=cols)
    rows, ncol = len(grid), len(grid[0])
    g = unit_geometry(a)
    w, l, ext = g["w"], g["l"], g["ext"]
    # channel between plate edges: room for two tracks per layer, and capm.2b
    chan = max(g["plate_sp"], 2 * TRACK_W + 2 * edge_sp + ab_sp - 2 * (ext - r("capm.m2")))
    chan += (-chan) % 10
    pitch_x = w + 2 * g["enc"] + g["plate_sp"]
    pitch_y = l + 2 * ext + chan
    lay = Layout(name)
    tracks: dict[tuple[str, int], list[int]] = {}     # (device, channel) -> stub x centres
    for i in range(rows):
        for j in range(ncol):
            k = grid[i][j]
            if k == DUMMY:
                continue
            side = "n" if k == na else "s"
            u = mim_unit(a, side)
            x, y = j * pitch_x, i * pitch_y
            lay.place(u, x, y, prefix=f"{k}.{i}.{j}.")
            tracks.setdefault((k, i + 1 if side == "n" else i), []).append(j)
    # channel k centre line (k = 0 below row 0 ... rows above the last row)

    def chan_mid(k: int) -> int:
        return k * pitch_y - ext - chan // 2

    dy = (ab_sp + TRACK_W) // 2
    dy -= dy % 5
    gap = max(g["plate_sp"], edge_sp)
    xl = -g["enc"] - gap - TRACK_W                   # left spine (device A)
    xr = (ncol - 1) * pitch_x + w + g["enc"] + gap   # right spine (device B)
    spans = {na: [], nb: []}
    for (k, ch), js in sorted(tracks.items()):
        yc = chan_mid(ch) + (-dy if k == na else dy)
        for j in js:
            xc = j * pitch_x + w // 2
            i = ch - 1 if k == na else ch
            ucap_y0 = i * pitch_y
            # top stub (met4) from the capm pad and bottom stub (met2) from the
            # via2 pad, both straight to this device's track in the channel
            # full-width stubs: a narrower one leaves notches (m2.2, m4.5ab)
            ux0, ux1 = j * pitch_x, j * pitch_x + w
            bx0, bx1 = ux0 + r("capm.m2") - r("via2.5"), ux1 - r("capm.m2") + r("via2.5")
            if k == na:
                top = Box(ux0, ucap_y0 + l - 100, ux1, yc + TRACK_W // 2)
                bot = Box(bx0, ucap_y0 + l + g["via2_off"], bx1, yc + TRACK_W // 2)
            else:
                top = Box(ux0, yc - TRACK_W // 2, ux1, ucap_y0 + 100)
                bot = Box(bx0, yc - TRACK_W // 2, bx1, ucap_y0 - g["via2_off"])
            lay.rect("met4", top)
            lay.rect("met2", bot)
        x_lo = xl if k == na else min(j * pitch_x for j in js) + w // 2 - TRACK_W // 2
        x_hi = max(j * pitch_x for j in js) + w // 2 + TRACK_W // 2 if k == na else xr + TRACK_W
        for layer in ("met4", "met2"):
            lay.rect(layer, Box(x_lo, yc - TRACK_W // 2, x_hi, yc + TRACK_W // 2))
        spans[k].append(yc)
    for k, x0 in ((na, xl), (nb, xr)):
        ys = spans[k]
        sp = Box(x0, min(ys) - TRACK_W // 2, x0 + TRACK_W, max(ys) + TRACK_W // 2)
        lay.pin(f"{k}_top", "met4", sp)
        lay.pin(f"{k}_bot", "met2", sp)
    return lay
