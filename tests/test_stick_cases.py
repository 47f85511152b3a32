"""Solver cases: the worked examples of the reference documents and the library's routing cases.

A case that the generator misses must be listed in signoff/pending as solver:CASE; a listed
case that passes is a stale row and fails.
"""

import json
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stick"
GEC = ROOT / "target" / "release" / "gec"
COMPARE = ROOT / "solver" / "compare.py"
sys.path.insert(0, str(ROOT / "solver"))
import check_order  # noqa: E402

ROW = {"nmos": "n", "pmos": "p"}


def pending_keys():
    keys = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def diffusion_nodes(devices, values, row):
    placed = []
    for device in devices:
        if device.row != row:
            continue
        column = int(values[f"col_{device.smt}"])
        flip = values[f"flip_{device.smt}"] == "true"
        placed.append(check_order.Placed(device, column, flip))
    placed.sort(key=lambda p: p.column)
    nodes = []
    for index, p in enumerate(placed):
        previous = placed[index - 1] if index else None
        if previous and previous.column + 1 == p.column and previous.right == p.left:
            nodes[-1][1].append(p.device.gate)
        else:
            nodes.append((p.left, [p.device.gate]))
        nodes.append((p.right, [p.device.gate]))
    return nodes


def judge(case, expect, work):
    report = json.loads((work / "cells" / case / "order.json").read_text())
    misses = []
    if expect.get("no_break") and (report["breaks"]["n"] or report["breaks"]["p"]):
        misses.append(f"breaks {report['breaks']}, expected none")
    solution = work / "cells" / case / "place.z3.txt"
    values = dict(line.split() for line in solution.read_text().splitlines() if line.strip())
    toml_path = CASES / f"{case}.toml"
    devices = check_order.read_devices(CASES / f"{case}.cdl", check_order.read_fold_widths(toml_path))
    for between in expect.get("between", []):
        row = ROW[between["row"]]
        nodes = [gates for net, gates in diffusion_nodes(devices, values, row) if net == between["net"]]
        if len(nodes) != 1 or sorted(nodes[0]) != sorted(between["gates"]):
            misses.append(f"{between['net']} in the {between['row']} row lies beside {nodes}, expected one node between {between['gates']}")
    for contacts in expect.get("contacts", []):
        count = sum(1 for row in "np" for net, _ in diffusion_nodes(devices, values, row) if net == contacts["net"])
        if count != contacts["count"]:
            misses.append(f"{contacts['net']} has {count} diffusion nodes, expected {contacts['count']}")
    return misses


@pytest.mark.parametrize("case", sorted(p.stem for p in CASES.glob("*.toml")))
def test_case(case, tmp_path):
    spec = tomllib.loads((CASES / f"{case}.toml").read_text())
    expect = spec.get("expect", {})
    command = [str(GEC), "layout", "--cdl", str(CASES / f"{case}.cdl"), "--toml", str(CASES / f"{case}.toml"),
               "--out", str(tmp_path), "--python", sys.executable]
    if not expect.get("routing"):
        command.append("--place-only")
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    misses = []
    if run.returncode != 0:
        misses.append(f"gec failed: {run.stderr.strip()[-600:]}")
    else:
        misses += judge(case, expect, tmp_path)
    record = ROOT / "build" / "solver_cases"
    record.mkdir(parents=True, exist_ok=True)

    # both solvers on every stage of the build, table kept for make test to print
    table = record / f"{case}.table"
    table.unlink(missing_ok=True)
    command = [sys.executable, str(COMPARE), "--cdl", str(CASES / f"{case}.cdl"), "--cell-toml",
               str(CASES / f"{case}.toml"), "--case", case, "--table", str(table), str(tmp_path / "cells" / case)]
    if expect.get("routing"):
        command.insert(-1, "--route")
    misses += compare_misses(command, case, table)
    stats = sorted((tmp_path / "cells" / case).glob("*.json"))
    lines = [f"{case}: {'miss' if misses else 'pass'}"] + misses
    lines += [f"  {s.name} {' '.join(s.read_text().split())}" for s in stats if ".order" not in s.name
              and not s.name.startswith("order")]
    (record / f"{case}.txt").write_text("\n".join(lines) + "\n")
    judge_listed(case, misses)


def compare_misses(command, case, table):
    compared = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if compared.returncode == 5:
        return [line.split(" ", 2)[2] for line in compared.stdout.splitlines() if line.startswith("miss ")]
    if compared.returncode != 0:
        table.write_text(f"{case}: solver comparison failed: {compared.stderr.strip()[-600:]}\n")
        return [f"solver comparison failed: {compared.stderr.strip()[-600:]}"]
    return []


def judge_listed(case, misses, key=None):
    key = key or f"solver:{case}"
    listed = key in pending_keys()
    if misses:
        assert listed, f"{case} missed and is not listed as {key} in signoff/pending: {misses}"
    else:
        assert not listed, f"{case} passes but {key} is still listed in signoff/pending"


LIBRARY = ROOT / "cells"
BUILD = ROOT / "build" / "cells"


@pytest.mark.parametrize("cell", sorted(p.name for p in LIBRARY.iterdir() if (p / f"{p.name}.toml").exists()))
def test_library_cell(cell):
    # the build of make views is judged as it stands, so no library cell is solved twice
    folder = BUILD / cell
    cdl = LIBRARY / cell / f"{cell}.cdl"
    toml_path = LIBRARY / cell / f"{cell}.toml"
    misses = []
    if not (folder / "route.smt2").exists():
        misses.append(f"no routing in {folder}; make views builds it")
    record = ROOT / "build" / "solver_cases"
    record.mkdir(parents=True, exist_ok=True)
    table = record / f"{cell}.table"
    table.unlink(missing_ok=True)
    command = [sys.executable, str(COMPARE), "--cdl", str(cdl), "--cell-toml", str(toml_path), "--case", cell,
               "--route", "--table", str(table), str(folder)]
    misses += compare_misses(command, cell, table)
    report = folder / "report.txt"
    lines = [f"{cell}: {'miss' if misses else 'pass'}"] + misses
    if report.exists():
        lines += [f"  {line}" for line in report.read_text().splitlines()]
    (record / f"{cell}.txt").write_text("\n".join(lines) + "\n")
    judge_listed(cell, misses)


def widening_misses(report):
    """What keeps a build from showing R6: placed first at n sites, no order routed there, built at n + 1."""
    if not report.exists():
        return [f"{report} is missing; the build writes it"]
    values = {}
    rounds = []
    for line in report.read_text().splitlines():
        parts = line.split()
        if parts and parts[0] == "round":
            rounds.append(parts)
        elif len(parts) == 2:
            values[parts[0]] = parts[1]
    first, sites = int(values["first_placement_sites"]), int(values["sites"])
    misses = []
    if sites != first + 1:
        misses.append(f"first placed at {first} sites, built at {sites}")
    narrow = [r for r in rounds if int(r[3]) == first and r[4] in ("route", "count")]
    if not narrow or any(r[5] not in ("infeasible", "refuted") for r in narrow):
        misses.append(f"routing at {first} sites: {narrow}")
    if not any(int(r[3]) == sites and r[4] == "route" and r[5] == "routed" for r in rounds):
        misses.append(f"no routed round at {sites} sites")
    return misses


def judge_widening(cell, misses):
    judge_listed(cell, misses, key=f"solver:r6:{cell}")


def test_narrowest_unroutable_placement_widens_by_one_site():
    judge_widening("gec_puf_bit_1", widening_misses(BUILD / "gec_puf_bit_1" / "report.txt"))
