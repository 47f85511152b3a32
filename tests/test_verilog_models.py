import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

# (inputs, steps of (levels set, outputs wanted after it)), x where the model must not decide
CELLS = {
    "gec_ring_stage_1": (["A", "EN"], [
        ("A=0 EN=0", "Y=1 TAP=0"), ("A=1", "Y=1 TAP=0"), ("EN=1", "Y=0 TAP=1"), ("A=0", "Y=1 TAP=0"), ("A=1 EN=0", "Y=1 TAP=0"),
    ]),
    "gec_arbiter_latch_1": (["T", "B"], [
        ("T=0 B=0", "Q=0 QN=0"), ("T=1", "Q=1 QN=0"), ("B=1", "Q=1 QN=0"), ("T=0", "Q=0 QN=1"), ("B=0", "Q=0 QN=0"),
        ("B=1", "Q=0 QN=1"), ("T=1", "Q=0 QN=1"), ("B=0", "Q=1 QN=0"), ("T=0", "Q=0 QN=0"), ("T=1 B=1", "Q=x QN=x"),
        ("T=0 B=0", "Q=0 QN=0"),
    ]),
    "gec_puf_bit_1": (["R"], [
        ("R=0", "Q=0 QN=1"), ("R=1", "Q=1 QN=1"), ("R=0", "Q=x QN=x"), ("R=1", "Q=1 QN=1"),
    ]),
}


def bench(cell, inputs, steps):
    outputs = [word.split("=")[0] for word in steps[0][1].split()]
    lines = ["`timescale 1ns/1ps", "module bench;"]
    lines += [f"  reg {pin} = 1'b0;" for pin in inputs] + [f"  wire {pin};" for pin in outputs]
    lines.append(f"  {cell} dut ({', '.join(f'.{pin}({pin})' for pin in inputs + outputs)});")
    lines += ["  integer faults = 0;", "  initial begin"]
    for at, (given, wanted) in enumerate(steps):
        lines += [f"    {word.split('=')[0]} = 1'b{word.split('=')[1]};" for word in given.split()]
        lines.append("    #10;")
        for word in wanted.split():
            pin, level = word.split("=")
            lines.append(f"    if ({pin} !== 1'b{level}) begin faults = faults + 1; $display(\"step {at}: {pin} is %b, not {level}\", {pin}); end")
    lines += ['    $display("faults %0d", faults);', "    $finish;", "  end", "endmodule"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_model_follows_the_vectors(cell, tmp_path):
    model = ROOT / "verilog" / f"{cell}.v"
    assert model.is_file(), f"{model} is missing"
    inputs, steps = CELLS[cell]
    (tmp_path / "bench.v").write_text(bench(cell, inputs, steps))
    built = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "sim"), str(tmp_path / "bench.v"), str(model)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    ran = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], capture_output=True, text=True)
    assert "faults 0" in ran.stdout, ran.stdout + ran.stderr


def test_bench_catches_a_wrong_level(tmp_path):
    inputs, steps = CELLS["gec_ring_stage_1"]
    wrong = [(given, wanted.replace("TAP=1", "TAP=0")) for given, wanted in steps]
    (tmp_path / "bench.v").write_text(bench("gec_ring_stage_1", inputs, wrong))
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "sim"), str(tmp_path / "bench.v"), str(ROOT / "verilog/gec_ring_stage_1.v")], check=True)
    ran = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], capture_output=True, text=True)
    assert "faults 1" in ran.stdout, ran.stdout
