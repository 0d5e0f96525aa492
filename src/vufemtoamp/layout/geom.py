"""The layout container: rectangles on named kit layers, in integer nanometres.

Everything the primitives draw is an axis-aligned rectangle on a layer named in
tech.LAYERS; coordinates are integers in nm (1 nm = the GDS database unit), so
no float ever reaches the GDS and the 5 nm grid is checked, not hoped for.
A Layout is a mutable builder; place() copies (flattens) another Layout into it,
so every block ends as one flat cell: extraction and LVS see plain devices, no
black boxes of own cells.
"""
from __future__ import annotations

import datetime
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import tech
from ..devices import Junctions

GRID_NM = round(tech.GRID_UM * 1000)
# A fixed GDS timestamp: the same parameters give byte-identical GDS.
GDS_TIMESTAMP = datetime.datetime(2024, 1, 1, 0, 0, 0)


def nm(x_um: float) -> int:
    """um -> integer nm, rejecting values off the manufacturing grid."""
    v = round(x_um * 1000)
    if abs(v - x_um * 1000) > 1e-3 or v % GRID_NM:
        raise ValueError(f"{x_um} um is off the {tech.GRID_UM} um grid")
    return v


def rnm(x_um: float) -> int:
    """um -> nm, rounded up to the grid (for sizes derived by arithmetic)."""
    v = round(x_um * 1000)
    return -(-v // GRID_NM) * GRID_NM


def r(rule_id: str) -> int:
    """A tech rule in nm."""
    return nm(tech.rule(rule_id))


@dataclass(frozen=True)
class Box:
    """An axis-aligned rectangle in nm (x0 < x1, y0 < y1)."""
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self) -> None:
        # the same checks unrolled: ~5 M Boxes per whole-tile draw
        x0, y0, x1, y1 = self.x0, self.y0, self.x1, self.y1
        if not (x0 < x1 and y0 < y1):
            raise ValueError(f"empty or inverted box {self}")
        if not (isinstance(x0, int) and isinstance(y0, int) and isinstance(x1, int)
                and isinstance(y1, int)) or x0 % GRID_NM or y0 % GRID_NM or x1 % GRID_NM \
                or y1 % GRID_NM:
            raise ValueError(f"box {self} off the {GRID_NM} nm grid")

    @property
    def w(self) -> int:
        return self.x1 - self.x0

    @property
    def h(self) -> int:
        return self.y1 - self.y0

    @property
    def cx(self) -> int:
        return (self.x0 + self.x1) // 2

    @property
    def cy(self) -> int:
        return (self.y0 + self.y1) // 2

    def grow(self, dx: int, dy: int | None = None) -> "Box":
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx: int, dy: int) -> "Box":
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def mirrored_x(self) -> "Box":
        """Mirror about the y axis (x -> -x)."""
        return Box(-self.x1, self.y0, -self.x0, self.y1)

    def union(self, o: "Box") -> "Box":
        return Box(min(self.x0, o.x0), min(self.y0, o.y0), max(self.x1, o.x1), max(self.y1, o.y1))

    def contains(self, o: "Box") -> bool:
        return self.x0 <= o.x0 and self.y0 <= o.y0 and self.x1 >= o.x1 and self.y1 >= o.y1

    def um(self) -> tuple[float, float, float, float]:
        return (self.x0 / 1000, self.y0 / 1000, self.x1 / 1000, self.y1 / 1000)


def _unchecked(x0: int, y0: int, x1: int, y1: int) -> Box:
    """A Box whose checks its caller has already made (Layout.place)."""
    b = object.__new__(Box)
    object.__setattr__(b, "x0", x0)
    object.__setattr__(b, "y0", y0)
    object.__setattr__(b, "x1", x1)
    object.__setattr__(b, "y1", y1)
    return b


@dataclass(frozen=True)
class Pin:
    """A port: a named shape on a metal layer (drawn, pin purpose, and text)."""
    name: str
    layer: str      # drawing layer name, e.g. "met1"
    box: Box


@dataclass(frozen=True)
class DeviceRecord:
    """A device the layout draws, with its drawn geometry (for the netlist and checks)."""
    model: str            # tech.DEVICES key
    w_um: float           # per finger (MOS) or plate width (MIM)
    l_um: float
    nf: int
    gates: tuple[Box, ...]          # channel boxes (diff & poly), or the capm box for a MIM
    junctions: Junctions | None     # drawn ad/as/pd/ps (MOS only)
    nets: tuple[tuple[str, str], ...] = ()   # terminal -> net, once assigned
    dummy: bool = False

    def moved(self, dx: int, dy: int, mirror: bool = False) -> "DeviceRecord":
        gs = tuple((g.mirrored_x() if mirror else g).moved(dx, dy) for g in self.gates)
        return replace(self, gates=gs)


