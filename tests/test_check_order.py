import contextlib
import importlib.util
import io
import json
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "solver" / "check_order.py"
ORDER = ROOT / "tests" / "cases" / "order"

spec = importlib.util.spec_from_file_location("check_order", CHECK)
check_module = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check_module)


def check(tmp_path, solution, cdl="nand2.cdl", toml="nand2.toml"):
    report = tmp_path / "report.json"
    arguments = ["--cdl", str(ORDER / cdl), "--cell-toml", str(ORDER / toml),
                 "--solution", str(ORDER / solution), "--report", str(report)]
    stdout = io.StringIO()
    stderr = io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        code = check_module.main(arguments)
    result = SimpleNamespace(returncode=code, stdout=stdout.getvalue(), stderr=stderr.getvalue())
    verdict = json.loads(report.read_text())
    assert verdict["ok"] == (result.returncode == 0)
    return result, verdict


def test_nand2_right_answer_passes(tmp_path):
    result, verdict = check(tmp_path, "nand2_ok.txt")
    assert result.returncode == 0, result.stderr
    assert verdict["order"] == [["A", "A"], ["B", "B"]]
    assert verdict["breaks"] == {"n": 0, "p": 0}
    assert verdict["euler"] == {"n": True, "p": True}
    assert verdict["failures"] == []
    assert verdict["runs"]["n"][0]["nets"] == ["Y", "net1", "VSS"]
    assert verdict["runs"]["p"][0]["nets"] == ["VDD", "Y", "VDD"]
    assert "A/A B/B" in result.stdout
    assert "one euler path: n yes, p yes" in result.stdout


def test_one_column_for_each_device_passes(tmp_path):
    result, verdict = check(tmp_path, "nand2_four_columns.txt")
    assert result.returncode == 0, result.stderr
    assert verdict["order"] == [["A", None], ["B", None], [None, "A"], [None, "B"]]


def test_counted_break_passes_without_euler_path(tmp_path):
    result, verdict = check(tmp_path, "nand2_break_ok.txt")
    assert result.returncode == 0, result.stderr
    assert verdict["breaks"] == {"n": 0, "p": 1}
    assert verdict["euler"] == {"n": True, "p": False}
    assert [run["devices"] for run in verdict["runs"]["p"]] == [["MP0"], ["MP1"]]


@pytest.mark.parametrize("solution, failures", [
    ("nand2_clash.txt", ["column-clash n 1 MN1 MN0"]),
    ("nand2_twice.txt", ["placed-twice MP1 (lines 6 and 7 of"]),
    ("nand2_not_placed.txt", ["not-placed MP1 (no col_MP1 in"]),
    ("nand2_unknown_device.txt", ["unknown-device MP9 (line 7 of"]),
    ("nand2_col_at_ncol.txt", ["out-of-range MP1 column 2 ncol 2"]),
    ("nand2_col_negative.txt", ["out-of-range MN0 column -1 ncol 2"]),
    ("nand2_empty_column.txt", ["empty-column 2"]),
    ("nand2_false_sharing.txt", ["false-sharing p 0 (VDD vs Y)"]),
    ("nand2_share_past_ncol.txt", ["false-sharing n 1 (no device at column 2)"]),
    ("nand2_share_far.txt", ["false-sharing n 4000000000 (no device at column 4000000000)"]),
    ("nand2_missed_sharing.txt", ["missed-sharing n 0 (net net1)"]),
    ("nand2_break_low.txt", ["break-count p claimed 0 counted 1"]),
    ("nand2_break_high.txt", ["break-count n claimed 1 counted 0"]),
    ("nand2_gate_mismatch.txt", ["gate-mismatch column 0 (A vs B)", "gate-mismatch column 1 (B vs A)"]),
    ("nand2_missing_flip.txt", ["missing-value flip_MN1 in"]),
])
def test_wrong_answer_fails_with_its_named_failure(tmp_path, solution, failures):
    result, verdict = check(tmp_path, solution)
    assert result.returncode == 1
    assert len(verdict["failures"]) == len(failures), verdict["failures"]
    for found, expected in zip(verdict["failures"], failures):
        assert found.startswith(expected)
        assert found in result.stderr


@pytest.mark.parametrize("solution, failure", [
    ("nand2_bad_line.txt", "bad-line 4 of"),
    ("nand2_short_line.txt", "bad-line 8 of"),
    ("nand2_bad_type.txt", "bad-line 9 of"),
    ("nand2_missing_share.txt", "missing-value share_p_0 in"),
    ("nand2_missing_ncol.txt", "missing-value ncol in"),
    ("nand2_five_columns.txt", "too-many-columns ncol 5 for 4 devices (line 11 of"),
])
def test_garbled_solution_fails_with_file_and_line(tmp_path, solution, failure):
    result, verdict = check(tmp_path, solution)
    assert result.returncode == 1
    assert len(verdict["failures"]) == 1
    assert verdict["failures"][0].startswith(f"{failure} {ORDER / solution}")
    assert verdict["order"] == [] and verdict["breaks"] is None


