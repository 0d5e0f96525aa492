"""Which MIM units of an extracted netlist are which of the schematic's capacitors, and
the wiring capacitance beside them: the one reader of an extraction's capacitors
(the modulator's post-layout bench, the tile's bench and the tile's behavioural model).

Magic names an internal net by where it lies (a_12119_4522#), so the packet node p of
the schematic's ``XCREF_0 p vss`` cannot be found by name.  Nor by a rule about its
neighbours: "a MIM on vss whose other plate a MOS on iin reaches" found Cref while S2
was one NMOS, and found nothing (Cref = 0 in tile_model.json, issue 33) once S2 became
a T-switch, p two channels away from iin; "any MIM on vss" takes the tile's
calibration capacitor CX for Cref as well.  A net is known by its neighbourhood, the way
netgen knows it:

* each netlist (the schematic flattened, the extraction with R+C sub-nodes n.tK joined)
  becomes a graph of nets and devices; a device is labelled by its model and length
  (not its width or count: fingers split and join), an edge by the terminal's role
  (channel, gate, bulk, plate, end); parallel devices of one label are one node;
  pin nets carry their name, every other net only "net";
* colour refinement (Weisfeiler-Lehman, networkx) hashes each net's neighbourhood out
  to k hops; the schematic net is found at the smallest k at which its hash is its
  own alone in the schematic, and must then be the hash of exactly one extracted net;
* the MIM units whose plates are that net and the other plate's net form the group.

Nothing is guessed: a neighbourhood that no extracted net has, or more than one has,
or one the schematic itself cannot tell from another, raises MimError (the caller
writes no number), and so does an extracted MIM that belongs to no schematic group.
The units themselves (how many, how large) are not used to find a group, so a
group's extracted value can be checked against the drawn one (MimGroup.drawn_c_f).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import networkx as nx

from .. import tech
from .extract import Device, flat_devices, parse_subckts, spice_number

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
MAX_HOPS = 12        # refinement rounds (net-device-net is two); the tile needs 2 to 6


class MimError(ValueError):
    """The extraction's MIM units cannot be told apart as the schematic's groups."""


def base(net: str) -> str:
    """A net's name with Magic's R+C sub-node suffix (.tK, .nK) and trailing '#' off."""
    return re.sub(r"\.[tn]\d+$", "", net).rstrip("#")


@dataclass(frozen=True)
class MimGroup:
    """One schematic capacitor (XCREF_0, XCREF_1, ... -> "cref") and its extracted units."""
    name: str                                   # key: "cref", or "xmod/cref" if repeated
    schematic_nets: tuple[str, str]
    nets: tuple[str, str]                       # the extraction's nets (base names)
    units: tuple[tuple[float, float], ...]      # extracted (w, l) um
    drawn: tuple[tuple[float, float], ...]      # schematic (w, l) um

    def c_f(self, corner: str = "tt") -> float:
        """The extracted units at the kit's model value at `corner`."""
        return sum(tech.mim_c_f(w, l, corner) for w, l in self.units)

    def drawn_c_f(self, corner: str = "tt") -> float:
        return sum(tech.mim_c_f(w, l, corner) for w, l in self.drawn)


def _roles(d: Device) -> tuple[str, ...]:
    n = len(d.nodes)
    if "fet" in d.model:
        return ("ch", "g", "ch", "b")[:n] + tuple(f"t{i}" for i in range(4, n))
    if "cap" in d.model:
        return ("plate",) * n
    if "res" in d.model:
        return ("end", "end") + tuple(f"b{i}" for i in range(2, n))
    return tuple(f"t{i}" for i in range(n))


def _label(d: Device) -> str:
    l = d.p.get("l")
    return d.model if ("cap" in d.model or l is None) else f"{d.model}|l={l:.3f}"


def _graph(devices: list[Device], pins: set[str]) -> nx.Graph:
    g = nx.Graph()
    seen: set = set()
    for d in devices:
        on: dict[str, list[str]] = {}
        for n, r in zip(d.nodes, _roles(d)):
            on.setdefault(n, []).append(r)
        key = (_label(d), tuple(sorted((n, "+".join(sorted(r))) for n, r in on.items())))
        if key in seen:                      # a parallel unit or finger: one node
            continue
        seen.add(key)
        dev = ("dev", len(seen))
        g.add_node(dev, label=key[0])
        for n, r in key[1]:
            if ("net", n) not in g:
                g.add_node(("net", n), label=f"pin:{n}" if n in pins else "net")
            g.add_edge(dev, ("net", n), role=r)
    return g


def _hashes(g: nx.Graph) -> dict[str, list[str]]:
    h = nx.weisfeiler_lehman_subgraph_hashes(g, node_attr="label", edge_attr="role",
                                             iterations=MAX_HOPS, include_initial_labels=True)
    return {n[1]: v for n, v in h.items() if n[0] == "net"}


def _match(net: str, sch: dict[str, list[str]], lay: dict[str, list[str]]) -> str:
    """The extracted net with the schematic net's neighbourhood (see the module's text)."""
    for k, h in enumerate(sch[net]):
        if sum(v[k] == h for v in sch.values()) > 1:
            continue                         # not yet told apart in the schematic itself
        hits = [n for n, v in lay.items() if v[k] == h]
        if len(hits) == 1:
            return hits[0]
        raise MimError(f"schematic net '{net}': {len(hits)} extracted nets have its "
                       f"neighbourhood out to {k} hops (need exactly one): "
                       f"{', '.join(sorted(hits)[:6])}")
    raise MimError(f"schematic net '{net}' cannot be told from another of the schematic's "
                   f"nets within {MAX_HOPS} hops")


