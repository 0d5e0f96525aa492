"""`make release`: bump the version, snapshot the datasheet and LEF into docs/, tag.

Refused, with a one-line reason and nothing changed, while the list of figures not yet met
(spec/open.toml) holds a row or any `vufemtoamp check` row FAILS.
"""
from __future__ import annotations

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import check
from .spec import open as open_list


def refusal(results_folder: Path | None = None) -> str | None:
    """Why a release cannot be cut now (None: it can)."""
    items = open_list.load()
    if items:
        return (f"release refused: {len(items)} figure(s) not yet met in spec/open.toml "
                f"({', '.join(e.id for e in items)})")
    bad = [v.id for v in check.run_check(results_folder) if v.status != "PASS"]
    if bad:
        return f"release refused: check rows FAIL: {', '.join(bad)}"
    return None


def bump(version: str, part: str) -> str:
    major, minor, patch = (int(x) for x in version.split("."))
    if part == "major":
        return f"{major + 1}.0.0"
    if part == "minor":
        return f"{major}.{minor + 1}.0"
    return f"{major}.{minor}.{patch + 1}"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="make release")
    ap.add_argument("--part", choices=("major", "minor", "patch"), default="minor")
    ap.add_argument("--repo", default=".", help="the repository (default: here)")
    ap.add_argument("--results", default=None, help="results folder (build/results)")
    a = ap.parse_args(argv)
    why = refusal(Path(a.results) if a.results else None)
    if why:
        print(why, file=sys.stderr)
        return 1
    repo = Path(a.repo)
    pyproject = repo / "pyproject.toml"
    text = pyproject.read_text()
    old = re.search(r'^version = "([0-9.]+)"', text, re.M).group(1)
    new = bump(old, a.part)
    pyproject.write_text(text.replace(f'version = "{old}"', f'version = "{new}"', 1))
    init = repo / "src" / "vufemtoamp" / "__init__.py"
    init.write_text(init.read_text().replace(f'__version__ = "{old}"', f'__version__ = "{new}"'))
    snap = repo / "docs" / "release" / f"v{new}"
    snap.mkdir(parents=True, exist_ok=True)
    shutil.copytree(repo / "docs" / "datasheet", snap / "datasheet", dirs_exist_ok=True)
    shutil.copyfile(repo / "docs" / "vfa_tile.lef", snap / "vfa_tile.lef")
    subprocess.run(["git", "-C", str(repo), "add", "-A", "pyproject.toml", str(init), str(snap)],
                   check=True)
    subprocess.run(["git", "-C", str(repo), "commit", "-q", "-m", f"Release v{new}"], check=True)
    subprocess.run(["git", "-C", str(repo), "tag", f"v{new}"], check=True)
    print(f"released v{new}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
