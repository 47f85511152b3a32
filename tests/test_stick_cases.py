"""Solver cases: the worked examples of the reference documents and the library's routing cases.

A case that the generator misses must be listed in signoff/pending as solver:CASE, and the row's
reason must begin with the kinds of its misses (for example "undecided: ..."). A crash, a failed
comparison or a missing report fails whether the case is listed or not, and a listed case that
passes is a stale row and fails.
"""

import json
import re
import subprocess
import sys
import tomllib
from itertools import permutations
from pathlib import Path
from typing import NamedTuple

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stick"
GEC = ROOT / "target" / "release" / "gec"
COMPARE = ROOT / "solver" / "compare.py"
sys.path.insert(0, str(ROOT / "solver"))
import check_order  # noqa: E402

sys.path.insert(0, str(ROOT / "tools"))
import pair_cap  # noqa: E402

ROW = {"nmos": "n", "pmos": "p"}

# misses that no pending row can excuse
HARD = ("gec failed", "solver comparison failed", "garbled comparison", "missing report")
GEC_MISSES = [
    (re.compile(r"gec: \S+: no routable placement up to (\d+) sites\Z"), "no order routes up to {} sites"),
    (re.compile(r"gec: \S+: no placement within (\d+) sites\Z"), "no placement up to {} sites"),
]
COMPARE_KINDS = {
    "undecided": "undecided",
    "satisfiability differs": "solvers disagree",
    "optimal cost differs": "solvers disagree",
    "found cost below the proven optimum": "solvers disagree",
    "cpsat solution fails the order check": "cpsat order check",
}


class Miss(NamedTuple):
    kind: str
    text: str


def pending_rows(path=ROOT / "signoff" / "pending"):
    return pair_cap.read_pending(Path(path))


def listed_kinds(reason):
    """The kinds of miss that a solver row records, the comma-separated words before its first colon."""
    head, colon, _ = reason.partition(":")
    if not colon:
        return set()
    return {kind.strip() for kind in head.split(",") if kind.strip()}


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


def row_trails(devices, row):
    """The gate sequences of every trail that passes each device of the row once."""
    graph = check_order.build_graphs(devices)[row]
    size = graph.number_of_edges()
    found = set()

    def walk(node, used, gates):
        if len(gates) == size:
            found.add(tuple(gates))
            return
        for _, other, key, data in graph.edges(node, keys=True, data=True):
            if key not in used:
                walk(other, used | {key}, gates + [data["gate"]])

    for node in graph.nodes:
        walk(node, frozenset(), [])
    return found


def shared_orders(devices):
    """Gate orders without a break: a trail of the pull-down row and of the pull-up row alike."""
    return row_trails(devices, "n") & row_trails(devices, "p")


def placed_order(devices, values, row):
    return tuple(gate for _, gate in sorted((int(values[f"col_{d.smt}"]), d.gate) for d in devices if d.row == row))


def case_devices(case):
    return check_order.read_devices(CASES / f"{case}.cdl", check_order.read_fold_widths(CASES / f"{case}.toml"))


def judge(case, expect, work):
    report = json.loads((work / "cells" / case / "order.json").read_text())
    misses = []
    if expect.get("no_break") and (report["breaks"]["n"] or report["breaks"]["p"]):
        misses.append(Miss("break", f"breaks {report['breaks']}, expected none"))
    solution = work / "cells" / case / "place.z3.txt"
    values = dict(line.split() for line in solution.read_text().splitlines() if line.strip())
    devices = case_devices(case)
    if expect.get("no_break"):
        orders = {row: placed_order(devices, values, row) for row in "np"}
        valid = shared_orders(devices)
        if orders["n"] != orders["p"]:
            misses.append(Miss("invalid order", f"the rows hold different gate orders {orders}"))
        elif not {orders["n"], orders["n"][::-1]} & valid:
            misses.append(Miss("invalid order", f"gate order {orders['n']} is not among the {len(valid)} shared orders"))
    for between in expect.get("between", []):
        row = ROW[between["row"]]
        nodes = [gates for net, gates in diffusion_nodes(devices, values, row) if net == between["net"]]
        if len(nodes) != 1 or sorted(nodes[0]) != sorted(between["gates"]):
            misses.append(Miss("diffusion node", f"{between['net']} in the {between['row']} row lies beside {nodes}, "
                               f"expected one node between {between['gates']}"))
    for contacts in expect.get("contacts", []):
        count = sum(1 for row in "np" for net, _ in diffusion_nodes(devices, values, row) if net == contacts["net"])
        if count != contacts["count"]:
            misses.append(Miss("diffusion node", f"{contacts['net']} has {count} diffusion nodes, expected {contacts['count']}"))
    return misses


