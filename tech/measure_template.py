#!/usr/bin/env python3
import argparse
import os
import sys
import xml.etree.ElementTree as ElementTree

try:
    import klayout.db as db
except ImportError:
    sys.exit("measure_template: the klayout module is missing; run this script with $PYTHON_EXE")

KIT = "ihp-sg13g2"
CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_a22oi_1", "sg13g2_inv_4"]
DEFAULT_ROWS_CELL = "sg13g2_nand2_1"

LAYERS = {
    "activ": "Activ.drawing",
    "cont": "Cont.drawing",
    "metal1": "Metal1.drawing",
    "psd": "pSD.drawing",
    "nwell": "NWell.drawing",
    "boundary": "prBoundary.boundary",
}

KIT_FILES = {
    "gds": ("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds"),
    "lef": ("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef"),
    "tech_lef": ("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef"),
    "lyp": ("libs.tech", "klayout", "tech", "sg13g2.lyp"),
}


class TemplateError(Exception):
    pass


def kit_file(option, given):
    if given:
        path = given
    else:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise TemplateError(f"PDK_ROOT is not set and --{option.replace('_', '-')} was not given")
        path = os.path.join(root, KIT, *KIT_FILES[option])
    if not os.path.isfile(path):
        raise TemplateError(f"{option.replace('_', ' ')} file not found: {path}")
    return path


# layer table

def read_layer_table(path):
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise TemplateError(f"{path}: not a readable layer table ({error})")
    table = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip()
        if not name or not source:
            continue
        numbers = source.split("@")[0].split("/")
        if len(numbers) != 2 or not all(part.strip().isdigit() for part in numbers):
            raise TemplateError(f"{path}: layer {name} has a source that is not LAYER/DATATYPE: {source!r}")
        table[name] = (int(numbers[0]), int(numbers[1]))
    return table


# LEF

def lef_tokens(path):
    tokens = []
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            line = line.split("#", 1)[0].replace(";", " ; ")
            tokens.extend(line.split())

    # property definitions name MACRO and SITE as object types, so drop them
    if "PROPERTYDEFINITIONS" in tokens:
        start = tokens.index("PROPERTYDEFINITIONS")
        for end in range(start + 1, len(tokens) - 1):
            if tokens[end] == "END" and tokens[end + 1] == "PROPERTYDEFINITIONS":
                del tokens[start:end + 2]
                break
        else:
            raise TemplateError(f"{path}: PROPERTYDEFINITIONS has no END")
    return tokens


def lef_number(path, tokens, index, what):
    try:
        return float(tokens[index])
    except (IndexError, ValueError):
        found = tokens[index] if index < len(tokens) else "end of file"
        raise TemplateError(f"{path}: {what} is not a number (found {found!r})")


def lef_size(path, tokens, index, what):
    # SIZE w BY h ;
    if index + 4 >= len(tokens) or tokens[index + 2] != "BY" or tokens[index + 4] != ";":
        raise TemplateError(f"{path}: {what} has a SIZE statement that is not 'SIZE w BY h ;'")
    return lef_number(path, tokens, index + 1, what + " width"), lef_number(path, tokens, index + 3, what + " height")


def read_sites(path):
    tokens = lef_tokens(path)
    sites = {}
    index = 0
    while index < len(tokens):
        if tokens[index] == "MACRO" and index + 1 < len(tokens):
            index = block_end(path, tokens, index, tokens[index + 1])
            continue
        if tokens[index] == "SITE" and index + 1 < len(tokens):
            name = tokens[index + 1]
            end = block_end(path, tokens, index, name)
            site = {"symmetry": None, "size": None}
            body = tokens[index + 2:end]
            for position, token in enumerate(body):
                if token == "SIZE":
                    site["size"] = lef_size(path, body, position, f"SITE {name}")
                elif token == "SYMMETRY":
                    stop = body.index(";", position) if ";" in body[position:] else len(body)
                    site["symmetry"] = " ".join(body[position + 1:stop])
            if site["size"] is None or not site["symmetry"]:
                raise TemplateError(f"{path}: SITE {name} lacks SIZE or SYMMETRY")
            sites[name] = site
            index = end
            continue
        index += 1
    return sites


def block_end(path, tokens, start, name):
    for index in range(start + 2, len(tokens) - 1):
        if tokens[index] == "END" and tokens[index + 1] == name:
            return index + 2
    raise TemplateError(f"{path}: no END {name} after {tokens[start]} {name}")


