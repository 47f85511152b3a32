"""Via1 access of a cell's LEF pins from the flow's Metal2 tracks.

Lengths are integer database units (nm for DATABASE MICRONS 1000). A Via1 centre on a pin
is legal where the via's Metal1 landing lies inside the union of the pin's Metal1 rects,
keeps half the Metal1 space (M1.b) from the cell's left and right edges, and the via's
Metal2 landing keeps the Metal2 space (Mn.b, Euclidean) from every Metal2 OBS rect.

The edge check is wider than the legal centres. The detailed router puts a Via1 centre
anywhere on a pin's Metal1, on a track at the very edge of a pin rect too, and lets the
landing hang over the pin, so the closest landing is taken over every centre on the pin.

The signal pins of a cell's LEF must be the ports listed for the cell in the sign-off
configuration, less the supply ports VDD and VSS, whose pins are left to their USE.
"""

import json
import math
import os
import re
import tomllib
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

ACCESS_VIAS = ("Via1_XX", "Via1_YX")
PIN_LAYER = "Metal1"
TRACK_LAYER = "Metal2"
PLATFORM = "ihp-sg13g2"
KIT = "ihp-sg13g2"
RULE_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
POWER_USES = ("POWER", "GROUND")
POWER_PORTS = ("VDD", "VSS")


class LefError(Exception):
    pass


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int


@dataclass
class Pin:
    name: str
    use: str = "SIGNAL"
    rects: list = field(default_factory=list)
    other_layers: set = field(default_factory=set)


@dataclass
class Macro:
    name: str
    path: Path
    width: int = 0
    height: int = 0
    site: str = ""
    symmetry: tuple = ()
    pins: dict = field(default_factory=dict)
    obs: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Via:
    name: str
    metal1: Rect
    metal2: Rect