@dataclass
class Layout:
    """A flat cell under construction."""
    name: str
    shapes: dict[str, list[Box]] = field(default_factory=dict)
    pins: list[Pin] = field(default_factory=list)
    devices: list[DeviceRecord] = field(default_factory=list)
    # Named terminal shapes for callers to route to (not ports): name -> boxes.
    terms: dict[str, list[tuple[str, Box]]] = field(default_factory=dict)

    def rect(self, layer: str, box: Box) -> Box:
        if layer not in tech.LAYERS:
            raise ValueError(f"unknown layer '{layer}' (not in tech.LAYERS)")
        self.shapes.setdefault(layer, []).append(box)
        return box

    def term(self, name: str, layer: str, box: Box) -> None:
        self.terms.setdefault(name, []).append((layer, box))

    def pin(self, name: str, layer: str, box: Box) -> Pin:
        """A port: the drawing shape, the same shape on the pin purpose, text on the pin."""
        if f"{layer}_pin" not in tech.LAYERS:
            raise ValueError(f"layer '{layer}' has no pin purpose in tech.LAYERS")
        self.rect(layer, box)
        p = Pin(name, layer, box)
        self.pins.append(p)
        return p

    def bbox(self, layers: tuple[str, ...] | None = None) -> Box:
        # min/max over the coordinates directly: the union of Box pairs built one Box per
        # shape (40 % of a whole-tile draw, ~10 M Box checks); the same box
        boxes = [b for k, v in self.shapes.items() if layers is None or k in layers for b in v]
        if not boxes:
            raise ValueError(f"{self.name}: empty layout")
        return Box(min(b.x0 for b in boxes), min(b.y0 for b in boxes),
                   max(b.x1 for b in boxes), max(b.y1 for b in boxes))

    def place(self, other: "Layout", dx: int = 0, dy: int = 0, mirror: bool = False,
              prefix: str | None = None, pins: bool = False) -> None:
        """Copy other's shapes (flattened) at (dx, dy), optionally mirrored about x=0 first.

        Its terminals are kept under prefix + name when a prefix is given; its pins
        are kept as pins only when pins=True (normally a sub-part's ports are not
        the parent's).
        """
        def tr(b: Box) -> Box:
            return (b.mirrored_x() if mirror else b).moved(dx, dy)
        on_grid = (isinstance(dx, int) and isinstance(dy, int) and not dx % GRID_NM
                   and not dy % GRID_NM)
        for layer, boxes in other.shapes.items():
            if not on_grid or not boxes:
                for b in boxes:
                    self.rect(layer, tr(b))      # checked: an off-grid move raises here
                continue
            # a checked box moved by an on-grid offset (and mirrored) is a checked box:
            # built without re-checking (~3.6 M per whole-tile draw), in the same order
            self.rect(layer, tr(boxes[0]))
            dst = self.shapes[layer]
            if mirror:
                dst.extend(_unchecked(dx - b.x1, b.y0 + dy, dx - b.x0, b.y1 + dy)
                           for b in boxes[1:])
            else:
                dst.extend(_unchecked(b.x0 + dx, b.y0 + dy, b.x1 + dx, b.y1 + dy)
                           for b in boxes[1:])
        for d in other.devices:
            self.devices.append(d.moved(dx, dy, mirror))
        if prefix is not None:
            for name, lst in other.terms.items():
                for layer, b in lst:
                    self.term(prefix + name, layer, tr(b))
        if pins:
            for p in other.pins:
                self.pins.append(Pin(p.name, p.layer, tr(p.box)))

    # --- output ---------------------------------------------------------

    def to_gdstk(self):
        import gdstk
        cell = gdstk.Cell(self.name)
        for layer in sorted(self.shapes):
            ln, dt = tech.LAYERS[layer]
            for b in sorted(set(self.shapes[layer]), key=lambda b: (b.x0, b.y0, b.x1, b.y1)):
                cell.add(gdstk.rectangle((b.x0 / 1000, b.y0 / 1000), (b.x1 / 1000, b.y1 / 1000),
                                         layer=ln, datatype=dt))
        for p in sorted(self.pins, key=lambda p: (p.name, p.layer, p.box.x0, p.box.y0)):
            ln, dt = tech.LAYERS[f"{p.layer}_pin"]
            b = p.box
            cell.add(gdstk.rectangle((b.x0 / 1000, b.y0 / 1000), (b.x1 / 1000, b.y1 / 1000),
                                     layer=ln, datatype=dt))
            cell.add(gdstk.Label(p.name, (b.cx / 1000, b.cy / 1000), layer=ln, texttype=dt))
        return cell

    def gds(self, path: str | Path) -> Path:
        """Write a one-cell GDS (dbu 1 nm), deterministic byte for byte."""
        import gdstk
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        lib = gdstk.Library(name="vufemtoamp", unit=1e-6, precision=1e-9)
        lib.add(self.to_gdstk())
        lib.write_gds(str(path), max_points=8190, timestamp=GDS_TIMESTAMP)
        return path
