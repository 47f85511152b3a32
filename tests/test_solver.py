import contextlib
import importlib.util
import io
import json
import random
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest
import z3

ROOT = Path(__file__).resolve().parent.parent
SOLVE = ROOT / "solver" / "solve.py"
CHECK = ROOT / "solver" / "check_order.py"
CASES = ROOT / "tests" / "cases" / "solver"
ORDER = ROOT / "tests" / "cases" / "order"
MODES = ("minimize", "tighten")
SOLVERS = ("z3", "cpsat")

spec = importlib.util.spec_from_file_location("solve", SOLVE)
solve_module = importlib.util.module_from_spec(spec)
spec.loader.exec_module(solve_module)

SMALL_SOLUTION = """\
cost 6
pick true
spare false
x 4
y 0
z -4
"""


def solve(tmp_path, model, mode, config=None, solver="z3", finite=False):
    out = tmp_path / "solution.txt"
    stats = tmp_path / "stats.json"
    arguments = ["--solver", solver, "--mode", mode, "--out", str(out), "--stats", str(stats)]
    if finite:
        arguments.append("--finite")
    if config is not None:
        arguments += ["--config", str(config)]
    arguments.append(str(model))
    stderr = io.StringIO()
    with contextlib.redirect_stderr(stderr):
        code = solve_module.main(arguments)
    result = SimpleNamespace(returncode=code, stderr=stderr.getvalue())
    statistics = json.loads(stats.read_text()) if stats.exists() else None
    return result, out, statistics


@pytest.mark.parametrize("solver", SOLVERS)
@pytest.mark.parametrize("mode", MODES)
def test_small_model_reaches_known_optimum(tmp_path, solver, mode):
    result, out, statistics = solve(tmp_path, CASES / "small.smt2", mode, solver=solver)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == SMALL_SOLUTION
    assert statistics["solver"] == solver
    assert statistics["mode"] == mode
    assert statistics["status"] == "optimal"
    assert statistics["cost"] == 6
    assert statistics["proven"] is True
    assert statistics["count"] >= 0
    assert isinstance(statistics["seconds"], float)
    assert "optimal cost 6" in result.stderr


@pytest.mark.parametrize("solver", SOLVERS)
@pytest.mark.parametrize("mode", MODES)
def test_same_input_gives_same_answer_and_count(tmp_path, solver, mode):
    first, out, first_statistics = solve(tmp_path, CASES / "hard.smt2", mode, CASES / "budget_small.toml", solver)
    first_text = out.read_text() if out.exists() else None
    second, out, second_statistics = solve(tmp_path, CASES / "hard.smt2", mode, CASES / "budget_small.toml", solver)
    assert first.returncode == second.returncode
    assert (out.read_text() if out.exists() else None) == first_text
    assert first_statistics == dict(second_statistics, seconds=first_statistics["seconds"])


@pytest.mark.parametrize("solver", SOLVERS)
@pytest.mark.parametrize("mode", MODES)
def test_placement_solution_passes_order_check(tmp_path, solver, mode):
    result, out, statistics = solve(tmp_path, CASES / "nand2_place.smt2", mode, solver=solver)
    assert result.returncode == 0, result.stderr
    assert statistics["cost"] == 200 and statistics["proven"]
    report = tmp_path / "report.json"
    check = subprocess.run([sys.executable, str(CHECK), "--cdl", str(ORDER / "nand2.cdl"),
                            "--cell-toml", str(ORDER / "nand2.toml"), "--solution", str(out),
                            "--report", str(report)], capture_output=True, text=True, timeout=60)
    assert check.returncode == 0, check.stderr
    verdict = json.loads(report.read_text())
    assert verdict["breaks"] == {"n": 0, "p": 0}
    assert verdict["euler"] == {"n": True, "p": True}


