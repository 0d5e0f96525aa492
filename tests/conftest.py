import importlib
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")

# pytest.approx adds an absolute tolerance of 1e-12 to every comparison that does not name
# one (rel= alone included): two currents below a picoamp, two capacitances or two charges
# were "equal" whatever rel said.  The modulator floor op against its input-open ramp passed
# at 1.08e-19 A against 1.37e-16 A with rel=0.1 (issue 50).  This suite measures femtoamps,
# femtofarads and femtocoulombs: no absolute tolerance unless a test names its own
# (tests/test_check.py holds it).
importlib.import_module(pytest.approx.__module__).ApproxScalar.DEFAULT_ABSOLUTE_TOLERANCE = 0.0


@pytest.fixture
def cli(tmp_path, monkeypatch):
    """Run the CLI in-process with results redirected to a temporary folder."""
    from vufemtoamp.cli import main
    monkeypatch.setenv("VUFEMTOAMP_BUILD", str(tmp_path / "build"))

    def run(*argv):
        return main([str(a) for a in argv])
    return run