@dataclass
class Kit:
    units: int
    grid: int
    sites: dict
    track_offset: int
    track_pitch: int
    vias: tuple
    edge_margin: int
    metal2_space: int

    @classmethod
    def load(cls, flow_home=None, pdk_root=None):
        flow = Path(flow_home or os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
        kit_root = pdk_root or os.environ.get("PDK_ROOT")
        if not kit_root:
            raise LefError("PDK_ROOT is not set")
        platform = flow / "platforms" / PLATFORM
        tech_lef = platform / "lef" / "sg13g2_tech.lef"
        cell_lef = platform / "lef" / "sg13g2_stdcell.lef"
        tracks_tcl = platform / "make_tracks.tcl"
        rule_file = Path(kit_root) / KIT / RULE_FILE

        tech = read_tech_lef(tech_lef)
        units = tech["units"]
        if tech["directions"].get(TRACK_LAYER) != "VERTICAL":
            raise LefError(f"{tech_lef}: {TRACK_LAYER} is not VERTICAL, so its x tracks are not the routing tracks")
        offset, pitch = read_tracks(tracks_tcl, TRACK_LAYER, units)
        vias = []
        for name in ACCESS_VIAS:
            layers = tech["vias"].get(name)
            if layers is None:
                raise LefError(f"{tech_lef}: no VIA {name}")
            vias.append(Via(name, via_landing(tech_lef, name, layers, PIN_LAYER),
                            via_landing(tech_lef, name, layers, TRACK_LAYER)))
        rules = read_rules(rule_file)
        metal1_space = to_units(rules, "M1_b", rule_file, units)
        metal2_space = to_units(rules, "Mn_b", rule_file, units)
        if metal1_space % 2:
            raise LefError(f"{rule_file}: half of M1_b is off the database grid")
        return cls(units=units, grid=tech["grid"], sites=read_sites(cell_lef, units), track_offset=offset,
                   track_pitch=pitch, vias=tuple(vias), edge_margin=metal1_space // 2,
                   metal2_space=metal2_space)

    def phase_count(self, site_width):
        return self.track_pitch // math.gcd(site_width, self.track_pitch)


# tokens

def tokens(text):
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        for match in re.finditer(r'"[^"]*"|[^\s"]+|"', line):
            word = match.group()
            if word.startswith("#"):
                break
            if word == '"':
                raise LefError(f"line {number}: unclosed string")
            # a semicolon may touch the word before it
            if len(word) > 1 and word.endswith(";") and not word.startswith('"'):
                found += [(word[:-1], number), (";", number)]
            else:
                found.append((word, number))
    return found


class Reader:
    def __init__(self, path, text):
        self.path = path
        self.items = tokens(text)
        self.index = 0

    def fail(self, message):
        line = self.items[min(self.index, len(self.items) - 1)][1] if self.items else 0
        raise LefError(f"{self.path}:{line}: {message}")

    def peek(self):
        if self.index >= len(self.items):
            return None
        return self.items[self.index][0]

    def next(self, what="a word"):
        if self.index >= len(self.items):
            self.fail(f"ends where {what} was expected")
        word = self.items[self.index][0]
        self.index += 1
        return word

    def expect(self, word):
        found = self.next(word)
        if found.upper() != word.upper():
            self.index -= 1
            self.fail(f"'{found}' where '{word}' was expected")

    def statement(self):
        words = []
        while True:
            word = self.next("';'")
            if word == ";":
                return words
            if word.upper() == "END" and words == []:
                self.index -= 1
                self.fail("END where a statement was expected")
            words.append(word)

    def end(self, name):
        self.expect("END")
        self.expect(name)


def to_units(values, key, path, units):
    try:
        value = Decimal(str(values[key]))
    except KeyError:
        raise LefError(f"{path}: no {key}") from None
    except InvalidOperation:
        raise LefError(f"{path}: {key} is not a number") from None
    scaled = value * units
    if scaled != scaled.to_integral_value():
        raise LefError(f"{path}: {key} = {value} is off the database grid")
    return int(scaled)


def number(reader, word, units, grid=1):
    try:
        value = Decimal(word)
    except InvalidOperation:
        reader.index -= 1
        reader.fail(f"'{word}' is not a number")
    if not value.is_finite():
        reader.index -= 1
        reader.fail(f"'{word}' is not a number")
    scaled = value * units
    if scaled != scaled.to_integral_value() or int(scaled) % grid:
        reader.index -= 1
        reader.fail(f"{word} is off the {Decimal(grid) / units} um grid")
    return int(scaled)


def rect_of(reader, words, units, grid=1):
    if words and words[0].upper() == "MASK":
        words = words[2:]
    if len(words) != 4:
        reader.fail(f"RECT needs four numbers, found {' '.join(words) or 'none'}")
    x0, y0, x1, y1 = (number(reader, word, units, grid) for word in words)
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    if x0 == x1 or y0 == y1:
        reader.fail(f"RECT {' '.join(words)} is empty")
    return Rect(x0, y0, x1, y1)


# tech and flow files

def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise LefError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"{path}: {error}") from None


def read_tech_lef(path):
    reader = Reader(path, read_text(path))
    found = {"units": None, "grid": None, "directions": {}, "vias": {}}
    while reader.peek() is not None:
        keyword = reader.next().upper()
        if keyword == "END":
            reader.expect("LIBRARY")
            break
        if keyword == "UNITS":
            while reader.peek() and reader.peek().upper() != "END":
                words = reader.statement()
                if [word.upper() for word in words[:2]] == ["DATABASE", "MICRONS"] and len(words) == 3:
                    found["units"] = number(reader, words[2], 1)
            reader.end("UNITS")
        elif keyword == "MANUFACTURINGGRID":
            words = reader.statement()
            if found["units"] is None or len(words) != 1:
                reader.fail("MANUFACTURINGGRID before UNITS or without one value")
            found["grid"] = number(reader, words[0], found["units"])
        elif keyword in ("LAYER", "VIA", "VIARULE", "SITE", "NONDEFAULTRULE"):
            name = reader.next("a name")
            if keyword == "VIA" and reader.peek() and reader.peek().upper() == "DEFAULT":
                reader.next()
            if keyword == "NONDEFAULTRULE":
                skip_block(reader, name)
                continue
            layers, current = {}, None
            while reader.peek() and reader.peek().upper() != "END":
                words = reader.statement()
                head = words[0].upper()
                if keyword == "LAYER" and head == "DIRECTION" and len(words) == 2:
                    found["directions"][name] = words[1].upper()
                elif keyword == "VIA" and head == "LAYER":
                    current = layers.setdefault(words[1], [])
                elif keyword == "VIA" and head == "RECT":
                    if current is None or found["units"] is None:
                        reader.fail(f"RECT of VIA {name} before LAYER or UNITS")
                    current.append(rect_of(reader, words[1:], found["units"]))
            reader.end(name)
            if keyword == "VIA":
                found["vias"][name] = layers
        elif keyword == "PROPERTYDEFINITIONS":
            while reader.peek() and reader.peek().upper() != "END":
                reader.statement()
            reader.end("PROPERTYDEFINITIONS")
        else:
            reader.index -= 1
            reader.statement()
    if found["units"] is None or found["grid"] is None:
        raise LefError(f"{path}: no DATABASE MICRONS or no MANUFACTURINGGRID")
    return found


