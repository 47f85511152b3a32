#!/usr/bin/env python3
"""Wiring capacitance of mirrored net pairs in the extracted netlists, against each cell's bound."""

import argparse
import dataclasses
import math
import re
import sys
import tomllib
from decimal import Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KEY_PREFIX = "pairs"
SUFFIXES = [("meg", Decimal("1e6")), ("t", Decimal("1e12")), ("g", Decimal("1e9")),
            ("k", Decimal("1e3")), ("m", Decimal("1e-3")), ("u", Decimal("1e-6")),
            ("n", Decimal("1e-9")), ("p", Decimal("1e-12")), ("f", Decimal("1e-15")),
            ("a", Decimal("1e-18"))]
FEMTO = Decimal("1e-15")
LEAST_LIMIT_FF = 0.001


class ReportError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    model: str


@dataclasses.dataclass(frozen=True)
class Pair:
    a: str
    b: str

    @property
    def nets(self):
        return f"{self.a}/{self.b}"


@dataclasses.dataclass
class Row:
    cell: str
    pair: Pair
    cap_a: Decimal
    cap_b: Decimal
    coupling: Decimal
    limit_ff: Decimal

    @property
    def difference(self):
        return abs(self.cap_a - self.cap_b)

    @property
    def over(self):
        return self.difference > self.limit_ff * FEMTO

    @property
    def key(self):
        return f"{KEY_PREFIX}:{self.cell}:{self.pair.nets}"


def logical_lines(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"{path}: can not be read ({error.strerror or error})") from None
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ReportError(f"{path}:{number}: a continuation line with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def read_cdl(path, cell):
    devices, inside, found = {}, False, False
    for number, line in logical_lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found |= inside
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("m"):
            nets = [word for word in words[1:] if "=" not in word]
            if len(nets) < 5:
                raise ReportError(f"{path}:{number}: a MOS device needs drain, gate, source, bulk and model")
            drain, gate, source, _bulk, model = nets[:5]
            if words[0] in devices:
                raise ReportError(f"{path}:{number}: device {words[0]} is defined twice")
            devices[words[0]] = Device(words[0], drain, gate, source, model)
    if not found:
        raise ReportError(f"{path}: holds no subcircuit {cell}")
    return devices


def read_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except OSError as error:
        raise ReportError(f"{path}: can not be read ({error.strerror or error})") from None
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path}: {error}") from None


def mirror_devices(config, path):
    entries = config.get("mirror", [])
    if not isinstance(entries, list):
        raise ReportError(f"{path}: mirror must be a list of [[mirror]] tables")
    pairs = []
    for index, entry in enumerate(entries, 1):
        devices = entry.get("devices") if isinstance(entry, dict) else None
        if not isinstance(devices, list) or len(devices) != 2 or not all(isinstance(name, str) for name in devices):
            raise ReportError(f"{path}: [[mirror]] number {index} must give devices = [FIRST, SECOND]")
        pairs.append(tuple(devices))
    return pairs


def cap_limit_ff(config, path):
    """The bound of a pair's capacitance difference in fF, or None for a cell without [pairs]
    and mirror pairs. crates/stick/src/cell.rs reads it by the same rules and messages."""
    pairs = config.get("pairs")
    mirrors = config.get("mirror")
    if pairs is None:
        if isinstance(mirrors, list) and mirrors:
            raise ReportError(f"{path}: a cell with mirror pairs needs a [pairs] table")
        return None
    if not isinstance(pairs, dict):
        raise ReportError(f"{path}: pairs must be a [pairs] table")
    if "cap_limit_ff" not in pairs:
        raise ReportError(f"{path}: [pairs] gives no cap_limit_ff")
    # the generator bounds the difference in whole aF, so 1 aF is the least bound it can hold
    value = pairs["cap_limit_ff"]
    if (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
            or value < LEAST_LIMIT_FF):
        raise ReportError(f"{path}: [pairs] cap_limit_ff must be a number of at least {LEAST_LIMIT_FF} fF")
    return Decimal(str(value))


