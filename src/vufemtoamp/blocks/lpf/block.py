"""First-order log-domain low-pass filter for sub-pA currents (paper Sec. 6, Fig. 18, Eq. 14-15).

Topology (all NMOS nfet_01v8_lvt, bodies on vss; C_LPF a cap_mim_m3_1 pair)::

     iin ─┬─ M5 (cascode, gate vpsh) ─ n1 ─ M1 ─ vnsh        Iin  = I(M1)
          └─ M9 follower (gate iin) ─> a ─ M11 sink          a:  gates of M1, M3
     vdd ─ M8 (cascode, gate vpsh) ─ n3 ─ M3 (gate a) ─┐     I3   = I(M3)
     ib1 ─┬─ M7 (cascode, gate vpsh) ─ n2 ─ M2 (gate dg)┤     Ib1  = I(M2)
          └─ M10 follower (gate ib1) ─> dg ─ M12 sink   │     dg: gates of M2, M4
     iout ── M6 (cascode, gate vpsh) ─ n4 ─ M4 ─ vnsh   │     Io   = I(M4)
                                        ibc ────────────┴── C_LPF ── vss
                                        (bias sink Ib1 + Ib2 leaves at ibc)

Translinear loop M1 (gate a, source vnsh) - M3 (gate a, source ibc) - M2 (gate dg, source
ibc) - M4 (gate dg, source vnsh).  In weak inversion with a common body,
I = Is exp(Vg/(n Ut) - Vs/Ut): the gate terms cancel pairwise and
Iin/I3 = Io/Ib1 = exp((V(ibc) - V(vnsh))/Ut), so Iin*Ib1 = I3*Io (Eq. 14, first line).
Node ibc: I3 + Ib1 flow in (sources of M3, M2), Ib1 + Ib2 leave through the pin, so
I3 = Ib2 + C*dV(ibc)/dt (Eq. 14, second line), and Io = Ib1*exp((V(ibc) - vnsh)/Ut) gives
dV(ibc)/dt = n_s*Ut*dIo/Io (third line), with Ib1 = Ib2 = Ib:
Iin = Io + tau*dIo/dt, tau = n_s*Ut*C/Ib (Eq. 15).

Why the capacitor is on the shared source node (and what n is).  In Fig. 18 the capacitor
voltage is read through a gate, so tau carries the gate slope factor n (1.37 in the paper).
On a p-substrate all four NMOS share one body; a gate node can only be charged by a
device whose current falls as Io rises if that device is a PMOS or a source follower
onto the node, and either breaks the translinear loop.  The one linear arrangement is
Frey's: the capacitor on the loop's shared source node.  There the slope is the source
slope, n_s = d(Vs)/d(ln I)/Ut, which the kit model gives as 1.03..1.05 (derive.py, by
simulation at the bias, probe.sp) instead of the gate's 1.23: at the brief's Ib = 22.4 fA the
cut-off is ~1.3 Hz, and 1 Hz needs Ib = 2*pi*n_s*Ut*C*1 Hz ~ 17 fA.  The spec row holds
f3dB*2*pi*n_s*Ut*C/Ib (spec.toml says why).

Sizes, each from a measured number (scratch studies, then `vufemtoamp bench lpf`):
  M1..M4   0.42/20 um.  Shortest W: every junction on the sub-pA path leaks 0.67 fA at
           27 C (drain at 0.5 V, tt/ss/ff alike) and 294 fA at 85 C.  L = 20: each
           device's sigma(Vt) is 5.46/sqrt(8.4) = 1.9 mV (kit sw_mm_vth0), 5.8 % of
           current; the DC gain carries four of them (11.6 % sigma).  W = 1.5 um M1/M4
           (mismatch 4.2 %) made the input loop oscillate at 1 pA: their 127 fF gates
           on the follower turned the follower's input negative-resistive (measured).
  M5..M8   cascodes 0.42/1, gates on vpsh: the weak-inversion drain slope of the loop
           devices is 29 %/V (measured, L = 8 and L = 20 alike, so longer L does not
           help); without cascodes the drains sat 0.2 V apart and the DC gain was 0.896
           at 1 pA.  With four cascodes on one gate line the drain voltages obey the
           same log sum as the loop (Vgs(Iin)+Vgs(Ib1) = Vgs(I3)+Vgs(Io)): DC gain
           0.995 at 1 pA.
  M9, M10  followers 0.42/2 hold the loop gates one Vgs below the current inputs, so a
           gate can sit below its source (vnsh): at 22 fA the loop devices need
           Vgs ~ +0.1 V, with the cascode node 0.3 V above vnsh.  L = 1 oscillated at
           1 pA (tt, ss, ff 27 C), L = 4 puts iin at 1.19 V (ss -20 C, 1 pA); L = 2
           leaves iin at 0.93..1.21 V over 22 fA..1 pA, -20..27 C.
  M11, M12 follower sinks 0.42/8, gate on vnsh: ~4 nA each.
  MC1, MC2 MOS capacitors 0.42/1 (gate on iin / ib1, channel on vss; ~3.6 fF, no
           junction on the signal node): the bare ib1 node (0.2 fF) oscillated with
           its follower in a relaxation loop; >= 0.3 fF stops it (ideal-C study), and
           with 0.35 um caps the 1 pA step still oscillated at ff/ss.  They add two
           fast poles (~3.6 fF*n*Ut/Ib each, ~5 % of tau): part of the measured ratio.
  C_LPF    100 fF (the brief) on the capacitor node IN SILICON: drawn MIM + wiring.  The
           drawn cap_mim_m3_1 is c_lpf_f - c_wiring_f = 84 fF (two 4.43 um units, capm on
           ibc, met3 on vss).

The capacitor node's wiring (why the MIM is drawn 16 fF small).  The loop charges, per
volt on ibc, ibc's own capacitance and, through the Ib1 loop, ib1's: ib1 is one follower
Vgs above dg, and dg moves n_g times ibc (M2 carries the fixed Ib1 with its source on
ibc), so ib1's capacitance adds n_g times over to C.  C extraction of the drawn block
(`vufemtoamp signoff lpf`, extract_c) puts 7.9 fF of wiring on ibc and 6.4 fF on ib1
(7.4 fF on iin: an input pole, not C): 7.9 + 1.23 * 6.4 = 15.8 fF -> c_wiring_f = 16 fF.
Measured at tt 27 C, 1 pA (step fit, theory on the design 100 fF): with the MIM drawn
at 100 fF the cut-off ratio was 0.891 schematic / 0.745 extracted (the wiring slows the
step as 22 fF would, 100*(1/0.745 - 1/0.891)); removing the extracted capacitors net by
net puts that on ibc and ib1, the rest on iin (scratch study, report).  Drawn at 84 fF:
1.04 schematic / 0.847 extracted at tt, ss and ff: the silicon sits inside the row and
the schematic reads a known ~4 % fast.  The remaining ~6 fF equivalent (ib1's second
order, iin's pole) is left in the silicon's figure: taking it off too would put the
schematic's lowest tracking Ib above its row (the ratio rises toward low Ib with the
node's leakage).  Same rule as the modulator's packet node (cref_wiring_f).  Those
figures were fit on ngspice's own points; fit over time (issue 38, bench.fit_step) the
same drawing reads 1.053 schematic / 0.874 extracted, and the schematic's lowest
tracking Ib is above its row at tt ss ff after all (14.1 fA reads 1.266: open list
lpf_lowest_ib_tt), while the extraction tracks to 5 fA.

The kit's R/C corners (issue 21).  ll/hh (and hl/lh) keep the FETs at tt and move the MIM:
the drawn 2 x 4.43 um pair is 71.6 fF at ll and 97.5 fF at hh against 83.9 fF at tt
(tech.mim_c_f: area capacitance and edge growth together, -14.7 / +16.2 %); the filter has
no resistor, and n_s, the leakage and the DC gain (0.995 at 1 pA) do not move.  The rows
keep the designed 100 fF in their theory, so the cut-off ratio moves as C_design/C_corner:
at 1 pA, 27 C it reads 1.211 (ll) / 0.921 (hh) on the schematic against 1.053 at tt, and
0.972 / 0.786 on the C extraction against 0.874 (signoff lpf, fit over time; hh is 4.8 %
inside the row).  The step sees the MIM at the corner plus the same rest at every
corner (11.0 +/- 0.1 fF schematic, 30.5 +/- 0.7 fF extracted: MOS capacitors, junctions,
wiring), so with the corner's own C the ratio falls back onto tt's (1.062 / 1.046
schematic, 0.853 / 0.892 extracted): the loop holds tau = n_s*Ut*C/Ib and what moves is
the capacitor.  At ll the schematic, already ~5 % fast by design and now 15 % more,
leaves the band at 22.4 fA (fc 1.84 Hz, row 1.7 Hz) and below 100 fA (lowest tracking
Ib): both in the open list; the extraction tracks to 7.1 fA and reads 1.39 Hz at ll
(scratch sweep).

Operating range (ideal bench sources): Ib 10 fA .. 1 pA (the paper's 3.5 fA .. 1.24 pA).
Above ~1 pA iin and ib1 reach vdd (the follower's Vgs plus the loop's).

Pins (in order):
  iin    current input, flowing INTO the pin; sits at 0.9..1.2 V (one follower Vgs above
         the loop gate)
  iout   current output Io, flowing INTO the pin (the block sinks it); hold >= 0.9 V
  ib1    bias Ib1, flowing INTO the pin; sits like iin
  ibc    the capacitor node: the bias sink Ib1 + Ib2 = 2 Ib LEAVES through this pin; it
         sits at vnsh + Ut*ln(Io/Ib) (0.34..0.41 V)
  vnsh   loop rail 0.4 V (ShiftGen); vpsh cascode gate line 0.8 V (ShiftGen)
  vdd, vss

Planted faults are the tests' edits of copies, never a switch here (issue 39): C_LPF at
half its area is a copy of spice() with half the MIM units on ibc removed
(tests/test_lpf.py half_c, also fed to the tile's chain in tests/test_tile_lpf.py); "Ib2
opened" is a copy of the rendered step deck whose ibc sink carries Ib1 only
(tests/test_lpf.py ib2_opened).
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import ClassVar

from ...block import Block
from ...devices import Mim, Mos
from ...params import param


@dataclass(frozen=True)
class LogLpf(Block):
    unit: Mos = param(None, 'translinear loop device M1..M4', 'device',
                      factory=lambda: Mos("nfet_01v8_lvt", w=0.42, l=20.0))
    cascode: Mos = param(None, 'cascodes M5..M8 (gates on vpsh)', 'device',
                         factory=lambda: Mos("nfet_01v8_lvt", w=0.42, l=1.0))
    follower: Mos = param(None, 'gate-shifting followers M9, M10', 'device',
                          factory=lambda: Mos("nfet_01v8_lvt", w=0.42, l=2.0))
    sink: Mos = param(None, 'follower sinks M11, M12 (gates on vnsh)', 'device',
                      factory=lambda: Mos("nfet_01v8_lvt", w=0.42, l=8.0))
    mos_cap: Mos = param(None, 'MOS capacitors on iin and ib1 (stability)', 'device',
                         factory=lambda: Mos("nfet_01v8_lvt", w=0.42, l=1.0))
    c_lpf_f: float = param(100e-15, 'C_LPF, the capacitor node\'s design value (drawn MIM + wiring)', 'F', 20e-15, 2e-12)
    # The wiring the loop charges as C (C extraction of the drawn block, see the docstring):
    # ibc 7.9 fF directly plus n_g * 6.4 fF on ib1 (ib1 moves n_g times ibc) = 15.8 fF.
    # The drawn MIM is c_lpf_f - c_wiring_f, so the silicon's C is c_lpf_f.
    c_wiring_f: float = param(16e-15, 'wiring capacitance the loop sees as C_LPF (ibc + n_g * ib1), taken off the drawn MIM', 'F', 0.0, 50e-15)

    name: ClassVar[str] = "lpf"
    directions: ClassVar[dict[str, str]] = {"iin": "INPUT", "iout": "OUTPUT", "ib1": "INPUT",
                                            "ibc": "INOUT", "vnsh": "INPUT", "vpsh": "INPUT"}

    def __post_init__(self) -> None:
        for f in ("unit", "cascode", "follower", "sink", "mos_cap"):
            m = getattr(self, f)
            if m.kind.polarity != "n" or m.m != 1 or m.nf != 1:
                raise ValueError(f"LogLpf {f}: expected one single-finger NMOS")
        if not isinstance(self.c_lpf_f, (int, float)) or not 20e-15 <= self.c_lpf_f <= 2e-12:
            raise ValueError(f"LogLpf c_lpf_f={self.c_lpf_f!r}: expected 20 fF .. 2 pF")
        if (not isinstance(self.c_wiring_f, (int, float))
                or not 0.0 <= self.c_wiring_f <= min(50e-15, self.c_lpf_f / 2)):
            raise ValueError(f"LogLpf c_wiring_f={self.c_wiring_f!r}: expected 0 .. "
                             "min(50 fF, c_lpf_f/2)")

    @property
    def cell(self) -> str:
        tag = f"c{round(self.c_lpf_f * 1e15)}f"
        if abs(self.c_wiring_f - 16e-15) > 1e-18:
            tag += f"_w{self.c_wiring_f * 1e15:g}f"
        if self.unit != Mos("nfet_01v8_lvt", w=0.42, l=20.0):
            tag += f"_u{self.unit.w:g}x{self.unit.l:g}"
        return f"vfa_lpf_{tag}"

    @property
    def pins(self) -> tuple[str, ...]:
        return ("iin", "iout", "ib1", "ibc", "vnsh", "vpsh", "vdd", "vss")

    def clpf(self) -> Mim:
        """The drawn MIM, c_lpf_f - c_wiring_f."""
        m = Mim.for_capacitance(self.c_lpf_f - self.c_wiring_f)
        # sides on a 10 nm grid: the MIM pair's layout centres its plates (5 nm grid)
        even = lambda x: round(x * 100) / 100
        return Mim(even(m.w), even(m.l), m.m)

    @property
    def c_drawn_f(self) -> float:
        """The drawn MIM's capacitance (what the schematic carries on ibc)."""
        return self.clpf().c_f

    def body(self) -> list[str]:
        u, c, f, s, mc = self.unit, self.cascode, self.follower, self.sink, self.mos_cap
        return (["* translinear loop: Iin*Ib1 = I3*Io (M1, M2, M3, M4)"]
                + u.instance("M1", "n1", "a", "vnsh", "vss")
                + u.instance("M2", "n2", "dg", "ibc", "vss")
                + u.instance("M3", "n3", "a", "ibc", "vss")
                + u.instance("M4", "n4", "dg", "vnsh", "vss")
                + ["* cascodes on one gate line (vpsh): drain voltages in the loop's log sum"]
                + c.instance("M5", "iin", "vpsh", "n1", "vss")
                + c.instance("M6", "iout", "vpsh", "n4", "vss")
                + c.instance("M7", "ib1", "vpsh", "n2", "vss")
                + c.instance("M8", "vdd", "vpsh", "n3", "vss")
                + ["* gate-shifting followers and their sinks"]
                + f.instance("M9", "vdd", "iin", "a", "vss")
                + f.instance("M10", "vdd", "ib1", "dg", "vss")
                + s.instance("M11", "a", "vnsh", "vss", "vss")
                + s.instance("M12", "dg", "vnsh", "vss", "vss")
                + ["* MOS capacitors: gate on the current inputs, channel on vss"]
                + mc.instance("MC1", "vss", "iin", "vss", "vss")
                + mc.instance("MC2", "vss", "ib1", "vss", "vss")
                + ["* C_LPF: capm plate on the capacitor node, met3 plate on vss"]
                + self.clpf().instance("CL", "ibc", "vss"))

    def layout_hints(self):
        from ...layout.blockgen import LayoutHints
        # the capacitor node (M2, M3 sources and C_LPF's capm plate) inside an n+ ring
        # held at vnsh, a p+ substrate ring around it (blockgen)
        return LayoutHints(guard=("ibc", "vnsh"))


def from_params(params) -> LogLpf:
    """registry Entry.factory: the filter as the tile would build it (release 2).  The
    tile's shift rails feed vnsh/vpsh; --shift moves vnsh, which this block follows."""
    return LogLpf()
