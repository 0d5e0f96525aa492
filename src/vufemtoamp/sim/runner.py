"""The ngspice runner: renders deck templates, runs them in batch in parallel.

Decks are real ngspice files kept beside the block they test, with ${...}
placeholders (string.Template).  The runner fills the common ones:

  ${lib}      path of the kit's combined model library
  ${section}  model-library section (tt, ss_mm, mc, ...)
  ${temp}     temperature in degrees C
  ${options}  the .option line (gmin, abstol, reltol, ... and the MC seed)

and the bench fills the rest.  A deck reports scalar figures by printing lines
`@@ name value` from its .control script (echo "@@ iout $&iout"), and vectors
with wrdata into its own work folder.
"""
from __future__ import annotations

import os
import re
import string
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .. import tech


@dataclass(frozen=True)
class SimOptions:
    """Simulator options that can mask femtoamp currents, always set explicitly.

    ngspice's default gmin (1e-12 S) alone puts a false 0.6 pA on a node at 0.6 V;
    1e-18 S puts less than 1 aA there.  abstol bounds the current error per node.
    """
    gmin: float = 1e-18
    abstol: float = 1e-18
    reltol: float = 1e-4
    vntol: float = 1e-7
    chgtol: float = 1e-20
    seed: int | None = None   # Monte Carlo seed (mismatch / process sections)

    def line(self) -> str:
        parts = [f"gmin={self.gmin:g}", f"abstol={self.abstol:g}", f"reltol={self.reltol:g}",
                 f"vntol={self.vntol:g}", f"chgtol={self.chgtol:g}"]
        if self.seed is not None:
            parts.append(f"seed={self.seed}")
        return ".option " + " ".join(parts)

    def record(self) -> dict:
        return {k: v for k, v in asdict(self).items()}


@dataclass(frozen=True)
class Job:
    """One ngspice run: a rendered deck and the conditions it stands for."""
    name: str
    deck: str
    corner: str = "tt"
    temp_c: float = 27.0
    seed: int | None = None
    tags: tuple[tuple[str, str], ...] = ()

    @property
    def tag(self) -> dict[str, str]:
        return dict(self.tags)


@dataclass
class SimResult:
    job: Job
    workdir: Path
    returncode: int
    seconds: float
    measures: dict[str, float] = field(default_factory=dict)
    log: str = ""

    @property
    def ok(self) -> bool:
        return self.returncode == 0 and not self.error

    @property
    def error(self) -> str:
        if self.returncode != 0:
            return f"ngspice exit {self.returncode}"
        wrong = temperature_error(self.job, self.log)
        if wrong:
            return wrong
        lines = self.log.splitlines()
        for pat in ("Error", "error:", "singular matrix", "Timestep too small",
                    "no such vector", "Could not find"):
            for i, line in enumerate(lines):
                if pat in line and "@@" not in line:
                    # a singular matrix, or a B-source's power overflowing on a Newton
                    # step (the kit's poly-resistor body: "x, 2 out of range for ^"), met
                    # while gmin/source stepping searched for the op is not a failure
                    # when that search then converged
                    if _RECOVERABLE.search(line) and _op_recovered(lines[i + 1:]):
                        continue
                    return line.strip()
        return ""

    def wrdata(self, filename: str):
        """Load a wrdata file the deck wrote: columns x0 y0 x1 y1 ... -> numpy array."""
        import numpy as np
        return np.loadtxt(self.workdir / filename, ndmin=2)


_RECOVERABLE = re.compile(r"singular matrix|out of range for \^")

# ngspice prints this line for every analysis it runs (op, dc, tran, ac, noise), with the
# circuit temperature the devices were evaluated at
_TEMP_RE = re.compile(r"^Doing analysis at TEMP = (\S+)", re.M)


