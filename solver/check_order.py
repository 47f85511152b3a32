#!/usr/bin/env python3
import argparse
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import networkx as nx

ROWS = ("n", "p")
ROW_OF_MODEL = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
FOLD_KEY = {"n": "nmos_max_width", "p": "pmos_max_width"}
DEVICE_KEYS = ("w", "l", "ng", "m")
PIN_DIRECTIONS = ("I", "O", "B")

SI_SCALE = {
    "t": Fraction(10**12), "g": Fraction(10**9), "meg": Fraction(10**6), "k": Fraction(10**3), "": Fraction(1),
    "m": Fraction(1, 10**3), "u": Fraction(1, 10**6), "n": Fraction(1, 10**9), "p": Fraction(1, 10**12),
    "f": Fraction(1, 10**15),
}
SI_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?\Z", re.IGNORECASE)
INTEGER = re.compile(r"[+-]?\d+\Z")
SOLUTION_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
SHARE_NAME = re.compile(r"share_([np])_(\d+)\Z")


class InputError(Exception):
    pass


@dataclass
class Device:
    name: str
    smt: str
    row: str
    drain: str
    gate: str
    source: str
    line: int
    parent: str = ""


@dataclass
class Placed:
    device: Device
    column: int
    flip: bool

    @property
    def left(self):
        return self.device.source if self.flip else self.device.drain

    @property
    def right(self):
        return self.device.drain if self.flip else self.device.source


def smt_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise InputError(f"missing-file {path}")
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"unreadable-file {path} ({error})")


# cell inputs

def si_value(text):
    match = SI_NUMBER.match(text)
    if not match:
        return None
    return Fraction(match.group(1)) * SI_SCALE[(match.group(2) or "").lower()]


def logical_lines(path):
    statements = []
    for number, raw in enumerate(read_text(path).splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("*") and not line.upper().startswith("*.PININFO"):
            continue
        if line.startswith("+"):
            if not statements:
                raise InputError(f"bad-cdl {path}:{number} continuation line with nothing to continue")
            statements[-1][1].extend(line[1:].split())
            continue
        statements.append((number, line.split()))
    return statements


def read_cell_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise InputError(f"missing-file {path}")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"bad-toml {path} ({error})")


def read_fold_widths(path):
    fold = read_cell_toml(path).get("fold")
    widths = {}
    for row, key in FOLD_KEY.items():
        value = fold.get(key) if isinstance(fold, dict) else None
        if value is None:
            raise InputError(f"missing-width {path} [fold] {key}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise InputError(f"bad-toml {path} [fold] {key} must be a positive width in um")
        widths[row] = Fraction(str(value))
    return widths


def read_mirrors(path):
    """The mirrored device pairs of the cell's TOML, as pairs of CDL names."""
    entries = read_cell_toml(path).get("mirror", [])
    if not isinstance(entries, list):
        raise InputError(f"bad-toml {path} mirror must be a list of [[mirror]] tables")
    pairs = []
    for entry in entries:
        names = entry.get("devices") if isinstance(entry, dict) else None
        if not isinstance(names, list) or len(names) != 2 or not all(isinstance(n, str) for n in names):
            raise InputError(f"bad-toml {path} [[mirror]] devices must name two devices")
        pairs.append(tuple(names))
    return pairs


def net_pairs(pairs):
    """Partner of every net that a mirrored pair implies: gate with gate, then on the
    diffusion the two nets left once a shared net or a known pair is set aside."""
    partner = {}

    def join(a, b):
        for x, y in ((a, b), (b, a)):
            if partner.get(x, y) != y:
                raise InputError(f"mirror-nets {x} pairs with both {partner[x]} and {y}")
            partner[x] = y

    for a, b in pairs:
        join(a.gate, b.gate)
    waiting = list(pairs)
    while waiting:
        left = []
        for a, b in waiting:
            ours, theirs = (a.drain, a.source), (b.drain, b.source)
            settled = next(((i, j) for i in range(2) for j in range(2)
                            if ours[i] == theirs[j] or partner.get(ours[i]) == theirs[j]), None)
            if settled is None:
                left.append((a, b))
                continue
            i, j = settled
            join(ours[i], theirs[j])
            join(ours[1 - i], theirs[1 - j])
        if len(left) == len(waiting):
            a, b = left[0]
            raise InputError(f"mirror-nets the diffusion nets of {a.parent} and {b.parent} do not pair")
        waiting = left
    return partner


def read_devices(cdl_path, fold_widths):
    devices = []
    names = {}
    subcircuit = None
    closed = False
    for number, tokens in logical_lines(cdl_path):
        where = f"{cdl_path}:{number}"
        keyword = tokens[0].upper()
        if keyword == ".SUBCKT":
            if subcircuit is not None:
                raise InputError(f"bad-cdl {where} more than one .SUBCKT")
            if len(tokens) < 2:
                raise InputError(f"bad-cdl {where} .SUBCKT without a name")
            subcircuit = tokens[1]
            continue
        if subcircuit is None or closed:
            raise InputError(f"bad-cdl {where} '{tokens[0]}' outside the .SUBCKT")
        if keyword == ".ENDS":
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1] != subcircuit):
                raise InputError(f"bad-cdl {where} .ENDS does not close {subcircuit}")
            closed = True
        elif keyword == "*.PININFO":
            for pin in tokens[1:]:
                net, _, direction = pin.rpartition(":")
                if not net or direction.upper() not in PIN_DIRECTIONS:
                    raise InputError(f"bad-cdl {where} bad pin '{pin}'")
        elif keyword.startswith("M"):
            devices.extend(read_device(tokens, cdl_path, number, fold_widths))
        else:
            raise InputError(f"bad-cdl {where} cannot read '{tokens[0]}'")

    if subcircuit is None:
        raise InputError(f"bad-cdl {cdl_path} no .SUBCKT")
    if not closed:
        raise InputError(f"bad-cdl {cdl_path} no .ENDS")
    if not devices:
        raise InputError(f"bad-cdl {cdl_path} no devices")
    for device in devices:
        if device.smt in names:
            raise InputError(f"name-clash {cdl_path}:{device.line} {device.name} and {names[device.smt]} "
                             f"are both {device.smt}")
        names[device.smt] = device.name
    return devices