@pytest.mark.parametrize("solver", SOLVERS)
@pytest.mark.parametrize("mode", MODES)
def test_infeasible_model_exits_3_and_leaves_no_solution(tmp_path, solver, mode):
    (tmp_path / "solution.txt").write_text("x 1\n")
    result, out, statistics = solve(tmp_path, CASES / "infeasible.smt2", mode, solver=solver)
    assert result.returncode == 3
    assert "infeasible" in result.stderr.splitlines()
    assert not out.exists()
    assert statistics["status"] == "infeasible"
    assert statistics["cost"] is None


@pytest.mark.parametrize("model", sorted((CASES / "bad").glob("*.smt2")), ids=lambda path: path.stem)
def test_model_outside_dialect_exits_1(tmp_path, model):
    (tmp_path / "solution.txt").write_text("x 1\n")
    result, out, statistics = solve(tmp_path, model, "minimize")
    assert result.returncode == 1, result.stderr
    assert str(model) in result.stderr
    assert not out.exists()
    assert statistics is None


@pytest.mark.parametrize("model, message", [
    ("nonlinear", "non-linear product"),
    ("div", "operator 'div'"),
    ("mod", "operator 'mod'"),
    ("quantifier", "quantifiers"),
    ("real_division", "sort Real"),
    ("no_cost", "no Int constant 'cost'"),
    ("bool_cost", "no Int constant 'cost'"),
    ("undeclared", "line 6"),
])
def test_dialect_error_names_the_reason(tmp_path, model, message):
    result, _, _ = solve(tmp_path, CASES / "bad" / f"{model}.smt2", "tighten")
    assert result.returncode == 1
    assert message in result.stderr


HEADER = """\
(set-logic QF_LIA)
(declare-const x Int)
(declare-const y Int)
(declare-const cost Int)
(assert (and (>= x 0) (<= x 3) (>= y 0) (<= y 3)))
"""


@pytest.mark.parametrize("body, message", [
    ("(assert (>= (+ x y) 1))\n(assert (> (* x y) 0))\n(assert (= cost (* x y)))\n", ":7: non-linear product 'x*y'"),
    ("(assert (>= (+ x y) 1))\n(assert (= cost (div (+ x y) 2)))\n", ":7: operator 'div'"),
    ("; a comment may hold | and \"\n(assert (= cost |x|))\n", ":7: quoted symbols"),
    ("(assert (= cost (+ x y)))\n(assert (> x (- 1 2.5)))\n", ":7: term of sort Real"),
])
def test_dialect_error_names_the_first_offending_line(tmp_path, body, message):
    model = tmp_path / "model.smt2"
    model.write_text(HEADER + body)
    for solver in SOLVERS:
        result, _, _ = solve(tmp_path, model, "minimize", solver=solver)
        assert result.returncode == 1
        assert message in result.stderr


def test_comment_may_hold_quotes(tmp_path):
    model = tmp_path / "model.smt2"
    model.write_text(HEADER + "; a comment may hold | and \"\n(assert (= cost (+ x y 1))) ; and here |\n")
    for solver in SOLVERS:
        result, _, statistics = solve(tmp_path, model, "minimize", solver=solver)
        assert result.returncode == 0, result.stderr
        assert statistics["cost"] == 1


def test_missing_model_exits_2(tmp_path):
    (tmp_path / "solution.txt").write_text("x 1\n")
    result, out, _ = solve(tmp_path, CASES / "absent.smt2", "minimize")
    assert result.returncode == 2
    assert "absent.smt2" in result.stderr
    assert not out.exists()


def test_missing_config_exits_2(tmp_path):
    result, out, _ = solve(tmp_path, CASES / "small.smt2", "minimize", config=CASES / "absent.toml")
    assert result.returncode == 2
    assert not out.exists()


@pytest.mark.parametrize("config", ["budget_zero", "budget_negative", "budget_no_tighten", "budget_no_place", "budget_no_route",
                                    "budget_garbled"])
def test_bad_config_exits_1(tmp_path, config):
    result, out, _ = solve(tmp_path, CASES / "small.smt2", "minimize", config=CASES / f"{config}.toml")
    assert result.returncode == 1, result.stderr
    assert not out.exists()


