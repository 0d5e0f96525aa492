"""The vufemtoamp command line: gen, bench, mc, signoff, check, spec."""
from __future__ import annotations

import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

from . import registry, tech
from .params import ParamError, TileParams
from .units import parse_eng


class UsageError(Exception):
    """Bad input: printed as one line, exit status 2."""


class _Parser(argparse.ArgumentParser):
    def error(self, message: str):  # one line, no usage dump, exit 2
        raise UsageError(f"{self.prog}: {message}")


def _eng(name: str, lo: float | None = None, hi: float | None = None):
    def conv(text: str) -> float:
        if re.fullmatch(r"\s*[+-]?[\d.]+(?:[eE][+-]?\d+)?M[a-zA-Z]*\s*", text) \
                and not text.strip().lower().endswith(("meg", "meghz")):
            raise UsageError(f"--{name}: '{text}' means milli (1e-3) in SPICE units; "
                             f"write '{text.strip()[:text.strip().index('M')]}meg' for mega")
        try:
            v = parse_eng(text)
        except ValueError as e:
            raise UsageError(f"--{name}: {e}") from None
        if (lo is not None and v < lo) or (hi is not None and v > hi):
            raise UsageError(f"--{name}: {text} out of range (expected {lo:g}..{hi:g})")
        return v
    return conv


def _corners(text: str) -> list[str]:
    out = [c.strip() for c in text.split(",") if c.strip()]
    for c in out:
        if c not in tech.corners():
            raise UsageError(f"--corners: unknown corner '{c}' (expected any of "
                             f"{','.join(tech.corners())})")
    if not out:
        raise UsageError("--corners: expected a comma-separated list such as tt,ss,ff")
    return out


def _temps(text: str) -> list[float]:
    try:
        out = [float(t) for t in text.split(",") if t.strip()]
    except ValueError:
        raise UsageError(f"--temps: '{text}' is not a comma-separated list of degrees C "
                         "(e.g. -20,27,85)") from None
    for t in out:
        if not -55 <= t <= 150:
            raise UsageError(f"--temps: {t:g} C outside -55..150 C")
    if not out:
        raise UsageError("--temps: expected at least one temperature")
    return out


def _currents(text: str) -> list[float]:
    out = []
    for t in text.split(","):
        v = _eng("iin")(t)
        if v <= 0 or v > 1e-6:
            raise UsageError(f"--iin: {t} outside (0, 1u] A")
        out.append(v)
    return out


def _posint(name: str, hi: int):
    def conv(text: str) -> int:
        try:
            v = int(text)
        except ValueError:
            raise UsageError(f"--{name}: '{text}' is not an integer") from None
        if not 1 <= v <= hi:
            raise UsageError(f"--{name}: {v} outside 1..{hi}")
        return v
    return conv


def _block(verb: str):
    def conv(text: str) -> str:
        if text not in registry.names():
            raise UsageError(f"{verb}: unknown block '{text}' (expected one of "
                             f"{', '.join(registry.names())})")
        return text
    return conv


def _assignment(text: str) -> tuple[str, str]:
    name, sep, value = text.partition("=")
    if not sep or not name:
        raise UsageError(f"-p: '{text}' is not NAME=VALUE")
    return name.strip(), value.strip()


