"""Magic extraction of a GDS cell: the LVS netlist, C and R+C parasitic netlists.

Each extraction runs in its own Magic process (batch, kit magicrc) in its own
folder under build/signoff/<cell>/, from the Tcl templates beside this file.
No DRC runs in these processes (a DRC before `extract all` was seen to drop a
thick-oxide device).  R+C (extresist) can crash on shorted layouts: the flow
runs it only after LVS is clean.

`bench_netlist()` turns an extraction into a drop-in replacement for the block's
schematic subcircuit (same name, same pin order), and `View` labels the figures a
bench measures on it ("pre" = schematic, "post" = extracted layout).  The label is
not taken on trust (issue 38: a sign-off that handed the schematic to its "post"
benches printed post = pre to every digit and passed): a View reads its netlist and
refuses "post" on anything Magic did not write and "pre" on anything it did, and its
`conditions()` record which file the bench ran (sha256, devices, parasitic C and R), so
a sign-off can hold the post figures to its own extraction (flow.netlist_rows).
"""
from __future__ import annotations

import hashlib
import re
import string
import subprocess
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import tech
from ..results import Figure

HERE = Path(__file__).parent
MODES = ("lvs", "c", "rc")


class ExtractionError(RuntimeError):
    """Magic failed, or its netlist is not usable as the block's subcircuit."""


def magicrc() -> Path:
    return tech.kit_file("magic", "sky130A.magicrc")


def _template(name: str, **values) -> str:
    return string.Template((HERE / name).read_text()).substitute(**values)


@dataclass(frozen=True)
class Extraction:
    """One Magic run: the raw ext2spice netlist(s) of `cell` and how long it took."""
    cell: str
    mode: str                 # lvs, c or rc
    netlist: Path             # ext2spice output (hierarchical for lvs)
    flat: Path | None         # lvs mode: the same, flattened (for junction totals)
    workdir: Path
    seconds: float
    log: Path