def read_macro(path, tokens, name):
    start = None
    for index in range(len(tokens) - 1):
        if tokens[index] == "MACRO" and tokens[index + 1] == name:
            start = index
            break
    if start is None:
        raise TemplateError(f"{path}: no MACRO {name}")
    end = block_end(path, tokens, start, name)
    body = tokens[start + 2:end]
    macro = {"size": None, "site": None}
    for position, token in enumerate(body):
        if token == "SIZE" and macro["size"] is None:
            macro["size"] = lef_size(path, body, position, f"MACRO {name}")
        elif token == "SITE" and macro["site"] is None and position + 1 < len(body):
            macro["site"] = body[position + 1]
    if macro["size"] is None or macro["site"] is None:
        raise TemplateError(f"{path}: MACRO {name} lacks SIZE or SITE")
    return macro


# geometry

def full_width_bands(region, width):
    # y intervals over which the region covers the cell from x = 0 to x = width
    box = region.bbox()
    frame = db.Region(db.Box(0, box.bottom - 1, width, box.top + 1))
    gaps = sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in (frame - region).merged().each())
    bands = []
    cursor = box.bottom - 1
    for bottom, top in gaps:
        if bottom > cursor:
            bands.append((cursor, bottom))
        cursor = max(cursor, top)
    return bands


def band_at(bands, y):
    for bottom, top in bands:
        if bottom <= y <= top:
            return bottom, top
    return None


def rectangle(region, cell, layer):
    if region.count() != 1 or not region.is_box():
        raise TemplateError(f"{cell}: {layer} is not one rectangle")
    return region.bbox()


class Cell:
    def __init__(self, layout, indices, name):
        self.name = name
        self.cell = layout.cell(name)
        if self.cell is None:
            raise TemplateError(f"cell {name} is not in the GDS")
        self.indices = indices

    def region(self, key):
        region = db.Region(self.cell.begin_shapes_rec(self.indices[key])).merged()
        if region.is_empty():
            raise TemplateError(f"{self.name}: no shapes on {LAYERS[key]}")
        return region


def measure(layout, indices, name, macro):
    cell = Cell(layout, indices, name)
    values = {}
    dbu = layout.dbu

    boundary = rectangle(cell.region("boundary"), name, LAYERS["boundary"])
    if boundary.left != 0 or boundary.bottom != 0:
        raise TemplateError(f"{name}: {LAYERS['boundary']} does not start at the cell origin")
    width, height = boundary.width(), boundary.height()
    lef_width, lef_height = (round(size / dbu) for size in macro["size"])
    if (lef_width, lef_height) != (width, height):
        raise TemplateError(
            f"{name}: LEF SIZE {macro['size'][0]:g} BY {macro['size'][1]:g} differs from "
            f"{LAYERS['boundary']} {width * dbu:g} by {height * dbu:g}")
    values["site name"] = macro["site"]
    values["row height"] = height
    values["boundary layer"] = LAYERS["boundary"]

    # rails and tap strips
    strips = {}
    for key, section in (("metal1", "rails"), ("activ", "tap")):
        region = cell.region(key)
        bands = full_width_bands(region, width)
        for rail, y in (("VSS", 0), ("VDD", height)):
            band = band_at(bands, y)
            if band is None:
                raise TemplateError(f"{name}: no full-width {LAYERS[key]} strip across y = {y * dbu:g}")
            bottom, top = band
            extent = (region & db.Region(db.Box(boundary.left - width, bottom, boundary.right + width, top))).bbox()
            prefix = f"{section} {rail}"
            values[f"{prefix} width" if key == "metal1" else f"{prefix} height"] = top - bottom
            values[f"{prefix} centre offset"] = (bottom + top) / 2 - y
            values[f"{prefix} left overhang"] = -extent.left
            values[f"{prefix} right overhang"] = extent.right - width
            if key == "activ":
                strips[rail] = (bottom, top)

    # tap contacts
    contacts = cell.region("cont")
    for rail, (bottom, top) in strips.items():
        centres = sorted({polygon.bbox().center().x for polygon in contacts.each()
                          if bottom <= polygon.bbox().center().y <= top})
        if len(centres) < 2:
            raise TemplateError(f"{name}: fewer than two contacts on the {rail} tap strip")
        steps = {right - left for left, right in zip(centres, centres[1:])}
        if len(steps) != 1:
            raise TemplateError(f"{name}: the {rail} tap contacts are not evenly spaced")
        values[f"tap {rail} contact pitch"] = steps.pop()
        values[f"tap {rail} contact offset"] = centres[0]

    # wells and implant
    nwell = rectangle(cell.region("nwell"), name, LAYERS["nwell"])
    values["nwell y0"] = nwell.bottom
    values["nwell y1"] = nwell.top
    values["nwell left overhang"] = -nwell.left
    values["nwell right overhang"] = nwell.right - width

    tap_bottom, tap_top = strips["VSS"]
    psd = {}
    for polygon in cell.region("psd").each():
        box = polygon.bbox()
        if box.bottom < tap_top and box.top > tap_bottom:
            section = "psd_tap"
        elif box.bottom < nwell.top and box.top > nwell.bottom:
            section = "psd_pmos"
        else:
            raise TemplateError(f"{name}: a {LAYERS['psd']} shape lies over neither the VSS tap nor the NWell")
        if section in psd:
            raise TemplateError(f"{name}: more than one {LAYERS['psd']} shape for {section}")
        if not polygon.is_box():
            raise TemplateError(f"{name}: the {section} {LAYERS['psd']} shape is not a rectangle")
        psd[section] = box
    for section in ("psd_pmos", "psd_tap"):
        if section not in psd:
            raise TemplateError(f"{name}: no {LAYERS['psd']} shape for {section}")
        box = psd[section]
        values[f"{section} y0"] = box.bottom
        values[f"{section} y1"] = box.top
        values[f"{section} left overhang"] = -box.left
        values[f"{section} right overhang"] = box.right - width

    # device rows are kept apart from the abutment quantities
    device = cell.region("activ")
    for bottom, top in strips.values():
        device -= db.Region(db.Box(-width, bottom, 2 * width, top))
    rows = {"nmos": [], "pmos": []}
    for polygon in device.merged().each():
        box = polygon.bbox()
        inside = box.bottom >= nwell.bottom and box.top <= nwell.top
        rows["pmos" if inside else "nmos"].append(box)
    device_rows = {}
    for kind, boxes in rows.items():
        if not boxes:
            raise TemplateError(f"{name}: no {kind.upper()} device Activ")
        device_rows[kind] = (min(box.bottom for box in boxes), max(box.top for box in boxes))

    return values, width, device_rows


