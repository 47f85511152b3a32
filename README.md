# gec: security cells for IHP SG13G2

gec is a library of security cells for the IHP SG13G2 process (PUF bits, a true-random
source, tamper sensors). Each layout is made by the project's own generator in Rust with the
stick-diagram method: the pull-up and pull-down networks are read from the cell's CDL as
multigraphs, gate order and orientation (Euler paths with diffusion sharing) are solved as a
constraint model one site count at a time, x positions are fixed by a deterministic
compaction that charges exactly the pitches of the model, and the poly, Metal1 and Metal2
wiring, the extent of every diffusion strap and the pins are solved as a second model on a
grid of Metal1 rows derived from the kit's rule values. Each model is one SMT-LIB2 file;
`solver/solve.py` solves it with z3 or OR-Tools CP-SAT. The build places with z3's
finite-domain solver and routes with CP-SAT, and `make test` solves every stage with the
other solver too and prints the table of both. `solver/check_order.py` checks every
placement against the CDL. The generator writes GDS (gds21) and LEF.

| Cell | Function | Sites | Area |
|---|---|---|---|
| gec_ring_stage_1 | Y = !(A & EN), TAP = A & EN | 7 | 12.701 um2 |
| gec_arbiter_latch_1 | NAND arbiter, Q rises if T rose first | 12 | 21.773 um2 |
| gec_puf_bit_1 | cross-coupled NOR latch PUF bit with reset R | 12 | 21.773 um2 |
| gec_arbiter_switch_1 | arbiter PUF switch stage, TO = !(C ? BI : TI), BO = !(C ? TI : BI) | 22 | 39.917 um2 |

Sites and areas are from the builds of 2026-12-23 on this machine, with pin bars and, for the
latch and the PUF bit, mirror-matched routing. The switch stage is composed of two mirrored
halves of 8 sites and an axis part of 6 sites, and is over its area goal (`signoff/pending`). The cells still to be
built are listed in `doc/planned_cells.rst` and on `signoff/pending`.

## Set-up

Needs `PDK_ROOT` (with ihp-sg13g2), `PYTHON_EXE` (a Python with the klayout module), Rust,
python3 with venv, and the `signoff` command, which is the project's sign-off.

    make         # builds the generator and the views, then runs signoff run signoff/gec.toml
    make test    # cargo tests, the Python tests with the solver cases, and the pair report
    make lib     # Liberty of both corners into build/lib, from the netlists of signoff extract
    make verilog # models into build/verilog, with specify blocks from lib/gec_typ_1p20V_25C.lib
    make bench-char JOBS=2   # wall time and ngspice run count of the whole characterisation

The committed views are `lef/`, `lib/` (Liberty at typ_1p20V_25C and slow_1p08V_125C) and
`verilog/`. `signoff run` judges the committed files and holds them to the rebuilt ones with its
`[[rebuilt]]` rule. The characteriser is described in `doc/characterisation.rst`. The whole
characterisation is 46 ngspice processes and 932 transients and operating points, which took 33.2 s
on 8 cores and 101.0 s with `JOBS=2` (`make bench-char`, runs of 2026-12-23 on this machine).

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means
that everything that failed stands on `signoff/pending`, each with its reason.
`.ci/run` installs what is missing and runs both commands from a clean clone.

## Notes

- The LEF is written as text by `crates/stick/src/lef.rs`, not with the lef21 crate:
  lef21's writer puts the macro name after `MACRO` with a trailing `;`, which OpenROAD's
  LEF reader rejects.
- A signal pin is a Metal1 bar halfway between two routing rows that holds a Via1_XX landing
  at every x over 0.42 um, so a Metal2 track of the flow (0.42 um apart, sites 0.48 um) meets
  it wherever a row puts the cell. Its ends keep a landing half the Metal1 space inside the
  cell edge, and the cell's own Metal2 keeps clear of the whole run. The LEF gives the bar
  and the pin net's other Metal1 that lies as far in; the rest of the net is under OBS.
  `tests/test_pin_access.py` checks every committed LEF at the seven site phases, placed and
  mirrored, and checks that its signal pins are exactly the cell's ports in `signoff/gec.toml`.
