"""Reset of the extracted PUF bit from both decided states, at both corners.

The logic check of signoff starts the PUF bit in one decided state (Q low), so it sees QN only
high. This runs the reset from the other state as well and judges both outputs by the logic
check's rule: a level within 10% of its rail.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

CORNERS = {"typ_1p20V_25C": ("tt", 1.2, 25), "slow_1p08V_125C": ("ss", 1.08, 125)}
STARTS = {"q_low": {"latch_a": 0.0, "latch_b": 1.0}, "qn_low": {"latch_a": 1.0, "latch_b": 0.0}}
# levels before and after R rises, by start
WANTED = {"q_low": ({"Q": 0, "QN": 1}, {"Q": 1, "QN": 1}), "qn_low": ({"Q": 1, "QN": 0}, {"Q": 1, "QN": 1})}
HOLD_NS = 2.0


def level(volts, vdd):
    """0 or 1 within 10% of a rail, else None."""
    if volts <= 0.1 * vdd:
        return 0
    if volts >= 0.9 * vdd:
        return 1
    return None


def deck(netlist, corner, start):
    process, vdd, temp = CORNERS[corner]
    models = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib")
    lines = [
        f"* reset of gec_puf_bit_1 from {start} at {corner}",
        f".lib {models} mos_{process}",
        f".temp {temp}",
        f'.include "{netlist}"',
        "xdut r q qn vdd vss gec_puf_bit_1",
        f"vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        f"vr r 0 pwl(0 0 {HOLD_NS}n 0 {HOLD_NS + 0.05}n {vdd})",
        "cq q 0 2f",
        "cqn qn 0 2f",
        *(f".ic v(xdut.{net}) = {share * vdd}" for net, share in STARTS[start].items()),
        ".option noinit klu method=gear reltol=1e-3",
        ".control",
        f"tran 2p {2 * HOLD_NS + 0.05}n",
        *(f"meas tran {name}{when} find v({name}) at={at}n" for name in ("q", "qn") for when, at in (("b", HOLD_NS - 0.1), ("a", 2 * HOLD_NS))),
        "echo puf_reset $&qb $&qa $&qnb $&qna",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse(text):
    """(Q before, Q after, QN before, QN after) in volts, from the echo line."""
    found = [line.split()[1:] for line in text.splitlines() if line.startswith("puf_reset ")]
    if len(found) != 1 or len(found[0]) != 4:
        raise ValueError("the run printed no single line of four levels")
    try:
        return [float(word) for word in found[0]]
    except ValueError:
        raise ValueError(f"unreadable levels: {' '.join(found[0])}") from None


def judge(volts, vdd, start):
    """Faults of one run: each output that is not at the wanted level."""
    before, after = WANTED[start]
    seen = {("Q", 0): volts[0], ("Q", 1): volts[1], ("QN", 0): volts[2], ("QN", 1): volts[3]}
    return [f"{pin} {'before' if step == 0 else 'after'} R rises is {value:.3f} V, not {wanted[pin]}"
            for (pin, step), value in seen.items() for wanted in [(before, after)[step]] if level(value, vdd) != wanted[pin]]


def run(netlist, corner, start, folder):
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted(pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in osdi))
    (folder / "deck.sp").write_text(deck(netlist.resolve(), corner, start))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "deck.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed, see {folder / 'deck.log'}")
    return parse(done.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", type=pathlib.Path, default=pathlib.Path("build/extracted/gec_puf_bit_1.spice"))
    parser.add_argument("--work", type=pathlib.Path, default=pathlib.Path("build/puf_reset"))
    args = parser.parse_args(argv)
    if not args.netlist.is_file():
        print(f"no netlist {args.netlist}", file=sys.stderr)
        return 1
    if not re.search(r"(?im)^\.subckt gec_puf_bit_1 r q qn vdd vss\s*$", args.netlist.read_text()):
        print(f"{args.netlist} holds no gec_puf_bit_1 with ports R Q QN VDD VSS", file=sys.stderr)
        return 1
    faults = []
    for corner, (_, vdd, _) in CORNERS.items():
        for start in STARTS:
            volts = run(args.netlist, corner, start, args.work / corner / start)
            found = judge(volts, vdd, start)
            faults += [f"{corner} {start}: {fault}" for fault in found]
            print(f"{corner} {start}: Q {volts[0]:.3f} to {volts[1]:.3f} V, QN {volts[2]:.3f} to {volts[3]:.3f} V, {'fail' if found else 'pass'}")
    for fault in faults:
        print(fault, file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
