"""Via1 access of every pin from the flow's Metal2 tracks, at each site phase, as placed and mirrored.

A committed pin that fails must be listed in signoff/pending as pins:CELL:PIN; a listed pin
that passes is a stale row and fails. The signal pins of each LEF must be the cell's ports in
signoff/gec.toml, VDD and VSS aside.
"""

import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import pin_access  # noqa: E402

CASES = ROOT / "tests" / "cases" / "pin_access"
EXPECTED = tomllib.loads((CASES / "cases.toml").read_text())
CASE_PORTS = CASES / "cells.toml"
CONFIG = ROOT / pin_access.CONFIG
CELLS = tomllib.loads(CONFIG.read_text())["library"]["cells"]
TABLE = ROOT / "build" / "pin_access.txt"


@pytest.fixture(scope="module")
def kit():
    try:
        return pin_access.Kit.load()
    except pin_access.LefError as error:
        pytest.fail(f"flow or kit file: {error}")


@pytest.fixture(scope="module")
def library(kit):
    listed = pin_access.pending_pins(ROOT / pin_access.PENDING)
    lines, problems = pin_access.judge_library(ROOT / "lef", CELLS, CONFIG, listed, kit)
    head = (f"Via1 on Metal2 tracks {kit.track_pitch / kit.units:g} um apart from x = {kit.track_offset / kit.units:g},"
            f" sites {kit.sites['CoreSite'] / kit.units:g} um, {' '.join(via.name for via in kit.vias)}")
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    TABLE.write_text("\n".join([head] + lines) + "\n")
    return problems


# the flow's own figures

def test_flow_figures(kit):
    assert kit.track_pitch == 420 and kit.track_offset == 0
    assert kit.sites["CoreSite"] == 480
    assert kit.phase_count(kit.sites["CoreSite"]) == 7
    assert kit.edge_margin == 90 and kit.metal2_space == 210
    landings = {via.name: (via.metal1.x1 * 2, via.metal1.y1 * 2, via.metal2.x1 * 2, via.metal2.y1 * 2) for via in kit.vias}
    assert landings == {"Via1_XX": (290, 210, 290, 200), "Via1_YX": (210, 290, 290, 200)}


# committed cells

@pytest.mark.parametrize("cell", CELLS)
def test_committed_pins(library, cell):
    assert not library[cell], f"{cell}:\n" + "\n".join(library[cell])


def test_pending_rows_name_library_cells(library):
    assert not library.get(pin_access.PENDING), "\n".join(library.get(pin_access.PENDING, []))


# hand-written cases

@pytest.mark.parametrize("case", sorted(EXPECTED))
def test_case(kit, case):
    expected = EXPECTED[case]
    path = CASES / expected.get("lef", f"{case}.lef")
    if "error" in expected:
        with pytest.raises(pin_access.LefError, match=re.escape(expected["error"])):
            pin_access.judge_file(path, kit)
        return

    judged = pin_access.judge_file(path, kit)
    assert [access.pin for access in judged] == ["A"], "rails are not judged"
    access = judged[0]
    assert sorted(set(access.fault_kinds())) == sorted(expected["faults"]), access.summary()
    assert access.run_um == pytest.approx(expected["run"], abs=1e-9)
    if "closest" in expected:
        assert access.closest_um == pytest.approx(expected["closest"], abs=1e-9)
    if "met_n" in expected:
        assert sorted(access.met["N"]) == expected["met_n"]
    if "met_fn" in expected:
        assert sorted(access.met["FN"]) == expected["met_fn"]


def test_unreadable_lef_is_a_problem_not_a_pass(kit):
    _, problems = pin_access.judge_library(CASES, ["run_0425", "garbled", "absent"], CASE_PORTS, {}, kit)
    assert problems["run_0425"] == []
    assert problems["garbled"] and problems["garbled"][0].startswith("error:")
    assert problems["absent"] and "no LEF" in problems["absent"][0]


def test_failing_pin_needs_its_row_and_a_passing_pin_loses_it(kit):
    _, problems = pin_access.judge_library(CASES, ["run_0415"], CASE_PORTS, {}, kit)
    assert any("not listed" in problem for problem in problems["run_0415"])

    _, problems = pin_access.judge_library(CASES, ["run_0415"], CASE_PORTS, {"pins:run_0415:A": "reason"}, kit)
    assert problems == {"run_0415": []}

    _, problems = pin_access.judge_library(CASES, ["run_0425"], CASE_PORTS, {"pins:run_0425:A": "reason"}, kit)
    assert any("still listed" in problem for problem in problems["run_0425"])

    rows = {"pins:run_0425:B": "reason", "pins:gec_gone_1:A": "reason"}
    _, problems = pin_access.judge_library(CASES, ["run_0425"], CASE_PORTS, rows, kit)
    assert any("pins:run_0425:B" in problem for problem in problems["run_0425"])
    assert any("pins:gec_gone_1:A" in problem for problem in problems[pin_access.PENDING])


# signal pins against the ports of the configuration

def test_signal_pins_are_the_ports(kit):
    cells = ["run_0425", "ports_missing", "ports_extra", "ports_renamed"]
    lines, problems = pin_access.judge_library(CASES, cells, CASE_PORTS, {}, kit)
    assert problems == {
        "run_0425": [],
        "ports_missing": [f"port B in {CASE_PORTS} has no signal pin"],
        "ports_extra": [f"signal pin B is not a port in {CASE_PORTS}"],
        "ports_renamed": [f"port B in {CASE_PORTS} has no signal pin",
                          f"signal pin C is not a port in {CASE_PORTS}"],
    }
    assert len([line for line in lines if " ports: " in line]) == 4
    assert [line.split()[1] for line in lines if line.startswith("gec_case_1")] == ["A", "A", "A", "B", "A", "C"]


def test_cell_absent_from_the_config_fails(kit):
    _, problems = pin_access.judge_library(CASES, ["unlisted", "run_0425"], CASE_PORTS, {}, kit)
    assert problems == {"unlisted": [f"error: {CASE_PORTS}: no [[cell]] named unlisted"], "run_0425": []}


@pytest.mark.parametrize("config, error", [
    ("absent.toml", "no such file"),
    ("cells_garbled.toml", "Illegal character"),
    ("cells_port_list.toml", "without a name and a ports string"),
    ("cells_twice.toml", "cell run_0425 is listed twice"),
])
def test_unreadable_config_fails_every_cell(kit, config, error):
    _, problems = pin_access.judge_library(CASES, ["run_0425", "run_0415"], CASES / config, {}, kit)
    for cell in ("run_0425", "run_0415"):
        assert len(problems[cell]) == 1, problems[cell]
        assert problems[cell][0].startswith(f"error: {CASES / config}: ") and error in problems[cell][0]
