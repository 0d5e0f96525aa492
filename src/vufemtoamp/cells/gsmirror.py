"""The paper's gate-shifted sub-pA mirror (Fig. 14), NMOS and PMOS.

NMOS (the PMOS one is its mirror image about vdd/2)::

            vdd ─ M3 (follower, gate on in)        I -> in (= M1 drain)
                   │                               M1, M2 sources on the shifted rail
    g (gate) ──────┴─ M4 sink to vss, gate on the shifted rail
    in ── M1 ── rail        out ── M2 ── rail

A simple mirror's gate is its drain, so it cannot go below its source; here the follower
holds the gate one Vgs below the drain, so with the sources on a shifted rail the gate can
fall below them and the output device is cut off at zero input.
"""
from __future__ import annotations

from ..devices import Mos

FOLLOWER_N = Mos("nfet_01v8_lvt", w=0.42, l=1.0)
FOLLOWER_P = Mos("pfet_01v8_lvt", w=0.42, l=1.0)
SINK_N = Mos("nfet_01v8_lvt", w=0.42, l=8.0)
SINK_P = Mos("pfet_01v8_lvt", w=0.42, l=8.0)


def nmos(tag: str, inp: str, out: str, gate: str, rail: str, unit: Mos,
         follower: Mos = FOLLOWER_N, sink: Mos = SINK_N,
         vdd: str = "vdd", vss: str = "vss") -> list[str]:
    return (unit.instance(f"M1{tag}", inp, gate, rail, vss)
            + unit.instance(f"M2{tag}", out, gate, rail, vss)
            + follower.instance(f"M3{tag}", vdd, inp, gate, vss)
            + sink.instance(f"M4{tag}", gate, rail, vss, vss))


def pmos(tag: str, inp: str, out: str, gate: str, rail: str, unit: Mos,
         follower: Mos = FOLLOWER_P, sink: Mos = SINK_P,
         vdd: str = "vdd", vss: str = "vss") -> list[str]:
    return (unit.instance(f"M1{tag}", inp, gate, rail, vdd)
            + unit.instance(f"M2{tag}", out, gate, rail, vdd)
            + follower.instance(f"M3{tag}", vss, inp, gate, vdd)
            + sink.instance(f"M4{tag}", gate, rail, vdd, vdd))
