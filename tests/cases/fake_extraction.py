"""An extraction-like netlist written from a block's own schematic (a test input for
signoff/mimcaps.py, which must find the schematic's capacitors in what Magic writes).

What Magic's flat C or R+C netlist does to the schematic, done here on purpose:
hierarchy flattened; every net that is not a pin renamed a_<x>_<y># (no name is kept);
a multi-finger MOS written as one device per finger; the devices in a shuffled order
(fixed seed); optionally R+C's sub-nodes (a_1_2.t<k>, iin.t<k>); and C lines.
Changes for the faults a test plants: `drop` (device names left out), `extra` (lines
added), `scale_w` (device name -> factor on its w).
"""
from __future__ import annotations

import random

from vufemtoamp.signoff.extract import flat_devices


def fake_extraction(block, drop=(), extra=(), scale_w=None, caps=(), seed=7,
                    rc_suffix=False) -> tuple[str, dict[str, str]]:
    """(netlist text, schematic net -> extracted net name)."""
    devs = flat_devices(block.spice(), block.cell)
    pins = list(block.pins)
    rng = random.Random(seed)
    names: dict[str, str] = {p: p for p in pins}
    for d in devs:
        for n in d.nodes:
            if n not in names:
                names[n] = f"a_{rng.randrange(10, 30000)}_{len(names)}#"
    scale_w = scale_w or {}
    lines = []
    k = 0
    for d in devs:
        if d.name in drop:
            continue
        p = d.p
        nf = max(1, round(p.get("nf", 1)))
        fet = "fet" in d.model
        for _ in range(nf if fet else 1):
            nodes = [names[n] for n in d.nodes]
            if rc_suffix:
                # R+C: an internal net loses its '#' and each terminal is a sub-node
                nodes = [f"{n.rstrip('#')}.t{rng.randrange(4)}"
                         if n.endswith("#") or rng.random() < 0.5 else n for n in nodes]
            w = p.get("w", 0) / (nf if fet else 1) * scale_w.get(d.name, 1.0)
            par = f"w={w:.4g} l={p['l']:.4g}" if "w" in p else f"l={p['l']:.4g}"
            lines.append(f"X{k} {' '.join(nodes)} {d.model} {par}")
            k += 1
    rng.shuffle(lines)
    lines += list(extra)
    lines += [f"C{i} {names.get(a, a)} {names.get(b, b)} {c}" for i, (a, b, c) in enumerate(caps)]
    text = "\n".join([f"* fake extraction of {block.cell}",
                      f".subckt {block.cell} {' '.join(sorted(pins))}", *lines,
                      f".ends {block.cell}", ""])
    return text, names
