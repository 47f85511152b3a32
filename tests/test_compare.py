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


def result(status, cost=None, proven=None, solver="z3"):
    proven = status == "optimal" if proven is None else proven
    return compare.Result("place.1.4", solver, status, cost, proven, 10, 0.1)


def pair(first, second):
    return result(*first, solver="z3"), result(*second, solver="cpsat")


@pytest.mark.parametrize("first, second", [(10, 11), (11, 10)])
def test_unequal_proven_costs_miss_in_both_orders(first, second):
    miss = compare.stage_miss(*pair(("optimal", first), ("optimal", second)))
    assert miss == f"optimal cost differs (z3 {first}, cpsat {second})"


def test_equal_proven_costs_agree():
    assert compare.stage_miss(*pair(("optimal", 10), ("optimal", 10))) == ""


@pytest.mark.parametrize("first, second", [(("feasible", 9), ("optimal", 10)), (("optimal", 10), ("feasible", 9))])
def test_found_cost_below_proven_optimum_misses_in_both_orders(first, second):
    miss = compare.stage_miss(*pair(first, second))
    assert miss == f"found cost below the proven optimum (z3 {first[0]} {first[1]}, cpsat {second[0]} {second[1]})"


@pytest.mark.parametrize("found", [10, 12])
def test_found_cost_at_or_above_proven_optimum_agrees_in_both_orders(found):
    assert compare.stage_miss(*pair(("feasible", found), ("optimal", 10))) == ""
    assert compare.stage_miss(*pair(("optimal", 10), ("feasible", found))) == ""


def test_unproven_costs_agree():
    assert compare.stage_miss(*pair(("feasible", 9), ("feasible", 12))) == ""
    assert compare.stage_miss(*pair(("optimal", 9, False), ("optimal", 10, False))) == ""


@pytest.mark.parametrize("first, second", [("infeasible", "optimal"), ("feasible", "infeasible")])
def test_differing_satisfiability_misses_in_both_orders(first, second):
    cost = {"infeasible": None, "optimal": 5, "feasible": 5}
    assert "satisfiability differs" in compare.stage_miss(result(first, cost[first]), result(second, cost[second]))
    assert "satisfiability differs" in compare.stage_miss(result(second, cost[second]), result(first, cost[first]))


def test_undecided_solver_misses():
    assert compare.stage_miss(result("unknown"), result("infeasible")) == "undecided"
    assert compare.stage_miss(result("optimal", 5), result("unknown")) == "undecided"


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


def stats(status, cost, solver):
    return json.dumps({"solver": solver, "status": status, "cost": cost, "proven": status == "optimal", "count": 5,
                       "seconds": 0.5})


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
    (folder / "place.1.4.z3.json").write_text(stats("optimal", 67, "z3"))
    assert run(folder) == compare.EXIT_MISS
    out = capsys.readouterr().out
    assert "optimal (build)" in out
    assert "miss nand2 place.1.4: optimal cost differs (z3 67, cpsat 68)" in out


def test_routed_build_without_routing_file_misses(folder):
    assert run(folder, "--route") == compare.EXIT_MISS


def test_folder_without_placement_files_fails(tmp_path):
    assert run(tmp_path) == compare.EXIT_ERROR
    assert run(tmp_path / "absent") == compare.EXIT_ERROR


@pytest.mark.parametrize("found, miss", [(67, "found cost below the proven optimum (z3 feasible 67, cpsat optimal 68)"),
                                         (68, None)])
def test_placement_found_below_cpsat_optimum(folder, capsys, found, miss):
    (folder / "place.1.4.z3.json").write_text(stats("feasible", found, "z3"))
    code = run(folder)
    out = capsys.readouterr().out
    if miss is None:
        assert code == compare.EXIT_AGREE, out
    else:
        assert code == compare.EXIT_MISS
        assert f"miss nand2 place.1.4: {miss}\n" in out


@pytest.mark.parametrize("z3, cpsat, miss", [
    (("optimal", 70), ("optimal", 69), "optimal cost differs (z3 70, cpsat 69)"),
    (("optimal", 69), ("optimal", 70), "optimal cost differs (z3 69, cpsat 70)"),
    (("optimal", 69), ("optimal", 69), None),
    (("feasible", 68), ("optimal", 69), "found cost below the proven optimum (z3 feasible 68, cpsat optimal 69)"),
    (("optimal", 69), ("feasible", 68), "found cost below the proven optimum (z3 optimal 69, cpsat feasible 68)"),
    (("feasible", 69), ("optimal", 69), None),
    (("feasible", 70), ("optimal", 69), None),
    (("optimal", 69), ("feasible", 70), None),
])
def test_routing_costs_of_the_build(folder, capsys, z3, cpsat, miss):
    shutil.copy(CASES / "solver" / "route_shapes.smt2", folder / "route.smt2")
    (folder / "place.1.4.z3.json").write_text(stats("optimal", 68, "z3"))
    (folder / "route.z3.json").write_text(stats(*z3, "z3"))
    (folder / "route.cpsat.json").write_text(stats(*cpsat, "cpsat"))
    code = run(folder, "--route")
    out = capsys.readouterr().out
    if miss is None:
        assert code == compare.EXIT_AGREE, out
    else:
        assert code == compare.EXIT_MISS
        assert [line for line in out.splitlines() if line.startswith("miss ")] == [f"miss nand2 route: {miss}"]