def gec_miss(stderr):
    """A build that ends with no order routed is a miss of its kind, anything else a crash."""
    lines = stderr.strip().splitlines()
    last = lines[-1].strip() if lines else ""
    for pattern, kind in GEC_MISSES:
        match = pattern.match(last)
        if match:
            return Miss(kind.format(match.group(1)), last)
    return Miss("gec failed", stderr.strip()[-600:])


WORKED = sorted(p.stem for p in CASES.glob("*.toml")
                if tomllib.loads(p.read_text()).get("expect", {}).get("no_break"))


@pytest.mark.parametrize("case", WORKED)
def test_reference_orders_are_shared_orders(case):
    expect = tomllib.loads((CASES / f"{case}.toml").read_text())["expect"]
    valid = shared_orders(case_devices(case))
    assert valid, f"{case}: no gate order without a break"
    for order in expect.get("reference_orders", []):
        assert tuple(order) in valid, f"{case}: the reference order {order} is not among {sorted(valid)}"


def test_shared_orders_of_the_method_example():
    # F = (AB)+E+(CD) of the method's step 2, counted from the two trail sets
    valid = shared_orders(case_devices("f_ab_e_cd"))
    assert ("A", "B", "E", "D", "C") in valid and ("C", "D", "E", "B", "A") in valid
    assert ("A", "E", "B", "D", "C") not in valid
    assert all(order[::-1] in valid for order in valid)


def test_trails_of_a_row():
    two = [check_order.Device(name, name, "n", drain, gate, source, 1)
           for name, drain, gate, source in [("MA", "y", "A", "m"), ("MB", "m", "B", "vss")]]
    assert row_trails(two, "n") == {("A", "B"), ("B", "A")}
    star = [check_order.Device(name, name, "n", "y", gate, "vss", 1) for name, gate in [("MA", "A"), ("MB", "B"), ("MC", "C")]]
    assert row_trails(star, "n") == set(permutations("ABC"))
    apart = two + [check_order.Device("MC", "MC", "n", "q", "C", "r", 1)]
    assert row_trails(apart, "n") == set()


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
        misses.append(gec_miss(run.stderr))
    else:
        misses += judge(case, expect, tmp_path)
    record = ROOT / "build" / "solver_cases"
    record.mkdir(parents=True, exist_ok=True)

    # both solvers on every stage of the build, table kept for make test to print
    table = record / f"{case}.table"
    table.unlink(missing_ok=True)
    command = [sys.executable, str(COMPARE), "--cdl", str(CASES / f"{case}.cdl"), "--cell-toml",
               str(CASES / f"{case}.toml"), "--case", case, "--table", str(table), str(tmp_path / "cells" / case)]
    # an order that never routed leaves no routing to compare, and its pending row says so
    if expect.get("routing") and not any(m.kind.startswith("no order routes") for m in misses):
        command.insert(-1, "--route")
    misses += compare_misses(command, case, table)
    stats = sorted((tmp_path / "cells" / case).glob("*.json"))
    lines = [f"{case}: {'miss' if misses else 'pass'}"] + [f"{m.kind}: {m.text}" for m in misses]
    lines += [f"  {s.name} {' '.join(s.read_text().split())}" for s in stats if ".order" not in s.name
              and not s.name.startswith("order")]
    (record / f"{case}.txt").write_text("\n".join(lines) + "\n")
    judge_listed(case, misses)


def compare_kinds(text):
    """The kinds of a miss line of compare.py, read from the verdicts after its stage."""
    stage, colon, verdicts = text.partition(": ")
    kinds = []
    for verdict in verdicts.split("; ") if colon else [""]:
        kind = next((kind for start, kind in COMPARE_KINDS.items() if verdict.startswith(start)), "garbled comparison")
        kinds.append(kind)
    return kinds


def compare_misses(command, case, table):
    compared = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if compared.returncode == 5:
        texts = [line.split(" ", 2)[2] for line in compared.stdout.splitlines() if line.startswith("miss ")]
        if not texts:
            return [Miss("garbled comparison", f"compare.py ended with code 5 and no miss line: {compared.stdout[-600:]}")]
        return [Miss(kind, text) for text in texts for kind in compare_kinds(text)]
    if compared.returncode != 0:
        table.write_text(f"{case}: solver comparison failed: {compared.stderr.strip()[-600:]}\n")
        return [Miss("solver comparison failed", compared.stderr.strip()[-600:])]
    return []


