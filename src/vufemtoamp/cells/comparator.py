"""Clocked comparator: an NMOS StrongARM latch that evaluates while `clk` is high and
resets (PMOS precharge of all four internal nodes) while it is low, and a NAND SR latch
that holds the decision: the latch node `cmp_on` falls when V(inp) > V(inm), which sets q.

Devices `CMP_*` and `SR1_*`, `SR2_*`; nets cmp_t, cmp_x1/x2, cmp_on/op, q, qb.
"""
from __future__ import annotations

from ..devices import Mos
from .logic import N_FAST, P_FAST, nand


def strongarm_sr(inp: str, inm: str, clk: str, q: str = "q", qb: str = "qb",
                 pair: Mos = N_FAST, n: Mos = N_FAST, p: Mos = P_FAST) -> list[str]:
    l = [*n.scaled(2).instance("CMP_MT", "cmp_t", clk, "vss", "vss"),
         *pair.instance("CMP_M1", "cmp_x1", inp, "cmp_t", "vss"),
         *pair.instance("CMP_M2", "cmp_x2", inm, "cmp_t", "vss"),
         *n.instance("CMP_M3", "cmp_on", "cmp_op", "cmp_x1", "vss"),
         *n.instance("CMP_M4", "cmp_op", "cmp_on", "cmp_x2", "vss"),
         *p.instance("CMP_M5", "cmp_on", "cmp_op", "vdd", "vdd"),
         *p.instance("CMP_M6", "cmp_op", "cmp_on", "vdd", "vdd")]
    for i, node in enumerate(("cmp_on", "cmp_op", "cmp_x1", "cmp_x2")):
        l += p.instance(f"CMP_R{i}", node, clk, "vdd", "vdd")
    l += nand("SR1", ("cmp_on", qb), q, n, p)
    l += nand("SR2", ("cmp_op", q), qb, n, p)
    return l
