"""`make tile`: generate, characterize (short forms), sign off and write the datasheet.

    python -m vufemtoamp.stages [--long] [-o build/]

Each stage is a `vufemtoamp` command a designer could type; this only runs them (two
at a time, each in its own process, its output in build/logs/; the datasheet last),
prints one progress line per stage with its time and an estimate of what is left, and
stops at the first stage that cannot run (a FAIL row is not a stop: the datasheet shows
it).  The estimate comes from STAGE_S, the stage times measured on a two-core machine
(`taskset -c 0,1 make tile`, docs/ci_timing.md); a stage without one counts as 60 s.
The short form fills every row of the datasheet (tt and the extremes, post-layout where
the row asks); `--long` is `make characterize` (the kit's corners x 3 temperatures, 200-run
Monte Carlo, the long sign-off).
"""
from __future__ import annotations

import argparse
import sys
import time

from . import registry

TILE_OPTS = ["--vdd", "1.2", "--shift", "0.4", "--taps", "8", "--cint", "200f", "--cref",
             "100f", "--vref", "0.3", "--fclk", "100k"]


def stages(long: bool, out: str) -> list[tuple[str, list[str]]]:
    """(label, vufemtoamp argv) in order: every block's bench, the Monte Carlo runs,
    the sign-offs, then `gen tile` (which renders the datasheet from the results)."""
    form = [] if long else ["--short"]
    out_: list[tuple[str, list[str]]] = []
    for e in registry.entries():
        if e.bench is not None:
            out_.append((f"bench {e.name}", ["bench", e.name, *form]))
    for e in registry.entries():
        if e.mc is not None:
            runs = ["--runs", "200"] if long else []
            out_.append((f"mc {e.name}", ["mc", e.name, *runs, *form]))
    # every block with spec rows signs off (its rows' post-layout figures come from its
    # own flow, e.g. the LPF's cut-off and area), and every block with a flow of its own
    for e in registry.entries():
        if e.signoff is not None or (e.spec is not None and e.post_layout is not None):
            out_.append((f"signoff {e.name}", ["signoff", e.name, *form]))
    out_.append(("datasheet (gen tile)", ["gen", "tile", *TILE_OPTS, "-o", out]))
    return out_


# measured on two cores (seconds; make tile inside `taskset -c 0,1 bash .ci/run` on a fresh
# clone, sharing the cores with the other xdist worker, 2026-12-17, issue 21's R/C corners
# in; docs/ci_timing.md); used only for the order (longest first) and the estimate of what
# is left
STAGE_S: dict[str, float] = {
    "bench extractor": 57, "bench shift": 145, "bench splitter": 19, "bench mirror": 13,
    "bench modulator": 680, "bench lpf": 73, "bench tile": 2045,
    "mc extractor": 23, "mc shift": 122, "mc splitter": 144, "mc mirror": 105,
    "mc modulator": 23, "mc lpf": 9, "mc tile": 202,
    "signoff extractor": 91, "signoff splitter": 69, "signoff modulator": 247,
    "signoff lpf": 55, "signoff tile": 1068, "datasheet (gen tile)": 59,
    "bench incremental2": 511, "mc incremental2": 18, "signoff incremental2": 303}


PARALLEL = 2      # stages at a time (each also spreads its own ngspice jobs over the cores)


def _stage(argv: list[str], log: str) -> tuple[int, str]:
    """One stage in its own process (its output to `log`): (exit status, error text)."""
    import contextlib
    from .cli import main as cli
    with open(log, "w", buffering=1) as f, contextlib.redirect_stdout(f), \
            contextlib.redirect_stderr(f):
        try:
            return cli(argv), ""
        except SystemExit as e:           # argparse and usage errors
            return (e.code if isinstance(e.code, int) else 2), ""
        except Exception as e:            # a stage that could not run: say which
            return 2, f"{type(e).__name__}: {e}"