def listed_problem(key, misses, rows):
    """Why a case's misses and its pending row disagree, or an empty string where they agree."""
    hard = [m for m in misses if m.kind in HARD]
    if hard:
        return f"{key}: {hard[0].kind}, which no pending row excuses: {hard[0].text}"
    if key not in rows:
        return f"{key} is not listed in signoff/pending: {misses}" if misses else ""
    if not misses:
        return f"{key} passes but is still listed in signoff/pending"
    listed = listed_kinds(rows[key])
    found = {m.kind for m in misses}
    if found != listed:
        return f"{key} records {sorted(listed)} but the misses are {sorted(found)}: {misses}"
    return ""


def judge_listed(case, misses, key=None):
    key = key or f"solver:{case}"
    problem = listed_problem(key, misses, pending_rows())
    assert not problem, problem


LIBRARY = ROOT / "cells"
BUILD = ROOT / "build" / "cells"


def built_cells(makefile=ROOT / "Makefile"):
    """The cells that make views builds: the CELLS line of the Makefile."""
    for line in makefile.read_text().splitlines():
        if line.startswith("CELLS :="):
            return line.split(":=", 1)[1].split()
    raise AssertionError(f"{makefile} has no CELLS line")


def test_every_cell_folder_is_built_or_pending():
    rows = pending_rows()
    folders = sorted(p.name for p in LIBRARY.iterdir() if (p / f"{p.name}.toml").exists())
    left = [cell for cell in folders if cell not in built_cells() and f"plan:cell:{cell}" not in rows]
    assert not left, f"cells neither built nor on signoff/pending: {left}"
    assert all(cell in folders for cell in built_cells())


def test_built_cells_reads_the_cells_line(tmp_path):
    makefile = tmp_path / "Makefile"
    makefile.write_text("GEC := gec\nCELLS := a b\n")
    assert built_cells(makefile) == ["a", "b"]
    makefile.write_text("CELL := a b\n")
    with pytest.raises(AssertionError):
        built_cells(makefile)


@pytest.mark.parametrize("cell", built_cells())
def test_library_cell(cell):
    # the build of make views is judged as it stands, so no library cell is solved twice
    folder = BUILD / cell
    cdl = LIBRARY / cell / f"{cell}.cdl"
    toml_path = LIBRARY / cell / f"{cell}.toml"
    # a composed cell's placement and routing models are those of its half, which the build
    # writes beside them as a schematic and TOML of its own
    compose = tomllib.loads(toml_path.read_text()).get("compose", {})
    if compose.get("build") == "composed":
        cdl = folder / f"{cell}_half.cdl"
        toml_path = folder / f"{cell}_half.toml"
    misses = []
    if not (folder / "route.smt2").exists():
        misses.append(Miss("missing report", f"no routing in {folder}; make views builds it"))
    record = ROOT / "build" / "solver_cases"
    record.mkdir(parents=True, exist_ok=True)
    table = record / f"{cell}.table"
    table.unlink(missing_ok=True)
    command = [sys.executable, str(COMPARE), "--cdl", str(cdl), "--cell-toml", str(toml_path), "--case", cell,
               "--route", "--table", str(table), str(folder)]
    misses += compare_misses(command, cell, table)
    report = folder / "report.txt"
    lines = [f"{cell}: {'miss' if misses else 'pass'}"] + [f"{m.kind}: {m.text}" for m in misses]
    if report.exists():
        lines += [f"  {line}" for line in report.read_text().splitlines()]
    (record / f"{cell}.txt").write_text("\n".join(lines) + "\n")
    judge_listed(cell, misses)


ROUND = re.compile(r"round (\d+) sites (\d+) (place|count|route) (\S+)")
REPORT_VALUES = ("sites", "first_placement_sites")