@pytest.mark.parametrize("solver", SOLVERS)
def test_command_line_solves_and_reports(tmp_path, solver):
    out = tmp_path / "solution.txt"
    result = subprocess.run([sys.executable, str(SOLVE), "--solver", solver, "--mode", "minimize",
                             "--out", str(out), str(CASES / "small.smt2")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == SMALL_SOLUTION
    assert f"solve.py: {solver} minimize optimal cost 6" in result.stderr


@pytest.mark.parametrize("arguments", [
    ["--mode", "minimize", "--out", "x.txt", "model.smt2"],
    ["--solver", "z3", "--mode", "fastest", "--out", "x.txt", "model.smt2"],
    ["--solver", "gurobi", "--mode", "minimize", "--out", "x.txt", "model.smt2"],
    ["--solver", "z3", "--mode", "minimize", "model.smt2"],
])
def test_usage_error_exits_1(tmp_path, arguments):
    result = subprocess.run([sys.executable, str(SOLVE)] + arguments, capture_output=True, text=True,
                            cwd=tmp_path, timeout=60)
    assert result.returncode == 1
    assert "usage" in result.stderr


@pytest.mark.parametrize("solver", SOLVERS)
@pytest.mark.parametrize("mode", MODES)
def test_budget_too_small_for_any_solution_exits_4(tmp_path, solver, mode):
    (tmp_path / "solution.txt").write_text("x 1\n")
    result, out, statistics = solve(tmp_path, CASES / "hard.smt2", mode, CASES / "budget_tiny.toml", solver)
    assert result.returncode == 4, result.stderr
    assert "unknown" in result.stderr
    assert not out.exists()
    assert statistics["status"] == "unknown"
    assert statistics["cost"] is None
    assert statistics["proven"] is False


@pytest.mark.parametrize("solver", SOLVERS)
def test_minimize_without_proof_exits_4(tmp_path, solver):
    result, out, statistics = solve(tmp_path, CASES / "hard.smt2", "minimize", CASES / "budget_small.toml", solver)
    assert result.returncode == 4
    assert not out.exists()
    assert statistics["status"] == "unknown"


@pytest.mark.parametrize("solver", SOLVERS)
def test_tighten_keeps_best_found_when_budget_runs_out(tmp_path, solver):
    result, out, statistics = solve(tmp_path, CASES / "hard.smt2", "tighten", CASES / "budget_small.toml", solver)
    assert result.returncode == 0, result.stderr
    assert statistics["status"] == "feasible"
    assert statistics["proven"] is False
    values = dict(line.split() for line in out.read_text().splitlines())
    assert sorted(values) == ["cost"] + [f"x{index}" for index in range(9)]
    assert int(values["cost"]) == statistics["cost"]
    assert statistics["cost"] > 71
    weights = [1, 3, 5, 2, 4, 1, 3, 5, 2]
    columns = [int(values[f"x{index}"]) for index in range(9)]
    assert len(set(columns)) == 9 and all(0 <= column <= 9 for column in columns)
    assert sum(weight * column for weight, column in zip(weights, columns)) == statistics["cost"]


def test_tighten_budget_covers_the_whole_loop(tmp_path):
    # probes past the best stop the loop once their shares are spent, so the count may stay below
    # the budget, never above it by more than the last check's overshoot
    result, _, statistics = solve(tmp_path, CASES / "hard.smt2", "tighten", config=CASES / "budget_loop.toml")
    assert result.returncode == 0
    assert statistics["proven"] is False
    assert 0 < statistics["count"] <= 1_010_000


@pytest.mark.parametrize("solver, mode, message", [("z3", "minimize", "cost has no lower bound"),
                                                   ("z3", "tighten", "cost has no lower bound"),
                                                   ("cpsat", "minimize", "no bound on 'x'")])
def test_unbounded_cost_exits_1(tmp_path, solver, mode, message):
    result, out, _ = solve(tmp_path, CASES / "unbounded.smt2", mode, solver=solver)
    assert result.returncode == 1
    assert message in result.stderr
    assert not out.exists()


def test_repeated_solves_in_one_process_count_alike():
    config = solve_module.load_config(solve_module.DEFAULT_CONFIG)
    model = solve_module.load_model(CASES / "small.smt2")
    for mode in MODES:
        counts = [solve_module.solve_z3(model, mode, config).count for _ in range(2)]
        assert counts[0] == counts[1] > 0


@pytest.mark.parametrize("model", ["nonlinear", "div", "real_literal"])
def test_cpsat_rejects_model_outside_dialect(tmp_path, model):
    result, out, _ = solve(tmp_path, CASES / "bad" / f"{model}.smt2", "minimize", solver="cpsat")
    assert result.returncode == 1
    assert not out.exists()


@pytest.mark.parametrize("seed", range(4))
def test_cpsat_translation_agrees_with_z3_on_random_models(tmp_path, seed):
    generator = random.Random(seed)
    config = solve_module.load_config(solve_module.DEFAULT_CONFIG)
    for index in range(25):
        path = tmp_path / f"random_{index}.smt2"
        path.write_text(random_model(generator))
        model = solve_module.load_model(path)
        reference = solve_module.solve_z3(model, "minimize", config)
        outcome = solve_module.solve_cpsat(model, "minimize", config)
        assert (outcome.status, outcome.cost) == (reference.status, reference.cost), path.read_text()
        if outcome.values is not None:
            assert satisfies(model, outcome.values), path.read_text()


def random_model(generator):
    ints = [f"i{index}" for index in range(generator.randint(1, 4))]
    bools = [f"b{index}" for index in range(generator.randint(1, 3))]
    relations = ["<=", "<", ">=", ">", "="]

    def literal():
        value = generator.randint(-5, 5)
        return str(value) if value >= 0 else f"(- {-value})"

    def integer(depth):
        if depth <= 0 or generator.random() < 0.3:
            return generator.choice(ints) if generator.random() < 0.7 else literal()
        form = generator.choice(["+", "-", "negate", "*", "ite"])
        if form == "negate":
            return f"(- {integer(depth - 1)})"
        if form == "*":
            return f"(* {generator.randint(-3, 3)} {integer(depth - 1)})"
        if form == "ite":
            return f"(ite {boolean(depth - 1)} {integer(depth - 1)} {integer(depth - 1)})"
        return f"({form} {integer(depth - 1)} {integer(depth - 1)})"

    def boolean(depth):
        if depth <= 0 or generator.random() < 0.25:
            if generator.random() < 0.5:
                return generator.choice(bools + ["true", "false"])
            return f"({generator.choice(relations)} {integer(0)} {integer(0)})"
        form = generator.choice(["and", "or", "not", "=>", "ite", "relation", "same", "differ", "distinct", "equal3"])
        if form in ("and", "or"):
            return f"({form} {' '.join(boolean(depth - 1) for _ in range(generator.randint(1, 3)))})"
        if form == "not":
            return f"(not {boolean(depth - 1)})"
        if form in ("=>", "same", "differ"):
            operator = {"=>": "=>", "same": "=", "differ": "distinct"}[form]
            return f"({operator} {boolean(depth - 1)} {boolean(depth - 1)})"
        if form == "ite":
            return f"(ite {boolean(depth - 1)} {boolean(depth - 1)} {boolean(depth - 1)})"
        if form == "distinct":
            return f"(distinct {' '.join(integer(depth - 1) for _ in range(generator.randint(2, 3)))})"
        if form == "equal3":
            return f"(= {integer(depth - 1)} {integer(depth - 1)} {integer(depth - 1)})"
        return f"({generator.choice(relations)} {integer(depth - 1)} {integer(depth - 1)})"

    lines = ["(set-logic QF_LIA)"]
    lines += [f"(declare-const {name} Int)" for name in ints]
    lines += [f"(declare-const {name} Bool)" for name in bools]
    lines.append("(declare-const cost Int)")
    for name in ints:
        lines.append(f"(assert (and (<= {literal()} {name}) (<= {name} {generator.randint(2, 8)})))")
    lines += [f"(assert {boolean(3)})" for _ in range(generator.randint(1, 4))]
    lines.append(f"(assert (= cost {integer(3)}))")
    return "\n".join(lines) + "\n"


def satisfies(model, values):
    context = z3.Context()
    checker = z3.Solver(ctx=context)
    checker.add(solve_module.z3_assertions(model, z3, context))
    for name, value in values.items():
        constant = z3.Int(name, context) if model.constants[name] == "Int" else z3.Bool(name, context)
        checker.add(constant == value)
    return checker.check() == z3.sat


@pytest.mark.parametrize("solver", SOLVERS)
@pytest.mark.parametrize("mode", MODES)
def test_route_shapes_reach_known_optimum(tmp_path, solver, mode):
    result, out, statistics = solve(tmp_path, CASES / "route_shapes.smt2", mode, solver=solver)
    assert result.returncode == 0, result.stderr
    assert (statistics["status"], statistics["cost"], statistics["proven"]) == ("optimal", 69, True)
    model = solve_module.load_model(CASES / "route_shapes.smt2")
    values = {}
    for line in out.read_text().splitlines():
        name, value = line.split()
        values[name] = value == "true" if model.constants[name] == "Bool" else int(value)
    assert sorted(values) == sorted(model.constants)
    assert satisfies(model, values)


# finite-domain placement checks

@pytest.mark.parametrize("solver", SOLVERS)
def test_finite_reaches_known_optimum(tmp_path, solver):
    result, out, statistics = solve(tmp_path, CASES / "small_bounded.smt2", "tighten", solver=solver, finite=True)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == SMALL_SOLUTION
    assert statistics["finite"] is True
    assert (statistics["status"], statistics["cost"], statistics["proven"]) == ("optimal", 6, True)


@pytest.mark.parametrize("solver", SOLVERS)
def test_finite_infeasible_exits_3(tmp_path, solver):
    result, out, statistics = solve(tmp_path, CASES / "infeasible_bounded.smt2", "tighten", solver=solver, finite=True)
    assert result.returncode == 3
    assert not out.exists()
    assert statistics["status"] == "infeasible"


def test_finite_uses_the_placement_limit(tmp_path):
    # budget_place_wide gives 1 million to placement, short of the 2.9 million that the proof
    # takes, and 1,000 to routing, too few for a first solution
    config = CASES / "budget_place_wide.toml"
    result, _, statistics = solve(tmp_path, CASES / "hard_bounded.smt2", "tighten", config, finite=True)
    assert result.returncode == 0, result.stderr
    assert statistics["proven"] is False
    assert 1_000 < statistics["count"] <= 1_010_000
    assert statistics["steps"][-1][0] == statistics["cost"]
    result, _, statistics = solve(tmp_path, CASES / "hard_bounded.smt2", "tighten", config)
    assert result.returncode == 4, result.stderr


def test_finite_without_any_solution_in_budget_exits_4(tmp_path):
    result, out, statistics = solve(tmp_path, CASES / "hard_bounded.smt2", "tighten", CASES / "budget_tiny.toml",
                                    finite=True)
    assert result.returncode == 4
    assert not out.exists()
    assert statistics["status"] == "unknown"


def test_finite_needs_bounds_on_every_int(tmp_path):
    result, out, _ = solve(tmp_path, CASES / "small.smt2", "tighten", finite=True)
    assert result.returncode == 1
    assert "constant bounds" in result.stderr
    assert not out.exists()


def test_finite_refuses_minimize(tmp_path):
    result, out, _ = solve(tmp_path, CASES / "small_bounded.smt2", "minimize", finite=True)
    assert result.returncode == 1
    assert "--finite" in result.stderr


def test_solution_that_breaks_an_assertion_is_refused():
    import z3
    model = solve_module.load_model(CASES / "small.smt2")
    context = z3.Context()
    assertions = solve_module.z3_assertions(model, z3, context)
    good = solve_module.solve_z3(model, "minimize", solve_module.load_config(solve_module.DEFAULT_CONFIG)).values
    assert solve_module.z3_rejects(assertions, model, good, z3, context) is None
    bad = dict(good, cost=good["cost"] + 1)
    assert solve_module.z3_rejects(assertions, model, bad, z3, context) is not None
