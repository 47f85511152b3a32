import importlib.util
import io
import os
import re
import shutil
import subprocess
from decimal import Decimal
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pair_cap"
DEMO_CELLS = CASES / "cells"
NETLISTS = CASES / "netlists"
spec = importlib.util.spec_from_file_location("pair_cap", ROOT / "tools" / "pair_cap.py")
pair_cap = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pair_cap)


def run(netlists, pending="pending.none", cells=("pair_demo",), cells_dir=DEMO_CELLS):
    out = io.StringIO()
    status = pair_cap.report(list(cells), cells_dir, netlists, CASES / pending, out=out)
    return status, out.getvalue()


def row_of(text, nets):
    lines = [line for line in text.splitlines() if line.startswith("pair_demo ") and f" {nets} " in line]
    assert len(lines) == 1, text
    return lines[0]


def pairs_of(cell):
    folder = ROOT / "cells" / cell
    return pair_cap.net_pairs(folder / f"{cell}.cdl", folder / f"{cell}.toml")


# judging against the bound and the pending list

def test_pair_just_inside_and_at_the_bound_passes():
    for case in ("just_inside", "at_bound"):  # 0.049 and exactly 0.050 fF apart, bound 0.05 fF
        status, text = run(NETLISTS / case)
        assert status == 0, text
        assert row_of(text, "OA/OB").split()[-1] == "pass"
        assert row_of(text, "IA/IB").split()[-1] == "pass"


def test_pair_just_past_the_bound_fails_unless_listed():
    status, text = run(NETLISTS / "just_over")  # 0.051 fF apart
    assert status == 1
    assert row_of(text, "OA/OB").split()[-1] == "MISS"
    assert "pairs:pair_demo:OA/OB: 0.0510 fF apart, over the bound" in text
    status, text = run(NETLISTS / "just_over", "pending.listed")
    assert status == 0, text
    assert row_of(text, "OA/OB").endswith("listed miss")
    assert "1 listed misses" in text


@pytest.mark.parametrize("case, cap_a, cap_b, sign", [("a_larger", "1.1000", "1.0000", "+"),
                                                     ("b_larger", "1.0000", "1.1000", "-")])
def test_unequal_values_miss_in_both_orders(case, cap_a, cap_b, sign):
    status, text = run(NETLISTS / case)
    assert status == 1
    row = row_of(text, "OA/OB").split()
    # cell, nets, C(a), C(b), C(a)-C(b), bound, C(a,b), verdict
    assert row[2:8] == [cap_a, cap_b, f"{sign}0.1000", "0.05", "0.0200", "MISS"]
    assert "pairs:pair_demo:OA/OB: 0.1000 fF apart" in text


def test_wiring_capacitance_sums_every_capacitor_of_the_net():
    netlist = pair_cap.read_netlist(NETLISTS / "just_over" / "pair_demo.spice", "pair_demo")
    # OA: 0.1 to IA, 0.5 to VDD, 0.02 to OB, 0.38 to VSS
    assert netlist.wiring["OA"] == Decimal("1.000e-15")
    assert netlist.wiring["OB"] == Decimal("1.051e-15")
    assert netlist.wiring["IA"] == Decimal("0.4e-15")
    assert netlist.coupling[frozenset(("OA", "OB"))] == Decimal("2e-17")


def test_listed_pair_within_its_bound_is_a_stale_row():
    status, text = run(NETLISTS / "just_inside", "pending.listed")
    assert status == 1
    assert row_of(text, "OA/OB").endswith("STALE ROW")
    assert "pairs:pair_demo:OA/OB: 0.0490 fF apart, within the bound of 0.05 fF, but listed" in text


def test_row_that_names_no_pair_fails():
    status, text = run(NETLISTS / "just_inside", "pending.unknown")
    assert status == 1
    assert "pairs:pair_demo:OA/IB: the pending row names no mirrored net pair" in text


def test_missing_netlist_fails(tmp_path):
    status, text = run(tmp_path)
    assert status == 1
    assert "there is no extracted netlist" in text
    assert str(tmp_path / "pair_demo.spice") in text


