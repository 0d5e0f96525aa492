"""Parameters of the Python behavioural model (behavioural.LoopParams) for one tile.

Each value says where it came from: the Magic extraction of the tile's layout when a
sign-off run of the same parameters left one (build/signoff/tile/), else the
schematic; the floor and the loop's offsets from the bench results when they exist,
else null ("not measured"), never a guess.
"""
from __future__ import annotations

import json
import re
from dataclasses import asdict
from pathlib import Path

from ... import results
from ...params import TileParams

MIM = "sky130_fd_pr__cap_mim_m3_1"


def _base(net: str) -> str:
    return re.sub(r"\.t\d+$", "", net)


def mim_from_extraction(netlist: Path) -> dict[str, float]:
    """Cint (MIMs between iin and vo) and Cref (MIMs with a plate on vss) in an
    extracted tile netlist, from each device's drawn w/l and the kit's C per area."""
    from ...devices import Mim
    from ...signoff.extract import parse_device, parse_subckts
    subs = parse_subckts(netlist.read_text())
    out = {"cint_f": 0.0, "cref_f": 0.0}
    devs = [d for s in subs.values() for line in s.lines
            if (d := parse_device(line, subs)) is not None]
    # the packet node p: the other channel terminal of a MOS with one on iin (S2); the
    # calibration capacitor CX (sout, also on vss) is not on any such device
    on_iin = {_base(n) for d in devs if d.model != MIM and len(d.nodes) >= 3
              and "iin" in {_base(d.nodes[0]), _base(d.nodes[2])}
              for n in (d.nodes[0], d.nodes[2])} - {"iin"}
    for d in devs:
        if d.model != MIM:
            continue
        nets = {_base(n) for n in d.nodes}
        c = Mim(d.p["w"], d.p["l"]).c_f
        if nets == {"iin", "vo"}:
            out["cint_f"] += c
        elif "vss" in nets and nets & on_iin:
            out["cref_f"] += c
    # parasitic capacitance on the integrator node (adds to the input node, not to Cint)
    from ...signoff.extract import spice_number
    cpar = 0.0
    for line in netlist.read_text().splitlines():
        tok = line.split()
        if tok and tok[0][:1] == "C" and len(tok) >= 4 and "iin" in map(_base, tok[1:3]):
            cpar += spice_number(tok[3])
    out["c_iin_parasitic_f"] = cpar
    return out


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
        c = mim_from_extraction(net)
        out |= c
        out["sources"]["cint_f"] = out["sources"]["cref_f"] = f"Magic extraction ({net})"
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
