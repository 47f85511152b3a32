import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "verilog"
GEC = ROOT / "target" / "release" / "gec"
LIBERTY = "lib/gec_typ_1p20V_25C.lib"
CELLS = ["gec_ring_stage_1", "gec_arbiter_latch_1", "gec_puf_bit_1"]


def simulate(model, bench, folder, timed):
    program = folder / "sim"
    flags = ["-g2012", "-gspecify"] if timed else ["-g2012"]
    built = subprocess.run(["iverilog", *flags, "-o", str(program), str(model), str(bench)], capture_output=True, text=True)
    assert built.returncode == 0 and not built.stderr, built.stderr
    ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    assert ran.returncode == 0, ran.stderr
    return ran.stdout.splitlines()


# the committed models are the ones that signoff simulates

@pytest.mark.parametrize("timed", [False, True], ids=["levels", "specify"])
@pytest.mark.parametrize("cell", CELLS)
def test_committed_model_passes_its_bench(cell, timed, tmp_path):
    lines = simulate(ROOT / "verilog" / f"{cell}.v", CASES / f"{cell}_tb.v", tmp_path, timed)
    assert "PASS" in lines and not any(line.startswith("FAIL") for line in lines), "\n".join(lines)


@pytest.mark.parametrize("cell", CELLS)
def test_committed_model_is_generated_from_the_current_body_and_liberty(cell, tmp_path):
    fresh = tmp_path / f"{cell}.v"
    made = subprocess.run([str(GEC), "verilog", "--cell", cell, "--body", f"cells/{cell}/{cell}.model.v", "--lib", LIBERTY, "--out", str(fresh)],
                          cwd=ROOT, capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    assert (ROOT / "verilog" / f"{cell}.v").read_text() == fresh.read_text(), f"verilog/{cell}.v is stale: run gec verilog again"


def test_bench_fails_a_model_that_keeps_its_state_after_release(tmp_path):
    model = tmp_path / "model.v"
    model.write_text("`timescale 1ns/1ps\n" + (CASES / "puf_bit_keeps_state.model.v").read_text())
    lines = simulate(model, CASES / "gec_puf_bit_1_tb.v", tmp_path, False)
    assert "FAIL R falls: Q QN are 11, not xx" in lines and "PASS" not in lines, "\n".join(lines)
