"""First milestone: hand analysis of every spec row, written as code.

Each block's derive.py holds one function per spec row it owns, returning (estimate,
reasoning lines); `main` prints them
beside the table's limit and the recorded outcome (confirmed / revised, with the
reason).  Kit numbers are read from the model files where they live, so the
analysis follows the kit rather than a retyped constant.
"""
from __future__ import annotations

import re

from .. import tech
from . import load

K_B = 1.380649e-23
Q = 1.602176634e-19
EG_EV = 1.12


def phi_t(temp_c: float) -> float:
    return K_B * (temp_c + 273.15) / Q


def model_param(model: str, name: str) -> float:
    """A BSIM parameter of the first bin of a kit model (e.g. nlowvt_model, jss)."""
    text = (tech.model_lib().parent / "continuous" / "models_fet.spice").read_text()
    start = text.index(f".model {model}.1 ")
    block = text[start:text.index(".model", start + 10)]
    m = re.search(rf"\b{name}\s*=\s*\{{?([-+0-9.eE]+)", block)
    if not m:
        raise KeyError(f"{name} not found in {model}")
    return float(m.group(1))


def global_param(name: str) -> float:
    text = (tech.model_lib().parent / "continuous" / "models_global.spice").read_text()
    m = re.search(rf"\b{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
    if not m:
        raise KeyError(name)
    return float(m.group(1))


def main(derive_all: bool = True) -> int:
    from .. import registry
    derivations = {k: f for e in registry.entries() for k, f in e.derive.items()}
    rows = load()
    for row in rows:
        print(f"== {row.id}: {row.figure}")
        print(f"   brief: {row.brief}   limit: {row.limit_text()}   outcome: {row.status}")
        if derive_all:
            est, why = derivations[row.id]()
            for line in why:
                print(f"   - {line}")
            verdict = "inside" if row.passes(est) else "OUTSIDE"
            print(f"   estimate {est:.4g} is {verdict} the limit")
        print(f"   reason: {row.reason}\n")
    return 0
