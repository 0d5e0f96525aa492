"""The block base: one frozen parameter set -> SPICE subcircuit, GDS, LEF, pins."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from typing import ClassVar

# Element letters that are not transistors/subcircuits: an ideal element in a
# signed-off block (V, I, E, F, G, H, B sources; S, W switches; plain R/C/L too,
# since every capacitor in the tile is a kit MIM and every resistor a kit
# poly resistor, both X instances).
IDEAL_PREFIXES = tuple("VIEFGHBSWRCLA")


class LayoutNotReady(NotImplementedError):
    """The block's layout generator does not exist yet."""


@dataclass(frozen=True)
class Block:
    """Base of every block: subclasses are frozen dataclasses of their parameters."""

    name: ClassVar[str] = "block"
    # LEF/Verilog/xschem direction of each pin (INPUT, OUTPUT, INOUT); unnamed: INOUT
    directions: ClassVar[dict[str, str]] = {}

    def pin_directions(self) -> dict[str, str]:
        """Every pin, in SPICE order, with its direction (supplies and unnamed: INOUT)."""
        return {p: self.directions.get(p, "INOUT") for p in self.pins}

    @property
    def pins(self) -> tuple[str, ...]:
        raise NotImplementedError

    @property
    def cell(self) -> str:
        """Subcircuit / GDS cell name (parameter-specific where it matters)."""
        return f"vfa_{self.name}"

    def body(self) -> list[str]:
        """Instance lines of the subcircuit (devices and sub-blocks)."""
        raise NotImplementedError

    def children(self) -> tuple["Block", ...]:
        """Sub-blocks instantiated in body(); their subcircuits precede this one."""
        return ()

    def spice(self) -> str:
        """The subcircuit, preceded by those of its children (each once)."""
        seen: dict[str, str] = {}
        self._collect(seen)
        return "\n".join(seen.values()) + "\n"

    def _collect(self, seen: dict[str, str]) -> None:
        for c in self.children():
            c._collect(seen)
        if self.cell not in seen:
            lines = [f".subckt {self.cell} {' '.join(self.pins)}", *self.body(),
                     f".ends {self.cell}"]
            seen[self.cell] = "\n".join(lines) + "\n"

    # Layout: by default the netlist-driven generator (layout/blockgen.py) draws the
    # cell from spice() and the block's optional layout_hints(); a block that cannot
    # be drawn that way overrides these and raises LayoutNotReady.
    def layout(self):
        """The flat layout.geom.Layout of this block (cached per parameter set)."""
        from .layout import blockgen
        try:
            return blockgen.layout_of(self)
        except blockgen.LayoutError as e:
            raise LayoutNotReady(f"{self.name}: {e}") from e

    def gds(self, path: str | Path | None = None) -> Path:
        """Write the GDS (default build/layout/<cell>.gds); returns its path."""
        from .layout import blockgen
        self.layout()
        return blockgen.block_gds(self, path)

    def lef(self) -> str:
        from .layout import blockgen
        self.layout()
        return blockgen.block_lef(self)


def ideal_elements(netlist: str) -> list[str]:
    """Lines of a subcircuit netlist that are ideal elements (not kit devices)."""
    bad = []
    for raw in netlist.splitlines():
        line = raw.strip()
        if not line or line[0] in "*.+":
            continue
        if line[0].upper() in IDEAL_PREFIXES:
            bad.append(line)
    return bad


_X_RE = re.compile(r"^X\S+\s")


def device_lines(netlist: str) -> list[str]:
    return [l for l in netlist.splitlines() if _X_RE.match(l.strip())]
