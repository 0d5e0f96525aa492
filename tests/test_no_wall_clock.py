"""Limits by count (clocks, steps, iterations), never by seconds: no tool that the project
runs is killed after a wall-clock time.  A 900 s limit per whole-tile bench passed on
eight cores and killed the tile's conversions and its sign-off on the two-core CI (the run
after issue 32), where the same runs take longer.  This reads every source file for a
`timeout` given to a process or a future."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PAT = re.compile(r"\btimeout\s*=|\btimeout_s\b|TimeoutExpired|\.result\(\s*\d")


def _hits(text: str) -> list[str]:
    return [ln.strip() for ln in text.splitlines() if PAT.search(ln)]


def test_no_wall_clock_limit_in_the_sources():
    files = [*ROOT.joinpath("src").rglob("*.py"), *ROOT.joinpath("tests").rglob("*.py")]
    files = [f for f in files if f.name != Path(__file__).name]
    assert len(files) > 50
    hits = {str(f.relative_to(ROOT)): h for f in files if (h := _hits(f.read_text()))}
    assert not hits, hits


def test_the_reading_finds_a_planted_limit():
    assert _hits('p = subprocess.run(cmd, capture_output=True, timeout=900)')
    assert _hits('def _run(jobs, root, label, timeout_s: float = 900.0):')
    assert _hits('except subprocess.TimeoutExpired as e:')
    assert _hits('r = fut.result(600)')
    assert not _hits('p = subprocess.run(cmd, capture_output=True, text=True)')