@pytest.mark.parametrize("case, message", [
    ("garbled_value", "'3.8e-1.6' is not a capacitance"),
    ("garbled_fields", "a wiring capacitor must read 'Cw NET NET VALUE'"),
    ("cut_short", "has no .ends"),
])
def test_garbled_netlist_fails(case, message):
    status, text = run(NETLISTS / case)
    assert status == 1
    assert message in text
    assert "pair-capacitance report: FAIL" in text


def test_netlist_without_the_cell_or_a_pair_net_fails(tmp_path):
    text = (NETLISTS / "just_inside" / "pair_demo.spice").read_text()
    (tmp_path / "pair_demo.spice").write_text(text.replace("pair_demo", "other_cell"))
    status, out = run(tmp_path)
    assert status == 1 and "holds no subcircuit pair_demo" in out
    (tmp_path / "pair_demo.spice").write_text(re.sub(r"\bOB\b", "OX", text))
    status, out = run(tmp_path)
    assert status == 1 and "net OB of the pair OA/OB is not in the netlist" in out
    (tmp_path / "pair_demo.spice").write_text("")
    status, out = run(tmp_path)
    assert status == 1 and "holds no subcircuit pair_demo" in out


def test_main_exit_status():
    arguments = ["pair_demo", "--cells-dir", str(DEMO_CELLS), "--pending", str(CASES / "pending.none")]
    assert pair_cap.main([*arguments, "--extracted", str(NETLISTS / "just_inside")]) == 0
    assert pair_cap.main([*arguments, "--extracted", str(NETLISTS / "just_over")]) == 1
    assert pair_cap.main([*arguments, "--extracted", str(NETLISTS / "garbled_value")]) == 1


# the bound in the cell's TOML, with the cases that the generator's cell.rs reads too

LIMITS = CASES / "limits"


def limit_verdicts():
    rows = []
    for line in (LIMITS / "verdicts").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            case, verdict, expected = line.split(None, 2)
            rows.append((case, verdict, expected))
    return rows


def test_limit_cases_are_all_listed():
    listed = [case for case, _, _ in limit_verdicts()]
    assert sorted(listed) == sorted(path.name for path in LIMITS.glob("*.toml"))
    assert len(set(listed)) == len(listed)


@pytest.mark.parametrize("case, verdict, expected", limit_verdicts())
def test_limit_case(case, verdict, expected):
    path = LIMITS / case
    config = pair_cap.read_toml(path)
    if verdict == "accept":
        limit = pair_cap.cap_limit_ff(config, path)
        assert limit == (None if expected == "none" else Decimal(expected))
    else:
        assert verdict == "refuse"
        with pytest.raises(pair_cap.ReportError) as error:
            pair_cap.cap_limit_ff(config, path)
        assert str(error.value) == f"{path}: {expected}"


def test_committed_cells_give_the_bound_of_0_05_ff():
    cells = pair_cap.cells_with_pairs(ROOT / "cells")
    assert cells
    for cell in cells:
        path = ROOT / "cells" / cell / f"{cell}.toml"
        assert pair_cap.cap_limit_ff(pair_cap.read_toml(path), path) == Decimal("0.05")


def demo_with_limit(tmp_path, case):
    cells = tmp_path / "cells"
    shutil.copytree(DEMO_CELLS, cells)
    shutil.copy(LIMITS / case, cells / "pair_demo" / "pair_demo.toml")
    return cells


def test_report_fails_on_a_zero_bound(tmp_path):
    cells = demo_with_limit(tmp_path, "zero.toml")
    status, text = run(NETLISTS / "just_inside", cells_dir=cells)
    assert status == 1
    assert "[pairs] cap_limit_ff must be a number of at least 0.001 fF" in text
    assert "pair-capacitance report: FAIL" in text


def test_report_judges_against_the_least_bound(tmp_path):
    cells = demo_with_limit(tmp_path, "least.toml")
    status, text = run(NETLISTS / "just_inside", cells_dir=cells)  # 0.049 fF apart
    assert status == 1
    assert row_of(text, "OA/OB").split()[5:] == ["0.001", "0.0200", "MISS"]
    assert "pairs:pair_demo:OA/OB: 0.0490 fF apart, over the bound of 0.001 fF" in text
    assert "cap_limit_ff" not in text


# net pairs from device pairs

