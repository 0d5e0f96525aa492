"""Front-end views of a block from its pin list: xschem symbol, Verilog blackbox,
xschem testbench, and pin readers that let a test prove every view agrees.

Inputs everywhere: ``cell`` (the subcircuit name), ``pins`` (the subcircuit's pins in
SPICE order) and ``directions`` (pin -> "INPUT" | "OUTPUT" | "INOUT", as in the LEF).

* symbol()        xschem .sym, ``type=subcircuit``, ``format="@name @pinlist @symname"``.
                  Its pin boxes are written in SPICE order, so @pinlist (the box order)
                  is the .subckt order.  Inputs left, outputs right, INOUT supplies on
                  top (vss/gnd-like names at the bottom).  spice_sym_def (a comment)
                  stops xschem from writing an empty .subckt for the missing .sch: the
                  real subcircuit comes from the testbench's .include.
* verilog()       ``(* blackbox *)`` module, ANSI ports in SPICE order, plain wires.
* testbench_sch() xschem .sch: one instance of the symbol, a devices/vsource.sym or
                  devices/isource.sym on each driven pin, a label on every pin net, and
                  two devices/code_shown.sym blocks: the .include of the cell's SPICE
                  (``tcleval``: the folder the .sch lies in when xschem netlists it) and
                  .lib, options and .control.  Nothing in it names the folder it was
                  written to: the folder can be moved, and netlisted with any -o.
* xschemrc()      library path = the rc file's own folder + xschem's own library.
* pins_of_*()     pin -> direction readers for LEF, .sym, Verilog and SPICE (order only).

Sources for testbench_sch: ``{pin: ("V", "1.2")}`` or ``("V", "PULSE(...)")`` for a
voltage from the pin to ground, ``{pin: ("I", "1n")}`` for a current INTO the pin.
(ngspice ``I n+ n- val`` pushes val from n+ through the source to n-; the xschem
isource's first pin ``p`` is n+, so p goes to ground and m to the pin.)
"""
from __future__ import annotations

import re
from pathlib import Path

from . import tech

DIR_SYM = {"INPUT": "in", "OUTPUT": "out", "INOUT": "inout"}
DIR_VLOG = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}
STRICT_OPTIONS = ".option gmin=1e-18 abstol=1e-18 reltol=1e-4 vntol=1e-7 chgtol=1e-20"
TRAN_OPTIONS = ".option gmin=1e-18 abstol=1e-15 reltol=1e-3 vntol=1e-7 chgtol=1e-17"
PITCH = 20          # pin pitch in the symbol (xschem units)
HALF_W = 120        # body half width; pin ends PITCH further out
HEADER = "v {xschem version=3.4.7 file_version=1.2}\n"
# (System)Verilog keywords a pin could be named after (the tile has `bit`): such a
# port is written as an escaped identifier `\\bit ` (same name, iverilog/verilator).
SV_KEYWORDS = set("""always and assign automatic begin bit break buf byte case cell chandle
class config const continue default define design do edge else end enum event export
final for force forever fork function generate genvar if import initial inout input
int integer interface join local logic longint module nand negedge nmos nor not null
or output package parameter pmos posedge primitive priority program property pulldown
pullup real reg release repeat return rand shortint signed specify static string
struct supply0 supply1 table task time tran tri type typedef union unique unsigned
var void wait wand while wire wor xnor xor""".split())


def _esc(text: str) -> str:
    """Escape a value for a quoted xschem property inside {...}: the file reader strips
    one backslash level and the attribute parser another (checked with xschem 3.4.7),
    so  \\ " @  take two levels and braces one."""
    two = {"\\": "\\\\\\\\", '"': '\\\\"', "@": "\\\\@", "{": "\\{", "}": "\\}"}
    return "".join(two.get(c, c) for c in text)


def _is_ground(pin: str) -> bool:
    return re.match(r"(vss|gnd|vgnd)", pin, re.I) is not None