def temperature_error(job: Job, log: str) -> str:
    """Every analysis must run at the temperature its job stands for (issue 50: a floor
    deck without its `.temp` line ran at ngspice's default 27 C, and its "85 C" figure
    was the 27 C one to every digit).  Read from ngspice's own report of each analysis,
    so a deck that drops, misspells or overrides `.temp` fails whatever it measures."""
    ran = {float(t) for t in _TEMP_RE.findall(log)}
    off = sorted(t for t in ran if abs(t - job.temp_c) > 1e-6)
    if off:
        return (f"ran at {', '.join(f'{t:g}' for t in off)} C, not the job's "
                f"{job.temp_c:g} C (ngspice's 'Doing analysis at TEMP' lines)")
    return ""


def _op_recovered(after: list[str]) -> bool:
    """The op search went on after a singular matrix and the transient op succeeded
    before the analysis continued."""
    for line in after:
        # (stderr follows stdout in the log: KLU's runs report the recovery as the
        # completed gmin/source stepping right after the warning)
        if "Transient op finished successfully" in line or "stepping completed" in line:
            return True
        if "Simulation interrupted" in line or "iteration limit reached" in line \
                or "Transient op failed" in line:
            return False
    return False


_MEAS_RE = re.compile(r"^@@\s+(\S+)\s+=?\s*(\S+)")


def parse_measures(text: str) -> dict[str, float]:
    out: dict[str, float] = {}
    for line in text.splitlines():
        m = _MEAS_RE.match(line.strip())
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                out[m.group(1)] = float("nan")
    return out


def render(template: str | Path, **values) -> str:
    """Fill a deck template; a missing placeholder is an error, never left blank."""
    text = Path(template).read_text() if isinstance(template, Path) else template
    return string.Template(text).substitute(**values)


# The kit's plain corner sections load its legacy discrete models too (RF, vpp caps,
# SONOS, SRAM: corners/<c>.spice and corners/<c>/specialized_cells.spice), which no
# vufemtoamp device uses and which cost ~6.3 s of parsing per ngspice run.  slim_lib()
# writes the same sections without those two lines: every other line is the kit's, every
# .include points at the kit's file where it lies, and `.option scale=1.0u` (set by
# corners/all.spice) is kept.  Results are byte-identical (issue 16).
_LEGACY_INCLUDE = re.compile(r"^\.include\s+corners/")


def slim_lib(kit_lib: Path | None = None) -> Path:
    kit_lib = Path(kit_lib or tech.model_lib()).resolve()
    from .. import results
    out = results.build_dir().resolve() / "sim" / "sky130_slim.lib.spice"
    lines = [f"* {kit_lib} without its legacy discrete models (vufemtoamp.sim.runner.slim_lib)"]
    keep = False
    for line in kit_lib.read_text().splitlines():
        m = re.match(r"^\.lib\s+(\S+)\s*$", line)
        if m:
            keep = True                      # every section: corners and Monte Carlo
            lines += ["", line, ".option scale=1.0u"]
            continue
        if not keep or _LEGACY_INCLUDE.match(line):
            continue
        if line.startswith(".endl"):
            keep = False
        inc = re.match(r"^\.include\s+(\S+)\s*$", line)
        lines.append(f".include {kit_lib.parent / inc.group(1)}" if inc else line)
    text = "\n".join(lines) + "\n"
    if not out.is_file() or out.read_text() != text:
        out.parent.mkdir(parents=True, exist_ok=True)
        # one temporary name per thread: the sign-off's benches start together in one
        # process, and two writers of one name raced (FileNotFoundError on the rename)
        tmp = out.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
        tmp.write_text(text)
        tmp.replace(out)
    return out


def common_values(corner: str, temp_c: float, options: SimOptions,
                  mismatch: bool = False) -> dict[str, str]:
    section = tech.lib_section(corner, mismatch)
    lib = slim_lib()
    return {"lib": str(lib), "section": section, "temp": f"{temp_c:g}",
            "options": options.line()}


def available_cores() -> int:
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:  # pragma: no cover
        return max(1, os.cpu_count() or 1)


# One ngspice per core for the whole process: run() calls made at the same time from
# several threads (a sign-off running its pre, post and power benches together) share
# these slots instead of each filling every core.
_SLOTS = threading.BoundedSemaphore(available_cores())


def _run_one(job: Job, root: Path) -> SimResult:
    with _SLOTS:
        return _run_one_now(job, root)


