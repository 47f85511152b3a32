import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import puf_reset  # noqa: E402

CASES = ROOT / "tests/cases/puf_reset"


@pytest.mark.parametrize("volts, wanted", [(0.12, 0), (0.1201, None), (1.08, 1), (1.0799, None), (0.6, None)])
def test_level_at_and_past_ten_percent(volts, wanted):
    assert puf_reset.level(volts, 1.2) == wanted


def test_judge_names_each_wrong_output():
    assert puf_reset.judge([0.0, 1.2, 1.2, 1.2], 1.2, "q_low") == []
    assert puf_reset.judge([1.2, 1.2, 0.0, 1.2], 1.2, "qn_low") == []
    # the states exchanged: every level before the edge is wrong
    assert len(puf_reset.judge([1.2, 1.2, 0.0, 1.2], 1.2, "q_low")) == 2
    assert len(puf_reset.judge([0.0, 1.2, 1.2, 1.2], 1.2, "qn_low")) == 2
    # QN left low after the edge, in either start
    assert puf_reset.judge([1.2, 1.2, 0.0, 0.0], 1.2, "qn_low") == ["QN after R rises is 0.000 V, not 1"]
    assert puf_reset.judge([0.0, 1.2, 1.2, 0.5], 1.2, "q_low") == ["QN after R rises is 0.500 V, not 1"]


def test_parse_fails_on_garbled_and_missing_lines():
    with pytest.raises(ValueError, match="unreadable"):
        puf_reset.parse((CASES / "garbled.txt").read_text())
    with pytest.raises(ValueError, match="no single line"):
        puf_reset.parse("Doing analysis\n")
    assert puf_reset.parse("puf_reset 0 1.2 1.2 1.2\n") == [0.0, 1.2, 1.2, 1.2]


def test_missing_and_wrong_netlist_fail(tmp_path):
    assert puf_reset.main(["--netlist", str(tmp_path / "none.spice"), "--work", str(tmp_path)]) == 1
    assert puf_reset.main(["--netlist", str(CASES / "no_ports.spice"), "--work", str(tmp_path)]) == 1


def test_extracted_bit_resets_from_both_states(tmp_path):
    netlist = ROOT / "build/extracted/gec_puf_bit_1.spice"
    assert netlist.is_file(), "build/extracted/gec_puf_bit_1.spice is missing: run signoff extract first"
    assert puf_reset.main(["--netlist", str(netlist), "--work", str(tmp_path)]) == 0


def test_liberty_entry_takes_qn_and_r_at_the_point():
    text = (CASES / "small.lib").read_text()
    # second slew, second load of QN, not Q; and R's fall_power at the second slew
    assert puf_reset.liberty_entry(text, "delay") == 0.22
    assert puf_reset.liberty_entry(text, "energy") == 0.022
    with pytest.raises(ValueError, match="no cell_rise table on QN"):
        puf_reset.liberty_entry((CASES / "no_qn_rise.lib").read_text(), "delay")
    with pytest.raises(ValueError, match="no cell gec_puf_bit_1"):
        puf_reset.liberty_entry("library (x) {\n}\n", "energy")


@pytest.mark.parametrize("stated, within, wanted", [(1.0299, 0.03, True), (1.0301, 0.03, False), (0.9701, 0.03, True), (0.9699, 0.03, False),
                                                    (1.0999, 0.10, True), (0.8999, 0.10, False), (2.0, 0.10, False), (0.5, 0.10, False)])
def test_compare_at_and_past_its_share_on_both_sides(stated, within, wanted):
    assert puf_reset.compare(1.0, stated, within) is wanted


def test_missing_liberty_fails(tmp_path):
    netlist = ROOT / "build/extracted/gec_puf_bit_1.spice"
    assert netlist.is_file(), "build/extracted/gec_puf_bit_1.spice is missing: run signoff extract first"
    assert puf_reset.main(["--netlist", str(netlist), "--work", str(tmp_path), "--liberty", str(tmp_path / "none.lib")]) == 1


def test_start_state_is_one_in_every_file():
    """The characteriser, the logic check and this script must start the bit alike."""
    import tomllib
    char = tomllib.loads((ROOT / "cells/gec_puf_bit_1/gec_puf_bit_1.char.toml").read_text())["start"]
    config = next(cell for cell in tomllib.loads((ROOT / "signoff/gec.toml").read_text())["cell"] if cell["name"] == "gec_puf_bit_1")["start"]
    assert char == config
    assert {net: 1.0 if level == "vdd" else float(level) for net, level in char.items()} == puf_reset.STARTS["q_low"]
