"""Every solver case through the placement ladder and the compaction."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GEC = ROOT / "target" / "release" / "gec"
CASES = sorted((ROOT / "tests" / "cases" / "stick").glob("*.toml")) + sorted(
    path for path in (ROOT / "cells").glob("*/*.toml") if path.stem == path.parent.name)


@pytest.mark.parametrize("toml", CASES, ids=lambda path: path.stem)
def test_placement_compacts_to_its_site_count(toml, tmp_path):
    run = subprocess.run([str(GEC), "layout", "--cdl", str(toml.with_suffix(".cdl")), "--toml", str(toml),
                          "--out", str(tmp_path), "--python", sys.executable, "--place-only"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr[-2000:]
    report = dict(line.split(maxsplit=1) for line in run.stdout.splitlines() if not line.startswith("round"))
    assert float(report["width_um"]) == pytest.approx(int(report["sites"]) * 0.48)