def _placement(pins, directions):
    """(pin -> (x, y, side) of its end in symbol coordinates, body top y, body bottom y)."""
    sides: dict[str, list[str]] = {"l": [], "r": [], "t": [], "b": []}
    for p in pins:
        d = directions[p].upper()
        side = {"INPUT": "l", "OUTPUT": "r"}.get(d) or ("b" if _is_ground(p) else "t")
        sides[side].append(p)
    n = max(len(sides["l"]), len(sides["r"]), 1)
    y0, y1 = -(n // 2) * PITCH - 2 * PITCH, (n - 1 - n // 2) * PITCH + 2 * PITCH
    at: dict[str, tuple[int, int, str]] = {}
    for side, x in (("l", -HALF_W - PITCH), ("r", HALF_W + PITCH)):
        for i, p in enumerate(sides[side]):
            at[p] = (x, (i - n // 2) * PITCH, side)
    for side, y in (("t", y0 - PITCH), ("b", y1 + PITCH)):
        k = len(sides[side])
        for i, p in enumerate(sides[side]):
            at[p] = ((2 * i - k + 1) * 2 * PITCH, y, side)
    return at, y0, y1


def symbol(cell: str, pins, directions) -> str:
    """xschem symbol of the subcircuit `cell` (pin boxes in SPICE order)."""
    at, y0, y1 = _placement(pins, directions)
    out = [HEADER, "G {}\n",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n'
           f'spice_sym_def="** {cell}: .subckt from the block\'s SPICE (.include)"\n}}\n',
           "V {}\nS {}\nE {}\n"]
    x0, x1 = -HALF_W, HALF_W                          # body: four lines
    out += [f"L 4 {a} {b} {c} {d} {{}}\n" for a, b, c, d in
            ((x0, y0, x1, y0), (x1, y0, x1, y1), (x1, y1, x0, y1), (x0, y1, x0, y0))]
    for p in pins:
        x, y, side = at[p]
        bx, by = {"l": (x + PITCH, y), "r": (x - PITCH, y),
                  "t": (x, y0), "b": (x, y1)}[side]
        out.append(f"L 4 {x} {y} {bx} {by} {{}}\n")
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} "
                   f"{{name={p} dir={DIR_SYM[directions[p].upper()]}}}\n")
        tx, ty, flip = {"l": (bx + 5, by - 6, 0), "r": (bx - 5, by - 6, 1),
                        "t": (bx + 4, by + 4, 0), "b": (bx + 4, by - 16, 0)}[side]
        out.append(f"T {{{p}}} {tx} {ty} 0 {flip} 0.2 0.2 {{}}\n")
    out.append(f"T {{@symname}} {-HALF_W + 5} {y1 - 15} 0 0 0.25 0.25 {{}}\n")
    out.append(f"T {{@name}} {-HALF_W} {y0 - 50} 0 0 0.2 0.2 {{}}\n")
    return "".join(out)


def verilog(cell: str, pins, directions) -> str:
    """(* blackbox *) Verilog module with the ports in SPICE order (analog = wire)."""
    name = {p: f"\\{p} " if p in SV_KEYWORDS else p for p in pins}
    ports = ",\n".join(f"    {DIR_VLOG[directions[p].upper()]} wire {name[p]}" for p in pins)
    return (f"// {cell}: blackbox of the analog block (ports in SPICE order)\n"
            "`default_nettype none\n"
            "/* verilator lint_off UNDRIVEN */\n/* verilator lint_off UNUSEDSIGNAL */\n"
            f"(* blackbox *)\nmodule {cell} (\n{ports}\n);\nendmodule\n"
            "/* verilator lint_on UNUSEDSIGNAL */\n/* verilator lint_on UNDRIVEN */\n"
            "`default_nettype wire\n")


def testbench_sch(cell: str, pins, directions, spice_name: str, sources: dict,
                  control: str, options: str = STRICT_OPTIONS, extra: str = "",
                  lib: str | None = None, corner: str = "tt") -> str:
    """xschem testbench: the symbol `cell`.sym once, sources on the pins in `sources`,
    a label on every pin net, and two code blocks: the .include of `spice_name` (a file
    name in the .sch's own folder, made absolute by xschem at netlisting: `xschem get
    current_dirname`), and the models, options and control."""
    if "/" in spice_name or '"' in spice_name:
        raise ValueError(f"spice_name '{spice_name}': a file name beside the .sch, not a path")
    lib = lib or str(tech.model_lib())
    unknown = set(sources) - set(pins)
    if unknown:
        raise ValueError(f"sources on pins {sorted(unknown)} not in {cell}")
    at, y0, _ = _placement(pins, directions)
    out = [HEADER, "G {}\nK {}\nV {}\nS {}\nE {}\n",
           f"C {{{cell}.sym}} 0 0 0 0 {{name=x1}}\n"]
    for p in pins:
        x, y, side = at[p]
        out.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {1 if side == 'r' else 0} "
                   f"{{name=l_{p} sig_type=std_logic lab={p}}}\n")
    xs = -HALF_W - 600
    for i, (p, (kind, value)) in enumerate(sources.items()):
        x, y = xs + 160 * (i % 4), y0 + 120 * (i // 4)
        sym = {"V": "vsource", "I": "isource"}[kind.upper()]
        top, bot = (p, "0") if kind.upper() == "V" else ("0", p)   # I: into the pin
        out.append(f"C {{devices/{sym}.sym}} {x} {y} 0 0 "
                   f"{{name={kind.upper()}{p} value=\"{_esc(value)}\"}}\n")
        for lab, yy in ((top, y - 30), (bot, y + 30)):
            if lab == "0":
                out.append(f"C {{devices/gnd.sym}} {x} {yy} {0 if yy > y else 2} 0 "
                           f"{{name=g_{kind}{p} lab=GND}}\n")
            else:
                out.append(f"C {{devices/lab_pin.sym}} {x} {yy} 0 0 "
                           f"{{name=s_{kind}{p} sig_type=std_logic lab={lab}}}\n")
    include = f'tcleval(.include "[xschem get current_dirname]/{spice_name}")'
    out.append(f"C {{devices/code_shown.sym}} {xs} {y0 - 520} 0 0 "
               f"{{name=s0 only_toplevel=false value=\"{_esc(include)}\"}}\n")
    code = "\n".join([f".lib {lib} {corner}", options, extra, ".control",
                      "set num_threads=1", control.strip(), ".endc"])
    out.append(f"C {{devices/code_shown.sym}} {xs} {y0 - 400} 0 0 "
               f"{{name=s1 only_toplevel=false value=\"{_esc(code)}\"}}\n")
    return "".join(out)


def xschemrc() -> str:
    """A minimal xschemrc: library path = the folder this rc file lies in (Tcl's `info
    script` while xschem sources it, so the folder may be moved) + xschem's own library
    (${XSCHEM_SHAREDIR}/xschem_library, set by xschem before it sources the rc)."""
    return ("set XSCHEM_LIBRARY_PATH "
            "[file dirname [file normalize [info script]]]:${XSCHEM_SHAREDIR}/xschem_library\n"
            "set netlist_type spice\n")


# --- readers: pin -> direction ---------------------------------------------------

def pins_of_lef(text: str) -> dict[str, str]:
    """PIN blocks of a LEF macro -> DIRECTION (INPUT/OUTPUT/INOUT)."""
    out = {}
    for m in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\b", text, re.M | re.S):
        d = re.search(r"DIRECTION\s+(\w+)", m.group(2))
        out[m.group(1)] = d.group(1).upper() if d else None
    return out


def pins_of_sym(text: str) -> dict[str, str]:
    """Pin boxes (layer 5) of an xschem symbol in file order -> direction."""
    inv = {v: k for k, v in DIR_SYM.items()}
    out = {}
    for m in re.finditer(r"^B 5 [^{]*\{([^}]*)\}", text, re.M):
        attrs = dict(re.findall(r"(\w+)=(\S+)", m.group(1)))
        out[attrs["name"]] = inv[attrs.get("dir", "inout")]
    return out


def pins_of_verilog(text: str) -> dict[str, str]:
    """Ports of the first (ANSI-style) module -> direction."""
    head = re.search(r"\bmodule\s+\w+\s*\((.*?)\)\s*;", text, re.S).group(1)
    head = re.sub(r"//.*|/\*.*?\*/", "", head, flags=re.S)
    inv = {v: k for k, v in DIR_VLOG.items()}
    out, d = {}, None
    for port in head.split(","):
        w = port.split()
        if w and w[0] in inv:
            d = inv[w[0]]
        out[w[-1].lstrip("\\")] = d
    return out


def pins_of_spice(text: str, cell: str) -> dict[str, None]:
    """Pins of `.subckt cell` in order (continuation lines joined); no directions."""
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise ValueError(f"no .subckt {cell}")
    return {p: None for p in m.group(1).split() if "=" not in p}
