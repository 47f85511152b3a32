"""Reset of the extracted PUF bit from both decided states, at both corners.

The logic check of signoff starts the PUF bit in one decided state (Q low), so it sees QN only
high. This runs the reset from the other state as well and judges both outputs by the logic
check's rule: a level within 10% of its rail. The arcs check reaches neither the reset arc to QN
nor the release energy, so both are simulated here again at one table point of the typical
corner and compared with the committed Liberty.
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
# second simulation at slew index 0.1 ns (a straight ramp of 0.1 / 0.6 ns) and load index 10 fF
SLEW_NS = 0.1
LOAD_FF = 10.0
RELEASE_LOAD_FF = 1.0
DELAY_WITHIN = 0.03
ENERGY_WITHIN = 0.10


def level(volts, vdd):
    """0 or 1 within 10% of a rail, else None."""
    if volts <= 0.1 * vdd:
        return 0
    if volts >= 0.9 * vdd:
        return 1
    return None


def circuit(title, netlist, corner, start, source, load_ff, reltol):
    """The lines of a deck up to its control block: the bit, its supplies, R and the loads."""
    process, vdd, temp = CORNERS[corner]
    models = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib")
    return [
        f"* {title}",
        f".lib {models} mos_{process}",
        f".temp {temp}",
        f'.include "{netlist}"',
        "xdut r q qn vdd vss gec_puf_bit_1",
        f"vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        f"vr r 0 {source}",
        f"cq q 0 {load_ff}f",
        f"cqn qn 0 {load_ff}f",
        *(f".ic v(xdut.{net}) = {share * vdd}" for net, share in start.items()),
        f".option noinit klu method=gear reltol={reltol}",
    ]


def deck(netlist, corner, start):
    vdd = CORNERS[corner][1]
    source = f"pwl(0 0 {HOLD_NS}n 0 {HOLD_NS + 0.05}n {vdd})"
    lines = [
        *circuit(f"reset of gec_puf_bit_1 from {start} at {corner}", netlist, corner, STARTS[start], source, 2, "1e-3"),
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


def table_deck(netlist, corner, kind):
    """The QN reset delay, or the energy of R falling from reset, by the Liberty's definitions."""
    vdd = CORNERS[corner][1]
    ramp = SLEW_NS / 0.6
    if kind == "delay":
        start, load, edge = STARTS["qn_low"], LOAD_FF, f"pwl(0 0 {HOLD_NS}n 0 {HOLD_NS + ramp}n {vdd})"
        stop = 2 * HOLD_NS + ramp
        measures = [f"meas tran value trig v(r) val={vdd / 2} rise=1 targ v(qn) val={vdd / 2} rise=1"]
    else:
        start, load = STARTS["q_low"], RELEASE_LOAD_FF
        edge = f"pwl(0 0 {HOLD_NS}n 0 {HOLD_NS + 0.05}n {vdd} {2 * HOLD_NS}n {vdd} {2 * HOLD_NS + ramp}n 0)"
        begin, stop = 2 * HOLD_NS, 3 * HOLD_NS + ramp
        end = stop - 0.001
        measures = [f"meas tran charge integ i(vvdd) from={begin - 0.001}n to={end}n", f"meas tran standing find i(vvdd) at={end}n",
                    f"let value = -{vdd} * (charge - standing * {(end - begin + 0.001) * 1e-9})"]
    lines = [
        *circuit(f"gec_puf_bit_1 {kind} at {corner}", netlist, corner, start, edge, load, "1e-4"),
        ".control",
        f"tran 1p {stop}n",
        *measures,
        "echo puf_table $&value",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def liberty_entry(text, kind):
    """The committed typical Liberty's figure at the same point: QN's reset delay in ns, or R's fall_power in pJ."""
    cell = re.search(r"cell \(gec_puf_bit_1\) \{(.*?)\n  \}", text, re.S)
    if not cell:
        raise ValueError("the Liberty has no cell gec_puf_bit_1")
    pin, group = ("QN", r"cell_rise \(\w+\)") if kind == "delay" else ("R", r"fall_power \(\w+\)")
    body = re.search(rf"pin \({pin}\) \{{(.*?)\n    \}}", cell[1], re.S)
    found = body and re.search(group + r' \{\s*index_1 \("([^"]+)"\);(?:\s*index_2 \("([^"]+)"\);)?\s*values \((.*?)\);', body[1], re.S)
    if not found:
        raise ValueError(f"the Liberty has no {group.split(' ')[0]} table on {pin} of gec_puf_bit_1")
    slews = [float(word) for word in found[1].split(",")]
    rows = [[float(word) for word in row.split(",")] for row in re.findall(r'"([^"]+)"', found[3])]
    if SLEW_NS not in slews:
        raise ValueError(f"the Liberty's slew index holds no {SLEW_NS} ns")
    row = rows[slews.index(SLEW_NS)] if kind == "delay" else rows[0]
    if kind == "delay":
        loads = [float(word) for word in found[2].split(",")]
        if LOAD_FF / 1000 not in loads:
            raise ValueError(f"the Liberty's load index holds no {LOAD_FF} fF")
        return row[loads.index(LOAD_FF / 1000)]
    return row[slews.index(SLEW_NS)]


def run_table(netlist, kind, folder):
    """(simulated, Liberty's), in ns for the delay and pJ for the energy."""
    done = simulate(folder, table_deck(netlist.resolve(), "typ_1p20V_25C", kind))
    found = [line.split()[1:] for line in done.splitlines() if line.startswith("puf_table ")]
    if len(found) != 1 or len(found[0]) != 1:
        raise ValueError(f"the {kind} run printed no single figure")
    try:
        value = float(found[0][0])
    except ValueError:
        raise ValueError(f"unreadable {kind} figure: {found[0][0]}") from None
    return value * (1e9 if kind == "delay" else 1e12)


def compare(simulated, stated, within):
    """Whether the Liberty's figure lies within the share of the simulated one."""
    return abs(stated - simulated) <= within * abs(simulated)


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted(pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in osdi))
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "deck.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed, see {folder / 'deck.log'}")
    return done.stdout


def run(netlist, corner, start, folder):
    return parse(simulate(folder, deck(netlist.resolve(), corner, start)))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", type=pathlib.Path, default=pathlib.Path("build/extracted/gec_puf_bit_1.spice"))
    parser.add_argument("--work", type=pathlib.Path, default=pathlib.Path("build/puf_reset"))
    parser.add_argument("--liberty", type=pathlib.Path, default=pathlib.Path("lib/gec_typ_1p20V_25C.lib"))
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
    if not args.liberty.is_file():
        print(f"no Liberty {args.liberty}", file=sys.stderr)
        return 1
    text = args.liberty.read_text()
    for kind, within, unit in (("delay", DELAY_WITHIN, "ns"), ("energy", ENERGY_WITHIN, "pJ")):
        simulated, stated = run_table(args.netlist, kind, args.work / "table" / kind), liberty_entry(text, kind)
        ok = compare(simulated, stated, within)
        print(f"typ_1p20V_25C {kind} at {SLEW_NS} ns: simulated {simulated:.6g} {unit}, Liberty {stated:.6g} {unit}, {'pass' if ok else 'fail'}")
        if not ok:
            faults.append(f"{kind}: the Liberty gives {stated:.6g} {unit}, the simulation {simulated:.6g} {unit}")
    for fault in faults:
        print(fault, file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
