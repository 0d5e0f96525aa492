"""Nonlinearity by the spec row's procedure on the behavioural loop: zero-input offset
count, one-point gain at a splitter tap, >= 10 points per decade from 10 pA to the top of
the range; the row's figure and its plot."""
from __future__ import annotations

from dataclasses import asdict
from pathlib import Path

import numpy as np

from ... import results
from ...results import Figure
from ...units import fmt_eng
from . import behavioural
from .behavioural import LoopParams
from .block import Modulator


BRIEF_CURRENTS = [10e-12, 100e-12, 1e-9, 4e-9]
I_CAL_A = 1e-9            # one-point calibration current (a splitter tap: IREF/10^w)
I_POWER_A = 1e-9          # input while the modulator's supply current is averaged
# Nonlinearity: N = 2^17 clocks (1.31 s) per conversion: 1 count = FS/N = 23 fA, 0.23% of
# 10 pA.  The zero-input and calibration conversions are as long as the readings: their
# own quantisation (+/-1 count) and noise enter every reading's error.
N_CONV = 1 << 17
I_PEDESTAL_A = 10e-12     # a low splitter tap (cal = 1) left on while reading (see calibrate())


I_TOP_A = 2.9e-9          # top of the nonlinearity sweep (the row says "to 3 nA")


def span_top_a(p: LoopParams) -> float:
    return min(I_TOP_A, 0.97 * p.full_scale_fit_a)


def nonlinearity(p: LoopParams, short: bool = False) -> dict:
    """The spec row's procedure on the behavioural loop, as written (strict zero input)
    and with a pedestal, over 10 pA up to the range's top (>= 10 points per decade in the
    full form).  The top is 2.9 nA, or 97 % of this corner's own full scale (the packet
    fitted at transistor level) where that is lower: the full-scale row allows 2.7..3.3 nA,
    and above its full scale a modulator saturates rather than bends (fs -20 C: 2.83 nA,
    S2's channel still settling at the end of phi2 shortens the packet by 5 %)."""
    i = np.logspace(np.log10(10e-12), np.log10(span_top_a(p)), 12 if short else 31)
    kw = dict(n_zero=N_CONV, n_cal=N_CONV)
    return dict(i_a=i,
                strict=behavioural.calibrate(p, i, N_CONV, I_CAL_A, **kw),
                pedestal=behavioural.calibrate(p, i, N_CONV, I_CAL_A, i_pedestal_a=I_PEDESTAL_A,
                                               **kw))


def _cal_dict(c: behavioural.Calibrated) -> dict:
    d = asdict(c)
    d["err"] = c.err.tolist()
    d["over_range"] = None if c.over_range is None else c.over_range.tolist()
    return d


# The row (blocks/modulator/spec.toml) is the whole tile's: its figures come from the
# tile's own transistor-level packets (bench tile, signoff tile; issue 32).  The modulator
# alone on ideal bench references reports the same procedure under its own name, held in
# its sign-off by the row's limit (post.BLOCK_LIMITS).
ROW = "nonlinearity"
BLOCK_ROW = "modulator_nonlinearity"


def nonlinearity_figure(mod: Modulator, nl: dict, corner: str, temp_c: float,
                        row: str = BLOCK_ROW, how: str = "") -> Figure:
    """The procedure's figure: the spec procedure as written (plain zero-input offset;
    the floor, G*Vos of either sign, is below one count and stays in the readings).  The
    pedestal variant (a low tap left on) is reported beside it.  row: ROW for the whole
    tile, BLOCK_ROW for the modulator alone; how: where the loop's packet came from."""
    c = nl["strict"]
    worst = 100 * float(np.max(np.abs(c.err)))
    ped = 100 * float(np.max(np.abs(nl["pedestal"].err)))
    T = 1 / mod.fclk_hz
    return Figure(row, worst, "%", corner, temp_c,
                  note=(f"{how}; " if how else "") +
                       f"behavioural loop, spec procedure: zero-input conversion {c.n_zero} clocks "
                       f"({c.n_zero * T:.2f} s, count {c.count_zero}, offset "
                       f"{fmt_eng(c.offset_a, 'A')}), one-point gain at {fmt_eng(I_CAL_A, 'A')} "
                       f"({c.n_cal} clocks), readings {c.cycles} clocks, {len(nl['i_a'])} points "
                       f"10 pA..{fmt_eng(float(nl['i_a'][-1]), 'A')}; with a {fmt_eng(I_PEDESTAL_A, 'A')} pedestal: {ped:.3f}%")


def nonlinearity_line(nl: dict) -> str:
    s, q = nl["strict"], nl["pedestal"]
    return (f"nonlinearity (spec procedure): worst {100 * np.max(np.abs(s.err)):.3f}% "
            f"(zero-input count {s.count_zero}/{s.n_zero}, offset {fmt_eng(s.offset_a, 'A')}, "
            f"gain {s.gain:.4f});  with {fmt_eng(I_PEDESTAL_A, 'A')} pedestal: worst "
            f"{100 * np.max(np.abs(q.err)):.3f}% (zero-input count {q.count_zero}, offset "
            f"{fmt_eng(q.offset_a, 'A')})")


def plot_nonlinearity(curves: dict[str, tuple], path: Path, marks: dict | None = None,
                      title: str = "") -> None:
    """One line per corner/temperature (the spec procedure), colour by corner, style by
    temperature, the kit's R/C corners (ll hh lh hl) marked with dots; the +/-0.5 %
    limit in red (no corner is drawn red).  marks: {label: (currents, errors)} drawn as
    crosses in the label's colour (a second opinion beside the curve)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from ... import tech
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    colours = {}
    palette = [f"C{k}" for k in range(10) if k != 3]      # C3 is the limit's red
    styles = {"-20": ":", "27": "-", "85": "--"}
    rc = set(tech.rc_corners())
    for label, (i, e) in curves.items():
        corner, temp = label.split()[0], label.split()[1]
        c = colours.setdefault(corner, palette[len(colours) % len(palette)])
        ax.semilogx(i, 100 * np.asarray(e), styles.get(temp, "-"), color=c, lw=0.8,
                    marker="." if corner in rc else None, ms=3,
                    label=label + (" (R/C)" if corner in rc else ""))
        if marks and label in marks:
            mi, me = marks[label]
            ax.semilogx(mi, 100 * np.asarray(me), "x", color=c, ms=6, mew=1.2)
    if title:
        ax.set_title(title, fontsize=7)
    ax.axhline(0.5, color="r", lw=0.6), ax.axhline(-0.5, color="r", lw=0.6)
    ax.set_ylim(-0.6, 0.6)
    ax.set_xlabel("input current (A)"), ax.set_ylabel("error (% of reading)")
    ax.legend(fontsize=6, ncol=1, loc="center left", bbox_to_anchor=(1.01, 0.5))
    ax.grid(True, which="both", lw=0.3)
    results.save_plot(fig, path)