def build_parser() -> argparse.ArgumentParser:
    p = _Parser(prog="vufemtoamp", description="SKY130 femtoampere current-measurement tile")
    sub = p.add_subparsers(dest="verb", required=True, parser_class=_Parser)

    g = sub.add_parser("gen", help="generate a block or the tile (SPICE, GDS, LEF, datasheet)")
    g.add_argument("block", type=_block("gen"))
    g.add_argument("--vdd", type=_eng("vdd"), default=1.2, help="supply, V (default 1.2)")
    g.add_argument("--shift", type=_eng("shift"), default=0.4, help="source shift, V (0.4)")
    g.add_argument("--taps", type=_posint("taps", 8), default=8, help="splitter taps (8)")
    g.add_argument("--cint", type=_eng("cint"), default=200e-15, help="integrator C (200f)")
    g.add_argument("--cref", type=_eng("cref"), default=100e-15, help="reference C (100f)")
    g.add_argument("--vref", type=_eng("vref"), default=0.3, help="reference swing, V (0.3)")
    g.add_argument("--fclk", type=_eng("fclk"), default=100e3, help="clock, Hz (100k)")
    g.add_argument("-p", "--param", type=_assignment, action="append", default=[],
                   metavar="NAME=VALUE", help="a block parameter (blocks other than the tile; "
                   "`vufemtoamp gen BLOCK --help` lists them)")
    g.add_argument("-o", "--out", default="build/", help="output folder (build/)")

    b = sub.add_parser("bench", help="run a block's ngspice bench over corners x temperatures")
    b.add_argument("block", type=_block("bench"))
    b.add_argument("--corners", type=_corners, default=None,
                   help="the kit's sections (read from its sky130.lib.spice): FET corners "
                        "tt,ss,ff,sf,fs; R/C corners ll,hh,hl,lh (typical FETs, the poly "
                        "sheet and the MIM low/high); default: the bench's own set")
    b.add_argument("--temps", type=_temps, default=None, help="deg C, e.g. -20,27,85")
    b.add_argument("--iin", type=_currents, default=None, help="input currents, e.g. 10p,1n")
    b.add_argument("--cycles", type=_posint("cycles", 1 << 20), default=None, help="clocks")
    b.add_argument("--short", action="store_true", help="the short (CI) form")

    m = sub.add_parser("mc", help="Monte Carlo with the kit's mismatch models")
    m.add_argument("block", type=_block("mc"))
    m.add_argument("--runs", type=_posint("runs", 10000), default=40)
    m.add_argument("--seed", type=_posint("seed", 2**31 - 1), default=11)
    m.add_argument("--short", action="store_true")

    s = sub.add_parser("signoff", help="DRC, LVS, extraction and post-layout benches")
    s.add_argument("block", type=_block("signoff"))
    s.add_argument("--short", action="store_true",
                   help="the short form of the post-layout benches (the tile: full scale at tt 27 C)")

    c = sub.add_parser("check", help="hold every measured figure against the spec table")
    c.add_argument("--json", action="store_true", help="print JSON instead of the table")
    c.add_argument("--results", default=None, help="results folder (build/results)")

    sp = sub.add_parser("spec", help="print the spec table, or its hand analysis")
    sp.add_argument("--derive", action="store_true", help="run the hand analysis")
    return p


def _writable_out(path: str) -> Path:
    out = Path(path)
    if out.exists() and not out.is_dir():
        raise UsageError(f"-o: '{path}' exists and is not a folder")
    parent = out if out.exists() else out.parent
    while not parent.exists() and parent != parent.parent:
        parent = parent.parent
    if not parent.is_dir():
        raise UsageError(f"-o: '{path}' lies under '{parent}', which is a file")
    if not os.access(parent, os.W_OK) or (out.exists() and not os.access(out, os.W_OK)):
        raise UsageError(f"-o: '{path}' is not writable")
    return out


def _not_built(verb: str, block: str) -> int:
    print(f"vufemtoamp {verb} {block}: not built yet (no {verb} for '{block}' in this "
          f"release; see the open issues)", file=sys.stderr)
    return 3


