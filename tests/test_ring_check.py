import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ring"
spec = importlib.util.spec_from_file_location("ring_check", ROOT / "tools" / "ring_check.py")
ring_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ring_check)

CORNER = "typ_1p20V_25C"
LINE = (f"ring {CORNER}: first_rise=2.1218e-09, last_rise=5.0667e-09, freq_mhz=1697.9, "
        "disabled_ran=1.5329e-09, toggles_disabled=0")
OTHER = LINE.replace(CORNER, "slow_1p08V_125C").replace("1697.9", "1050.1")
ROWS = "row ring_oscillates, met: 1050.08 MHz (at least 100) at slow_1p08V_125C\n"


def pdk():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"


# figures printed by signoff sim

def test_frequency_is_read_from_its_corner_line():
    output = "\n".join([LINE, OTHER, ROWS])
    assert ring_check.bench_figure(output, "ring", CORNER, "freq_mhz") == 1697.9
    assert ring_check.bench_figure(output, "ring", "slow_1p08V_125C", "freq_mhz") == 1050.1


@pytest.mark.parametrize("garbled", ["freq_mhz=1697..9", "freq_mhz=", "freq_mhz=nan", "freq_mhz=1.7GHz"])
def test_garbled_frequency_fails(garbled):
    output = LINE.replace("freq_mhz=1697.9", garbled)
    with pytest.raises(ring_check.CheckError, match="freq_mhz"):
        ring_check.bench_figure(output, "ring", CORNER, "freq_mhz")


def test_missing_frequency_fails():
    voided = (f"ring {CORNER}: the measure last_rise found nothing, and other figures rest on it; "
              "see build/signoff/gec.sim.ring/spec/ring/typ_1p20V_25C/run.log")
    with pytest.raises(ring_check.CheckError, match="no figure freq_mhz"):
        ring_check.bench_figure(voided, "ring", CORNER, "freq_mhz")
    with pytest.raises(ring_check.CheckError, match="0 lines"):
        ring_check.bench_figure(OTHER + "\n" + ROWS, "ring", CORNER, "freq_mhz")


def test_frequency_printed_twice_fails():
    with pytest.raises(ring_check.CheckError, match="2 lines"):
        ring_check.bench_figure(LINE + "\n" + LINE, "ring", CORNER, "freq_mhz")


def test_signoff_crash_fails(monkeypatch):
    def crashed(command, **options):
        return subprocess.CompletedProcess(command, 2, stdout=LINE, stderr="configuration error")
    monkeypatch.setattr(ring_check.subprocess, "run", crashed)
    with pytest.raises(ring_check.CheckError, match="exited with 2"):
        ring_check.bench_frequency(ROOT / "signoff" / "gec.toml", "ring", CORNER)


# comparison

def test_five_stage_ring_from_its_stage_delay():
    # one period is five rising and five falling stage delays: 10 x 50 ps = 500 ps, so 2 GHz
    delay = ring_check.StageDelay(rise_slew=40e-12, fall_slew=40e-12, rise=30e-12, fall=70e-12)
    assert delay.mean == pytest.approx(50e-12)
    assert ring_check.expected_frequency(delay.mean) == pytest.approx(2.0e9, rel=1e-9)


@pytest.mark.parametrize("ratio, passes", [(1.199, True), (1.201, False), (0.801, True), (0.799, False),
                                           (1.0, True)])
def test_ratio_limits(ratio, passes):
    expected = 1.72e9
    found, passed = ring_check.compare(ratio * expected, expected)
    assert found == pytest.approx(ratio)
    assert passed is passes


def test_ramps_span_the_whole_swing():
    # 10 to 90% is 0.8 of the swing, so 40 and 80 ps edges are ramps of 50 and 100 ps
    corner = ring_check.Corner(CORNER, "tt", 1.2, 25)
    deck = ring_check.delay_deck(corner, pdk(), Path("stage.spice"), Path("flop.spice"), 40e-12, 80e-12)
    assert "vin a 0 pwl(0 0 1e-09 0 1.05e-09 1.2 2e-09 1.2 2.1e-09 0)" in deck.splitlines()


