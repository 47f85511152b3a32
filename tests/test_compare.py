import importlib.util
import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("compare", ROOT / "solver" / "compare.py")
compare = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare)


def result(status, cost=None, proven=None):
    proven = status == "optimal" if proven is None else proven
    return compare.Result("place.1.4", "z3", status, cost, proven, 10, 0.1)


@pytest.mark.parametrize("first, second", [(10, 11), (11, 10)])
def test_unequal_proven_costs_miss_in_both_orders(first, second):
    assert "optimal cost differs" in compare.placement_miss(result("optimal", first), result("optimal", second))


def test_equal_costs_and_unproven_costs_agree():
    assert compare.placement_miss(result("optimal", 10), result("optimal", 10)) == ""
    assert compare.placement_miss(result("feasible", 12), result("optimal", 10)) == ""


@pytest.mark.parametrize("check", [compare.placement_miss, compare.routing_miss])
@pytest.mark.parametrize("first, second", [("infeasible", "optimal"), ("feasible", "infeasible")])
def test_differing_satisfiability_misses_in_both_orders(check, first, second):
    cost = {"infeasible": None, "optimal": 5, "feasible": 5}
    assert "satisfiability differs" in check(result(first, cost[first]), result(second, cost[second]))
    assert "satisfiability differs" in check(result(second, cost[second]), result(first, cost[first]))


@pytest.mark.parametrize("check", [compare.placement_miss, compare.routing_miss])
def test_undecided_solver_misses(check):
    assert check(result("unknown"), result("infeasible")) == "undecided"


@pytest.mark.parametrize("text", [
    "",
    "{not json",
    "[]",
    '{"status": "solved", "cost": 1, "count": 1, "seconds": 0.1, "proven": true}',
    '{"status": "optimal", "cost": null, "count": 1, "seconds": 0.1, "proven": true}',
    '{"status": "infeasible", "cost": null, "count": -1, "seconds": 0.1, "proven": false}',
    '{"status": "feasible", "cost": 3, "count": 1, "seconds": 0.1, "proven": true}',
    '{"status": "optimal", "cost": 3, "count": 1, "proven": true}',
])
def test_garbled_stats_fail(tmp_path, text):
    path = tmp_path / "stats.json"
    path.write_text(text)
    with pytest.raises(compare.InputError):
        compare.read_stats(path, "route", "z3")


def test_missing_stats_fail(tmp_path):
    with pytest.raises(compare.InputError, match="no stats file"):
        compare.read_stats(tmp_path / "absent.json", "route", "z3")


def run(folder, *extra):
    stick = CASES / "stick"
    return compare.main(["--cdl", str(stick / "nand2.cdl"), "--cell-toml", str(stick / "nand2.toml"), *extra,
                         str(folder)])


@pytest.fixture
def folder(tmp_path):
    shutil.copytree(CASES / "compare" / "nand2", tmp_path / "nand2")
    return tmp_path / "nand2"


def test_both_solvers_agree_on_a_placement(folder, capsys):
    assert run(folder) == compare.EXIT_AGREE
    table = capsys.readouterr().out
    assert "nand2  place.1.4  z3      optimal" in table
    assert "nand2  place.1.4  cpsat   optimal" in table
    assert "no route.smt2" in table
    assert json.loads((folder / "place.1.4.cpsat.json").read_text())["cost"] == 68


def test_garbled_build_stats_fail(folder):
    (folder / "place.1.4.z3.json").write_text('{"status": "optimal"')
    assert run(folder) == compare.EXIT_ERROR


def test_build_stats_are_reused(folder, capsys):
    stats = {"solver": "z3", "status": "optimal", "cost": 67, "proven": True, "count": 5, "seconds": 0.5}
    (folder / "place.1.4.z3.json").write_text(json.dumps(stats))
    assert run(folder) == compare.EXIT_MISS
    out = capsys.readouterr().out
    assert "optimal (build)" in out
    assert "miss nand2 place.1.4: optimal cost differs (z3 67, cpsat 68)" in out


def test_routed_build_without_routing_file_misses(folder):
    assert run(folder, "--route") == compare.EXIT_MISS


def test_folder_without_placement_files_fails(tmp_path):
    assert run(tmp_path) == compare.EXIT_ERROR
    assert run(tmp_path / "absent") == compare.EXIT_ERROR