class Pairing:
    """The mirror image of each net, with what paired it first."""

    def __init__(self):
        self.image = {}
        self.source = {}
        self.order = []

    def conflict(self, a, b):
        for net, other in ((a, b), (b, a)):
            if net in self.image and self.image[net] != other:
                return (f"net {net} is paired with {self.image[net]} ({self.source[net]}) "
                        f"and with {other}")
        return ""

    def add(self, a, b, why):
        if message := self.conflict(a, b):
            raise ReportError(f"{message} ({why})")
        if a in self.image:
            return
        self.image[a], self.image[b] = b, a
        self.source[a] = self.source[b] = why
        if a != b:
            self.order.append(Pair(a, b))

    def knows(self, a, b):
        return a == b or self.image.get(a) == b


def net_pairs(cdl_path, toml_path):
    config = read_toml(toml_path)
    cell = config.get("cell", {}).get("name") or toml_path.stem
    devices = read_cdl(cdl_path, cell)
    mirrors = mirror_devices(config, toml_path)
    for first, second in mirrors:
        for name in (first, second):
            if name not in devices:
                raise ReportError(f"{toml_path}: mirror device {name} is not a MOS device of {cdl_path}")
        if devices[first].model != devices[second].model:
            raise ReportError(f"{toml_path}: mirror devices {first} ({devices[first].model}) and "
                              f"{second} ({devices[second].model}) are of different models")
    pairing = Pairing()
    for first, second in mirrors:
        one, two = devices[first], devices[second]
        pairing.add(one.gate, two.gate, f"gates of {first} and {second}")
    # diffusion nets, until no mirror is left open
    open_mirrors = list(mirrors)
    diffusion_pairs = []
    while open_mirrors:
        still_open = []
        for first, second in open_mirrors:
            one, two = devices[first], devices[second]
            why = f"diffusion of {first} and {second}"
            choices = []
            for matching in (((one.drain, two.drain), (one.source, two.source)),
                             ((one.drain, two.source), (one.source, two.drain))):
                if set(matching) not in [set(choice) for choice in choices]:
                    choices.append(matching)
            possible = [matching for matching in choices if not matching_conflict(pairing, matching)]
            if not possible:
                raise ReportError(f"{why}: {{{one.drain}, {one.source}}} can pair with "
                                  f"{{{two.drain}, {two.source}}} in no way that fits the pairs known: "
                                  + matching_conflict(pairing, choices[0]))
            supported = [matching for matching in possible if any(pairing.knows(a, b) for a, b in matching)]
            if len(possible) == 1:
                chosen = possible[0]
            elif len(supported) == 1:
                chosen = supported[0]
            elif supported:
                raise ReportError(f"{why}: {{{one.drain}, {one.source}}} and {{{two.drain}, {two.source}}} "
                                  "pair both ways with the pairs known; their pairing is ambiguous")
            else:
                still_open.append((first, second))
                continue
            for a, b in chosen:
                pairing.add(a, b, why)
                diffusion_pairs.append((a, b))
        if len(still_open) == len(open_mirrors):
            names = ", ".join(f"{first}/{second}" for first, second in still_open)
            raise ReportError(f"{toml_path}: the diffusion nets of {names} share no net and meet no known pair; "
                              "their pairing is ambiguous")
        open_mirrors = still_open
    # a pair reads from the first device's side of the first diffusion that pairs it, because
    # cross-coupled gates would put latch_b first
    oriented = {frozenset((a, b)): Pair(a, b) for a, b in reversed(diffusion_pairs) if a != b}
    return [oriented.get(frozenset((pair.a, pair.b)), pair) for pair in pairing.order]


def matching_conflict(pairing, matching):
    trial = Pairing()
    trial.image, trial.source = dict(pairing.image), dict(pairing.source)
    try:
        for a, b in matching:
            trial.add(a, b, "this pairing")
    except ReportError as error:
        return str(error)
    return ""