def compare(measured, dbu):
    problems = []
    for quantity in measured[CELLS[0]]:
        groups = {}
        for name in CELLS:
            groups.setdefault(measured[name][quantity], []).append(name)
        if len(groups) > 1:
            parts = [f"{shown(value, dbu)} in {', '.join(names)}" for value, names in groups.items()]
            problems.append(f"{quantity} differs: " + "; ".join(parts))
    return problems


def shown(value, dbu):
    return value if isinstance(value, str) else f"{value * dbu:g}"


def number(value):
    text = f"{value:.3f}".rstrip("0")
    if text.endswith("."):
        text += "0"
    return "0.0" if text == "-0.0" else text


def require(condition, message):
    if not condition:
        raise TemplateError(message)


def template(args):
    paths = {option: kit_file(option, getattr(args, option)) for option in KIT_FILES}

    table = read_layer_table(paths["lyp"])
    layout = db.Layout()
    try:
        layout.read(paths["gds"])
    except RuntimeError as error:
        raise TemplateError(f"{paths['gds']}: cannot read GDS ({error})")
    dbu = layout.dbu
    indices = {}
    for key, layer in LAYERS.items():
        if layer not in table:
            raise TemplateError(f"{paths['lyp']}: no layer named {layer}")
        index = layout.find_layer(*table[layer])
        if index is None:
            raise TemplateError(f"{paths['gds']}: no shapes on {layer} {table[layer][0]}/{table[layer][1]}")
        indices[key] = index

    cell_tokens = lef_tokens(paths["lef"])
    sites = read_sites(paths["tech_lef"])
    for site_name, site in read_sites(paths["lef"]).items():
        if site_name in sites and sites[site_name] != site:
            raise TemplateError(f"SITE {site_name} differs between {paths['tech_lef']} and {paths['lef']}")
        sites[site_name] = site

    measured = {}
    widths = {}
    device_rows = None
    for name in CELLS:
        macro = read_macro(paths["lef"], cell_tokens, name)
        measured[name], widths[name], rows = measure(layout, indices, name, macro)
        if name == DEFAULT_ROWS_CELL:
            device_rows = rows

    problems = compare(measured, dbu)
    if problems:
        raise TemplateError("kit cells disagree on abutment quantities:\n  " + "\n  ".join(problems))

    # agreed values must have the shape the template states
    values = measured[CELLS[0]]
    site_name = values["site name"]
    require(site_name in sites, f"SITE {site_name} is defined in neither {paths['tech_lef']} nor {paths['lef']}")
    site_width, site_height = (round(size / dbu) for size in sites[site_name]["size"])
    require(values["row height"] == site_height,
            f"row height {number(values['row height'] * dbu)} differs from SITE {site_name} height {number(site_height * dbu)}")
    for name in CELLS:
        require(widths[name] % site_width == 0, f"{name}: width {number(widths[name] * dbu)} is not a whole number of sites")
    for section in ("rails", "tap"):
        size = "width" if section == "rails" else "height"
        require(values[f"{section} VSS {size}"] == values[f"{section} VDD {size}"],
                f"{section}: VSS and VDD strips differ in {size}")
        for rail in ("VSS", "VDD"):
            require(values[f"{section} {rail} centre offset"] == 0, f"{section}: the {rail} strip is not centred on its rail line")
            require(values[f"{section} {rail} left overhang"] == 0 and values[f"{section} {rail} right overhang"] == 0,
                    f"{section}: the {rail} strip does not end at the cell edges")
    for quantity in ("contact pitch", "contact offset"):
        require(values[f"tap VSS {quantity}"] == values[f"tap VDD {quantity}"], f"tap: VSS and VDD strips differ in {quantity}")
    for section in ("nwell", "psd_pmos", "psd_tap"):
        require(values[f"{section} left overhang"] == values[f"{section} right overhang"],
                f"{section}: left and right overhang differ")

    def um(value):
        return number(value * dbu)

    site = sites[site_name]
    lines = [
        f"# generated by tech/measure_template.py from the sg13g2_stdcell GDS and LEF of {KIT}; rebuild with `make tech/template.toml`",
        "# layers are named as in the kit's sg13g2.lyp; do not edit this file by hand",
        f'kit = "{KIT}"',
        "cells = [" + ", ".join(f'"{name}"' for name in CELLS) + "]",
        "",
        "[site]",
        f'name = "{site_name}"',
        f"width = {um(site_width)}",
        f"height = {um(site_height)}",
        f'symmetry = "{site["symmetry"]}"',
        "",
        "[rails]",
        f'layer = "{LAYERS["metal1"]}"',
        f"width = {um(values['rails VSS width'])}",
        "",
        "[tap]",
        f'layer = "{LAYERS["activ"]}"',
        f"height = {um(values['tap VSS height'])}",
        f"contact_pitch = {um(values['tap VSS contact pitch'])}",
        f"contact_offset = {um(values['tap VSS contact offset'])}",
    ]
    for section, key in (("nwell", "nwell"), ("psd_pmos", "psd"), ("psd_tap", "psd")):
        lines += [
            "",
            f"[{section}]",
            f'layer = "{LAYERS[key]}"',
            f"y0 = {um(values[f'{section} y0'])}",
            f"y1 = {um(values[f'{section} y1'])}",
            f"overhang = {um(values[f'{section} left overhang'])}",
        ]
    lines += [
        "",
        "[boundary]",
        f'layer = "{values["boundary layer"]}"',
        "",
        "[default_rows]",
        f'cell = "{DEFAULT_ROWS_CELL}"',
        f"nmos = [{um(device_rows['nmos'][0])}, {um(device_rows['nmos'][1])}]",
        f"pmos = [{um(device_rows['pmos'][0])}, {um(device_rows['pmos'][1])}]",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Measure the sg13g2_stdcell row template.")
    parser.add_argument("--gds", help="kit cell GDS")
    parser.add_argument("--lef", help="kit cell LEF")
    parser.add_argument("--tech-lef", dest="tech_lef", help="kit tech LEF")
    parser.add_argument("--lyp", help="kit KLayout layer table")
    parser.add_argument("--out", required=True, help="template TOML to write")
    args = parser.parse_args()

    try:
        text = template(args)
    except (TemplateError, OSError) as error:
        print(f"measure_template: {error}", file=sys.stderr)
        return 1

    # write through a temporary name so a failed run never leaves a partial file
    temporary = args.out + ".tmp"
    with open(temporary, "w", encoding="utf-8") as handle:
        handle.write(text)
    os.replace(temporary, args.out)
    print(f"measure_template: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
