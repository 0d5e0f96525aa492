"""Static CMOS gates on LVT devices (device names `<name>_N*`, `<name>_P*`).

Sizes are the caller's: the modulator's fast logic uses L = 0.35 um NMOS with L = 1 um
PMOS (an off pfet_01v8_lvt at L = 0.35 um leaks 121 nA at fs), the splitter's static
decoder L = 1 um for both (6.5 uA at fs 85 C at L = 0.35 um; measured).
"""
from __future__ import annotations

from ..devices import Mos

# The modulator's logic: L = 0.35 um NMOS, L = 1 um PMOS (see above).
N_FAST = Mos("nfet_01v8_lvt", 0.42, 0.35)
P_FAST = Mos("pfet_01v8_lvt", 0.84, 1.0)
# Static logic (decoders, glue): L = 1 um both.
N_STATIC = Mos("nfet_01v8_lvt", 0.42, 1.0)
P_STATIC = Mos("pfet_01v8_lvt", 0.84, 1.0)

_LETTERS = "ABCDEFGH"


def inv(name: str, a: str, y: str, n: Mos = N_FAST, p: Mos = P_FAST,
        vdd: str = "vdd", vss: str = "vss") -> list[str]:
    return [*n.instance(f"{name}_N", y, a, vss, vss),
            *p.instance(f"{name}_P", y, a, vdd, vdd)]


def nand(name: str, ins: list[str] | tuple[str, ...], y: str, n: Mos = N_FAST,
         p: Mos = P_FAST, vdd: str = "vdd", vss: str = "vss") -> list[str]:
    """NAND of len(ins) inputs: parallel PMOS, series NMOS (ins[0] at the output)."""
    k = len(ins)
    mids = [f"{name}_m"] if k == 2 else [f"{name}_m{j}" for j in range(1, k)]
    stack = [y, *mids, vss]
    out = []
    for j, a in enumerate(ins):
        out += n.instance(f"{name}_N{_LETTERS[j]}", stack[j], a, stack[j + 1], vss)
    for j, a in enumerate(ins):
        out += p.instance(f"{name}_P{_LETTERS[j]}", y, a, vdd, vdd)
    return out


def nor2(name: str, a: str, b: str, y: str, n: Mos = N_FAST, p: Mos = P_FAST,
         vdd: str = "vdd", vss: str = "vss") -> list[str]:
    return [*n.instance(f"{name}_NA", y, a, vss, vss),
            *n.instance(f"{name}_NB", y, b, vss, vss),
            *p.instance(f"{name}_PA", f"{name}_m", a, vdd, vdd),
            *p.instance(f"{name}_PB", y, b, f"{name}_m", vdd)]