@pytest.mark.parametrize("cdl, failure", [
    ("nand2_unknown_model.cdl", "unknown-model {}:6 MN1 sg13_hv_nmos"),
    ("nand2_no_width.cdl", "missing-width {}:6 MN1"),
    ("nand2_short_device.cdl", "bad-cdl {}:6"),
    ("nand2_bad_value.cdl", "bad-cdl {}:5 MP0 w=1.12x"),
    ("nand2_bad_parameter.cdl", "bad-cdl {}:5 MP0 parameter 'nf=1'"),
    ("nand2_subcircuit_call.cdl", "bad-cdl {}:6 cannot read 'XN1'"),
    ("nand2_no_ends.cdl", "bad-cdl {} no .ENDS"),
])
def test_bad_cdl_fails_with_file_and_line(tmp_path, cdl, failure):
    result, verdict = check(tmp_path, "nand2_ok.txt", cdl=cdl)
    assert result.returncode == 1
    assert len(verdict["failures"]) == 1
    assert verdict["failures"][0].startswith(failure.format(ORDER / cdl))


@pytest.mark.parametrize("toml, failure", [
    ("nand2_no_pmos_width.toml", "missing-width {} [fold] pmos_max_width"),
    ("nand2_garbled.toml", "bad-toml {}"),
])
def test_bad_cell_toml_fails(tmp_path, toml, failure):
    result, verdict = check(tmp_path, "nand2_ok.txt", toml=toml)
    assert result.returncode == 1
    assert verdict["failures"][0].startswith(failure.format(ORDER / toml))


@pytest.mark.parametrize("argument", ["cdl", "toml", "solution"])
def test_missing_file_fails(tmp_path, argument):
    files = {"cdl": "nand2.cdl", "toml": "nand2.toml", "solution": "nand2_ok.txt", argument: "absent.txt"}
    result, verdict = check(tmp_path, files["solution"], cdl=files["cdl"], toml=files["toml"])
    assert result.returncode == 1
    assert verdict["failures"] == [f"missing-file {ORDER / 'absent.txt'}"]


