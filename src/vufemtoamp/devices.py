"""Device primitives: a MOS transistor, a MIM capacitor and a p+ poly resistor as
frozen dataclasses.

Each emits its SPICE instance lines.  A MOS instance always carries its junction
geometry (ad/as/pd/ps), computed from the same diffusion extents the layout draws
(tech.SD_EXT_UM, tech.SD_INT_UM): without it ngspice has no drain/source junction
leakage and every femtoamp figure would be fiction.
"""
from __future__ import annotations

from dataclasses import dataclass

from . import tech


@dataclass(frozen=True)
class Junctions:
    """Drawn drain/source junction geometry of one instance (um^2, um)."""
    ad_um2: float
    as_um2: float
    pd_um: float
    ps_um: float


def _fmt(x: float) -> str:
    return f"{x:.6g}"


@dataclass(frozen=True)
class Mos:
    """One MOS device: m unit instances in parallel, each of nf fingers of width w (um)."""
    model: str
    w: float
    l: float
    nf: int = 1
    m: int = 1

    def __post_init__(self) -> None:
        kind = tech.device(self.model)  # raises on an unknown model
        if kind.polarity == "cap":
            raise ValueError(f"'{self.model}' is a capacitor: use Mim")
        if kind.polarity == "res":
            raise ValueError(f"'{self.model}' is a resistor: use Res")
        for name, val in (("w", self.w), ("l", self.l)):
            if not isinstance(val, (int, float)) or val <= 0:
                raise ValueError(f"Mos {name}={val!r}: expected a positive size in um")
            if not tech.on_grid(val):
                raise ValueError(f"Mos {name}={val} um is off the {tech.GRID_UM} um grid")
        if self.l < kind.l_min_um:
            raise ValueError(f"Mos l={self.l} um below the minimum {kind.l_min_um} um "
                             f"for {self.model}")
        if self.w < kind.w_min_um:
            raise ValueError(f"Mos w={self.w} um below the minimum {kind.w_min_um} um "
                             f"for {self.model}")
        if self.l > kind.l_max_um or self.w > kind.w_max_um:
            raise ValueError(f"Mos w={self.w}, l={self.l} um above the model range "
                             f"({kind.w_max_um}, {kind.l_max_um} um)")
        for name, val in (("nf", self.nf), ("m", self.m)):
            if not isinstance(val, int) or isinstance(val, bool) or val < 1:
                raise ValueError(f"Mos {name}={val!r}: expected an integer >= 1")

    @property
    def kind(self) -> tech.DeviceKind:
        return tech.device(self.model)

    @property
    def subckt(self) -> str:
        return self.kind.model

    def scaled(self, m: int) -> "Mos":
        return Mos(self.model, self.w, self.l, self.nf, m)

    def junctions(self) -> Junctions:
        """Drawn geometry of one unit (one of the m), nf fingers.

        Diffusion strips, left to right: outer (sd_ext), nf-1 shared (sd_int), outer.
        Strip 0 is the source; they alternate S, D, S, ...  Perimeter is the full drawn
        perimeter of each strip (both outer sides of width w counted, as Magic reports).
        """
        k = self.kind
        n_strips = self.nf + 1
        widths = [k.sd_ext_um] + [k.sd_int_um] * (self.nf - 1) + [k.sd_ext_um]
        area = {"s": 0.0, "d": 0.0}
        per = {"s": 0.0, "d": 0.0}
        for i in range(n_strips):
            t = "s" if i % 2 == 0 else "d"
            area[t] += widths[i] * self.w
            per[t] += 2 * (widths[i] + self.w)
        return Junctions(round(area["d"], 6), round(area["s"], 6),
                         round(per["d"], 6), round(per["s"], 6))

    def instance(self, name: str, d: str, g: str, s: str, b: str) -> list[str]:
        """SPICE lines: the m units as separate instances, so each draws its own mismatch."""
        j = self.junctions()
        geo = (f"w={_fmt(self.w * self.nf)} l={_fmt(self.l)} nf={self.nf} "
               f"ad={_fmt(j.ad_um2)} as={_fmt(j.as_um2)} pd={_fmt(j.pd_um)} ps={_fmt(j.ps_um)}")
        if self.m == 1:
            return [f"X{name} {d} {g} {s} {b} {self.subckt} {geo}"]
        return [f"X{name}_{i} {d} {g} {s} {b} {self.subckt} {geo}" for i in range(self.m)]


