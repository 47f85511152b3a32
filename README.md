# gec: security cells for IHP SG13G2

gec is a library of security cells for the IHP SG13G2 process (PUF bits, a true-random
source, tamper sensors). Each layout is made by the project's own generator in Rust with the
stick-diagram method: the pull-up and pull-down networks are read from the cell's CDL as
multigraphs, gate order and orientation (Euler paths with diffusion sharing) are solved as a
constraint model, x positions are fixed by a deterministic compaction, and the poly, Metal1
and (as a costed fallback) Metal2 wiring is solved as a second model on a grid of Metal1
rows derived from the kit's rule values. Each model is one SMT-LIB2 file; `solver/solve.py`
solves it with z3 (CP-SAT is the second solver). `solver/check_order.py` checks every
placement against the CDL. The generator writes GDS (gds21) and LEF.

The first cell is `gec_ring_stage_1` (Y = !(A & EN), TAP = A & EN). The cells still to be
built are listed in `doc/planned_cells.rst` and on `signoff/pending`.

## Set-up

Needs `PDK_ROOT` (with ihp-sg13g2), `PYTHON_EXE` (a Python with the klayout module), Rust,
python3 with venv, and the `signoff` command, which is the project's sign-off.

    make         # builds the generator and the views, then runs signoff run signoff/gec.toml
    make test    # cargo tests and the Python tests, including the solver cases

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means
that everything that failed stands on `signoff/pending`, each with its reason.
`.ci/run` installs what is missing and runs both commands from a clean clone.

## Notes

- The LEF is written as text by `crates/stick/src/lef.rs`, not with the lef21 crate:
  lef21's writer puts the macro name after `MACRO` with a trailing `;`, which OpenROAD's
  LEF reader rejects.
- Pins are Metal1 pairs with room for a Via1 landing: Via1_YX up a column, Via1_XX along a
  row.
- Metal2 is tried only when a placement cannot be routed on poly and Metal1, and runs along
  the rows only. On the ring stage z3 could not bring a full Metal2 grid below 19 Metal2
  units within its count budget (run of 2026-12-22), so the grid was narrowed.
- Solver versions are pinned in `requirements.txt` (z3-solver 5.5.0.0, ortools, networkx,
  pytest). Count limits are in `solver/solver.toml`.
- Area of gec_ring_stage_1: 6 sites, 2.88 um x 3.78 um = 10.886 um2 (signoff run of
  2026-12-22; the locked goal is 12.7008 um2).