def _run_one_now(job: Job, root: Path) -> SimResult:
    wd = root / job.name
    wd.mkdir(parents=True, exist_ok=True)
    deck = wd / "deck.sp"
    deck.write_text(job.deck)
    # ngspice reads .spiceinit from its working folder before the deck.
    (wd / ".spiceinit").write_text("set num_threads=1\n")
    t0 = time.monotonic()
    # One OpenMP thread per ngspice: the runner already fills every core with jobs, and
    # ngspice's own threads fighting them cost ~50 % more CPU per run.
    env = dict(os.environ, SPICE_ASCIIRAWFILE="0", OMP_NUM_THREADS="1")
    p = subprocess.run([tech.tool("ngspice"), "-b", deck.name], cwd=wd, env=env,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    rc, log = p.returncode, p.stdout + p.stderr
    (wd / "ngspice.log").write_text(log)
    return SimResult(job, wd, rc, time.monotonic() - t0, parse_measures(log), log)


def run(jobs: list[Job], root: str | Path, parallel: int | None = None,
        progress: bool = True,
        label: str = "sim") -> list[SimResult]:
    """Run every job (in parallel over all cores by default); results in job order.
    A job is bounded by its own length (clocks, steps), not by the wall clock: a 900 s
    wall limit killed make tile's 60-clock recovery transient on a loaded two-core CI
    (exit -9 after 900.3 s, issue 32's CI run), and the tile bench's own 900 s limit
    killed its conversions on the CI run after it: no wall-clock limit anywhere."""
    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    names = [j.name for j in jobs]
    if len(set(names)) != len(names):
        raise ValueError("job names must be unique")
    n = parallel or available_cores()
    results: dict[str, SimResult] = {}
    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=n) as pool:
        futs = {pool.submit(_run_one, j, root): j for j in jobs}
        for k, f in enumerate(as_completed(futs), 1):
            r = f.result()
            results[r.job.name] = r
            if progress:
                state = "ok" if r.ok else f"FAILED: {r.error}"
                print(f"  [{label} {k}/{len(jobs)}] {r.job.name} {r.job.corner} "
                      f"{r.job.temp_c:g}C {r.seconds:.1f}s {state}  "
                      f"(elapsed {time.monotonic() - t0:.0f}s)", file=sys.stderr, flush=True)
    return [results[n] for n in names]


def run_checked(jobs: list[Job], root: str | Path, label: str = "sim",
                **kw) -> list[SimResult]:
    """run(), raising one error that names every failed job."""
    res = run(jobs, root, label=label, **kw)
    bad = [f"{r.job.name}: {r.error}" for r in res if not r.ok]
    if bad:
        raise RuntimeError("ngspice failed: " + "; ".join(bad))
    return res


def grid_jobs(name: str, template: str | Path, corners: list[str], temps: list[float],
              options: SimOptions = SimOptions(), mismatch: bool = False,
              **values) -> list[Job]:
    """One job per corner x temperature from one template."""
    jobs = []
    for c in corners:
        for t in temps:
            vals = common_values(c, t, options, mismatch) | {k: str(v) for k, v in values.items()}
            jobs.append(Job(f"{name}_{c}_{t:g}C", render(template, **vals), c, t, options.seed))
    return jobs


def mc_jobs(name: str, template: str | Path, runs: int, seed: int,
            corner: str = "tt", temp_c: float = 27.0, base: SimOptions = SimOptions(),
            **values) -> list[Job]:
    """Monte Carlo with the kit's per-instance mismatch models (section <corner>_mm).

    Run k uses seed + k: the same seed gives the same numbers.
    """
    jobs = []
    for k in range(runs):
        opts = SimOptions(base.gmin, base.abstol, base.reltol, base.vntol, base.chgtol, seed + k)
        vals = common_values(corner, temp_c, opts, mismatch=True) | {k2: str(v) for k2, v in values.items()}
        jobs.append(Job(f"{name}_mc{k:03d}", render(template, **vals), corner, temp_c, seed + k))
    return jobs