def read_device(tokens, path, line, fold_widths):
    where = f"{path}:{line}"
    if len(tokens) < 6:
        raise InputError(f"bad-cdl {where} a device needs drain, gate, source, bulk and model")
    name, drain, gate, source, _bulk, model = tokens[:6]
    row = ROW_OF_MODEL.get(model)
    if row is None:
        raise InputError(f"unknown-model {where} {name} {model}")

    values = {}
    for parameter in tokens[6:]:
        key, equals, text = parameter.partition("=")
        key = key.lower()
        if not equals or key not in DEVICE_KEYS:
            raise InputError(f"bad-cdl {where} {name} parameter '{parameter}'")
        if key in values:
            raise InputError(f"bad-cdl {where} {name} gives {key} twice")
        values[key] = text
    if "w" not in values:
        raise InputError(f"missing-width {where} {name}")
    if "l" not in values:
        raise InputError(f"bad-cdl {where} {name} has no l")

    sizes = {}
    for key in ("w", "l"):
        value = si_value(values[key])
        if value is None or value <= 0:
            raise InputError(f"bad-cdl {where} {name} {key}={values[key]}")
        sizes[key] = value
    counts = {}
    for key in ("ng", "m"):
        text = values.get(key, "1")
        if not text.isdigit() or int(text) < 1:
            raise InputError(f"bad-cdl {where} {name} {key}={text}")
        counts[key] = int(text)

    width_um = sizes["w"] * 10**6
    fingers = max(counts["ng"], math.ceil(width_um / fold_widths[row])) * counts["m"]
    if fingers == 1:
        names = [name]
    else:
        names = [f"{name}_f{index}" for index in range(fingers)]
    return [Device(finger, smt_name(finger), row, drain, gate, source, line, name) for finger in names]


def build_graphs(devices):
    graphs = {row: nx.MultiGraph() for row in ROWS}
    for device in devices:
        graphs[device.row].add_edge(device.drain, device.source, key=device.name, gate=device.gate)
    return graphs


# solution

def read_solution(path):
    values = {}
    lines = {}
    failures = []
    bad = []
    for number, raw in enumerate(read_text(path).splitlines(), 1):
        fields = raw.split()
        if len(fields) != 2 or not SOLUTION_NAME.match(fields[0]):
            bad.append(f"bad-line {number} of {path}: '{raw}' is not 'name value'")
            continue
        name, text = fields
        if text in ("true", "false"):
            value = text == "true"
        elif INTEGER.match(text):
            value = int(text)
        else:
            bad.append(f"bad-line {number} of {path}: '{text}' is neither an integer nor true/false")
            continue
        if name in values:
            if name.startswith("col_"):
                failures.append(f"placed-twice {name[4:]} (lines {lines[name]} and {number} of {path})")
            else:
                bad.append(f"bad-line {number} of {path}: {name} given twice")
            continue
        values[name] = value
        lines[name] = number
    if bad:
        raise InputError("\n".join(bad))
    return values, lines, failures


