"""Two non-overlapping clock phases from one clock: phi1 while clk is low, phi2 while it
is high.  Cross-coupled NOR pair; each fed-back phase is delayed by four long-L
inverters (the non-overlap gap, a few ns to tens of ns) and buffered by two fast ones.

Nets: in `clk`; out `ph1`, `ph2`; internal clkb, ph{1,2}a/b/d, ph{1,2}_d0..2.
"""
from __future__ import annotations

from ..devices import Mos
from .logic import N_FAST, P_FAST, inv, nor2

# Delay-chain inverters: long L sets the non-overlap.
N_DELAY = Mos("nfet_01v8_lvt", 0.42, 2.0)
P_DELAY = Mos("pfet_01v8_lvt", 0.84, 2.0)


def nonoverlap(clk: str = "clk", n: Mos = N_FAST, p: Mos = P_FAST, nd: Mos = N_DELAY,
               pd: Mos = P_DELAY) -> list[str]:
    l = inv("CKI", clk, "clkb", n, p)
    l += nor2("NR1", clk, "ph2d", "ph1a", n, p)
    l += nor2("NR2", "clkb", "ph1d", "ph2a", n, p)
    for ph in ("ph1", "ph2"):
        l += inv(f"D{ph}0", f"{ph}a", f"{ph}_d0", nd, pd)
        l += inv(f"D{ph}1", f"{ph}_d0", f"{ph}_d1", nd, pd)
        l += inv(f"D{ph}2", f"{ph}_d1", f"{ph}_d2", nd, pd)
        l += inv(f"D{ph}3", f"{ph}_d2", f"{ph}d", nd, pd)
        l += inv(f"B{ph}0", f"{ph}a", f"{ph}b", n, p)
        l += inv(f"B{ph}1", f"{ph}b", ph, n, p)
    return l
