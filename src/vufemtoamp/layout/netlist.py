"""A block's flat device list, read from its own `block.spice()` (the layout's only input).

Sub-block instances are flattened (signoff.extract.flat_devices), so internal nets
are named '<instance>/<net>' and the top cell's ports keep their names.  Each kit
instance becomes one FlatDevice: a MOS unit (devices.Mos with the netlist's w/nf, l
and nf), a MIM unit (devices.Mim) or a poly resistor unit (devices.Res, terminals
a b sub).  Instances written by Mos/Mim.instance with
m > 1 are named X<base>_<i>; `group` is that base, the name layout hints use.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

from .. import tech
from ..devices import Mim, Mos, Res

_MODEL = {k.model: key for key, k in tech.DEVICES.items()}
_IDX = re.compile(r"_\d+$")


class NetlistError(ValueError):
    """The netlist holds something the generator cannot draw."""


@dataclass(frozen=True)
class FlatDevice:
    name: str                          # instance name, hierarchy joined by '/'
    model: str                         # tech.DEVICES key
    nets: tuple[tuple[str, str], ...]  # terminal -> net: d g s b (MOS), top bot (MIM), a b sub (Res)
    mos: Mos | None = None
    mim: Mim | None = None
    res: Res | None = None

    @property
    def net(self) -> dict[str, str]:
        return dict(self.nets)

    @property
    def group(self) -> str:
        """Base instance name: X and the _<i> index of a parallel unit stripped."""
        leaf = self.name.rsplit("/", 1)
        base = _IDX.sub("", leaf[-1])
        base = base[1:] if base[:1].upper() == "X" else base
        return base if len(leaf) == 1 else f"{leaf[0]}/{base}"

    @property
    def dummy(self) -> bool:
        """A MOS or resistor with every terminal on one net: drawn tied off."""
        return (self.mos is not None or self.res is not None) and len(set(self.net.values())) == 1


def _mos(d, model: str) -> Mos:
    p = d.p
    nf = int(round(p.get("nf", 1)))
    try:
        w = tech.snap(p["w"] / nf)
        mos = Mos(model, w=w, l=tech.snap(p["l"]), nf=nf)
    except KeyError as e:
        raise NetlistError(f"{d.name}: no {e} parameter") from e
    j = mos.junctions()
    for k, v in (("ad", j.ad_um2), ("as", j.as_um2), ("pd", j.pd_um), ("ps", j.ps_um)):
        if k not in p or abs(p[k] - v) > 1e-4 * max(1.0, v):
            raise NetlistError(f"{d.name}: {k}={p.get(k)} is not the drawn {v} "
                               "(write MOS instances with devices.Mos.instance)")
    return mos


def flat_devices(spice: str, cell: str) -> list[FlatDevice]:
    """Every kit device of `cell` in `spice`, flattened, in netlist order."""
    from ..signoff import extract
    out = []
    for d in extract.flat_devices(spice, cell):
        model = _MODEL.get(d.model)
        if model is None:
            raise NetlistError(f"{d.name}: '{d.model}' is not a kit device the tile draws "
                               f"({', '.join(sorted(_MODEL))})")
        kind = tech.device(model)
        if kind.polarity == "res":
            if len(d.nodes) != 3:
                raise NetlistError(f"{d.name}: a poly resistor has three terminals (a b sub)")
            if "l" not in d.p:
                raise NetlistError(f"{d.name}: no l parameter")
            out.append(FlatDevice(d.name, model, tuple(zip(("a", "b", "sub"), d.nodes)),
                                  res=Res(tech.snap(d.p["l"]), 1, model)))
        elif kind.polarity == "cap":
            if len(d.nodes) != 2:
                raise NetlistError(f"{d.name}: a MIM has two terminals")
            mim = Mim(tech.snap(d.p["w"]), tech.snap(d.p["l"]), 1, model)
            out.append(FlatDevice(d.name, model, (("top", d.nodes[0]), ("bot", d.nodes[1])),
                                  mim=mim))
        else:
            if len(d.nodes) != 4:
                raise NetlistError(f"{d.name}: a MOS has four terminals")
            out.append(FlatDevice(d.name, model, tuple(zip("dgsb", d.nodes)), mos=_mos(d, model)))
    if not out:
        raise NetlistError(f"{cell}: no kit device in the netlist")
    return out
