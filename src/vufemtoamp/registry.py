"""Blocks found by discovery: every package under `vufemtoamp.blocks` registers itself once.

A block package (`blocks/<name>/`) holds its dataclass, benches, decks, plots and spec
rows, and its `__init__.py` defines one `ENTRY = registry.Entry(...)`.  Nothing outside
`blocks/` names a block: the CLI, the sign-off flow, the datasheet, `gen` and the tests
read `entries()`.

Entry points have one fixed signature each:
  factory(params: TileParams) -> Block          the block as the tile builds it
  bench(args: BenchArgs) -> int                 exit status (0: every held figure passes)
  mc(args: McArgs) -> int
  post_layout(netlist: Path, view: str, out: Path) -> results.BenchResult
  signoff(out: Path | None) -> int              only for a block with its own flow (tile)
  gen(params: TileParams, out: Path) -> list[str] only for a block with its own views (tile)
  derived_plots(plots: Path, results: Path | None) -> None   plots drawn from stored results
"""
from __future__ import annotations

import importlib
import pkgutil
from dataclasses import dataclass, field
from functools import cache
from pathlib import Path
from typing import TYPE_CHECKING, Callable

if TYPE_CHECKING:
    from .block import Block
    from .params import TileParams


@dataclass(frozen=True)
class BenchArgs:
    """The one bench signature (CLI `vufemtoamp bench BLOCK ...`)."""
    corners: list[str] | None = None      # None: the bench's own default set
    temps: list[float] | None = None
    short: bool = False                   # the CI short form
    iin: list[float] | None = None        # input currents, A (benches that convert)
    cycles: int | None = None             # clocks per conversion (benches that convert)


@dataclass(frozen=True)
class McArgs:
    runs: int = 40
    seed: int = 11
    short: bool = False


@dataclass(frozen=True)
class Entry:
    """What the package of one block hands the rest of the tool (registered once)."""
    name: str
    order: int                                        # datasheet / spec order (brief's)
    factory: Callable[["TileParams"], "Block"]
    cls: type
    summary: str = ""
    bench: Callable[[BenchArgs], int] | None = None
    bench_options: tuple[str, ...] = ()               # BenchArgs fields beyond corners/temps/short
    mc: Callable[[McArgs], int] | None = None
    mc_summary: Callable[[dict], str] | None = None   # datasheet line from its <name>_mc result
    post_layout: Callable | None = None
    extraction: str = "rc"                            # netlist the post hook wants: "c" or "rc"
    signoff: Callable | None = None                   # own sign-off flow; else the generic one
    gen: Callable | None = None                       # own gen views; else SPICE/GDS/LEF
    plots: tuple[tuple[str, str], ...] = ()           # (png stem, caption), datasheet order
    derived_plots: Callable | None = None
    spec: Path | None = None                          # the block's spec rows (TOML)
    derive: dict[str, Callable] = field(default_factory=dict)   # row id -> hand analysis


@cache
def _discover() -> tuple[Entry, ...]:
    from . import blocks
    found = []
    for m in pkgutil.iter_modules(blocks.__path__):
        if not m.ispkg:
            continue
        mod = importlib.import_module(f"{blocks.__name__}.{m.name}")
        entry = getattr(mod, "ENTRY", None)
        if not isinstance(entry, Entry):
            raise RuntimeError(f"blocks/{m.name}/__init__.py defines no registry.Entry ENTRY")
        if entry.name != m.name:
            raise RuntimeError(f"blocks/{m.name}: ENTRY.name is '{entry.name}'")
        found.append(entry)
    return tuple(sorted(found, key=lambda e: (e.order, e.name)))


def entries() -> tuple[Entry, ...]:
    """Every block, in the brief's order."""
    return _discover()


def names() -> tuple[str, ...]:
    return tuple(e.name for e in entries())


def get(name: str) -> Entry:
    for e in entries():
        if e.name == name:
            return e
    raise KeyError(f"no block '{name}' (known: {', '.join(names())})")


def with_verb(verb: str) -> tuple[str, ...]:
    """Blocks that answer a CLI verb (gen and signoff: every block that can be drawn)."""
    if verb in ("gen", "signoff"):
        return names()
    return tuple(e.name for e in entries() if getattr(e, verb) is not None)