def read_report(report):
    """The site counts and rounds of a build report, or a missing-report miss."""
    if not report.exists():
        return None, None, Miss("missing report", f"{report} is missing; the build writes it")
    values = {}
    rounds = []
    for line in report.read_text().splitlines():
        parts = line.split()
        match = ROUND.match(line)
        if match:
            rounds.append((int(match.group(2)), match.group(3), match.group(4)))
        elif len(parts) == 2 and parts[0] in REPORT_VALUES:
            if not parts[1].isdigit():
                return None, None, Miss("missing report", f"{report}: {line!r} has no site count")
            values[parts[0]] = int(parts[1])
    absent = [name for name in REPORT_VALUES if name not in values]
    if absent or not rounds:
        return None, None, Miss("missing report", f"{report} lacks {absent or 'rounds'}")
    return values, rounds, None


def widening_misses(report):
    """What keeps a build from showing R6: placed first at n sites, no order routed there, built at n + 1."""
    values, rounds, missing = read_report(report)
    if missing:
        return [missing]
    first, sites = values["first_placement_sites"], values["sites"]
    misses = []
    if sites != first + 1:
        misses.append(Miss("no widening", f"first placed at {first} sites, built at {sites}"))
    narrow = [r for r in rounds if r[0] == first and r[1] in ("route", "count")]
    if not narrow or any(r[2] not in ("infeasible", "refuted") for r in narrow):
        misses.append(Miss("no widening", f"routing at {first} sites: {narrow}"))
    if (sites, "route", "routed") not in rounds:
        misses.append(Miss("no widening", f"no routed round at {sites} sites"))
    return misses


def judge_widening(cell, misses):
    judge_listed(cell, misses, key=f"solver:r6:{cell}")


def start_misses(report, min_sites):
    """What keeps a build from starting at min_sites: a round below it, or no routed round at it."""
    values, rounds, missing = read_report(report)
    if missing:
        return [missing]
    misses = []
    below = [r for r in rounds if r[0] < min_sites]
    if below:
        misses.append(Miss("below min_sites", f"rounds below {min_sites} sites: {below}"))
    if values["first_placement_sites"] != min_sites or values["sites"] != min_sites:
        misses.append(Miss("wider than min_sites", f"first placed at {values['first_placement_sites']} sites, "
                           f"built at {values['sites']}, min_sites {min_sites}"))
    elif (min_sites, "route", "routed") not in rounds:
        misses.append(Miss("wider than min_sites", f"no routed round at {min_sites} sites"))
    return misses


# each cell's generator input is NAME/NAME.toml; NAME.char.toml beside it is the characteriser's
STARTED = sorted(p.parent.name for p in LIBRARY.glob("*/*.toml") if p.stem == p.parent.name
                 and "min_sites" in tomllib.loads(p.read_text())["cell"])


@pytest.mark.parametrize("cell", STARTED)
def test_build_starts_at_min_sites(cell):
    # R6 on these cells is shown by the routed NAND2 case, because their search starts where a
    # recorded run found the first routable width
    min_sites = tomllib.loads((LIBRARY / cell / f"{cell}.toml").read_text())["cell"]["min_sites"]
    judge_listed(cell, start_misses(BUILD / cell / "report.txt", min_sites), key=f"solver:start:{cell}")


# the judge of listed misses
JUDGED_ROWS = {"solver:slow": "undecided: z3 finds no routing", "solver:wide": "no order routes up to 13 sites: none routes",
        "solver:two": "undecided, solvers disagree: both", "solver:bare": "no kind given"}


@pytest.mark.parametrize("key, misses, verdict", [
    ("solver:slow", [Miss("undecided", "route: undecided")], ""),
    ("solver:wide", [Miss("no order routes up to 13 sites", "gec: x: no routable placement up to 13 sites")], ""),
    ("solver:two", [Miss("solvers disagree", "a"), Miss("undecided", "b")], ""),
    ("solver:slow", [Miss("gec failed", "panicked")], "no pending row excuses"),
    ("solver:slow", [Miss("solver comparison failed", "traceback")], "no pending row excuses"),
    ("solver:slow", [Miss("missing report", "no routing")], "no pending row excuses"),
    ("solver:slow", [Miss("undecided", "x"), Miss("garbled comparison", "y")], "no pending row excuses"),
    ("solver:slow", [Miss("solvers disagree", "optimal cost differs")], "records"),
    ("solver:wide", [Miss("no order routes up to 14 sites", "up to 14")], "records"),
    ("solver:two", [Miss("undecided", "b")], "records"),
    ("solver:bare", [Miss("undecided", "b")], "records"),
    ("solver:slow", [], "still listed"),
    ("solver:other", [Miss("undecided", "x")], "not listed"),
    ("solver:other", [Miss("gec failed", "x")], "no pending row excuses"),
    ("solver:other", [], ""),
])
def test_listed_misses_match_their_row(key, misses, verdict):
    problem = listed_problem(key, misses, JUDGED_ROWS)
    assert (verdict in problem) if verdict else problem == "", problem