def test_command_line_passes_right_answer():
    result = subprocess.run([sys.executable, str(CHECK), "--cdl", str(ORDER / "nand2.cdl"),
                             "--cell-toml", str(ORDER / "nand2.toml"), "--solution", str(ORDER / "nand2_ok.txt")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "A/A B/B" in result.stdout


def test_command_line_names_the_failure():
    result = subprocess.run([sys.executable, str(CHECK), "--cdl", str(ORDER / "nand2.cdl"),
                             "--cell-toml", str(ORDER / "nand2.toml"),
                             "--solution", str(ORDER / "nand2_missed_sharing.txt")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stderr.splitlines()[0] == "missed-sharing n 0 (net net1)"


def test_usage_error_fails():
    result = subprocess.run([sys.executable, str(CHECK), "--cdl", "x.cdl"], capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 1
    assert "usage" in result.stderr


def test_wide_devices_fold_at_exact_multiple(tmp_path):
    result, verdict = check(tmp_path, "inv_fold_ok.txt", cdl="inv_fold.cdl", toml="inv_fold.toml")
    assert result.returncode == 0, result.stderr
    assert [run["devices"] for run in verdict["runs"]["p"]] == [["MP0_f0", "MP0_f1"]]
    assert verdict["euler"] == {"n": True, "p": True}


def test_fold_width_just_below_multiple_adds_a_finger(tmp_path):
    result, verdict = check(tmp_path, "inv_fold_ok.txt", cdl="inv_fold.cdl", toml="inv_fold_narrower.toml")
    assert result.returncode == 1
    assert [failure.split(" (")[0] for failure in verdict["failures"]] == ["not-placed MP0_f2"]


def test_finger_count_ng_sets_fingers_of_narrow_device(tmp_path):
    result, _ = check(tmp_path, "inv_fold_ok.txt", cdl="inv_ng.cdl", toml="inv_fold.toml")
    assert result.returncode == 0, result.stderr


def test_multiplier_repeats_the_fingers(tmp_path):
    result, verdict = check(tmp_path, "inv_m_ok.txt", cdl="inv_m.cdl", toml="inv_fold.toml")
    assert result.returncode == 0, result.stderr
    assert verdict["order"] == [["A", None], ["A", "A"], ["A", "A"], ["A", None]]
    assert verdict["breaks"] == {"n": 0, "p": 0}


def test_folded_answer_fails_for_unfolded_cell(tmp_path):
    result, verdict = check(tmp_path, "inv_m_ok.txt", cdl="inv_fold.cdl", toml="inv_fold.toml")
    assert result.returncode == 1
    names = [failure.split(" (")[0] for failure in verdict["failures"]]
    assert "unknown-device MP0_f2" in names and "unknown-device MP0_f3" in names


def test_split_poly_allowed_for_gate_of_one_network(tmp_path):
    result, verdict = check(tmp_path, "split_ok.txt", cdl="split.cdl")
    assert result.returncode == 0, result.stderr
    assert verdict["order"] == [["A", "A"], ["EQ", "B"]]


def load_checker():
    module = check_module
    devices = module.read_devices(ORDER / "nand2.cdl", module.read_fold_widths(ORDER / "nand2.toml"))
    checker = module.Checker(devices, module.build_graphs(devices), {}, {}, "none")
    named = {device.name: device for device in devices}
    return module, checker, named


def test_trail_with_devices_that_do_not_meet_fails():
    module, checker, named = load_checker()
    run = [module.Placed(named["MN0"], 0, False), module.Placed(named["MN1"], 1, True)]
    info = checker.check_trail("n", checker.graphs["n"], run)
    assert checker.failures == ["not-a-trail n MN0 MN1 (MN0 and MN1 do not meet)"]
    assert info["euler_of_part"] is False


def test_trail_using_one_device_twice_fails():
    module, checker, named = load_checker()
    run = [module.Placed(named["MN0"], 0, False), module.Placed(named["MN0"], 1, True)]
    checker.check_trail("n", checker.graphs["n"], run)
    assert checker.failures == ["not-a-trail n MN0 MN0 (edge MN0)"]


def test_trail_over_whole_network_is_euler_path():
    module, checker, named = load_checker()
    run = [module.Placed(named["MP0"], 0, True), module.Placed(named["MP1"], 1, False)]
    info = checker.check_trail("p", checker.graphs["p"], run)
    assert checker.failures == []
    assert info == {"devices": ["MP0", "MP1"], "nets": ["VDD", "Y", "VDD"], "euler_of_part": True}


# MN_C on the axis or left of it; MA_f2 and MW are devices of their own on W, which pairs with
# no other net; the equaliser lies between the two nets of a pair
@pytest.mark.parametrize("case", [("mirror_side_axis_ok", "mirror_side"), ("mirror_side_left_ok", "mirror_side"),
                                  ("mirror_bridge_ok", "mirror_bridge"), ("mirror_folded_ok", "mirror_folded"),
                                  ("mirror_even_ok", "mirror_even")])
def test_paired_nets_on_one_side_pass(tmp_path, case):
    solution, cell = case
    result, verdict = check(tmp_path, f"{solution}.txt", cdl=f"{cell}.cdl", toml=f"{cell}.toml")
    assert result.returncode == 0, result.stderr


def test_paired_net_on_both_sides_of_the_axis_fails(tmp_path):
    # one column past the axis case: MN_C leaves the axis for the right half
    result, verdict = check(tmp_path, "mirror_side_across.txt", cdl="mirror_side.cdl", toml="mirror_side.toml")
    assert result.returncode == 1
    assert verdict["failures"] == ["mirror-side Y1 reaches both sides of the axis (MN_A and MN_C)"]


# six columns, so the axis lies between columns 2 and 3 and no device is on it. Y1 at columns 0
# and 2 and Y2 at 3 and 5 pass only with the axis there; each net stepping one column over it
# fails only with the axis there
@pytest.mark.parametrize("solution, failure", [
    ("mirror_even_past_right", "mirror-side Y1 reaches both sides of the axis (MN_A and MN_C)"),
    ("mirror_even_past_left", "mirror-side Y2 reaches both sides of the axis (MN_D and MN_B)"),
])
def test_paired_net_one_column_over_an_even_axis_fails(tmp_path, solution, failure):
    result, verdict = check(tmp_path, f"{solution}.txt", cdl="mirror_even.cdl", toml="mirror_even.toml")
    assert result.returncode == 1
    assert verdict["failures"] == [failure]


def test_mirror_pair_naming_no_device_fails(tmp_path):
    result, verdict = check(tmp_path, "mirror_side_axis_ok.txt", cdl="mirror_side.cdl", toml="mirror_side_unknown.toml")
    assert result.returncode == 1
    assert verdict["failures"] == ["unknown-mirror-device MN_X"]


@pytest.mark.parametrize("toml", ["mirror_side_garbled.toml", "mirror_side_not_a_list.toml"])
def test_garbled_mirror_pairs_fail(tmp_path, toml):
    result, verdict = check(tmp_path, "mirror_side_axis_ok.txt", cdl="mirror_side.cdl", toml=toml)
    assert result.returncode == 1
    assert verdict["failures"][0].startswith("bad-toml")


def test_net_pairs_match_the_generator_on_the_library_cells():
    expected = {
        "gec_puf_bit_1": {("Q", "QN"), ("latch_a", "latch_b"), ("pull_a", "pull_b")},
        "gec_arbiter_latch_1": {("B", "T"), ("Q", "QN"), ("latch_b", "latch_t"), ("stack_b", "stack_t")},
    }
    for cell, pairs in expected.items():
        folder = ROOT / "cells" / cell
        toml = folder / f"{cell}.toml"
        devices = check_module.read_devices(folder / f"{cell}.cdl", check_module.read_fold_widths(toml))
        first = {}
        for device in devices:
            first.setdefault(device.parent, device)
        partner = check_module.net_pairs([(first[a], first[b]) for a, b in check_module.read_mirrors(toml)])
        assert {(a, b) for a, b in partner.items() if a < b} == pairs