def parse_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        return None
    value, suffix = Decimal(match[1]), match[2].lower()
    if not suffix:
        return value
    scales = dict(SUFFIXES)
    for name in (suffix, suffix[:-1] if suffix.endswith("f") else None):
        if name in scales:
            return value * scales[name]
    return None


@dataclasses.dataclass
class Netlist:
    nets: set
    wiring: dict
    coupling: dict


def read_netlist(path, cell):
    """Every Cw capacitor counts in full on both of its nets, to the rails and to signal nets alike."""
    if not path.is_file():
        raise ReportError(f"{path}: there is no extracted netlist (run signoff extract first)")
    nets, wiring, coupling = set(), {}, {}
    inside, found, ended = False, False, False
    for number, line in logical_lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise ReportError(f"{path}:{number}: a .subckt line with no name")
            inside = words[1] == cell
            if inside:
                found = True
                nets.update(word for word in words[2:] if "=" not in word)
            continue
        if head == ".ends":
            ended |= inside
            inside = False
            continue
        if not inside:
            continue
        if head.startswith("cw"):
            if len(words) != 4:
                raise ReportError(f"{path}:{number}: a wiring capacitor must read 'Cw NET NET VALUE': {line}")
            value = parse_value(words[3])
            if value is None or value < 0:
                raise ReportError(f"{path}:{number}: {words[3]!r} is not a capacitance: {line}")
            a, b = words[1], words[2]
            nets.update((a, b))
            if a == b:
                continue
            wiring[a] = wiring.get(a, Decimal(0)) + value
            wiring[b] = wiring.get(b, Decimal(0)) + value
            key = frozenset((a, b))
            coupling[key] = coupling.get(key, Decimal(0)) + value
        elif head.startswith("rw"):
            raise ReportError(f"{path}:{number}: a wiring resistor ({words[0]}) splits nets into pieces; "
                              "the report reads netlists extracted with capacitance only")
        elif head[0] in "xmrcdlqv":
            nets.update(word for word in words[1:] if "=" not in word)
    if not found:
        raise ReportError(f"{path}: holds no subcircuit {cell}")
    if not ended:
        raise ReportError(f"{path}: the subcircuit {cell} has no .ends; the netlist is cut short")
    if not wiring:
        raise ReportError(f"{path}: the subcircuit {cell} has no wiring capacitors (Cw lines)")
    return Netlist(nets, wiring, coupling)


def read_pending(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"{path}: can not be read ({error.strerror or error})") from None
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, *reason = line.split(None, 1)
        if key in rows and key.startswith(KEY_PREFIX + ":"):
            raise ReportError(f"{path}:{number}: {key} is listed twice")
        rows[key] = "".join(reason).strip()
    return rows


def cells_with_pairs(cells_dir):
    names = []
    for toml_path in sorted(Path(cells_dir).glob("*/*.toml")):
        if toml_path.stem == toml_path.parent.name and read_toml(toml_path).get("mirror"):
            names.append(toml_path.stem)
    return names


def measure(cell, cells_dir, extracted_dir):
    folder = Path(cells_dir) / cell
    toml_path, cdl_path = folder / f"{cell}.toml", folder / f"{cell}.cdl"
    config = read_toml(toml_path)
    limit = cap_limit_ff(config, toml_path)
    pairs = net_pairs(cdl_path, toml_path)
    if not pairs:
        raise ReportError(f"{toml_path}: the mirror devices pair no two different nets")
    netlist = read_netlist(Path(extracted_dir) / f"{cell}.spice", cell)
    rows = []
    for pair in pairs:
        for net in (pair.a, pair.b):
            if net not in netlist.nets:
                raise ReportError(f"{Path(extracted_dir) / f'{cell}.spice'}: net {net} of the pair "
                                  f"{pair.nets} is not in the netlist")
        rows.append(Row(cell, pair, netlist.wiring.get(pair.a, Decimal(0)), netlist.wiring.get(pair.b, Decimal(0)),
                        netlist.coupling.get(frozenset((pair.a, pair.b)), Decimal(0)), limit))
    return rows