def test_net_pairs_of_the_puf_bit():
    # the CDL: MP_A_CROSS latch_a latch_b pull_a and MP_B_CROSS latch_b latch_a pull_b (gates
    # latch_b/latch_a, drains latch_a/latch_b, so pull_a/pull_b), MP_A_RESET and MP_B_RESET
    # share VDD and R (pull_a/pull_b again), MP_QN QN latch_a VDD and MP_Q Q latch_b VDD
    pairs = pairs_of("gec_puf_bit_1")
    assert [pair.nets for pair in pairs] == ["latch_a/latch_b", "pull_a/pull_b", "QN/Q"]


def test_net_pairs_of_the_arbiter_latch():
    # MP_T_INPUT latch_t T VDD and MP_B_INPUT latch_b B VDD give T/B and latch_t/latch_b;
    # MN_T_INPUT latch_t T stack_t and MN_B_INPUT latch_b B stack_b share no net, and the
    # pair latch_t/latch_b leaves stack_t/stack_b; MP_Q Q latch_t and MP_QN QN latch_b give Q/QN
    pairs = pairs_of("gec_arbiter_latch_1")
    assert [pair.nets for pair in pairs] == ["T/B", "latch_t/latch_b", "stack_t/stack_b", "Q/QN"]


def test_net_pairs_of_the_switch_stage():
    # MP_CN_L cn_l C VDD and MP_CN_R cn_r C VDD give cn_l/cn_r; MP_TO_BI to_pullup BI VDD and
    # MP_BO_TI bo_pullup TI VDD give BI/TI and to_pullup/bo_pullup; MP_TO_CN TO cn_l to_pullup and
    # MP_BO_CN BO cn_r bo_pullup give TO/BO; the NMOS stacks give the crossed and straight nodes
    pairs = pairs_of("gec_arbiter_switch_1")
    assert [pair.nets for pair in pairs] == ["BI/TI", "cn_l/cn_r", "to_pullup/bo_pullup", "TO/BO", "to_crossed/bo_crossed",
                                             "to_straight/bo_straight"]


def test_cells_with_pairs_are_the_mirrored_cells():
    assert pair_cap.cells_with_pairs(ROOT / "cells") == ["gec_arbiter_latch_1", "gec_arbiter_switch_1", "gec_puf_bit_1"]


def write_cell(folder, devices, mirrors):
    cell = folder / "odd"
    cell.mkdir()
    ports = sorted({net for line in devices for net in line.split()[1:5]})
    (cell / "odd.cdl").write_text(f".SUBCKT odd {' '.join(ports)}\n" + "\n".join(devices) + "\n.ENDS\n")
    (cell / "odd.toml").write_text('[cell]\nname = "odd"\n[pairs]\ncap_limit_ff = 0.05\n'
                                   + "".join(f'[[mirror]]\ndevices = ["{a}", "{b}"]\n' for a, b in mirrors))
    return cell / "odd.cdl", cell / "odd.toml"


def test_diffusion_pairs_that_nothing_decides_fail(tmp_path):
    # the drains and sources of M1 and M2 share no net and meet no pair known from the gates
    paths = write_cell(tmp_path, ["M1 x g y VSS sg13_lv_nmos w=1u l=0.13u",
                                  "M2 u h v VSS sg13_lv_nmos w=1u l=0.13u"], [("M1", "M2")])
    with pytest.raises(pair_cap.ReportError, match="pairing is ambiguous"):
        pair_cap.net_pairs(*paths)


def test_net_paired_with_two_nets_fails(tmp_path):
    paths = write_cell(tmp_path, ["M1 x a VSS VSS sg13_lv_nmos w=1u l=0.13u",
                                  "M2 y b VSS VSS sg13_lv_nmos w=1u l=0.13u",
                                  "M3 z a VSS VSS sg13_lv_nmos w=1u l=0.13u",
                                  "M4 w c VSS VSS sg13_lv_nmos w=1u l=0.13u"], [("M1", "M2"), ("M3", "M4")])
    with pytest.raises(pair_cap.ReportError, match="net a is paired with b .* and with c"):
        pair_cap.net_pairs(*paths)


