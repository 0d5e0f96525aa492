"""Ratio-N MOS current splitter with a one-of-`taps` select (paper Sec. 2, Fig. 4).

Topology (all ladder devices are copies of `unit`, gates on one line `g`, bodies on vss)::

    iin ──┬── g (gate line)                      legs: drain -> PMOS switch -> iout | dump
          Min (N-1 units, diode)  Ma0   Ma1  ...  Ma(T-1)
          │                       │     │         │
    vss ──┴───────────────────────┴─Mb──n1──Mb─ ... n(T-1)──Mf──> dump

Every device shares the gate, so in the pseudo-voltage picture (V* = exp(-V/Ut)) the ladder is a
linear conductance network fed from the vss rail, whose saturated leg drains are pseudo-ground.
Min and Ma0 both sit on vss: tap 0 is a unity mirror of IREF.  With leg conductance N-1 (Ma),
series conductance N/(N-1) (Mb) and terminator 1 (Mf) every node sees the same conductance N
looking away from vss, so each node's V* is 1/N of the previous one and Iout(w) = IREF / N^w.
The node voltages rise by Ut*ln(N) per tap (60 mV at 27 C): the far legs are cut off by their own
source shift, which is the paper's mechanism for reaching femtoamps.

Mb, argued.  The paper needs Wb/Lb = N/(N-1) = 10/9 (90 units, 10 parallel strings of 9) and
approximated it by one unit, which makes every step 1 + 9.9/1 = 10.9 in the ideal network.
Here Mb is one unit in parallel with a string of `mb_series` units: conductance 1 + 1/mb_series,
built from units (so it matches and lays out like the rest) with 1 + mb_series devices instead
of 90.  mb_series = 9 gives the exact 10/9; but in the kit's BSIM4 model the body effect of
the raised ladder nodes (the leg sources sit up to 0.4 V above the body) lowers the current of
the far legs, and 10/9 measures 10.6 per step at tt 27 C (the paper's single unit 11.8).
mb_series = 5 (conductance 1.2) centres the step on 10 over -20..85 C (measured 9.5..10.3,
see `vufemtoamp bench splitter`); `mb_series=None` draws the paper's single unit.

Select: three bits and an enable drive a static CMOS one-hot decoder (input inverters, one
4-input NAND and one inverter per tap).  Each leg has two PMOS switches (pfet_01v8_lvt), one to
`iout` and one to `dump`; the unselected legs and Mf go to `dump`.  `dump` is held at the
voltage of the node iout drives (0.6 V in the bench), so an off switch has Vds ~ 0 and carries
no channel current (a dump at 0.8 V measured -0.1 pA through the off switches at ff 27 C).
The switches are cut off by source shifting: gate at vdd, terminals 0.6 V below it.  They are
W/L = 1/0.35: at 0.6 V with the body on vdd a narrower or longer PMOS starves tap 0 (ss).

Layout (issue 6).  The ladder (124 units: Min 9, Ma 8 x 9, Mb 7 + 35, Mf 1) is drawn by the
netlist-driven generator.  Measured areas (layout bounding box, 2026-12-18, issue 37): the
block alone 7,125 um^2 plain (67 x 106 um), 9,603 um^2 with every ladder unit on one
common-centroid grid of 12 columns, 11,066 um^2 with the tied-off dummies that grid needs
(30 units).  In the tile (0.01993 mm^2 as landed, against the 0.02 mm^2 area row) the
centroid splitter gives 0.02601 mm^2 at 12 columns and 0.02052 at the best width (5
columns; 3..24 tried), with its dummies 0.02779 / 0.02262 mm^2: none fits, so the tile
draws it plain and `centroid=True` (and `dummies=True`) draws it on request.  The brief
asks for the common-centroid splitter: that stands in the open list
(splitter_common_centroid, unit_arrays_dummies).  Why plain is acceptable meanwhile: the
step ratio is held to +/-25 %, and the kit's mismatch alone gives ~8.6 % sigma per step
(spec row reason); a gradient over the 106 um ladder is second order against that.

The brief's planted fault "a key device mis-sized" is the tests' edit of a copy of this
block's output: tests/test_splitter.py drops 4 units of each Ma leg from the emitted
netlist (the ratio fails), tests/test_signoff_blocks.py cuts 4 channels of one Ma leg out
of the generated GDS (LVS fails) and of every leg (its C extraction's ratio reads 6.2 and
fails).  One leg alone at 5 units moves one step to 11.2: inside the row's +/- 25 %.

Pins (in order):
  iin    in   IREF from the extractor (flows into the pin), sits at Min's gate voltage ~0.3 V
  iout   out  the selected tap's current, flowing INTO the pin (the splitter sinks it);
              hold at 0.55..0.8 V (far legs saturated, switches on)
  dump   in   voltage-source node taking the unselected legs' current; same voltage as iout
  sel0..sel2  digital tap select w (sel0 = LSB), 0 / vdd
  en     in   digital; 0 sends every leg to dump (iout sees only off switches)
  vdd, vss    supply, 1.2 V / 0 V
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import ClassVar

from ...block import Block
from ...cells import logic
from ...params import param
from ...devices import Mos

# Decoder: static select logic, so speed is irrelevant and L = 1 um buys off-leakage: at
# L = 0.35 um its LVT devices drew 6.5 uA from vdd at fs 85 C (the tile's power row failed
# at 9 uW); at L = 1 um the splitter draws 155 nA above IREF there (measured op, fs 85 C).
LOGIC_N, LOGIC_P = logic.N_STATIC, logic.P_STATIC
# Tap switches: the tile's minimum L (brief: L >= 0.35 um), gate driven to a rail.
SWITCH_P = Mos("pfet_01v8_lvt", w=1.0, l=0.35)
CENTROID_COLS = 12      # least block area of the common-centroid ladder (6..40 tried)


@dataclass(frozen=True)
class Splitter(Block):
    ratio: int = param(10, 'current ratio per tap (Ma = ratio - 1 units)', '', 2, None)
    taps: int = param(8, 'number of taps (3-bit select)', '', 2, 8)
    unit: Mos = param(None, 'ladder unit NMOS', 'device', factory=lambda: Mos("nfet_01v8_lvt", w=1.0, l=4.0))
    mb_series: int | None = param(5, 'Mb = 1 unit || mb_series units in series (None: 1 unit)', '', 1, None)
    centroid: bool = param(False, 'ladder drawn on one common-centroid grid (layout only)', '')
    dummies: bool = param(False, 'with centroid: tied-off dummy units (in the netlist)', '')

    name: ClassVar[str] = "splitter"
    directions: ClassVar[dict[str, str]] = {"iin": "INPUT", "iout": "OUTPUT", "dump": "INOUT", "sel0": "INPUT", "sel1": "INPUT", "sel2": "INPUT", "en": "INPUT"}

    def __post_init__(self) -> None:
        if not isinstance(self.ratio, int) or self.ratio < 2:
            raise ValueError(f"Splitter ratio={self.ratio!r}: expected an integer >= 2")
        if not isinstance(self.taps, int) or not 2 <= self.taps <= 8:
            raise ValueError(f"Splitter taps={self.taps!r}: expected 2..8 (3-bit select)")
        if self.unit.kind.polarity != "n" or self.unit.m != 1:
            raise ValueError("Splitter unit: expected one NMOS unit (m=1)")
        if self.mb_series is not None and (not isinstance(self.mb_series, int) or self.mb_series < 1):
            raise ValueError(f"Splitter mb_series={self.mb_series!r}: expected None or >= 1")
        if self.dummies and not self.centroid:
            raise ValueError("Splitter dummies=True: only with centroid=True")

    @property
    def cell(self) -> str:
        tag = f"r{self.ratio}t{self.taps}"
        if self.mb_series != 5:
            tag += f"_mb{self.mb_series or 'p'}"
        if self.centroid:
            tag += "_ccd" if self.dummies else "_cc"
        return f"vfa_splitter_{tag}"

    @property
    def pins(self) -> tuple[str, ...]:
        return ("iin", "iout", "dump", "sel0", "sel1", "sel2", "en", "vdd", "vss")

    def ladder(self) -> list[str]:
        u = self.unit
        lines = ["* ladder: Min diode, legs Ma, series Mb (1 unit || string), terminator Mf"]
        lines += u.scaled(self.ratio - 1).instance("Min", "iin", "iin", "vss", "vss")
        node = ["vss"] + [f"n{k}" for k in range(1, self.taps)]
        for k in range(self.taps):
            lines += u.scaled(self.ratio - 1).instance(f"Ma{k}", f"leg{k}", "iin", node[k], "vss")
            if k == self.taps - 1:
                break
            lines += u.instance(f"Mb{k}", node[k + 1], "iin", node[k], "vss")
            if self.mb_series:
                s = [node[k]] + [f"b{k}_{j}" for j in range(1, self.mb_series)] + [node[k + 1]]
                for j in range(self.mb_series):
                    lines += u.instance(f"Mb{k}s{j}", s[j + 1], "iin", s[j], "vss")
        lines += u.instance("Mf", "dump", "iin", node[-1], "vss")
        return lines

    def decoder(self) -> list[str]:
        """Input inverters, then a NAND4 (en and the three select bits) and an inverter
        per tap: y<k> low / ys<k> high when tap k is selected (one-hot); cells/logic.py."""
        n, p = LOGIC_N, LOGIC_P
        lines = ["* select decoder: input inverters, NAND4 + inverter per tap (one-hot)"]
        for b in range(3):
            lines += logic.inv(f"Si{b}", f"sel{b}", f"selb{b}", n, p)
        for k in range(self.taps):
            ins = ["en"] + [f"sel{b}" if (k >> b) & 1 else f"selb{b}" for b in range(3)]
            lines += logic.nand(f"Dn{k}", ins, f"y{k}", n, p)
            lines += logic.inv(f"Dv{k}", f"y{k}", f"ys{k}", n, p)
        return lines

    def switches(self) -> list[str]:
        lines = ["* PMOS switches: leg -> iout when selected (gate y low), else -> dump"]
        for k in range(self.taps):
            lines += SWITCH_P.instance(f"So{k}", "iout", f"y{k}", f"leg{k}", "vdd")
            lines += SWITCH_P.instance(f"Sd{k}", "dump", f"ys{k}", f"leg{k}", "vdd")
        return lines

    def ladder_groups(self) -> tuple[str, ...]:
        """The ladder's device groups (netlist names), in ladder order."""
        mb = [f"Mb{k}s{j}" for k in range(self.taps - 1) for j in range(self.mb_series or 0)]
        return ("Min", *(f"Ma{k}" for k in range(self.taps)),
                *(f"Mb{k}" for k in range(self.taps - 1)), *mb, "Mf")

    def n_dummies(self) -> int:
        """Dummy units the centroid grid needs: its empty cells and both ends of each row."""
        if not self.dummies:
            return 0
        from ...layout.array import DUMMY, common_centroid
        n = self.ratio - 1
        counts = {"Min": n, "Mf": 1,
                  **{f"Ma{k}": n for k in range(self.taps)},
                  **{g: 1 for g in self.ladder_groups() if g.startswith("Mb")}}
        grid = common_centroid(counts, cols=CENTROID_COLS)
        return sum(row.count(DUMMY) for row in grid) + 2 * len(grid)

    def layout_hints(self):
        from ...layout.blockgen import Centroid, LayoutHints
        if not self.centroid:
            return LayoutHints()
        return LayoutHints(centroid=(Centroid(self.ladder_groups(),
                                              dummy="Mdum" if self.dummies else None,
                                              cols=CENTROID_COLS),))

    def body(self) -> list[str]:
        dum = (self.unit.scaled(self.n_dummies()).instance("Mdum", "vss", "vss", "vss", "vss")
               if self.dummies else [])
        return self.ladder() + dum + self.decoder() + self.switches()


def from_params(params) -> Splitter:
    """registry Entry.factory: the tile's splitter."""
    return Splitter(ratio=10, taps=params.taps, unit=Mos("nfet_01v8_lvt", w=1.0, l=4.0))
