#!/usr/bin/env python3
import argparse
import json
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
SOLVE = HERE / "solve.py"
CHECK = HERE / "check_order.py"
DEFAULT_CONFIG = HERE / "solver.toml"
PLACE_FILE = re.compile(r"place\.(\d+)\.(\d+)\.smt2\Z")
STATUSES = ("optimal", "feasible", "infeasible", "unknown")
FOUND = ("optimal", "feasible")

EXIT_AGREE = 0
EXIT_ERROR = 1
EXIT_MISS = 5


class InputError(Exception):
    pass


@dataclass
class Result:
    stage: str
    solver: str
    status: str
    cost: object
    proven: bool
    count: int
    seconds: float
    note: str = ""


def read_stats(path, stage, solver):
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise InputError(f"{path}: no stats file")
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise InputError(f"{path}: not a stats file ({error})")
    if not isinstance(data, dict):
        raise InputError(f"{path}: not a stats file (no JSON object)")
    status = data.get("status")
    cost = data.get("cost")
    count = data.get("count")
    seconds = data.get("seconds")
    proven = data.get("proven")
    if status not in STATUSES:
        raise InputError(f"{path}: status {status!r} is none of {', '.join(STATUSES)}")
    if (cost is None) == (status in FOUND) or (cost is not None and type(cost) is not int):
        raise InputError(f"{path}: cost {cost!r} does not fit status {status}")
    if type(count) is not int or count < 0:
        raise InputError(f"{path}: count {count!r} is not a whole number")
    if type(seconds) not in (int, float) or seconds < 0:
        raise InputError(f"{path}: seconds {seconds!r} is not a time")
    if type(proven) is not bool or (proven and status != "optimal"):
        raise InputError(f"{path}: proven {proven!r} does not fit status {status}")
    if data.get("solver") not in (None, solver):
        raise InputError(f"{path}: stats of {data.get('solver')}, expected {solver}")
    return Result(stage, solver, status, cost, proven, count, float(seconds))


def run_solver(python, solver, model, mode, finite, config, out, stats, stage):
    command = [python, str(SOLVE), "--solver", solver, "--mode", mode, "--out", str(out), "--stats", str(stats),
               "--config", str(config)]
    if finite:
        command.append("--finite")
    command.append(str(model))
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode not in (0, 3, 4):
        raise InputError(f"solve.py {solver} on {model} ended with code {run.returncode}: {run.stderr.strip()[-400:]}")
    return read_stats(stats, stage, solver)


def check_solution(python, cdl, cell_toml, solution, report):
    run = subprocess.run([python, str(CHECK), "--cdl", str(cdl), "--cell-toml", str(cell_toml),
                          "--solution", str(solution), "--report", str(report)], capture_output=True, text=True)
    if run.returncode == 0:
        return ""
    return run.stderr.strip().splitlines()[0] if run.stderr.strip() else f"check_order.py ended with code {run.returncode}"


def stage_miss(z3, cpsat):
    if "unknown" in (z3.status, cpsat.status):
        return "undecided"
    if (z3.status == "infeasible") != (cpsat.status == "infeasible"):
        return f"satisfiability differs (z3 {z3.status}, cpsat {cpsat.status})"
    if z3.proven and cpsat.proven and z3.cost != cpsat.cost:
        return f"optimal cost differs (z3 {z3.cost}, cpsat {cpsat.cost})"

    # a solution cheaper than the other solver's proof means that one of the two is wrong
    for found, optimum in ((z3, cpsat), (cpsat, z3)):
        if optimum.proven and found.status in FOUND and found.cost < optimum.cost:
            return (f"found cost below the proven optimum (z3 {z3.status} {z3.cost}, "
                    f"cpsat {cpsat.status} {cpsat.cost})")
    return ""