def typed(values, lines, path, name, kind, required=True):
    if name not in values:
        if required:
            raise InputError(f"missing-value {name} in {path}")
        return None
    value = values[name]
    if (kind is bool) != isinstance(value, bool):
        wanted = "true or false" if kind is bool else "an integer"
        raise InputError(f"bad-line {lines[name]} of {path}: {name} must be {wanted}")
    return value


# checks

class Checker:
    def __init__(self, devices, graphs, values, lines, path, mirrors=()):
        self.devices = devices
        self.mirrors = list(mirrors)
        self.graphs = graphs
        self.values = values
        self.lines = lines
        self.path = path
        self.failures = []
        self.slots = {row: {} for row in ROWS}
        self.runs = {row: [] for row in ROWS}
        self.breaks = {}
        self.euler = {}

    def value(self, name, kind, required=True):
        return typed(self.values, self.lines, self.path, name, kind, required)

    def run(self):
        self.ncol = self.value("ncol", int)
        if self.ncol > len(self.devices):
            raise InputError(f"too-many-columns ncol {self.ncol} for {len(self.devices)} devices "
                             f"(line {self.lines['ncol']} of {self.path})")
        claimed_breaks = {row: self.value(f"breaks_{row}", int) for row in ROWS}
        self.place()
        for row in ROWS:
            shared = self.check_sharing(row)
            self.collect_runs(row, shared)
            self.breaks[row] = max(len(self.runs[row]) - 1, 0)
            if claimed_breaks[row] != self.breaks[row]:
                self.failures.append(f"break-count {row} claimed {claimed_breaks[row]} counted {self.breaks[row]}")
        self.check_columns()
        self.check_sides()

    def place(self):
        known = {device.smt for device in self.devices}
        for name in self.values:
            if name.startswith("col_") and name[4:] not in known:
                self.failures.append(f"unknown-device {name[4:]} (line {self.lines[name]} of {self.path})")

        for device in self.devices:
            column = self.value(f"col_{device.smt}", int, required=False)
            flip = self.value(f"flip_{device.smt}", bool, required=False)
            if column is None:
                self.failures.append(f"not-placed {device.name} (no col_{device.smt} in {self.path})")
                continue
            if flip is None:
                self.failures.append(f"missing-value flip_{device.smt} in {self.path}")
                continue
            if not 0 <= column < self.ncol:
                self.failures.append(f"out-of-range {device.name} column {column} ncol {self.ncol}")
                continue
            row = self.slots[device.row]
            if column in row:
                self.failures.append(f"column-clash {device.row} {column} {row[column].device.name} {device.name}")
                continue
            row[column] = Placed(device, column, flip)

    def check_sharing(self, row):
        slots = self.slots[row]
        claimed_columns = {int(match.group(2)) for match in map(SHARE_NAME.match, self.values)
                           if match and match.group(1) == row}
        shared = set()
        for column in sorted(claimed_columns | set(range(self.ncol - 1))):
            name = f"share_{row}_{column}"
            claimed = self.value(name, bool, required=column <= self.ncol - 2)
            left = slots.get(column)
            right = slots.get(column + 1)
            joined = left is not None and right is not None and left.right == right.left
            if joined:
                shared.add(column)
            if claimed and (left is None or right is None):
                empty = column if left is None else column + 1
                self.failures.append(f"false-sharing {row} {column} (no device at column {empty})")
            elif claimed and not joined:
                self.failures.append(f"false-sharing {row} {column} ({left.right} vs {right.left})")
            elif claimed is False and joined:
                self.failures.append(f"missed-sharing {row} {column} (net {left.right})")
        return shared

    def collect_runs(self, row, shared):
        slots = self.slots[row]
        runs = []
        for column in sorted(slots):
            if runs and column - 1 in shared:
                runs[-1].append(slots[column])
            else:
                runs.append([slots[column]])

        graph = self.graphs[row]
        self.runs[row] = [self.check_trail(row, graph, run) for run in runs]
        self.euler[row] = (len(runs) == 1 and self.runs[row][0]["euler_of_part"]
                           and len(runs[0]) == graph.number_of_edges())

    def check_trail(self, row, graph, run):
        names = [placed.device.name for placed in run]
        nets = [run[0].left] + [placed.right for placed in run]
        used = set()
        for index, placed in enumerate(run):
            key = placed.device.name
            if not graph.has_edge(placed.left, placed.right, key=key) or key in used:
                self.failures.append(f"not-a-trail {row} {' '.join(names)} (edge {key})")
                break
            if index and run[index - 1].right != placed.left:
                self.failures.append(f"not-a-trail {row} {' '.join(names)} "
                                     f"({run[index - 1].device.name} and {key} do not meet)")
                break
            used.add(key)
        part = graph.subgraph(nx.node_connected_component(graph, nets[0]))
        return {"devices": names, "nets": nets, "euler_of_part": len(used) == part.number_of_edges()}

    def check_columns(self):
        gates = {row: {device.gate for device in self.devices if device.row == row} for row in ROWS}
        self.order = []
        for column in range(max(self.ncol, 0)):
            upper = self.slots["p"].get(column)
            lower = self.slots["n"].get(column)
            if upper is None and lower is None:
                self.failures.append(f"empty-column {column}")
            pair = [None if placed is None else placed.device.gate for placed in (upper, lower)]
            self.order.append(pair)
            if upper and lower and pair[0] != pair[1] and pair[0] in gates["n"] and pair[1] in gates["p"]:
                self.failures.append(f"gate-mismatch column {column} ({pair[0]} vs {pair[1]})")

    def check_sides(self):
        """Each net that pairs with another net keeps every device that touches it on its
        diffusion on one side of the axis. A device on the axis counts for both sides, and one
        whose drain and source pair with each other is left out."""
        by_parent = {}
        for device in self.devices:
            by_parent.setdefault(device.parent, []).append(device)
        pairs = []
        for names in self.mirrors:
            found = [by_parent.get(name) for name in names]
            for name, devices in zip(names, found):
                if not devices:
                    self.failures.append(f"unknown-mirror-device {name}")
            if all(found):
                pairs.append((found[0][0], found[1][0]))
        if len(pairs) != len(self.mirrors):
            return
        partner = net_pairs(pairs)
        columns = {placed.device.name: placed.column for row in ROWS for placed in self.slots[row].values()}
        for net in sorted(n for n, other in partner.items() if n != other):
            sides = {}
            for device in self.devices:
                if net not in (device.drain, device.source) or partner.get(device.drain) == device.source:
                    continue
                column = columns.get(device.name)
                if column is None:
                    continue
                side = (2 * column > self.ncol - 1) - (2 * column < self.ncol - 1)
                if side:
                    sides.setdefault(side, device.name)
            if len(sides) == 2:
                self.failures.append(f"mirror-side {net} reaches both sides of the axis ({sides[-1]} and {sides[1]})")

