"""Parameters of the Python behavioural model (behavioural.LoopParams) for one tile.

Each value says where it came from: the Magic extraction of the tile's layout when a
sign-off run of the same parameters left one (build/signoff/tile/), else the
schematic; the floor and the loop's offsets from the bench results when they exist,
else null ("not measured"), never a guess.
"""
from __future__ import annotations

import json
from dataclasses import asdict
from pathlib import Path

from ... import results
from ...params import TileParams

# An LVS-clean tile has the schematic's MIM units unit for unit: an extracted Cint or Cref
# further than this from the drawn one is not the tile that was signed off.
DRAWN_TOL = 0.005


def extracted_caps(netlist: Path, tile) -> dict[str, float]:
    """Cint and Cref of the tile's extraction at tt: the schematic's CINT (iin-vo) and
    CREF (the packet node p to vss) groups found in it by their neighbourhood
    (signoff.mimcaps, the one reader the benches use too), each checked against the
    drawn units; c_iin_parasitic_f: every wiring capacitance on iin (C lines).  Raises
    MimError rather than return a capacitor it could not find or that is not the drawn
    one (issue 33: a rule of the input switch's day wrote Cref = 0)."""
    from ...signoff.mimcaps import MimError, caps
    c = caps(netlist, tile)
    for k in ("cint", "cref"):
        got, drawn = c[f"{k}_mim_f"], c[f"{k}_drawn_f"]
        if not (got > 0 and abs(got / drawn - 1) <= DRAWN_TOL):
            raise MimError(f"{k}: {got * 1e15:.2f} fF in {netlist} "
                           f"({c[f'{k}_units']} units), drawn {drawn * 1e15:.2f} fF")
    return {"cint_f": c["cint_mim_f"], "cref_f": c["cref_mim_f"],
            "c_iin_parasitic_f": c["c_int_wiring_f"] + c["c_iin_f"]}


def _signoff_extraction(params: TileParams) -> Path | None:
    folder = results.build_dir() / "signoff" / "tile"
    try:
        same = json.loads((folder / "params.json").read_text()) == asdict(params)
    except (OSError, ValueError):
        return None
    net = folder / "extract_c" / "vfa_tile.c.spice"
    return net if same and net.is_file() else None


def _figure(bench: str, row: str, corner: str = "tt", temp_c: float = 27.0):
    p = results.results_dir() / f"{bench}.json"
    if not p.is_file():
        return None
    doc = json.loads(p.read_text())
    for f in doc.get("figures", []):
        if f["row"] == row and f["corner"] == corner and f.get("temp_c") == temp_c:
            return f["value"], doc
    return None


def model_params(params: TileParams, tile) -> dict:
    mod = tile.blocks()["modulator"]
    out: dict = {"vdd_v": params.vdd_v, "vref_v": params.vref_v, "fclk_hz": params.fclk_hz,
                 "full_scale_a": params.full_scale_a, "sources": {}}
    net = _signoff_extraction(params)
    if net is not None:
        out |= extracted_caps(net, tile)
        where = f"build/{net.relative_to(results.build_dir())}"
        out["sources"]["cint_f"] = f"Magic extraction ({where}): the schematic's CINT units"
        out["sources"]["cref_f"] = f"Magic extraction ({where}): the schematic's CREF units"
        out["sources"]["c_iin_parasitic_f"] = f"Magic extraction ({where}): wiring C on iin"
    else:
        out["cint_f"], out["cref_f"] = mod.cint.c_f, mod.cref.c_f
        out["sources"]["cint_f"] = out["sources"]["cref_f"] = (
            "schematic MIM units (no sign-off extraction of these parameters: run "
            "`vufemtoamp signoff tile`)")
    floor = _figure("tile_post", "leakage_floor") or _figure("modulator", "leakage_floor")
    if floor:
        out["i_floor_a"] = floor[0]
        out["sources"]["i_floor_a"] = f"bench '{floor[1]['bench']}' (tt 27 C)"
    else:
        out["i_floor_a"] = None
        out["sources"]["i_floor_a"] = "not measured"
    fit = None
    p = results.results_dir() / "modulator.json"
    if p.is_file():
        fit = json.loads(p.read_text()).get("data", {}).get("model", {}).get("tt", {}).get("params")
    for k in ("threshold_v", "q_extra_c", "a_ota", "cmp_noise_v"):
        out[k] = fit.get(k) if fit else None
        out["sources"][k] = "bench 'modulator' transistor-level fit (tt)" if fit else "not measured"
    # the packet's line in the input on the whole tile (issue 32): its own references, the
    # packet per current; it overrides the modulator's (ideal bench references)
    line = None
    p = results.results_dir() / "tile_nonlinearity.json"
    if p.is_file():
        line = next((r["params"] for r in json.loads(p.read_text()).get("data", {}).get("rows", [])
                     if r["corner"] == "tt" and r["temp_c"] == 27.0 and r["view"] == "pre"), None)
    for k in ("q_extra_c", "q_slope_s"):
        if line:
            out[k] = line[k]
            out["sources"][k] = ("bench 'tile_nonlinearity': the whole tile's packet per current "
                                 "(1 nA and 0.9 FS conversions, tt 27 C, schematic)")
        elif k == "q_slope_s":
            out[k] = None
            out["sources"][k] = "not measured (bench tile)"
    return out