def skip_block(reader, name):
    while True:
        word = reader.next(f"END {name}")
        if word.upper() == "END" and reader.peek() == name:
            reader.next()
            return


def via_landing(path, name, layers, layer):
    rects = layers.get(layer, [])
    if len(rects) != 1:
        raise LefError(f"{path}: VIA {name} has {len(rects)} {layer} rects, one was expected")
    rect = rects[0]
    if rect.x0 != -rect.x1 or rect.y0 != -rect.y1:
        raise LefError(f"{path}: the {layer} landing of VIA {name} is not centred")
    return rect


def read_tracks(path, layer, units):
    for line in read_text(path).splitlines():
        words = line.split("#", 1)[0].split()
        if words[:2] != ["make_tracks", layer]:
            continue
        options = dict(zip(words[2::2], words[3::2]))
        try:
            offset = Decimal(options["-x_offset"]) * units
            pitch = Decimal(options["-x_pitch"]) * units
        except (KeyError, InvalidOperation):
            raise LefError(f"{path}: make_tracks {layer} has no readable -x_offset and -x_pitch") from None
        if offset != int(offset) or pitch != int(pitch) or pitch <= 0:
            raise LefError(f"{path}: make_tracks {layer} has an offset or pitch off the database grid")
        return int(offset), int(pitch)
    raise LefError(f"{path}: no make_tracks {layer}")