def check(cdl_path, toml_path, solution_path):
    fold_widths = read_fold_widths(toml_path)
    devices = read_devices(cdl_path, fold_widths)
    mirrors = read_mirrors(toml_path)
    graphs = build_graphs(devices)
    values, lines, failures = read_solution(solution_path)
    checker = Checker(devices, graphs, values, lines, solution_path, mirrors)
    checker.failures.extend(failures)
    checker.run()
    return checker


def summary(checker):
    order = " ".join(f"{p or '-'}/{n or '-'}" for p, n in checker.order)
    yes = {True: "yes", False: "no"}
    return "\n".join([
        f"order p/n gate by column: {order}",
        f"breaks: n {checker.breaks['n']}, p {checker.breaks['p']}",
        f"one euler path: n {yes[checker.euler['n']]}, p {yes[checker.euler['p']]}",
    ])


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"{self.prog}: {message}", file=sys.stderr)
        sys.exit(1)


def main(argv=None):
    parser = Parser(prog="check_order.py", description="Check a placement solution against the cell's CDL.")
    parser.add_argument("--cdl", required=True, type=Path)
    parser.add_argument("--cell-toml", required=True, type=Path)
    parser.add_argument("--solution", required=True, type=Path)
    parser.add_argument("--report", type=Path)
    arguments = parser.parse_args(argv)

    report = {"ok": False, "order": [], "breaks": None, "euler": None, "runs": None, "failures": []}
    try:
        checker = check(arguments.cdl, arguments.cell_toml, arguments.solution)
    except InputError as error:
        report["failures"] = str(error).splitlines()
    else:
        report.update(ok=not checker.failures, order=checker.order, breaks=checker.breaks,
                      euler=checker.euler, runs=checker.runs, failures=checker.failures)

    if arguments.report is not None:
        arguments.report.write_text(json.dumps(report, indent=2) + "\n")
    for failure in report["failures"]:
        print(failure, file=sys.stderr)
    if not report["ok"]:
        count = len(report["failures"])
        print(f"check_order.py: {count} failure{'' if count == 1 else 's'}", file=sys.stderr)
        return 1
    print(summary(checker))
    return 0


if __name__ == "__main__":
    sys.exit(main())
