"""Pairs each reported figure with its second opinion (a test helper, issue 50).

A pair is (point, reported, second): `reported` is the figure as the results file carries
it (the number the datasheet prints), `second` the independent simulation's or method's
number at the same corner and temperature.  vufemtoamp.spec.second_opinion.judge holds
the pairs to the entry's band; tests/test_second_opinion.py and the handed-over case
(tests/test_second_opinion_case.py) both pair through here, so the case's patched bench
is judged exactly as make tile's figures are.
"""
from __future__ import annotations

import math


def key(corner, temp_c) -> tuple[str, float | None]:
    return str(corner), (None if temp_c is None else float(temp_c))


def label(k) -> str:
    c, t = k
    return c if t is None else f"{c} {t:g} C"


def figures(doc: dict, row: str, view: str = "pre") -> dict:
    """(corner, temp) -> [values] of one row and view in one results document."""
    out: dict = {}
    for f in doc["figures"]:
        if f["row"] == row and f.get("view", "pre") == view:
            out.setdefault(key(f["corner"], f["temp_c"]), []).append(float(f["value"]))
    return out


def pair(reported: dict, second: dict, how=lambda v: v) -> list[tuple[str, float, float]]:
    """One pair per reported value whose point the second opinion has; a reported point
    without one is a pair with NaN (judge fails it: nothing compared is not agreement)."""
    out = []
    for k, vals in sorted(reported.items(), key=lambda kv: (kv[0][0], kv[0][1] or 0)):
        for v in vals:
            out.append((label(k), how(v), second.get(k, math.nan)))
    return out


# --- power ---------------------------------------------------------------------------------

def power_second(records: list[dict]) -> dict:
    """The one-supply operating point's power, VDD x I(VDD) (blocks/tile/bench.py Power.op_w,
    and post_layout's data["power_op"]), by point."""
    return {key(r["corner"], r["temp_c"]): float(r["op_w"]) for r in records}


# --- the modulator's floor -------------------------------------------------------------------

def floor_ramp(records) -> dict:
    """The input-open ramp's node current (transient: Cint dvo/dt), by point, from the
    modulator bench's data["floor"] (a list) or its post hook's data["floors"] (a dict
    "<corner> <temp>" -> record)."""
    if isinstance(records, dict):
        records = [dict(r, corner=k.split()[0], temp_c=float(k.split()[1]))
                   for k, r in records.items()]
    return {key(r["corner"], r["temp_c"]): float(r["i_ramp_a"]) for r in records
            if r.get("i_ramp_a") is not None}


def floor_op(records) -> dict:
    """The floor operating point's node current (floor.sp / post_floor.sp), by point."""
    if isinstance(records, dict):
        records = [dict(r, corner=k.split()[0], temp_c=float(k.split()[1]))
                   for k, r in records.items()]
    return {key(r["corner"], r["temp_c"]): float(r["i_net_a"]) for r in records}