- Cells with mirror pairs are compacted symmetrically: empty routing columns go on the axis or
  in mirrored pairs, and a broken gap right of the axis is laid as the mirror image of a gap on
  the left wherever both layouts take the width that the placement model charges. That holds
  for a shared contacted node beside a break in the other row where no strap crosses the band,
  and the shared node then takes the right contact column. A row that ends or begins beside a
  shared node is charged one contact column when it ends and two when it begins, and a strap
  that crosses the band in one column of a gap does not cross in its image, so such gaps keep
  the left-hand layout. An order with one of them has no mirror image beyond it, and the
  mirror check refutes it before routing unless the gap and its partner both lie in the
  centre window. The gap on the axis of an even column count is not mirrored either, so one of
  its two contact columns holds the shared node.
  Such cells are routed as mirror images outside a centre window (`[pairs] centre_um` in the
  cell's TOML), each net of a pair onto the other and every other net onto itself.
  Devices without a mirror partner are placed on the axis.
  Each diffusion net of a pair keeps all its devices on one side of the axis, so that no pair
  has to cross itself inside the window. A device on the axis may touch it, and a device
  between the two nets of a pair (an equaliser) is left out. The placement model holds this
  and `solver/check_order.py` checks it with its own reading of the net pairs. Both nets of a pair have equal Via1
  counts and Metal2 length, and the model bounds the difference of their capacitance estimates (area,
  edge and sidewall values of the kit's extraction rules) by `cap_limit_ff`, which must be at
  least 0.001 fF because the model counts whole aF.
  `make pair-report` reads the same difference from the netlist of `signoff extract`.
- A matched cell can instead be composed (`[compose]` in its TOML). The devices named in
  `half` are placed and routed as a cell of their own, the other half is its exact mirror
  image with each net renamed by the device mirror pairs, and an axis part between them holds
  the devices named in `axis`, the pins of the nets that are their own image (C of the switch
  stage) and the stitch. The nets that leave the half reach a column of their own a quarter
  site beyond its edge, which no other net of the half may use. The stitch is a routing model
  in the same dialect over the axis part with both halves frozen. It routes each
  self-mirrored net as its own image, gives both nets of a crossing pair equal Via1 counts
  and Metal2 length, and keeps every other net off the grid nodes beside the crossing. It is tried
  at each width from `axis_min_sites` to `axis_max_sites`, and a half whose stitch fails at
  every width is excluded like an order that does not route. `build` names the version that
  the build draws and `chosen_by` the run that chose it. The switch stage is built composed;
  the latch and the PUF bit are built flat, because their composed versions took 16 and 17
  sites against 12 (runs of 2026-12-23 on this machine).
- Metal2 is part of the one routing model, along rows and up contact columns, costed above
  all Metal1 and poly length and below missing strap contacts. With Metal2 in the model z3
  found no first routing of the ring stage within 30 million counts, while CP-SAT proved the
  optimum in 35 s (runs of 2026-12-22), so the build routes with CP-SAT.
- Before a routing model is written, counts in `crates/stick/src/count.rs` reject an order
  whose gate lines cannot reach a pad, whose pins find no slot, or whose columns must be
  crossed by more nets than tracks. A cell widened by whole sites gets one empty routing
  column for each, in the gaps with the largest crossing demand.
- Shapes of one net closer than the layer's space are allowed only where a used wire joins
  them, and the gap is then filled, because the kit's space rules are blind to nets. Notches
  and holes narrower than the space that joined shapes still leave are closed on the drawing
  grid, within each connected piece of metal only, so that an open in the wiring stays open.
- A routing model that is unchanged since the last build, with the same solver files, takes
  the earlier result (marked "reused" in the cell's report); a clean build solves everything.
  `min_sites` in a cell's TOML starts the search at a width below which a recorded run found
  no routable order.
- Solver versions are pinned in `requirements.txt` (z3-solver 5.5.0.0, ortools, networkx,
  pytest). Count limits are in `solver/solver.toml`.
- A solver case that the generator misses stands on `signoff/pending` as `solver:CASE`, and
  its reason begins with the kinds of its misses (`undecided`, `solvers disagree`,
  `diffusion node`, `no order routes up to N sites` and so on) before a colon. The test passes
  only when the misses are exactly those kinds. A crash, a failed comparison or a missing
  report fails whether the case is listed or not. The worked examples' orders are judged
  against every gate order that is a trail of both rows, enumerated from the CDL.
- `tests/cases/drc/cases.toml` lets `signoff run --only drc,lvs` judge routed solver cases
  (the two-input NAND) that are not library cells.