@dataclass(frozen=True)
class Mim:
    """A MIM capacitor (cap_mim_m3_1) of w x l um, m units in parallel."""
    w: float
    l: float
    m: int = 1
    model: str = "cap_mim_m3_1"

    def __post_init__(self) -> None:
        kind = tech.device(self.model)
        if kind.polarity != "cap":
            raise ValueError(f"'{self.model}' is not a capacitor")
        for name, val in (("w", self.w), ("l", self.l)):
            if not isinstance(val, (int, float)) or val < kind.w_min_um or val > kind.w_max_um:
                raise ValueError(f"Mim {name}={val!r} um outside {kind.w_min_um}..{kind.w_max_um} um")
            if not tech.on_grid(val):
                raise ValueError(f"Mim {name}={val} um is off the {tech.GRID_UM} um grid")
        if not isinstance(self.m, int) or self.m < 1:
            raise ValueError(f"Mim m={self.m!r}: expected an integer >= 1")

    @property
    def c_f(self) -> float:
        dw = tech.MIM_DW_UM
        return self.m * tech.MIM_CA_F_PER_UM2 * (self.w + dw) * (self.l + dw)

    def c_at(self, corner: str) -> float:
        """The kit model's capacitance at a corner (the R/C corners move ca and dw)."""
        return self.m * tech.mim_c_f(self.w, self.l, corner)

    @classmethod
    def for_capacitance(cls, c_f: float, unit_c_f: float = 50e-15) -> "Mim":
        """Square units of about unit_c_f each; m chosen so the total is c_f within a unit."""
        if c_f <= 0:
            raise ValueError(f"capacitance {c_f} F: expected > 0")
        m = max(1, round(c_f / unit_c_f))
        side = (c_f / m / tech.MIM_CA_F_PER_UM2) ** 0.5 - tech.MIM_DW_UM
        # on twice the grid: the array centres its stubs on the unit (w/2 on grid)
        side = 2 * tech.snap(side / 2)
        return cls(round(side, 6), round(side, 6), m)

    def instance(self, name: str, top: str, bot: str) -> list[str]:
        """SPICE lines; c0 is capm (top plate), c1 is met3 (bottom plate)."""
        geo = f"w={_fmt(self.w)} l={_fmt(self.l)}"
        sub = tech.device(self.model).model
        if self.m == 1:
            return [f"X{name} {top} {bot} {sub} {geo}"]
        return [f"X{name}_{i} {top} {bot} {sub} {geo}" for i in range(self.m)]


@dataclass(frozen=True)
class Res:
    """A p+ poly resistor (sky130_fd_pr__res_xhigh_po_0p35, 2 kOhm/sq) of length l (um).

    m equal units in parallel, each its own instance (X<name>_<i>), as Mos/Mim do; a
    divider string is written unit by unit with m = 1.  Width is the model's fixed
    0.35 um.  Terminals: a (r0), b (r1), sub (the substrate under the body)."""
    l: float
    m: int = 1
    model: str = "res_xhigh_po_0p35"

    def __post_init__(self) -> None:
        kind = tech.device(self.model)
        if kind.polarity != "res":
            raise ValueError(f"'{self.model}' is not a resistor")
        if not isinstance(self.l, (int, float)) or not kind.l_min_um <= self.l <= kind.l_max_um:
            raise ValueError(f"Res l={self.l!r} um outside {kind.l_min_um}..{kind.l_max_um} um")
        if not tech.on_grid(self.l):
            raise ValueError(f"Res l={self.l} um is off the {tech.GRID_UM} um grid")
        if not isinstance(self.m, int) or isinstance(self.m, bool) or self.m < 1:
            raise ValueError(f"Res m={self.m!r}: expected an integer >= 1")

    @property
    def w(self) -> float:
        return tech.device(self.model).w_min_um

    @property
    def r_ohm(self) -> float:
        """Nominal resistance of one unit at low bias (tt, 25 C): body + two heads, the
        kit model's equations (tech.XHRPO_*); the voltage coefficient is left out."""
        w = self.w
        wc = w - tech.XHRPO_DW_UM - tech.XHRPO_CROWD * max(0.69 - w, 0.0)
        body = tech.XHRPO_RS_OHM_SQ * (self.l - tech.XHRPO_DL_UM) / wc
        head = tech.XHRPO_HEAD_OHM_UM / (wc + 1.41)
        return (body + 2 * head) / self.m

    def instance(self, name: str, a: str, b: str, sub: str) -> list[str]:
        """SPICE lines (r0 = a, r1 = b, sub = the substrate under the body)."""
        sub_ckt = tech.device(self.model).model
        geo = f"l={_fmt(self.l)}"
        if self.m == 1:
            return [f"X{name} {a} {b} {sub} {sub_ckt} {geo}"]
        return [f"X{name}_{i} {a} {b} {sub} {sub_ckt} {geo}" for i in range(self.m)]
