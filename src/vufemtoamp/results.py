"""Bench results: every bench writes build/results/<bench>.json through here."""
from __future__ import annotations

import json
import os
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path


def build_dir() -> Path:
    return Path(os.environ.get("VUFEMTOAMP_BUILD", "build"))


def results_dir() -> Path:
    return Path(os.environ.get("VUFEMTOAMP_RESULTS", build_dir() / "results"))


@dataclass(frozen=True)
class Figure:
    """One measured figure held (or reported) against a spec row."""
    row: str                      # spec row id
    value: float
    unit: str = ""
    corner: str = "tt"            # a corner, or "all" when the figure spans corners
    temp_c: float | None = 27.0   # None when the figure spans temperatures
    corners: tuple[str, ...] = () # corners the figure covers (defaults to (corner,))
    view: str = "pre"             # "pre" (schematic) or "post" (extracted layout)
    note: str = ""

    def covered(self) -> tuple[str, ...]:
        return self.corners or (self.corner,)


@dataclass
class BenchResult:
    bench: str
    figures: list[Figure] = field(default_factory=list)
    sim_options: dict = field(default_factory=dict)
    conditions: dict = field(default_factory=dict)
    data: dict = field(default_factory=dict)   # tables the bench wants kept

    def write(self, folder: Path | None = None) -> Path:
        folder = Path(folder or results_dir())
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{self.bench}.json"
        doc = {"bench": self.bench, "written": time.strftime("%Y-%m-%dT%H:%M:%S"),
               "sim_options": self.sim_options, "conditions": self.conditions,
               "figures": [asdict(f) for f in self.figures], "data": self.data}
        tmp = path.with_suffix(".json.tmp")
        tmp.write_text(json.dumps(doc, indent=1, default=float))
        tmp.replace(path)
        return path


def save_plot(fig, path: Path) -> None:
    """Every bench plot ends the same way: layout, folder, 80 dpi PNG (small), close."""
    import matplotlib.pyplot as plt
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=80)
    plt.close(fig)


def load_all(folder: Path | None = None) -> list[dict]:
    folder = Path(folder or results_dir())
    if not folder.is_dir():
        return []
    return [json.loads(p.read_text()) for p in sorted(folder.glob("*.json"))]