def read_sites(path, units):
    sites = {}
    for match in re.finditer(r"^SITE\s+(\S+)(.*?)^END\s+\1\b", read_text(path), re.M | re.S):
        size = re.search(r"\bSIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match.group(2))
        if size:
            width = Decimal(size.group(1)) * units
            if width == int(width) and width > 0:
                sites[match.group(1)] = int(width)
    if not sites:
        raise LefError(f"{path}: no SITE with a SIZE")
    return sites


def read_rules(path):
    try:
        rules = json.loads(read_text(path))["drc_rules"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise LefError(f"{path}: no drc_rules object") from None
    return rules


# cell LEF

def read_macro(path, kit):
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no LEF")
    reader = Reader(path, read_text(path))
    macros = []
    while reader.peek() is not None:
        keyword = reader.next().upper()
        if keyword == "MACRO":
            macros.append(read_macro_body(reader, reader.next("a macro name"), kit))
        elif keyword == "END":
            reader.expect("LIBRARY")
            if reader.peek() is not None:
                reader.fail("text after END LIBRARY")
            break
        elif keyword in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE"):
            reader.statement()
        else:
            reader.index -= 1
            reader.fail(f"unexpected '{keyword}' outside a MACRO")
    else:
        raise LefError(f"{path}: no END LIBRARY")
    if len(macros) != 1:
        raise LefError(f"{path}: {len(macros)} macros, one was expected")
    macro = macros[0]

    if macro.width <= 0 or macro.height <= 0:
        raise LefError(f"{path}: macro {macro.name} has no SIZE")
    site_width = kit.sites.get(macro.site)
    if site_width is None:
        raise LefError(f"{path}: macro {macro.name} names site '{macro.site}', which the flow does not define")
    if macro.width % site_width:
        raise LefError(f"{path}: macro {macro.name} is {macro.width} wide, not a whole number of {site_width} sites")
    for pin in macro.pins.values():
        if not pin.rects:
            raise LefError(f"{path}: pin {pin.name} has no {PIN_LAYER} rect")
        if pin.other_layers:
            raise LefError(f"{path}: pin {pin.name} has shapes on {', '.join(sorted(pin.other_layers))}, "
                           f"and only {PIN_LAYER} pins are judged")
    return macro


def read_macro_body(reader, name, kit):
    macro = Macro(name, reader.path)
    units, grid = kit.units, kit.grid
    while True:
        keyword = reader.peek()
        if keyword is None:
            reader.fail(f"ends inside MACRO {name}")
        keyword = keyword.upper()
        if keyword == "END":
            reader.end(name)
            return macro
        if keyword == "PIN":
            reader.next()
            pin = read_pin(reader, reader.next("a pin name"), units, grid)
            if pin.name in macro.pins:
                reader.fail(f"pin {pin.name} appears twice")
            macro.pins[pin.name] = pin
            continue
        if keyword == "OBS":
            reader.next()
            for layer, rects in read_geometry(reader, units, grid).items():
                macro.obs.setdefault(layer, []).extend(rects)
            reader.expect("END")
            continue
        words = reader.statement()
        head = words[0].upper()
        if head == "SIZE":
            if len(words) != 4 or words[2].upper() != "BY":
                reader.fail("SIZE is not 'SIZE w BY h'")
            macro.width = number(reader, words[1], units, grid)
            macro.height = number(reader, words[3], units, grid)
        elif head == "ORIGIN":
            if len(words) != 3 or any(number(reader, word, units) for word in words[1:]):
                reader.fail("only ORIGIN 0 0 is read")
        elif head == "SITE":
            if len(words) != 2:
                reader.fail("SITE names more than one site")
            macro.site = words[1]
        elif head == "SYMMETRY":
            macro.symmetry = tuple(word.upper() for word in words[1:])


def read_pin(reader, name, units, grid):
    pin = Pin(name)
    while True:
        keyword = reader.peek()
        if keyword is None:
            reader.fail(f"ends inside PIN {name}")
        keyword = keyword.upper()
        if keyword == "END":
            reader.end(name)
            return pin
        if keyword == "PORT":
            reader.next()
            for layer, rects in read_geometry(reader, units, grid).items():
                if layer == PIN_LAYER:
                    pin.rects.extend(rects)
                else:
                    pin.other_layers.add(layer)
            reader.expect("END")
            continue
        words = reader.statement()
        if words[0].upper() == "USE" and len(words) == 2:
            pin.use = words[1].upper()


def read_geometry(reader, units, grid):
    layers, current = {}, None
    while reader.peek() is not None and reader.peek().upper() != "END":
        words = reader.statement()
        head = words[0].upper()
        if head == "LAYER":
            if len(words) < 2:
                reader.fail("LAYER without a name")
            current = layers.setdefault(words[1], [])
        elif head == "RECT":
            if current is None:
                reader.fail("RECT before LAYER")
            current.append(rect_of(reader, words[1:], units, grid))
        elif head in ("POLYGON", "PATH", "VIA"):
            reader.fail(f"{head} shapes are not read, only RECT")
    return layers


# judging

@dataclass
class Access:
    cell: str
    pin: str
    run: tuple = None
    met: dict = field(default_factory=dict)
    phases: int = 0
    closest: int = None
    faults: list = field(default_factory=list)
    units: int = 1000

    @property
    def passed(self):
        return not self.faults

    @property
    def run_um(self):
        return None if self.run is None else (self.run[1] - self.run[0]) / self.units

    @property
    def closest_um(self):
        return None if self.closest is None else self.closest / self.units

    def missed(self, orientation):
        return [site for site in range(self.phases) if site not in self.met[orientation]]

    def fault_kinds(self):
        return [kind for kind, _ in self.faults]

    def summary(self):
        return "; ".join(text for _, text in self.faults) or "pass"


def merge_spans(spans, touch=0):
    merged = []
    for low, high in sorted(spans):
        if merged and low <= merged[-1][1] + touch:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return merged


def covered_strips(rects):
    # elementary x strips of the pin, each with the merged y spans that cover it
    edges = sorted({x for rect in rects for x in (rect.x0, rect.x1)})
    strips = []
    for left, right in zip(edges, edges[1:]):
        spans = [(rect.y0, rect.y1) for rect in rects if rect.x0 <= left and rect.x1 >= right]
        strips.append((left, right, merge_spans(spans)))
    return strips


def fitting_spans(strips, bottom, top):
    fits = []
    for left, right, spans in strips:
        if any(low <= bottom and top <= high for low, high in spans):
            if fits and fits[-1][1] == left:
                fits[-1][1] = right
            else:
                fits.append([left, right])
    return fits


def clearance(space, gap_y, grid):
    # smallest x gap on the grid that keeps the Euclidean space at this y gap
    need = space * space - gap_y * gap_y
    if need <= 0:
        return None
    gap = math.isqrt(need)
    if gap * gap < need:
        gap += 1
    return -(-gap // grid) * grid


def subtract(spans, low, high, grid):
    kept = []
    for a, b in spans:
        if high < a or low > b:
            kept.append((a, b))
            continue
        if a < low:
            kept.append((a, low - grid))
        if high < b:
            kept.append((high + grid, b))
    return kept


def centres(pin, macro, via, kit):
    # rows of centres whose landings fit the pin and clear the Metal2 OBS, edges not applied
    grid = kit.grid
    land_x, land_y = via.metal1.x1, via.metal1.y1
    metal2_x, metal2_y = via.metal2.x1, via.metal2.y1
    strips = covered_strips(pin.rects)
    obs = macro.obs.get(TRACK_LAYER, [])
    rows = {}
    bottom = min(rect.y0 for rect in pin.rects) + land_y
    top = max(rect.y1 for rect in pin.rects) - land_y
    first = -(-bottom // grid) * grid
    for y in range(first, top + 1, grid):
        spans = []
        for left, right in fitting_spans(strips, y - land_y, y + land_y):
            low = -(-(left + land_x) // grid) * grid
            high = (right - land_x) // grid * grid
            if low <= high:
                spans.append((low, high))
        for rect in obs:
            if not spans:
                break
            gap_y = max(0, rect.y0 - (y + metal2_y), (y - metal2_y) - rect.y1)
            gap = clearance(kit.metal2_space, gap_y, grid)
            if gap is not None:
                spans = subtract(spans, rect.x0 - metal2_x - gap + grid, rect.x1 + metal2_x + gap - grid, grid)
        if spans:
            rows[y] = spans
    return rows


def first_on_track(spans, residue, pitch):
    for low, high in spans:
        if low + (residue - low) % pitch <= high:
            return True
    return False


def judge_pin(macro, pin, kit):
    access = Access(macro.name, pin.name, units=kit.units)
    site_width = kit.sites[macro.site]
    access.phases = kit.phase_count(site_width)
    margin = kit.edge_margin
    legal = []
    for via in kit.vias:
        land_x = via.metal1.x1
        for spans in centres(pin, macro, via, kit).values():
            for low, high in spans:
                low, high = max(low, margin + land_x), min(high, macro.width - margin - land_x)
                if low <= high:
                    legal.append((low, high))
        edge = min(min(rect.x0, macro.width - rect.x1) for rect in pin.rects) - land_x
        access.closest = edge if access.closest is None else min(access.closest, edge)
    legal = merge_spans(legal, touch=kit.grid)
    if legal:
        access.run = tuple(max(legal, key=lambda span: span[1] - span[0]))

    pitch, offset = kit.track_pitch, kit.track_offset
    orientations = ["N"] + (["FN"] if "Y" in macro.symmetry else [])
    for orientation in orientations:
        met = set()
        for site in range(access.phases):
            origin = site * site_width
            if orientation == "N":
                residue = (offset - origin) % pitch
            else:
                residue = (macro.width + origin - offset) % pitch
            if first_on_track(legal, residue, pitch):
                met.add(site)
        access.met[orientation] = met

    um = kit.units
    if access.run is None:
        access.faults.append(("run", "no legal Via1 centre"))
    elif access.run[1] - access.run[0] < pitch:
        access.faults.append(("run", f"run {access.run_um:g} um from x = {access.run[0] / um:g} um, under {pitch / um:g} um"))
    for orientation in orientations:
        missed = access.missed(orientation)
        if missed:
            access.faults.append(("tracks", f"no track at sites {','.join(map(str, missed))} ({orientation})"))
    if access.closest is not None and access.closest < margin:
        access.faults.append(("edge", f"a landing {access.closest_um:g} um from the cell edge, under {margin / um:g} um"))
    return access


def judge_macro(macro, kit):
    return [judge_pin(macro, pin, kit) for pin in macro.pins.values() if pin.use not in POWER_USES]


def judge_file(path, kit):
    return judge_macro(read_macro(path, kit), kit)


def table_line(access):
    run = "-" if access.run is None else f"{access.run_um:.3f}"
    closest = "-" if access.closest is None else f"{access.closest_um:.3f}"
    met = " ".join(f"{orientation} {len(sites)}/{access.phases}" for orientation, sites in access.met.items())
    return f"{access.cell:<22} {access.pin:<5} {run:>7} {met:<13} {closest:>7}"


# ports

def read_ports(path):
    """The signal ports of every [[cell]] in the sign-off configuration, by cell name."""
    try:
        config = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise LefError(f"{path}: {error}") from None
    entries = config.get("cell")
    if not isinstance(entries, list) or not entries:
        raise LefError(f"{path}: no [[cell]] tables")
    ports = {}
    for entry in entries:
        name = entry.get("name") if isinstance(entry, dict) else None
        listed = entry.get("ports") if isinstance(entry, dict) else None
        if not isinstance(name, str) or not isinstance(listed, str) or not listed.split():
            raise LefError(f"{path}: a [[cell]] without a name and a ports string")
        if name in ports:
            raise LefError(f"{path}: cell {name} is listed twice")
        words = listed.split()
        if len(set(words)) != len(words):
            raise LefError(f"{path}: cell {name} lists a port twice")
        ports[name] = {word for word in words if word not in POWER_PORTS}
    return ports


def port_problems(macro, ports, config):
    signals = {pin.name for pin in macro.pins.values() if pin.use not in POWER_USES}
    problems = [f"port {name} in {config} has no signal pin" for name in sorted(ports - signals)]
    problems += [f"signal pin {name} is not a port in {config}" for name in sorted(signals - ports)]
    return problems


TABLE_HEAD = f"{'cell':<22} {'pin':<5} {'run um':>7} {'phases met':<13} {'edge um':>7}  verdict"
PENDING = "signoff/pending"
CONFIG = "signoff/gec.toml"


def judge_library(folder, cells, config, listed, kit):
    """Table lines and the problems of each cell, with failing pins excused by their pins:CELL:PIN rows."""
    lines, notes = [TABLE_HEAD], []
    problems = {cell: [] for cell in cells}
    judged, unread = set(), set()
    try:
        ports, config_error = read_ports(config), None
    except LefError as error:
        ports, config_error = {}, error
    for cell in cells:
        try:
            if cell not in ports:
                raise config_error or LefError(f"{config}: no [[cell]] named {cell}")
            macro = read_macro(Path(folder) / f"{cell}.lef", kit)
        except LefError as error:
            problems[cell].append(f"error: {error}")
            lines.append(f"{cell:<22} error: {error}")
            unread.add(cell)
            continue

        for problem in port_problems(macro, ports[cell], config):
            problems[cell].append(problem)
            lines.append(f"{cell:<22} ports: {problem}")

        for access in judge_macro(macro, kit):
            key = f"pins:{cell}:{access.pin}"
            judged.add(key)
            if access.passed and key in listed:
                verdict = "pass, stale row"
                problems[cell].append(f"{access.pin} passes but {key} is still listed in {PENDING}")
            elif access.passed:
                verdict = "pass"
            elif key in listed:
                verdict = "listed"
            else:
                verdict = "FAIL"
                problems[cell].append(f"{access.pin}: {access.summary()}, and {key} is not listed in {PENDING}")
            lines.append(f"{table_line(access)}  {verdict}")
            if not access.passed:
                notes.append(f"{cell} {access.pin}: {access.summary()}")

    for key in listed:
        parts = key.split(":")
        cell = parts[1] if len(parts) == 3 else None
        if cell in unread or key in judged:
            continue
        where = cell if cell in problems else PENDING
        problems.setdefault(where, []).append(f"{key} in {PENDING} names no judged pin")
    return lines + ([""] + notes if notes else []), problems


def pending_pins(path):
    rows = {}
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if line.startswith("pins:"):
            key, *reason = line.split(None, 1)
            rows[key] = reason[0] if reason else ""
    return rows
