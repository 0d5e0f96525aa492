"""LVS: Magic extraction of the GDS cell, netgen against the block's schematic.

A pass needs all of:
  - netgen's final result "Circuits match uniquely." with no bad nets or devices
    (netgen exits 0 and prints that line even when it found property errors, so
    the whole report is read, text and JSON);
  - no property errors (w, l, device count after parallel merging: a unit missing
    from a parallel array shows up here);
  - the same with no merging (netgen run a second time, the kit's setup with
    parallel and series merging of the kit's devices turned off, the schematic's
    multi-finger devices written as the fingers Magic extracts): every drawn device
    against one schematic device at the kit's tolerances.  Merged, one unit of nine
    in parallel 1.5 % wide is 0.17 % of the sum, inside the kit's 1 %: only this
    comparison sees it (issue 35);
  - the layout's ports are exactly the schematic's pins, and netgen matched them;
  - the schematic's top `.subckt` line lists them in the order of `pins` (the order
    of the block's .sym, .v and instance lines).  netgen matches a top cell's pins
    by name, and a GDS has no pin order, so a swap of two ports in that line
    changes no connection netgen sees; a user instantiating the netlist by position
    would wire the wrong pins (issue 35);
  - the drawn junctions equal the schematic's: netgen's kit setup ignores
    ad/as/pd/ps, so they are compared here as totals per net and device model
    (Magic gives a shared diffusion's whole area to one of the devices on it, so
    only per-net totals are comparable).
"""
from __future__ import annotations

import json
import re
import string
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import tech
from . import extract

HERE = Path(__file__).parent
# Junction totals agree when within this (um^2 or um) or this fraction.
JUNCTION_ABS = 0.005
JUNCTION_REL = 1e-3
KIT_PREFIX = "sky130_fd_pr__"


def netgen_setup() -> Path:
    return tech.kit_file("netgen", "sky130A_setup.tcl")


def units_setup(workdir: Path) -> Path:
    """The kit's netgen setup followed by: no parallel or series merging of the kit's
    devices (signoff/netgen_setup_units.tcl), written into workdir."""
    text = string.Template((HERE / "netgen_setup_units.tcl").read_text()).substitute(
        kit_setup=str(netgen_setup()), prefix=KIT_PREFIX)
    path = workdir / "netgen_setup_units.tcl"
    path.write_text(text)
    return path


def unit_schematic(text: str) -> str:
    """The schematic with each kit device written as the devices Magic extracts from
    its drawing: a device of nf fingers (w the total width, as the kit's models take
    it) as nf devices of w/nf, and one of m (or mult) copies as that many devices.
    Lines of subcircuits, instances of own cells and single devices are kept
    (continuation lines joined).  The expanded devices lose ad/as/pd/ps: netgen's kit
    setup ignores them, and the junctions are compared on the schematic as it is."""
    subs = extract.parse_subckts(text)
    out: list[str] = []
    for line in extract._logical_lines(text):
        d = extract.parse_device(line, subs)
        p = d.p if d is not None else {}
        nf, copies = _multiplicity(p)
        if d is None or nf * copies == 1:
            out.append(line)
            continue
        tok = line.split()
        rest = []
        for t in tok[1:]:
            key = t.split("=", 1)[0].lower() if "=" in t else ""
            if key in ("m", "mult", "ad", "as", "pd", "ps"):
                continue
            if key == "nf":
                t = "nf=1"
            elif key == "w":
                t = f"w={p['w'] / nf:.9g}"
            rest.append(t)
        out += [f"{tok[0]}_u{i} " + " ".join(rest) for i in range(nf * copies)]
    return "\n".join(out) + "\n"


@dataclass(frozen=True)
class Junction:
    """Total drawn junction of one model's devices on one net, schematic vs layout."""
    net: str
    model: str
    area_sch_um2: float
    area_lay_um2: float
    perim_sch_um: float
    perim_lay_um: float

    @property
    def ok(self) -> bool:
        def close(a: float, b: float) -> bool:
            return abs(a - b) <= max(JUNCTION_ABS, JUNCTION_REL * max(abs(a), abs(b)))
        return close(self.area_sch_um2, self.area_lay_um2) and \
            close(self.perim_sch_um, self.perim_lay_um)


