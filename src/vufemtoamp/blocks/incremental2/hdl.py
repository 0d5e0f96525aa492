"""Run the decimator's Verilog (hdl/decimator.v) under Icarus Verilog on bitstreams and
read its outputs: the testbench hdl/tb_decimator.v feeds one conversion per line of
bits.txt and prints `D <value>` for each."""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

from . import decimator

HDL = Path(__file__).with_name("hdl")
SOURCES = (HDL / "decimator.v", HDL / "tb_decimator.v")


class HdlError(RuntimeError):
    pass


def run_verilog(convs: list[tuple], k_q: int, frac: int, work: Path,
                out_w: int | None = None) -> list[int]:
    """convs: (bits1, bits2[, kcal]) strings of '0'/'1', all of one length M.  Returns the
    Verilog decimator's output for each (compiled with M, K_Q, K_FRAC, OUT_W as parameters)."""
    if not convs:
        raise ValueError("no conversion")
    m = len(convs[0][0])
    convs = [(c[0], c[1], c[2] if len(c) > 2 else "0" * m) for c in convs]
    if any(len(x) != m for c in convs for x in c):
        raise ValueError("every conversion needs M bits on every stream")
    out_w = out_w or decimator.widths(m, k_q, frac)["out"]
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise HdlError(f"{tool} not on PATH (Icarus Verilog)")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / "bits.txt").write_text("".join(f"{a} {b} {k}\n" for a, b, k in convs))
    cmd = ["iverilog", "-g2012", "-o", "tbsim", "-P", f"tb.M={m}", "-P", f"tb.K_Q={k_q}", "-P", f"tb.K_FRAC={frac}",
           "-P", f"tb.OUT_W={out_w}", "-P", f"tb.NCONV={len(convs)}",
           *[str(s) for s in SOURCES]]
    p = subprocess.run(cmd, cwd=work, capture_output=True, text=True)
    if p.returncode != 0:
        raise HdlError(f"iverilog: {p.stderr.strip()[:400]}")
    p = subprocess.run(["vvp", "-n", "tbsim"], cwd=work, capture_output=True, text=True)
    (work / "vvp.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or "ERROR" in p.stdout:
        raise HdlError(f"vvp: {(p.stdout + p.stderr).strip()[:400]}")
    out = [int(l.split()[1]) for l in p.stdout.splitlines() if l.startswith("D ")]
    if len(out) != len(convs):
        raise HdlError(f"vvp printed {len(out)} outputs for {len(convs)} conversions")
    return out


def python_outputs(convs: list[tuple], k_q: int, frac: int,
                   out_w: int | None = None) -> list[int]:
    return [decimator.decimate([int(x) for x in c[0]], [int(x) for x in c[1]], k_q, frac, out_w,
                               kcal=[int(x) for x in c[2]] if len(c) > 2 else None)
            for c in convs]