def ff(value, sign=""):
    return f"{value / FEMTO:{sign}.4f}"


def judge(rows, pending, cells_judged, paired_cells):
    """A pairs: row of a cell left out of this run is judged only if no such cell has mirror pairs."""
    verdicts, failures = [], []
    keys = {row.key for row in rows}
    for row in rows:
        listed = row.key in pending
        if row.over and listed:
            verdicts.append("listed miss")
        elif row.over:
            verdicts.append("MISS")
            failures.append(f"{row.key}: {ff(row.difference)} fF apart, over the bound of {row.limit_ff} fF, and not on "
                            f"the pending list; fix the layout or add the row '{row.key}  REASON'")
        elif listed:
            verdicts.append("STALE ROW")
            failures.append(f"{row.key}: {ff(row.difference)} fF apart, within the bound of {row.limit_ff} fF, "
                            "but listed as a miss; remove the row")
        else:
            verdicts.append("pass")
    for key in pending:
        parts = key.split(":", 2)
        if parts[0] != KEY_PREFIX or key in keys:
            continue
        cell = parts[1] if len(parts) == 3 else ""
        if cell in cells_judged or cell not in paired_cells:
            failures.append(f"{key}: the pending row names no mirrored net pair that the report judges "
                            "(a key is pairs:CELL:NETA/NETB, with the nets in the report's order)")
    return verdicts, failures


def table(rows, verdicts):
    head = ("cell", "nets a/b", "C(a) fF", "C(b) fF", "C(a)-C(b) fF", "bound fF", "C(a,b) fF", "verdict")
    body = [(row.cell, row.pair.nets, ff(row.cap_a), ff(row.cap_b), ff(row.cap_a - row.cap_b, "+"),
             f"{row.limit_ff}", ff(row.coupling), verdict) for row, verdict in zip(rows, verdicts)]
    widths = [max(len(line[column]) for line in [head] + body) for column in range(len(head))]
    return "\n".join("  ".join(text.ljust(width) if column in (0, 1, 7) else text.rjust(width)
                               for column, (text, width) in enumerate(zip(line, widths))).rstrip()
                     for line in [head] + body)


def report(cells, cells_dir, extracted_dir, pending_path, out=sys.stdout):
    failures, rows = [], []
    try:
        paired_cells = cells_with_pairs(cells_dir)
        cells = cells or paired_cells
        pending = read_pending(pending_path)
    except ReportError as error:
        print(f"pair-capacitance report: FAIL\n  {error}", file=out)
        return 1
    for cell in cells:
        try:
            rows += measure(cell, cells_dir, extracted_dir)
        except ReportError as error:
            failures.append(f"{cell}: {error}")
    verdicts, misses = judge(rows, pending, set(cells), set(paired_cells))
    failures += misses
    print("pair capacitance: C(a) and C(b) sum every Cw capacitor on the net in the extracted netlist.\n"
          "C(a,b), the capacitor between the two nets, is in both sums and cancels in C(a)-C(b).", file=out)
    print(table(rows, verdicts), file=out)
    listed = sum(verdict == "listed miss" for verdict in verdicts)
    if failures:
        print("pair-capacitance report: FAIL", file=out)
        for failure in failures:
            print(f"  {failure}", file=out)
        return 1
    print(f"pair-capacitance report: {len(rows)} pairs in {len(cells)} cells, "
          f"{listed} listed misses on the pending list", file=out)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("cells", nargs="*", help="cells to report (default: every cell with [[mirror]] pairs)")
    parser.add_argument("--extracted", default=ROOT / "build" / "extracted", type=Path,
                        help="folder of CELL.spice from signoff extract")
    parser.add_argument("--cells-dir", default=ROOT / "cells", type=Path)
    parser.add_argument("--pending", default=ROOT / "signoff" / "pending", type=Path)
    args = parser.parse_args(argv)
    return report(args.cells, args.cells_dir, args.extracted, args.pending)


if __name__ == "__main__":
    sys.exit(main())