def run(long: bool = False, out: str = "build/") -> int:
    """Every stage but the datasheet is independent of the others (each writes its own
    results): they run PARALLEL at a time, each in its own process with its output in
    build/logs/<stage>.log, the longest first (STAGE_S), so the cores stay busy through
    each stage's serial stretches; `gen tile` (the datasheet, which reads them all) runs
    last.  A stage that cannot run stops the rest (those not started are cancelled)."""
    import multiprocessing
    from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait

    from . import results
    from .cli import main as cli
    todo = stages(long, out)
    *work, (gen_label, gen_argv) = todo
    logs = results.build_dir() / "logs"
    logs.mkdir(parents=True, exist_ok=True)
    order = sorted(work, key=lambda s: -STAGE_S.get(s[0], 60.0))
    n = len(todo)
    t_all = time.monotonic()
    times: dict[str, float] = {}
    bad: list[str] = []
    stop = False
    k = 0

    def line(label: str, rc: int, dt: float, left: float) -> None:
        verdict = "ok" if rc == 0 else f"exit {rc}"
        print(f"[make tile {k}/{n}] {label}: {verdict} in {dt:.0f} s "
              f"(elapsed {time.monotonic() - t_all:.0f} s, about {left:.0f} s left)", flush=True)

    with ProcessPoolExecutor(PARALLEL, mp_context=multiprocessing.get_context("spawn")) as pool:
        running, pending = {}, list(order)

        def submit() -> None:
            while pending and len(running) < PARALLEL and not stop:
                label, argv = pending.pop(0)
                log = logs / (label.replace(" ", "_") + ".log")
                print(f"[make tile] start {label}: vufemtoamp {' '.join(argv)} (log {log})",
                      flush=True)
                running[pool.submit(_stage, argv, str(log))] = (label, time.monotonic(), log)
        submit()
        while running:
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for fut in done:
                label, t0, log = running.pop(fut)
                try:
                    rc, err = fut.result()
                except Exception as e:    # the worker process itself died
                    rc, err = 2, f"{type(e).__name__}: {e}"
                k += 1
                times[label] = time.monotonic() - t0
                left = (sum(STAGE_S.get(lb, 60.0) for lb, _ in pending)
                        + sum(STAGE_S.get(lb, 60.0) for lb, _, _ in running.values())) / PARALLEL \
                    + STAGE_S.get(gen_label, 60.0)
                if err:
                    print(f"[make tile {k}/{n}] {label}: could not run: {err}", flush=True)
                line(label, rc, times[label], left)
                if rc not in (0, 1):          # 1: a row FAILS (shown in the datasheet)
                    tail = log.read_text().splitlines()[-20:] if log.is_file() else []
                    print("\n".join("    " + x for x in tail), flush=True)
                    stop = True
                if rc != 0:
                    bad.append(label)
            submit()
    if not stop:
        k += 1
        t0 = time.monotonic()
        print(f"[make tile] start {gen_label}: vufemtoamp {' '.join(gen_argv)}", flush=True)
        try:
            rc = cli(gen_argv)
        except SystemExit as e:
            rc = e.code if isinstance(e.code, int) else 2
        except Exception as e:
            print(f"[make tile {k}/{n}] {gen_label}: could not run: {type(e).__name__}: {e}",
                  flush=True)
            rc = 2
        times[gen_label] = time.monotonic() - t0
        line(gen_label, rc, times[gen_label], 0.0)
        if rc != 0:
            bad.append(gen_label)
    print("[make tile] stage times: " + ", ".join(f"{k_} {v:.0f} s" for k_, v in times.items()))
    print(f"[make tile] total {time.monotonic() - t_all:.0f} s; "
          + ("no datasheet (a stage could not run)" if stop else f"datasheet in {out}datasheet.md")
          + f"; stage logs in {logs}")
    if bad:
        print(f"[make tile] stages with a FAIL or an error: {', '.join(bad)} "
              "(`vufemtoamp check` lists the rows)")
    return 0 if not bad else 1


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m vufemtoamp.stages", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--long", action="store_true", help="the long forms (make characterize)")
    ap.add_argument("-o", "--out", default="build/")
    a = ap.parse_args(argv)
    out = a.out if a.out.endswith("/") else a.out + "/"
    return run(a.long, out)


if __name__ == "__main__":
    sys.exit(main())