@pytest.mark.parametrize("stderr, kind", [
    ("solve.py: z3\ngec: cell: no routable placement up to 13 sites\n", "no order routes up to 13 sites"),
    ("gec: cell: no placement within 7 sites", "no placement up to 7 sites"),
    ("gec: cell: no routable placement up to 13 sites\nthread 'main' panicked", "gec failed"),
    ("gec: solver z3 on place.1.4.smt2 ended with code 3 (4 is unknown or the count limit)", "gec failed"),
    ("", "gec failed"),
])
def test_gec_endings(stderr, kind):
    assert gec_miss(stderr).kind == kind


@pytest.mark.parametrize("text, kinds", [
    ("route: undecided", ["undecided"]),
    ("place.1.4: optimal cost differs (z3 67, cpsat 68)", ["solvers disagree"]),
    ("place.1.4: satisfiability differs (z3 infeasible, cpsat optimal)", ["solvers disagree"]),
    ("route: found cost below the proven optimum (z3 optimal 69, cpsat feasible 68)", ["solvers disagree"]),
    ("place.1.4: undecided; cpsat solution fails the order check (gate-mismatch column 0)", ["undecided", "cpsat order check"]),
    ("route: something new", ["garbled comparison"]),
    ("place.1.4: undecided; something new", ["undecided", "garbled comparison"]),
    ("undecided", ["garbled comparison"]),
])
def test_compare_kinds(text, kinds):
    assert compare_kinds(text) == kinds


def test_pending_reasons(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# comment\nsolver:a  undecided: z3 stops\n\nsolver:b  no order routes up to 13 sites, undecided: x\n")
    rows = pending_rows(pending)
    assert listed_kinds(rows["solver:a"]) == {"undecided"}
    assert listed_kinds(rows["solver:b"]) == {"no order routes up to 13 sites", "undecided"}


def write_report(path, sites, first, rounds):
    path.write_text(f"cell c\nsites {sites}\nwidth_um 1.0\nfirst_placement_sites {first}\n"
                    + "".join(f"round {index} sites {line}\n" for index, line in enumerate(rounds, 1)))
    return path


def test_widening_and_start_reports(tmp_path):
    widened = write_report(tmp_path / "widened.txt", 5, 4, ["4 place optimal cost 68", "4 route infeasible infeasible",
                                                           "5 place optimal cost 85", "5 route routed optimal cost 3"])
    assert widening_misses(widened) == []
    assert [m.kind for m in start_misses(widened, 4)] == ["wider than min_sites"]
    assert [m.kind for m in start_misses(widened, 5)] == ["below min_sites", "wider than min_sites"]
    twice = write_report(tmp_path / "twice.txt", 6, 4, ["4 route infeasible infeasible", "5 route infeasible infeasible",
                                                       "6 route routed optimal cost 3"])
    assert widening_misses(twice) and all(m.kind == "no widening" for m in widening_misses(twice))
    started = write_report(tmp_path / "started.txt", 12, 12, ["12 place optimal cost 589", "12 route routed optimal cost 1"])
    assert start_misses(started, 12) == []
    assert [m.kind for m in start_misses(started, 11)] == ["wider than min_sites"]
    unrouted = write_report(tmp_path / "unrouted.txt", 12, 12, ["12 place optimal cost 589", "12 route infeasible infeasible"])
    assert [m.kind for m in start_misses(unrouted, 12)] == ["wider than min_sites"]


@pytest.mark.parametrize("text", [None, "", "cell c\nsites twelve\nfirst_placement_sites 12\nround 1 sites 12 route routed\n",
                                  "cell c\nsites 12\nround 1 sites 12 route routed\n", "cell c\nsites 12\nfirst_placement_sites 12\n"])
def test_missing_or_garbled_report_fails(tmp_path, text):
    report = tmp_path / "report.txt"
    if text is not None:
        report.write_text(text)
    for misses in (widening_misses(report), start_misses(report, 12)):
        assert [m.kind for m in misses] == ["missing report"]
        assert "no pending row excuses" in listed_problem("solver:r6:c", misses, {"solver:r6:c": "missing report: x"})