def run_magic(gds: str | Path, cell: str, workdir: str | Path, mode: str) -> Extraction:
    """Extract `cell` from `gds` with Magic into workdir/<cell>.<mode>.spice."""
    if mode not in MODES:
        raise ValueError(f"extraction mode '{mode}': expected one of {', '.join(MODES)}")
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ExtractionError(f"GDS not found: {gds}")
    wd = Path(workdir).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    out = wd / f"{cell}.{mode}.spice"
    flat = wd / f"{cell}.{mode}.flat.spice" if mode == "lvs" else None
    for p in (out, flat):
        if p is not None and p.exists():
            p.unlink()
    vals = {"out": out.name, "flat": flat.name if flat else ""}
    script = _template("magic_extract.tcl", gds=str(gds), cell=cell,
                       ext2spice=_template(f"ext2spice_{mode}.tcl", **vals))
    tcl = wd / f"extract_{mode}.tcl"
    tcl.write_text(script)
    log = wd / f"magic_{mode}.log"
    t0 = time.monotonic()
    # no wall-clock limit: Magic in batch on a script ends by itself (a loaded two-core CI
    # took over 900 s for the whole tile, issue 32's CI run)
    p = subprocess.run([tech.tool("magic"), "-dnull", "-noconsole", "-rcfile",
                        str(magicrc()), tcl.name], cwd=wd, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    rc, text = p.returncode, p.stdout + p.stderr
    log.write_text(text)
    secs = time.monotonic() - t0
    if rc != 0 or not out.is_file():
        raise ExtractionError(f"Magic {mode} extraction of {cell} failed (exit {rc}); "
                              f"see {log}")
    if f"Cell {cell} couldn't be read" in text or f"Reading \"{cell}\"" not in text:
        raise ExtractionError(f"Magic did not find cell '{cell}' in {gds}; see {log}")
    return Extraction(cell, mode, out, flat, wd, secs, log)


# --- SPICE netlist reading ---------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple[str, ...]
    model: str
    params: tuple[tuple[str, float], ...]

    @property
    def p(self) -> dict[str, float]:
        return dict(self.params)


@dataclass
class Subckt:
    name: str
    ports: tuple[str, ...]
    lines: list[str] = field(default_factory=list)   # body lines, continuations joined


_NUM_RE = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")
_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(tok: str) -> float:
    """A SPICE number with an optional scale suffix (1.5f, 2meg); unit letters ignored."""
    m = _NUM_RE.match(tok.strip().strip("'"))
    if not m:
        raise ValueError(f"not a SPICE number: {tok!r}")
    suf = m.group(2).lower()
    scale = _SCALE["meg"] if suf.startswith("meg") else _SCALE.get(suf[:1], 1.0)
    return float(m.group(1)) * scale


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            out.append(line.strip())
    return out


def parse_subckts(text: str) -> dict[str, Subckt]:
    subs: dict[str, Subckt] = {}
    cur: Subckt | None = None
    for line in _logical_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            tok = line.split()
            ports = tuple(t for t in tok[2:] if "=" not in t)
            cur = Subckt(tok[1], ports)
            subs[tok[1]] = cur
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None:
            cur.lines.append(line)
    return subs


def parse_device(line: str, subckts: dict[str, Subckt]) -> Device | None:
    """An X line of a kit device (model not defined in this netlist), else None."""
    if not line[:1].upper() == "X":
        return None
    tok = line.split()
    pos = [t for t in tok[1:] if "=" not in t]
    params = []
    for t in tok[1:]:
        if "=" in t:
            k, v = t.split("=", 1)
            try:
                params.append((k.lower(), spice_number(v)))
            except ValueError:
                pass
    model = pos[-1]
    if model in subckts:
        return None
    return Device(tok[0], tuple(pos[:-1]), model, tuple(params))


def flat_devices(text: str, top: str) -> list[Device]:
    """Every kit device of `top`, hierarchy expanded, nodes named in `top`'s terms."""
    subs = parse_subckts(text)
    if top not in subs:
        raise ExtractionError(f"subcircuit '{top}' not in netlist")

    def walk(name: str, prefix: str, nodemap: dict[str, str]) -> list[Device]:
        s = subs[name]
        out = []
        for line in s.lines:
            if line[:1].upper() != "X":
                continue
            tok = line.split()
            pos = [t for t in tok[1:] if "=" not in t]
            def node(n: str) -> str:
                return nodemap.get(n, f"{prefix}{n}")
            if pos[-1] in subs:
                child = subs[pos[-1]]
                cmap = {p: node(n) for p, n in zip(child.ports, pos[:-1])}
                out += walk(pos[-1], f"{prefix}{tok[0]}/", cmap)
            else:
                d = parse_device(line, subs)
                out.append(replace(d, name=prefix + d.name,
                                   nodes=tuple(node(n) for n in d.nodes)))
        return out

    return walk(top, "", {p: p for p in subs[top].ports})


# --- the extracted netlist as the block's subcircuit ----------------------------

# A pin merged into another by a layout short is tied to it by this much metal, so a
# bench can still run the shorted layout and show what the short does to its figures.
SHORT_OHM = 1e-3


def layout_shorts(ext: Extraction) -> dict[str, str]:
    """Names Magic merged onto one net (`equiv` records of the top cell's .ext):
    label -> the name the netlist kept.  A pin in here was shorted to another."""
    path = ext.workdir / f"{ext.cell}.ext"
    parent: dict[str, str] = {}

    def find(x: str) -> str:
        while parent.get(x, x) != x:
            x = parent[x]
        return x
    if path.is_file():
        for line in path.read_text().splitlines():
            tok = line.split()
            if len(tok) == 3 and tok[0] == "equiv":
                a, b = (t.strip('"') for t in tok[1:])
                parent[find(a)] = find(b)
    return {n: find(n) for n in parent}


def bench_netlist(ext: Extraction, pins: tuple[str, ...] | list[str],
                  out: str | Path | None = None, allow_shorts: bool = False) -> Path:
    """Rewrite an extraction as `.subckt <cell> <pins in the block's order>`.

    The layout's ports must be exactly the block's pins: a missing or extra port is
    an error, except, with allow_shorts, a pin the layout shorted to another port,
    which is tied to it by SHORT_OHM (the drawn short) so the fault can be simulated.
    Magic's trailing '$ **FLOATING' remarks are dropped, and a C extraction's capacitors
    are put in one order (canonical_caps).
    """
    text = ext.netlist.read_text()
    subs = parse_subckts(text)
    if ext.cell not in subs:
        raise ExtractionError(f"{ext.netlist}: no .subckt {ext.cell}")
    ports = subs[ext.cell].ports
    missing = sorted(set(pins) - set(ports))
    extra = sorted(set(ports) - set(pins))
    ties: list[str] = []
    if allow_shorts and missing and not extra:
        shorts = layout_shorts(ext)
        groups: dict[str, list[str]] = {}
        for n, root in shorts.items():
            groups.setdefault(root, []).append(n)
        for pin in list(missing):
            mates = [p for p in groups.get(shorts.get(pin, pin), []) if p in ports]
            if mates:
                ties.append(f"Rshort_{pin} {pin} {mates[0]} {SHORT_OHM:g}")
                missing.remove(pin)
    if missing or extra:
        raise ExtractionError(f"{ext.cell}: layout ports {sorted(ports)} differ from the "
                              f"block pins (missing {missing}, extra {extra})")
    lines = [f"* {ext.cell}: Magic '{ext.mode}' extraction of the layout, "
             f"pins in the block's order"]
    in_header = False
    for raw in text.splitlines():
        line = re.sub(r"\s+\$?\s*\*\*FLOATING\s*$", "", raw)
        # the header's '+' continuation lines (long port lists) are replaced with it
        if in_header and line.startswith("+"):
            continue
        in_header = False
        if line.lower().startswith(".subckt") and line.split()[1] == ext.cell:
            in_header = True
            line = f".subckt {ext.cell} {' '.join(pins)}"
            if ties:
                line += "\n* pins shorted in the layout (Magic equiv), tied by the drawn metal\n"
                line += "\n".join(ties)
        lines.append(line)
    lines = canonical_caps(lines) if ext.mode == "c" else lines
    path = Path(out) if out else ext.netlist.with_name(f"{ext.cell}.{ext.mode}.bench.spice")
    path.write_text("\n".join(lines) + "\n")
    return path


_CAP_RE = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)$")