@dataclass(frozen=True)
class LvsVerdict:
    cell: str
    unique_match: bool
    property_errors: tuple[str, ...]
    pins_match: bool
    pins_layout: tuple[str, ...]
    pins_schematic: tuple[str, ...]      # the pins asked for, in their order
    ports_schematic: tuple[str, ...]     # the schematic's top .subckt line, in its order
    devices_layout: int
    devices_schematic: int               # counted per finger, as Magic extracts
    junctions: tuple[Junction, ...]
    junction_notes: tuple[str, ...]      # structural junction mismatches (net counts)
    problems: tuple[str, ...]            # netgen's complaints (bad nets, devices, pins)
    report: Path
    netlist: Path
    seconds_extract: float
    seconds_netgen: float
    # the per-device comparison (no parallel or series merging)
    units_match: bool = False            # unique match, no bad nets or devices
    unit_property_errors: tuple[str, ...] = ()
    unit_problems: tuple[str, ...] = ()
    unit_report: Path | None = None

    @property
    def junctions_ok(self) -> bool:
        return not self.junction_notes and all(j.ok for j in self.junctions)

    @property
    def port_order_ok(self) -> bool:
        return self.ports_schematic == self.pins_schematic

    @property
    def units_ok(self) -> bool:
        return self.units_match and not self.unit_property_errors

    @property
    def passed(self) -> bool:
        return (self.unique_match and not self.property_errors and self.pins_match
                and self.junctions_ok and not self.problems and self.units_ok)

    def reasons(self) -> list[str]:
        out = []
        if not self.unique_match:
            out.append("netlists do not match uniquely")
        out += [f"property error: {p}" for p in self.property_errors]
        if not self.pins_match and (self.port_order_ok or
                                    sorted(self.pins_layout) != sorted(self.pins_schematic)):
            out.append(f"pins: layout {list(self.pins_layout)} vs schematic "
                       f"{list(self.pins_schematic)}")
        if not self.port_order_ok:
            out.append(f"port order: the schematic's .subckt {self.cell} line lists "
                       f"{list(self.ports_schematic)}, the pins are "
                       f"{list(self.pins_schematic)}")
        if not self.units_match:
            out.append("per device (no merging): netlists do not match uniquely")
        out += [f"per device (no merging): property error: {p}"
                for p in self.unit_property_errors]
        out += [f"per device (no merging): {p}" for p in self.unit_problems]
        out += list(self.problems)
        out += list(self.junction_notes)
        out += [f"junction {j.net} {j.model}: area {j.area_lay_um2:g} vs {j.area_sch_um2:g} um2, "
                f"perimeter {j.perim_lay_um:g} vs {j.perim_sch_um:g} um (layout vs schematic)"
                for j in self.junctions if not j.ok]
        return out


# --- netgen ------------------------------------------------------------------

