"""The sub-pA mirror pair (paper Sec. 5): gate-shifted NMOS and PMOS mirrors, Fig. 14, and the
conventional simple mirror of Fig. 13 for comparison (`topology="conventional"`).

Gate-shifted NMOS mirror (the PMOS one is its mirror image about vdd/2)::

            vdd ─ M3 (follower, gate on nin)          Iin -> nin (= M1 drain)
                   │                                  M1, M2 sources on vnsh (0.4 V)
    ng (gate) ─────┴─ M4 sink to vss, gate on vnsh    M1, M2 gates on ng
    nin ── M1 ── vnsh        nout ── M2 ── vnsh

A simple mirror's gate is its drain, so it can never go below its source: at Vgs = 0 an LVT
unit still conducts picoamps and the mirror stops there (Fig. 13; shifting its source does not
help).  Here the follower M3, biased by M4, holds the gate one Vgs below the drain, so with the
sources shifted up to vnsh the gate can fall below them (down to ~vss): Vgs reaches -0.4 V and
the channel current falls by ~5 decades below its Vgs = 0 value, leaving the drain junction
leakage as the floor (the paper's 69 fA at 85 C).  M4's gate sits on vnsh, so its bias needs no
extra pin; M3/M4 play the role of the paper's M3-M5 shifter.

The fault "mirror voltage shifter opened" is planted by the tests on a copy of the emitted
netlist (tests/test_mirror.py, tests/test_tile_mc.py): M4n's and M4p's drains moved off the
gate nodes to nets of their own, so the follower carries no bias, its Vgs collapses and the
gate can no longer go below the source: the floor rises to the channel current at Vgs ~ 0.

Pins (in order):
  nin   in   NMOS mirror input, current flows into the pin (sits at ~0.15..1.3 V)
  nout  out  NMOS mirror output, current flows into the pin (hold >= vnsh + 0.1 V)
  pin   in   PMOS mirror input, current flows out of the pin
  pout  out  PMOS mirror output, current flows out of the pin (hold <= vpsh - 0.1 V)
  vnsh, vpsh in  source-shift rails, 0.4 V and 0.8 V (ShiftGen; the conventional mirror
             ignores them)
  vdd, vss   supply
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import ClassVar

from ...block import Block
from ...cells import gsmirror
from ...params import param
from ...devices import Mos

@dataclass(frozen=True)
class MirrorPair(Block):
    unit_n: Mos = param(None, 'NMOS mirror unit', 'device', factory=lambda: Mos("nfet_01v8_lvt", w=1.0, l=4.0))
    unit_p: Mos = param(None, 'PMOS mirror unit', 'device', factory=lambda: Mos("pfet_01v8_lvt", w=1.0, l=4.0))
    topology: str = param("shifted", "'shifted' (paper Fig. 14) or 'conventional' (Fig. 13)", '')

    name: ClassVar[str] = "mirror"
    directions: ClassVar[dict[str, str]] = {"nin": "INPUT", "nout": "OUTPUT", "pin": "INPUT", "pout": "OUTPUT", "vnsh": "INPUT", "vpsh": "INPUT"}

    def __post_init__(self) -> None:
        if self.topology not in ("shifted", "conventional"):
            raise ValueError(f"MirrorPair topology={self.topology!r}: 'shifted' or 'conventional'")
        if self.unit_n.kind.polarity != "n" or self.unit_p.kind.polarity != "p":
            raise ValueError("MirrorPair: unit_n must be an NMOS, unit_p a PMOS")

    @property
    def cell(self) -> str:
        tag = "conv" if self.topology == "conventional" else "gs"
        return f"vfa_mirror_{tag}"

    @property
    def pins(self) -> tuple[str, ...]:
        return ("nin", "nout", "pin", "pout", "vnsh", "vpsh", "vdd", "vss")

    def body(self) -> list[str]:
        n, p = self.unit_n, self.unit_p
        if self.topology == "conventional":
            return (["* Fig. 13: simple mirrors, gate = drain, sources on the rails"]
                    + n.instance("M1n", "nin", "nin", "vss", "vss")
                    + n.instance("M2n", "nout", "nin", "vss", "vss")
                    + p.instance("M1p", "pin", "pin", "vdd", "vdd")
                    + p.instance("M2p", "pout", "pin", "vdd", "vdd"))
        return (["* Fig. 14: gate-shifted NMOS mirror, sources on vnsh"]
                + gsmirror.nmos("n", "nin", "nout", "ng", "vnsh", n)
                + ["* gate-shifted PMOS mirror, sources on vpsh"]
                + gsmirror.pmos("p", "pin", "pout", "pg", "vpsh", p))

def from_params(params) -> MirrorPair:
    """registry Entry.factory: the tile's gate-shifted pair."""
    return MirrorPair()
