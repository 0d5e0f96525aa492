"""A small synthetic block for the netlist-driven layout generator (layout/blockgen.py).

A 9+1 NMOS ladder mirror (Ma 9 units and Mf 1 unit on one common-centroid grid with
tied-off dummies at the row ends), a diode-connected input, a two-finger PMOS, a
thick-oxide native follower (hvi row), and an integrator-like node 'int' with two
switches and a Cint/Cref MIM pair, enclosed by a guard ring held at vnsh.  Faults
are planted by the tests in a copy of the GDS (tests/cases/plant.py), never in this
netlist.
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import ClassVar

from vufemtoamp.block import Block
from vufemtoamp.devices import Mim, Mos
from vufemtoamp.layout.blockgen import Centroid, LayoutHints

UNIT = Mos("nfet_01v8_lvt", w=1.0, l=1.0)
PMOS = Mos("pfet_01v8_lvt", w=1.0, l=0.5, nf=2)
SWITCH = Mos("nfet_01v8_lvt", w=0.42, l=0.35)
NATIVE = Mos("nfet_03v3_nvt", w=1.0, l=0.9)   # the model range ends at L = 0.9 um
CAP = Mim(4.85, 4.85)


@dataclass(frozen=True)
class LadderBlock(Block):
    name: ClassVar[str] = "tst_ladder"
    ma_units: int = 9
    guard: bool = True
    dummies: bool = True

    @property
    def pins(self) -> tuple[str, ...]:
        return ("iin", "iout", "dump", "int", "vo", "phi", "vnsh", "vdd", "vss")

    def body(self) -> list[str]:
        return [
            *UNIT.instance("Min", "iin", "iin", "vss", "vss"),
            *UNIT.scaled(self.ma_units).instance("Ma", "dump", "iin", "vss", "vss"),
            *UNIT.instance("Mf", "iout", "iin", "vss", "vss"),
            *(UNIT.scaled(4).instance("Mdum", "vss", "vss", "vss", "vss") if self.dummies else []),
            *PMOS.instance("Mp", "vo", "phi", "vdd", "vdd"),
            *NATIVE.instance("Mnv", "vdd", "iout", "vnsh", "vss"),
            *SWITCH.instance("S1", "p", "phi", "vnsh", "vss"),
            *SWITCH.instance("S2", "int", "phi", "p", "vss"),
            *Mim(CAP.w, CAP.l, 2).instance("CINT", "int", "vo"),
            *Mim(CAP.w, CAP.l, 2).instance("CREF", "p", "vss"),
        ]

    def layout_hints(self) -> LayoutHints:
        return LayoutHints(centroid=(Centroid(("Ma", "Mf"), dummy="Mdum" if self.dummies else None,
                                                    cols=5),),
                           guard=("int", "vnsh") if self.guard else None)