def test_mirror_device_missing_from_the_schematic_fails(tmp_path):
    paths = write_cell(tmp_path, ["M1 x a VSS VSS sg13_lv_nmos w=1u l=0.13u"], [("M1", "M9")])
    with pytest.raises(pair_cap.ReportError, match="mirror device M9 is not a MOS device"):
        pair_cap.net_pairs(*paths)


def test_mirror_entries_that_are_not_a_list_fail(tmp_path):
    paths = write_cell(tmp_path, ["M1 x a VSS VSS sg13_lv_nmos w=1u l=0.13u"], [])
    paths[1].write_text("mirror = 3\n" + paths[1].read_text())
    with pytest.raises(pair_cap.ReportError, match="mirror must be a list of \\[\\[mirror\\]\\] tables"):
        pair_cap.net_pairs(*paths)


# the hand calculation

def kit_caps():
    """Metal1's values in aF/um2 and aF/um from the nominal variant of the kit's Magic rules."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
    values, variant = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["variants"]:
            variant = "".join(words[1:])
        elif variant == "()" and words[1:3] == ["allm1", "metal1"] and words[0] in (
                "defaultareacap", "defaultperimeter", "defaultsidewall"):
            values.setdefault(words[0], [float(word) for word in words[3:]])
    assert set(values) == {"defaultareacap", "defaultperimeter", "defaultsidewall"}, path
    return values


DRAW = """
import sys
sys.path.insert(0, sys.argv[1])
import klayout.db as db
from measure_template import read_layer_table
table = read_layer_table(sys.argv[2])
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("wire_demo")
metal, text = layout.layer(*table["Metal1.drawing"]), layout.layer(*table["Metal1.text"])
for name, box in (("A", sys.argv[4]), ("B", sys.argv[5]), ("C", sys.argv[6])):
    left, bottom, right, top = (int(value) for value in box.split(","))
    cell.shapes(metal).insert(db.Box(left, bottom, right, top))
    cell.shapes(text).insert(db.Text(name, db.Trans(db.Vector((left + right) // 2, (bottom + top) // 2))))
layout.write(sys.argv[3])
"""


def test_capacitance_matches_a_hand_calculation_from_the_kit_values(tmp_path):
    # three Metal1 wires over bare substrate, drawn here, extracted by signoff extract and summed
    # by the report. A is one wire of 10 by 0.16 um, so C(A) is its area and perimeter terms. B
    # and C are wires of 10 by 0.16 um side by side at 0.18 um (Metal1's minimum width and space),
    # 20 um from A. Their coupling is length * value / (space + offset) of defaultsidewall, and
    # C(B) adds its area and the fringe of the three edges that do not face C. A tolerance of 25%
    # still catches a factor of 2 in any of them.
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set; drawing the wires needs KLayout Python")
    lyp = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    caps = kit_caps()
    length, width, space, gap = 10.0, 0.16, 0.18, 20.0
    wires = [(0, 0, length, width), (0, gap, length, gap + width), (0, gap + width + space, length, gap + 2 * width + space)]
    boxes = [",".join(str(round(um * 1000)) for um in wire) for wire in wires]
    for name in ("wires.toml", "wire_demo.cdl"):
        shutil.copy(CASES / "wires" / name, tmp_path / name)
    subprocess.run([python, "-c", DRAW, str(ROOT / "tech"), str(lyp), str(tmp_path / "wire_demo.gds"), *boxes],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["signoff", "extract", "wires.toml", "wire_demo", "--to", "extracted", "--out", "log"],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    netlist = pair_cap.read_netlist(tmp_path / "extracted" / "wire_demo.spice", "wire_demo")

    area, perimeter = caps["defaultareacap"][0], caps["defaultperimeter"][0]
    sidewall, offset = caps["defaultsidewall"]
    alone = length * width * area + 2 * (length + width) * perimeter
    coupling = length * sidewall / (space + offset)
    beside = length * width * area + (length + 2 * width) * perimeter + coupling
    for farads, attofarads in ((netlist.wiring["A"], alone),
                               (netlist.coupling[frozenset("BC")], coupling),
                               (netlist.wiring["B"], beside),
                               (netlist.wiring["C"], beside)):
        assert abs(float(farads) * 1e18 - attofarads) <= 0.25 * attofarads, (farads, attofarads)
    assert netlist.wiring["B"] == netlist.wiring["C"]