def main(argv: list[str] | None = None) -> int:
    try:
        return _main(argv)
    except (UsageError, ParamError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    except tech.KitError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


def _join_negative_values(argv: list[str]) -> list[str]:
    """`--temps -20,27,85`: argparse takes '-20,27,85' for an option; join it to its flag."""
    out: list[str] = []
    i = 0
    while i < len(argv):
        a = argv[i]
        nxt = argv[i + 1] if i + 1 < len(argv) else ""
        if a.startswith("--") and "=" not in a and len(nxt) > 1 and nxt[0] == "-" \
                and (nxt[1].isdigit() or nxt[1] == "."):
            out.append(f"{a}={nxt}")
            i += 2
            continue
        out.append(a)
        i += 1
    return out


def _block_help(name: str) -> str:
    """`vufemtoamp gen BLOCK --help`: the block's parameters from its dataclass."""
    from .params import describe
    e = registry.get(name)
    cls = TileParams if e.gen is not None else e.cls
    rows = [(p.name, p.type, _show(p.default), p.unit, p.range_text(), p.desc)
            for p in describe(cls)]
    hdr = ("parameter", "type", "default", "unit", "range", "description")
    w = [max(len(str(r[i])) for r in [hdr, *rows]) for i in range(5)]
    how = ("set with the gen options below" if e.gen is not None
           else "set with -p NAME=VALUE (numbers, true/false, none)")
    lines = [f"vufemtoamp gen {name}: {e.summary}", f"parameters ({how}):", ""]
    lines += ["  " + "  ".join(str(c).ljust(w[i]) if i < 5 else str(c)
                               for i, c in enumerate(r)) for r in [hdr, *rows]]
    return "\n".join(lines) + "\n\n" + build_parser()._subparsers._group_actions[0] \
        .choices["gen"].format_help()


def _show(v) -> str:
    from .devices import Mos
    if isinstance(v, Mos):
        return f"{v.model} {v.w:g}/{v.l:g}" + (f" x{v.m}" if v.m != 1 else "")
    if isinstance(v, float):
        return f"{v:g}"
    return str(v)


def _block_with(name: str, params: TileParams, assignments: list[tuple[str, str]]):
    """The block from the tile parameters, with -p NAME=VALUE overrides of its own fields."""
    from dataclasses import fields, replace
    e = registry.get(name)
    if not assignments:
        return None
    if e.gen is not None:
        raise UsageError(f"gen {name}: -p is for single blocks; use the gen options")
    b = e.factory(params)
    known = {f.name: f for f in fields(b)}
    kw = {}
    for k, text in assignments:
        if k not in known:
            raise UsageError(f"-p: {name} has no parameter '{k}' (see gen {name} --help)")
        cur = getattr(b, k)
        ftype = str(known[k].type)
        if cur is None:   # an optional field: its declared type says what it takes
            cur = 0 if "int" in ftype else 0.0 if "float" in ftype else cur
        low = text.lower()
        if low == "none":
            kw[k] = None
        elif isinstance(cur, bool):
            if low not in ("true", "false", "1", "0"):
                raise UsageError(f"-p {k}: expected true or false, got '{text}'")
            kw[k] = low in ("true", "1")
        elif isinstance(cur, int):
            try:
                kw[k] = int(text)
            except ValueError:
                raise UsageError(f"-p {k}: '{text}' is not an integer") from None
        elif isinstance(cur, float):
            kw[k] = _eng(k)(text)
        elif isinstance(cur, str):
            kw[k] = text
        else:
            raise UsageError(f"-p {k}: a {type(cur).__name__} is set in Python, not on the "
                             "command line")
        md = known[k].metadata
        v = kw[k]
        if isinstance(v, (int, float)) and not isinstance(v, bool) and (
                (md.get("lo") is not None and v < md["lo"]) or
                (md.get("hi") is not None and v > md["hi"])):
            raise UsageError(f"-p {k}: {text} outside {md['lo']}..{md['hi']}")
    try:
        return replace(b, **kw)
    except ValueError as err:
        raise UsageError(f"gen {name}: {err}") from None


def _main(argv: list[str] | None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) >= 2 and argv[0] == "gen" and argv[1] in registry.names() \
            and any(a in ("-h", "--help") for a in argv[2:]):
        print(_block_help(argv[1]), end="")
        return 0
    args = build_parser().parse_args(_join_negative_values(argv))
    if args.verb == "check":
        from . import check
        folder = Path(args.results) if args.results else None
        verdicts = check.run_check(folder)
        print(check.as_json(verdicts) if args.json else check.table(verdicts))
        return 0 if all(v.status == "PASS" for v in verdicts) else 1
    if args.verb == "spec":
        from .spec import derive
        return derive.main(derive_all=args.derive)
    if args.verb == "gen":
        params = TileParams(args.vdd, args.shift, args.taps, args.cint, args.cref, args.vref,
                            args.fclk)
        block = _block_with(args.block, params, args.param)
        out = _writable_out(args.out)
        # Build into a temporary folder beside -o, then move: nothing half-written.
        base = out
        while not base.exists():
            base = base.parent
        with tempfile.TemporaryDirectory(prefix=".vfa-gen-", dir=base) as tmp:
            from .gen import gen_block
            gen_block(args.block, params, Path(tmp), block)
            out.mkdir(parents=True, exist_ok=True)
            for f in sorted(Path(tmp).rglob("*")):
                dest = out / f.relative_to(tmp)
                if f.is_dir():
                    dest.mkdir(exist_ok=True)
                else:
                    dest.parent.mkdir(parents=True, exist_ok=True)
                    os.replace(f, dest)
        return 0
    tech.check_environment(("ngspice",))
    entry = registry.get(args.block)
    if args.verb == "bench":
        if entry.bench is None:
            return _not_built("bench", args.block)
        extra = {k: getattr(args, k) for k in ("iin", "cycles") if getattr(args, k) is not None}
        for k in extra:
            if k not in entry.bench_options:
                raise UsageError(f"bench {args.block}: --{k} does not apply to this block")
        return entry.bench(corners=args.corners, temps=args.temps, short=args.short, **extra)
    if args.verb == "mc":
        if entry.mc is None:
            return _not_built("mc", args.block)
        return entry.mc(runs=args.runs, seed=args.seed, short=args.short)
    if args.verb == "signoff":
        tech.check_environment()
        from .signoff.flow import signoff_block
        return signoff_block(args.block, short=args.short)
    raise AssertionError(args.verb)


if __name__ == "__main__":
    sys.exit(main())
