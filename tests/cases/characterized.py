"""One `make tile` (short characterization) per test run, shared by the tests that read it
(a test helper).

The whole-tile benches cost minutes of CPU each; CI would otherwise simulate the same
conversions, full scale, calibration path and sign-off in several tests.  Every test that
reads them is in the xdist group "make_tile" (one worker, in order); the first to ask runs
the stages (src/vufemtoamp/stages.py, what `make tile` runs) into this run's shared
temporary folder under a file lock, later ones find the finished folder.  The other worker
runs the rest of the suite meanwhile (the runner shares the two cores).
"""
from __future__ import annotations

import contextlib
import fcntl
import io
import json
import os
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Characterized:
    build: Path           # VUFEMTOAMP_BUILD of the run: results/, plots/, signoff/
    out: Path             # `gen tile -o`: datasheet.md, views
    log: str              # what `make tile` printed
    rc: int

    def result(self, bench: str) -> dict:
        return json.loads((self.build / "results" / f"{bench}.json").read_text())


def shared_dir(tmp_path_factory, name: str = "make_tile") -> Path:
    """This run's folder `name`, shared by its xdist workers (this process's otherwise)."""
    base = tmp_path_factory.getbasetemp()
    return (base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base) / name


def once(folder: Path, compute):
    """compute(folder) once per test run, whichever worker asks first: it runs under the
    folder's file lock and its JSON result is kept (done.json); later callers, on any
    worker, wait for the lock and read it."""
    folder.mkdir(parents=True, exist_ok=True)
    done = folder / "done.json"
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not done.is_file():
            done.write_text(json.dumps(compute(folder)))
    return json.loads(done.read_text())


def _make_tile(d: Path) -> dict:
    from vufemtoamp import stages
    old = os.environ.get("VUFEMTOAMP_BUILD")
    os.environ["VUFEMTOAMP_BUILD"] = str(d / "build")
    buf = io.StringIO()
    try:
        with contextlib.redirect_stdout(buf):
            rc = stages.run(False, str(d / "out") + "/")
    finally:
        if old is None:
            os.environ.pop("VUFEMTOAMP_BUILD", None)
        else:
            os.environ["VUFEMTOAMP_BUILD"] = old
    (d / "make_tile.log").write_text(buf.getvalue())
    return {"rc": rc}


def get(tmp_path_factory) -> Characterized:
    d = shared_dir(tmp_path_factory)
    rc = once(d, _make_tile)["rc"]
    return Characterized(d / "build", d / "out", (d / "make_tile.log").read_text(), rc)
