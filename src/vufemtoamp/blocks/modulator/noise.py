"""Input-current noise by the paper's method (Sec. 7): .noise on the static case sizes a
trnoise source; the integrator ramp is detrended and its Welch spectrum checked for the
1/f^2 slope and level."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import signal

from ... import results
from ...units import fmt_eng
from .block import Modulator
from .common import Q_E, QUIET_RESET_S, STATIC_OPTS, Bias, _common, _job, _run, quiet_reset


@dataclass(frozen=True)
class Noise:
    iin_a: float
    si_noise_a2hz: float      # input-referred white level from .noise
    si_shot_a2hz: float       # 2qI
    slope_db_dec: float       # fitted slope of the detrended ramp's PSD
    level_ratio_db: float     # measured / (sigma_I/(2 pi f Cint))^2 with sigma_I from .noise
    band_hz: tuple[float, float]
    f_hz: list = field(default_factory=list, repr=False)
    psd_v2hz: list = field(default_factory=list, repr=False)


def run_noise(mod: Modulator, iin_a: float, tstop_s: float, root: Path, corner: str = "tt",
              temp_c: float = 27.0, seed: int = 5, band_hz=(200.0, 10e3),
              white_hz=(10.0, 300.0), nt: float = 5e-6) -> Noise:
    """.noise on the static case -> white input-referred density (read over white_hz,
    below where the OTA's voltage noise on the input capacitance takes over); a
    trnoise source of that density drives the ramp; Welch of the detrended ramp."""
    j_ac = _job(f"noise_ac_{corner}", "noise_ac", corner, temp_c, STATIC_OPTS,
                **_common(mod, Bias()), iin=iin_a, rdc=0.1 / iin_a, ppd=10,
                fstart=10, fstop=1e6)
    (r_ac,) = _run([j_ac], root, "noise")
    d = r_ac.wrdata("noise.dat")
    f_ac, in_ac = d[:, 0], d[:, 1]
    sel = (f_ac >= white_hz[0]) & (f_ac <= white_hz[1])
    si = float(np.median(in_ac[sel] ** 2))           # A^2/Hz, white part
    na = np.sqrt(si / (2 * nt))                       # trnoise rms for that density
    j_tr = _job(f"noise_tran_{corner}", "noise_tran", corner, temp_c, STATIC_OPTS,
                **_common(mod, Bias()), iin=iin_a, na=f"{na:.6g}", nt=nt, rndseed=seed,
                **quiet_reset(), tstop=tstop_s, tmax=nt)
    (r_tr,) = _run([j_tr], root, "noise")
    w = r_tr.wrdata("noise_tran.dat")
    t, vo = w[:, 0], w[:, 1]
    keep = t > QUIET_RESET_S + 50e-6
    vo = vo[keep]
    fs = 1 / nt
    # detrended ramp -> Welch (linear detrend per segment, as the paper fits lines)
    f, p = signal.welch(vo, fs=fs, nperseg=min(len(vo), 2048), detrend="linear")
    b = (f >= band_hz[0]) & (f <= band_hz[1])
    slope = np.polyfit(np.log10(f[b]), 10 * np.log10(p[b]), 1)[0]
    si_shot = 2 * Q_E * iin_a
    # level against the density the trnoise source was given (from .noise)
    theory = si / (2 * np.pi * f[b] * mod.cint.c_f) ** 2
    # ratio of means (a mean of dB would be biased low by the estimator's spread)
    ratio_db = float(10 * np.log10(np.mean(p[b] / theory)))
    return Noise(iin_a, si, si_shot, float(slope), ratio_db, tuple(band_hz),
                 f.tolist(), p.tolist())


def plot_noise(mod: Modulator, n: Noise, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f, p = np.array(n.f_hz[1:]), np.array(n.psd_v2hz[1:])
    fig, ax = plt.subplots(figsize=(5, 3.5))
    ax.loglog(f, np.sqrt(p), label="detrended vo ramp (Welch)")
    ax.loglog(f, np.sqrt(n.si_shot_a2hz) / (2 * np.pi * f * mod.cint.c_f), "k--",
              label=r"$\sqrt{2qI}/(2\pi f C_{int})$")
    ax.loglog(f, np.sqrt(n.si_noise_a2hz) / (2 * np.pi * f * mod.cint.c_f), "r:",
              label=r"$\sigma_I$(.noise)$/(2\pi f C_{int})$")
    ax.axvspan(*n.band_hz, color="0.9")
    ax.set_xlabel("f (Hz)"), ax.set_ylabel("V/√Hz")
    ax.set_title(f"Iin {fmt_eng(n.iin_a, 'A')}: slope {n.slope_db_dec:.1f} dB/dec", fontsize=9)
    ax.legend(fontsize=7), ax.grid(True, which="both", lw=0.3)
    results.save_plot(fig, path)