def run_netgen(layout: Path, schematic: Path, cell: str, workdir: Path,
               setup: Path | None = None, tag: str = "lvs") -> tuple[NetgenReport, Path, float]:
    """netgen in batch with `setup` (the kit's by default), its reports read: returns
    (the reading, the text report, seconds).  `tag` names the files, so two runs share
    a workdir."""
    report = workdir / f"{cell}.{tag}.report"
    rjson = report.with_suffix(".json")
    log = workdir / f"netgen_{tag}.log"
    for p in (report, rjson):
        if p.exists():
            p.unlink()
    script = string.Template((HERE / "netgen_lvs.tcl").read_text()).substitute(
        layout=str(layout), schematic=str(schematic), cell=cell,
        setup=str(setup or netgen_setup()), report=str(report))
    tcl = workdir / f"netgen_{tag}.tcl"
    tcl.write_text(script)
    t0 = time.monotonic()
    p = subprocess.run([tech.tool("netgen"), "-batch", "source", str(tcl)], cwd=workdir,
                       capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    log.write_text(p.stdout + p.stderr)
    if not report.is_file() or not rjson.is_file():
        raise RuntimeError(f"netgen wrote no report for {cell} (exit {p.returncode}); "
                           f"see {log}")
    seconds = time.monotonic() - t0
    return (parse_report(report.read_text() + log.read_text(), json.loads(rjson.read_text()),
                         cell), report, seconds)


@dataclass
class NetgenReport:
    unique_match: bool = False
    property_errors: list[str] = field(default_factory=list)
    pins_match: bool = False
    pins: tuple[tuple[str, ...], tuple[str, ...]] = ((), ())
    devices: tuple[int, int] = (0, 0)
    problems: list[str] = field(default_factory=list)


def parse_report(text: str, doc: list, cell: str) -> NetgenReport:
    """Read netgen's text and JSON reports for the top cell `cell`."""
    r = NetgenReport()
    finals = text.split("Final result:")
    final = finals[-1] if len(finals) > 1 else ""
    r.unique_match = ("Circuits match uniquely." in final and "do not match" not in final)
    if "Property errors were found" in text:
        r.property_errors.append("netgen: 'Property errors were found'")
    for lead in ("Top level cell failed pin matching", "Netlists do not match",
                 "Cell pin lists for", "(no matching pin)", "Circuits do not match"):
        if lead in text:
            r.problems.append(f"netgen report: '{lead}'")
    # Kit devices are black boxes to netgen by design; one of our own cells must not be.
    for m in re.finditer(r"cell (\S+) (?:is a placeholder|and Circuit 2 cell \S+ are black)", text):
        if not m.group(1).startswith(KIT_PREFIX):
            r.problems.append(f"own cell '{m.group(1)}' compared as a black box")
    top = None
    for entry in doc:
        name = entry.get("name")
        for props in entry.get("properties", []) or []:
            r.property_errors.append(f"{name[0] if name else '?'}: {json.dumps(props)}")
        if name and name[0] == cell and name[1] == cell:
            top = entry
    if top is None:
        r.problems.append(f"netgen JSON has no comparison of cell '{cell}'")
        return r
    if top.get("badnets"):
        r.problems.append(f"bad nets: {json.dumps(top['badnets'])[:400]}")
    if top.get("badelements"):
        r.problems.append(f"bad devices: {json.dumps(top['badelements'])[:400]}")
    pins = top.get("pins") or [[], []]
    r.pins = (tuple(pins[0]), tuple(pins[1]))
    r.pins_match = (len(pins[0]) == len(pins[1]) and len(pins[0]) > 0
                    and all(a == b for a, b in zip(*pins)))
    devs = top.get("devices") or [[], []]
    r.devices = tuple(sum(n for _, n in side) for side in devs)
    return r


# --- junction geometry ---------------------------------------------------------

def junction_totals(devices: list[extract.Device]) -> dict[tuple[str, str], tuple[float, float]]:
    """(net, model) -> (area um^2, perimeter um) summed over drains and sources."""
    tot: dict[tuple[str, str], list[float]] = {}
    for d in devices:
        p = d.p
        if "ad" not in p and "as" not in p:
            continue
        if d.nodes[0] == d.nodes[2]:
            # a tied-off device (drain = source): Magic's flat ext2spice gives it the
            # whole area of its net, so it is left out on both sides
            continue
        for node, a, per in ((d.nodes[0], p.get("ad", 0.0), p.get("pd", 0.0)),
                             (d.nodes[2], p.get("as", 0.0), p.get("ps", 0.0))):
            t = tot.setdefault((node, d.model), [0.0, 0.0])
            t[0] += a
            t[1] += per
    return {k: (v[0], v[1]) for k, v in tot.items()}


def compare_junctions(sch: list[extract.Device], lay: list[extract.Device],
                      pins: tuple[str, ...]) -> tuple[list[Junction], list[str]]:
    """Pin nets compared by name; internal nets (named differently in the two
    netlists) as a sorted multiset per model."""
    ts, tl = junction_totals(sch), junction_totals(lay)
    rows: list[Junction] = []
    notes: list[str] = []
    models = sorted({m for _, m in ts} | {m for _, m in tl})
    for m in models:
        for net in pins:
            a = ts.get((net, m))
            b = tl.get((net, m))
            if a is None and b is None:
                continue
            a, b = a or (0.0, 0.0), b or (0.0, 0.0)
            rows.append(Junction(net, m, a[0], b[0], a[1], b[1]))
        ins = sorted(v for (n, mm), v in ts.items() if mm == m and n not in pins)
        inl = sorted(v for (n, mm), v in tl.items() if mm == m and n not in pins)
        if len(ins) != len(inl):
            notes.append(f"junctions {m}: {len(inl)} internal nets in the layout, "
                         f"{len(ins)} in the schematic")
        for k, (a, b) in enumerate(zip(ins, inl)):
            rows.append(Junction(f"<internal {k}>", m, a[0], b[0], a[1], b[1]))
    return rows, notes


def _multiplicity(p: dict[str, float]) -> tuple[int, int]:
    """A device's (fingers, copies): its nf and its m (or mult), 1 when absent."""
    return (max(1, round(p.get("nf", 1))), max(1, round(p.get("m", p.get("mult", 1)))))


def _fingers(devices: list[extract.Device]) -> int:
    """Devices as Magic counts them: one per finger, and per copy (m)."""
    return sum(nf * copies for nf, copies in (_multiplicity(d.p) for d in devices))


# --- the whole LVS -----------------------------------------------------------

def run_lvs(gds: str | Path, cell: str, schematic: str, pins: tuple[str, ...] | list[str],
            workdir: str | Path) -> LvsVerdict:
    """Extract `cell` from `gds`, compare with `schematic` (SPICE text whose top
    subcircuit is `cell`) and return the verdict.  `pins` are the cell's pins in the
    order of its views (.sym, .v, instance lines): the top .subckt line must list them
    so.  Files land in workdir."""
    wd = Path(workdir).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    pins = tuple(pins)
    ext = extract.run_magic(gds, cell, wd, "lvs")
    sch = extract.schematic_netlist(schematic, wd / f"{cell}.schematic.spice")
    nr, report, t_ng = run_netgen(ext.netlist, sch, cell, wd)
    sch_u = extract.schematic_netlist(unit_schematic(schematic),
                                      wd / f"{cell}.schematic.units.spice")
    nu, report_u, t_u = run_netgen(ext.netlist, sch_u, cell, wd,
                                   setup=units_setup(wd), tag="lvs_units")
    sch_subs = extract.parse_subckts(schematic)
    sch_ports = sch_subs[cell].ports if cell in sch_subs else ()
    lay_subs = extract.parse_subckts(ext.netlist.read_text())
    lay_ports = lay_subs[cell].ports if cell in lay_subs else ()
    ports_ok = sorted(lay_ports) == sorted(pins) == sorted(sch_ports)
    problems = list(nr.problems)
    if not ports_ok:
        problems.append(f"layout ports {sorted(lay_ports)}, schematic ports "
                        f"{sorted(sch_ports)} and pins {sorted(pins)} are not the same set")
    sch_devs = extract.flat_devices(schematic, cell)
    lay_devs = extract.flat_devices(ext.flat.read_text(), cell)
    junctions, notes = compare_junctions(sch_devs, lay_devs, pins)
    return LvsVerdict(cell, nr.unique_match, tuple(nr.property_errors),
                      nr.pins_match and ports_ok and sch_ports == pins, tuple(lay_ports),
                      pins, tuple(sch_ports),
                      len(lay_devs), _fingers(sch_devs), tuple(junctions), tuple(notes),
                      tuple(problems), report, ext.netlist, ext.seconds, t_ng + t_u,
                      units_match=nu.unique_match and not nu.problems,
                      unit_property_errors=tuple(nu.property_errors),
                      unit_problems=tuple(nu.problems), unit_report=report_u)