def compare(folder, cdl, cell_toml, python, config, route_required):
    """Rows of the table and the misses, one solve of each solver per stage."""
    folder = Path(folder)
    if not folder.is_dir():
        raise InputError(f"{folder}: no build folder")
    places = sorted((path for path in folder.iterdir() if PLACE_FILE.match(path.name)),
                    key=lambda path: tuple(int(part) for part in PLACE_FILE.match(path.name).groups()))
    if not places:
        raise InputError(f"{folder}: no placement files place.ROUND.SITES.smt2")
    rows = []
    misses = []
    for model in places:
        stage = model.name[:-len(".smt2")]
        z3_stats = folder / f"{stage}.z3.json"
        if z3_stats.exists():
            z3 = read_stats(z3_stats, stage, "z3")
            z3.note = "build"
        else:
            z3 = run_solver(python, "z3", model, "tighten", True, config, folder / f"{stage}.z3.txt", z3_stats, stage)
        solution = folder / f"{stage}.cpsat.txt"
        cpsat = run_solver(python, "cpsat", model, "tighten", True, config, solution, folder / f"{stage}.cpsat.json",
                           stage)
        miss = stage_miss(z3, cpsat)
        if cpsat.status in FOUND:
            failure = check_solution(python, cdl, cell_toml, solution, folder / f"{stage}.cpsat.order.json")
            if failure:
                miss = "; ".join(filter(None, [miss, f"cpsat solution fails the order check ({failure})"]))
        rows += [z3, cpsat]
        if miss:
            misses.append(f"{stage}: {miss}")

    route = folder / "route.smt2"
    if not route.exists():
        rows.append(Result("route", "-", "missing", None, False, 0, 0.0))
        if route_required:
            misses.append(f"route: no route.smt2 in {folder}")
        return rows, misses
    found = {}
    for solver in ("z3", "cpsat"):
        stats = folder / f"route.{solver}.json"
        if stats.exists():
            found[solver] = read_stats(stats, "route", solver)
            found[solver].note = "build"
        else:
            found[solver] = run_solver(python, solver, route, "tighten", False, config, folder / f"route.{solver}.txt",
                                       stats, "route")
    z3, cpsat = found["z3"], found["cpsat"]
    rows += [z3, cpsat]
    miss = stage_miss(z3, cpsat)
    if miss:
        misses.append(f"route: {miss}")
    return rows, misses


def table(case, rows):
    header = ("case", "stage", "solver", "status", "cost", "count", "seconds")
    lines = [header]
    for row in rows:
        cost = "-" if row.cost is None else str(row.cost)
        status = row.status + ("" if not row.note else f" ({row.note})")
        lines.append((case, row.stage, row.solver, status, cost, str(row.count), f"{row.seconds:.2f}"))
    widths = [max(len(line[index]) for line in lines) for index in range(len(header))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines) + "\n"


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"{self.prog}: {message}", file=sys.stderr)
        sys.exit(EXIT_ERROR)


def main(argv=None):
    parser = Parser(prog="compare.py", description="Solve each stage of a cell's build with z3 and CP-SAT.")
    parser.add_argument("--cdl", required=True, type=Path)
    parser.add_argument("--cell-toml", required=True, type=Path)
    parser.add_argument("--case", help="name in the table (default: the folder's name)")
    parser.add_argument("--config", type=Path, default=DEFAULT_CONFIG)
    parser.add_argument("--python", default=sys.executable)
    parser.add_argument("--route", action="store_true", help="the build routed, so route.smt2 must be there")
    parser.add_argument("--table", type=Path, help="also write the table and the misses here")
    parser.add_argument("folder", type=Path)
    arguments = parser.parse_args(argv)
    case = arguments.case or arguments.folder.name

    try:
        rows, misses = compare(arguments.folder, arguments.cdl, arguments.cell_toml, arguments.python,
                               arguments.config, arguments.route)
    except InputError as error:
        print(f"compare.py: {error}", file=sys.stderr)
        return EXIT_ERROR
    text = table(case, rows) + "".join(f"miss {case} {miss}\n" for miss in misses)
    if any(row.status == "missing" for row in rows) and not arguments.route:
        text += f"note {case} route: no route.smt2 in {arguments.folder}, the build placed only\n"
    print(text, end="")
    if arguments.table is not None:
        arguments.table.write_text(text)
    return EXIT_MISS if misses else EXIT_AGREE


if __name__ == "__main__":
    sys.exit(main())