def test_non_positive_frequency_fails():
    with pytest.raises(ring_check.CheckError):
        ring_check.compare(0.0, 1.7e9)
    with pytest.raises(ring_check.CheckError):
        ring_check.expected_frequency(-50e-12)


@pytest.mark.parametrize("bench_mhz, status", [(2000.0, 0), (2500.0, 1), (1500.0, 1)])
def test_exit_status_follows_the_comparison(monkeypatch, capsys, bench_mhz, status):
    delay = ring_check.StageDelay(rise_slew=40e-12, fall_slew=40e-12, rise=30e-12, fall=70e-12)
    monkeypatch.setattr(ring_check, "stage_delay", lambda *args: delay)
    monkeypatch.setattr(ring_check, "bench_frequency", lambda *args: bench_mhz * 1e6)
    assert ring_check.main(["--netlist", str(CASES / "ideal_stage.spice"), "--out", "unused"]) == status
    assert capsys.readouterr().out.splitlines()[-1] == ("PASS" if status == 0 else "FAIL")


# inputs

def test_missing_stage_netlist_fails(tmp_path, capsys):
    missing = tmp_path / "gec_ring_stage_1.spice"
    assert ring_check.main(["--netlist", str(missing), "--out", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert f"missing netlist {missing}" in captured.err
    assert captured.out.strip() == "FAIL"


def test_missing_flop_netlist_fails(tmp_path, capsys):
    missing = tmp_path / "flop.spice"
    arguments = ["--netlist", str(CASES / "ideal_stage.spice"), "--flop", str(missing), "--out", str(tmp_path)]
    assert ring_check.main(arguments) == 1
    assert f"missing netlist {missing}" in capsys.readouterr().err


def test_corner_is_read_through_the_include():
    corner = ring_check.read_corner(ROOT / "signoff" / "gec.toml", CORNER)
    assert (corner.process, corner.vdd, corner.temp) == ("tt", 1.2, 25)
    with pytest.raises(ring_check.CheckError, match="no corner named typ_nokit"):
        ring_check.read_corner(ROOT / "signoff" / "gec.toml", "typ_nokit")


def test_corner_entries_add_up_and_must_agree(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{limits}"\n[[corner]]\nname = "typ"\nlib = ["typ.lib"]\n')
    corner = ring_check.read_corner(config, "typ")
    assert (corner.process, corner.vdd, corner.temp) == ("tt", 1.2, 25)
    config.write_text(f'include = "{limits}"\n[[corner]]\nname = "typ"\nvdd = 1.1\n')
    with pytest.raises(ring_check.CheckError, match="vdd twice"):
        ring_check.read_corner(config, "typ")


def test_garbled_measure_fails():
    with pytest.raises(ring_check.CheckError, match="rise_delay"):
        ring_check.spice_measures("rise_delay          =   failed\n", ("rise_delay",))
    with pytest.raises(ring_check.CheckError, match="fall_delay"):
        ring_check.spice_measures("rise_delay = 5.5e-11\n", ("rise_delay", "fall_delay"))


# second simulation on stand-in cells

def test_ideal_stage_delays_and_edges(tmp_path):
    corner = ring_check.read_corner(ROOT / "signoff" / "gec.toml", CORNER)
    delay = ring_check.stage_delay(corner, pdk(), CASES / "ideal_stage.spice", CASES / "flop_load.spice", tmp_path)
    # the ideal stage passes the first 50 ps ramp on, so every edge is 0.8 x 50 ps from 10 to 90%
    assert delay.rise_slew == pytest.approx(40e-12, abs=0.5e-12)
    assert delay.fall_slew == pytest.approx(40e-12, abs=0.5e-12)
    assert delay.rise == pytest.approx(30e-12, abs=0.5e-12)
    assert delay.fall == pytest.approx(70e-12, abs=0.5e-12)
    assert ring_check.expected_frequency(delay.mean) == pytest.approx(2.0e9, rel=0.01)


def test_stage_that_never_switches_fails(tmp_path):
    corner = ring_check.read_corner(ROOT / "signoff" / "gec.toml", CORNER)
    with pytest.raises(ring_check.CheckError, match="ngspice"):
        ring_check.stage_delay(corner, pdk(), CASES / "stuck_stage.spice", CASES / "flop_load.spice", tmp_path)