def _stem(name: str) -> tuple[str, str]:
    path, _, leaf = name.rpartition("/")
    return path, re.sub(r"_\d+$", "", leaf).lower().removeprefix("x")


def identify(extracted: str, schematic: str, cell: str, pins) -> dict[str, MimGroup]:
    """The schematic's MIM groups (by instance name without its unit index) in an
    extracted netlist of the same cell: name -> MimGroup.  `pins`: the cell's pins."""
    pins = set(pins)
    sch_devs = flat_devices(schematic, cell)
    lay_devs = [Device(d.name, tuple(base(n) for n in d.nodes), d.model, d.params)
                for d in flat_devices(extracted, cell)]
    stems: dict[tuple[str, str], list[Device]] = {}
    for d in sch_devs:
        if d.model == MIM_MODEL:
            stems.setdefault(_stem(d.name), []).append(d)
    leaves = [leaf for _, leaf in stems]
    sch_h = lay_h = None
    groups: dict[str, MimGroup] = {}
    lay_mims = [d for d in lay_devs if d.model == MIM_MODEL]
    used: set[str] = set()
    pairs: dict[frozenset, str] = {}
    for (path, leaf), units in stems.items():
        nets = {frozenset(d.nodes) for d in units}
        if len(nets) != 1:
            raise MimError(f"schematic capacitor {path}{leaf}: its units are not on one "
                           f"pair of nets ({sorted(map(sorted, nets))})")
        sch_nets = tuple(units[0].nodes)
        lay_nets = []
        for n in sch_nets:
            if n in pins:
                lay_nets.append(n)
                continue
            if sch_h is None:
                sch_h = _hashes(_graph(sch_devs, pins))
                lay_h = _hashes(_graph(lay_devs, pins))
            lay_nets.append(_match(n, sch_h, lay_h))
        pair = frozenset(lay_nets)
        if pair in pairs:
            raise MimError(f"schematic capacitors {pairs[pair]} and {path}{leaf} are on one "
                           f"pair of nets: their units cannot be told apart")
        pairs[pair] = f"{path}{leaf}"
        mine = [d for d in lay_mims if frozenset(d.nodes) == pair]
        name = leaf if leaves.count(leaf) == 1 else f"{path}{leaf}".lower()
        groups[name] = MimGroup(name, sch_nets, tuple(lay_nets),
                                tuple((d.p["w"], d.p["l"]) for d in mine),
                                tuple((d.p["w"], d.p["l"]) for d in units))
        used |= {d.name for d in mine}
    stray = [d for d in lay_mims if d.name not in used]
    if stray:
        raise MimError(f"{len(stray)} extracted MIM unit(s) belong to no schematic "
                       f"capacitor: " + "; ".join(f"{d.name} on {'/'.join(d.nodes)}"
                                                  for d in stray[:4]))
    return groups


# --- the capacitors a charge balance needs ---------------------------------------------

FIXED_NETS = ("vss", "vdd", "vnsh", "vrefn", "vrefp", "iin")   # dc during a packet


def caps(netlist: Path, block, corner: str = "tt") -> dict:
    """Cint and Cref of `block`'s extracted `netlist` (Magic C or R+C, or the bench form
    of either), in farads: the schematic's CINT and CREF groups found in it (identify),
    each from its units' drawn w/l and the kit's C per area at `corner` (the R/C corners
    move the MIMs, not the wiring), beside the schematic's own (drawn) value.  Wiring
    capacitance from Magic's C lines: c_int_wiring_f (iin-vo, adds to Cint), c_p_fixed_f
    (the packet node p to the nets that are dc during a packet, FIXED_NETS: adds to the
    packet like Cref), c_p_vo_f (p to vo: carries a share of vo's step into the packet),
    c_p_other_f (p to switching internal nets), c_iin_f (everything else on iin: loads the
    virtual ground, not the packet)."""
    text = Path(netlist).read_text()
    g = identify(text, block.spice(), block.cell, block.pins)
    for k in ("cint", "cref"):
        if k not in g:
            raise MimError(f"{block.cell}'s schematic has no capacitor '{k}'")
    cint, cref = g["cint"], g["cref"]
    if set(cint.nets) != {"iin", "vo"}:
        raise MimError(f"Cint on {cint.nets}, not between iin and vo")
    p_nets = set(cref.nets) - {"vss"}
    if len(p_nets) != 1:
        raise MimError(f"Cref on {cref.nets}: expected the packet node and vss")
    out = dict(cint_mim_f=cint.c_f(corner), cref_mim_f=cref.c_f(corner),
               cint_drawn_f=cint.drawn_c_f(corner), cref_drawn_f=cref.drawn_c_f(corner),
               cint_units=len(cint.units), cref_units=len(cref.units),
               c_int_wiring_f=0.0, c_p_fixed_f=0.0, c_p_vo_f=0.0, c_p_other_f=0.0,
               c_iin_f=0.0)
    for sub in parse_subckts(text).values():
        for line in sub.lines:
            if line[:1].upper() != "C":
                continue
            tok = line.split()
            a, b, c = base(tok[1]), base(tok[2]), spice_number(tok[3])
            pair = {a, b}
            if pair == {"iin", "vo"}:
                out["c_int_wiring_f"] += c
            elif pair & p_nets:
                o = (pair - p_nets or {""}).pop()
                key = "c_p_fixed_f" if o in FIXED_NETS else "c_p_vo_f" if o == "vo" else "c_p_other_f"
                out[key] += c
                if o == "iin":
                    out["c_iin_f"] += c
            elif "iin" in pair:
                out["c_iin_f"] += c
    out["p_nets"] = sorted(p_nets)
    return out
