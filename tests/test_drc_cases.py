"""Routed solver cases through the kit's DRC and LVS, as signoff runs them."""

import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GEC = ROOT / "target" / "release" / "gec"
CONFIG = ROOT / "tests" / "cases" / "drc" / "cases.toml"
STICK = ROOT / "tests" / "cases" / "stick"
OUT = ROOT / "build" / "cases"


@pytest.fixture(scope="module")
def routed():
    cells = tomllib.loads(CONFIG.read_text())["library"]["cells"]
    for cell in cells:
        run = subprocess.run([str(GEC), "layout", "--cdl", str(STICK / f"{cell}.cdl"), "--toml", str(STICK / f"{cell}.toml"),
                              "--out", str(OUT), "--python", sys.executable], cwd=ROOT, capture_output=True, text=True)
        assert run.returncode == 0, f"{cell}: {run.stderr[-600:]}"
    return cells


def test_routed_cases_pass_drc_and_lvs(routed):
    run = subprocess.run(["signoff", "run", str(CONFIG.relative_to(ROOT)), "--only", "drc,lvs"], cwd=ROOT,
                         capture_output=True, text=True)
    lines = run.stdout.splitlines()
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    for check in ("drc", "lvs"):
        assert any(line.split()[:2] == ["PASS", check] for line in lines), "\n".join(lines[-20:])
    assert lines and lines[-1].startswith("SIGNOFF PARTIAL"), lines[-1:]


def test_routed_nand2_widens_by_one_site(routed):
    # R6 on a solver case: with pin bars the NAND2 places at 4 sites, where no order routes
    from test_stick_cases import judge_widening, widening_misses
    judge_widening("nand2", widening_misses(OUT / "cells" / "nand2" / "report.txt"))