def canonical_caps(lines: list[str]) -> list[str]:
    """The parasitic capacitors of a C extraction in one order, whatever order Magic wrote.

    Magic lists the same layout's coupling capacitors in a different order, and under
    different names, on each run (its .ext `cap` records follow a table kept in memory
    order; four extractions of one GDS: four orders, the same 607 capacitors).  ngspice's
    round-off follows the element order, and so did a post bench's outcome: the
    modulator's input-open ramp (post, tt 27 C, released over 1 ns) stopped with
    "Timestep too small" in 3 of 24 orders of one run's extraction, and once in the project's CI
    (issue 38's submission); the LPF's cut-off moved 4 % with it (issue 38).  Here each
    capacitor is written `Ck a b value` with its nodes in sorted order, the lines sorted by
    (a, b, value) and numbered in that order, in the places Magic's capacitor lines held:
    one layout, one netlist, byte for byte, so a post figure is the same on every run and
    every machine.  Devices keep Magic's order and names (those are already the same run to
    run).  The R+C extraction is not touched: its internal node names (vo.t19) are
    numbered in Magic's traversal order, which no sort undoes."""
    at = [i for i, ln in enumerate(lines) if _CAP_RE.match(ln)]
    caps = []
    for i in at:
        a, b, v = _CAP_RE.match(lines[i]).groups()
        a, b = sorted((a, b))
        caps.append((a, b, spice_number(v), v))
    caps.sort(key=lambda c: c[:3])
    out = list(lines)
    for k, (i, (a, b, _, v)) in enumerate(zip(at, caps)):
        out[i] = f"C{k} {a} {b} {v}"
    return out


def schematic_netlist(spice_text: str, path: str | Path) -> Path:
    """The block's schematic subcircuit written to a file (the "pre" view)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(spice_text)
    return path


# Magic's ext2spice opens every netlist it writes with this comment (bench_netlist keeps
# it): the one mark of an extraction that no schematic this package writes carries.
MAGIC_MARK = "* NGSPICE file created from "


class ViewError(ValueError):
    """A bench was asked to call a netlist's figures what the netlist is not."""


def sha256(path: str | Path) -> str:
    """The sha256 of a file's bytes (hex): what a View records of the netlist it ran."""
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def netlist_facts(path: str | Path) -> dict:
    """What a netlist file is, read from its content: sha256 of its bytes; kind
    "extraction" (Magic wrote it: MAGIC_MARK in its comments) or "schematic"; its top
    subcircuit (the last one defined); the kit devices of the top, hierarchy expanded;
    the parasitic elements (C, and R other than bench_netlist's Rshort_ ties) in every
    subcircuit."""
    path = Path(path)
    raw = path.read_bytes()
    text = raw.decode()
    subs = parse_subckts(text)
    top = list(subs)[-1] if subs else ""
    lines = [ln for s in subs.values() for ln in s.lines]
    kind = ("extraction" if any(ln.startswith(MAGIC_MARK) for ln in text.splitlines())
            else "schematic")
    return dict(netlist=str(path.resolve()), netlist_sha256=hashlib.sha256(raw).hexdigest(),
                netlist_kind=kind, netlist_top=top,
                netlist_devices=len(flat_devices(text, top)) if top else 0,
                netlist_c=sum(1 for ln in lines if ln[:1].upper() == "C"),
                netlist_r=sum(1 for ln in lines if ln[:1].upper() == "R"
                              and not ln.startswith("Rshort_")))


@dataclass(frozen=True)
class View:
    """Which netlist a bench runs: "pre" (schematic) or "post" (extracted layout).

    The name must be what the netlist is (ViewError otherwise): "post" only on a netlist
    Magic wrote (MAGIC_MARK), "pre" only on one it did not."""
    name: str
    netlist: Path

    def __post_init__(self) -> None:
        if self.name not in ("pre", "post"):
            raise ValueError(f"view '{self.name}': expected 'pre' or 'post'")
        kind = self.facts()["netlist_kind"]
        want = "extraction" if self.name == "post" else "schematic"
        if kind != want:
            what = ("an extraction (Magic wrote it)" if kind == "extraction" else
                    "a schematic (Magic did not write it)")
            raise ViewError(f"view '{self.name}' asked on {self.netlist}, which is {what}: "
                            f"a '{self.name}' figure is measured on the "
                            f"{'extracted layout' if self.name == 'post' else 'schematic'}")

    def facts(self) -> dict:
        """netlist_facts of this view's netlist."""
        return netlist_facts(self.netlist)

    def conditions(self) -> dict:
        """The view and the netlist the bench ran, for its BenchResult's conditions:
        what flow.netlist_rows holds the post figures to."""
        return dict(view=self.name) | self.facts()

    def include(self) -> str:
        """The deck line that brings the DUT subcircuit in."""
        return f".include {Path(self.netlist).resolve()}"

    def label(self, figures: list[Figure]) -> list[Figure]:
        """The figures marked as measured on this view."""
        return [replace(f, view=self.name) for f in figures]
