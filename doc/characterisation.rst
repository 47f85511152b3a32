Characterisation
================

The Liberty files ``lib/gec_typ_1p20V_25C.lib`` and ``lib/gec_slow_1p08V_125C.lib`` are written by ``gec char`` (crate ``crates/char``) from the netlists that ``signoff extract`` writes to ``build/extracted``. The same netlists are simulated again by the logic, liberty and arcs checks of ``signoff``, so the library is characterised on exactly what is signed off. ``make lib`` rebuilds them into ``build/lib``, and the ``[[rebuilt]]`` rule of ``signoff/gec.toml`` holds the committed files to the rebuilt ones within 1% or 0.5 ps.

Method
------

Each timing arc at each output edge and corner is one ngspice deck with one thread. The deck loads the kit's ``cornerMOSlv.lib`` section of the corner once and runs one transient for every point of the table, so a deck of a 5 by 5 table runs 25 transients (50 where an arc has two side states). The decks are spread over the cores (``--jobs``, by default every core).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value
   * - input slew index (ns)
     - 0.0186, 0.1, 0.33, 0.9, 2.5074
   * - output load index (pF)
     - 0.001, 0.01, 0.035, 0.1, 0.3
   * - delay thresholds
     - 50% of the swing at input and output
   * - slew thresholds
     - 20% and 80%, ``slew_derate_from_library`` 1
   * - input waveform
     - straight rail-to-rail ramp lasting slew / 0.6
   * - vector hold and settling time
     - 2 ns + 40 ns per pF of load
   * - solver options
     - ``klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15``

The indices span the kit's own sg13g2_stdcell range for x1 cells, and ``max_capacitance`` and ``max_transition`` are the last entries. Every output is loaded by the same capacitance as the output measured, as the arcs check of ``signoff`` loads it.

Each arc in ``cells/NAME/NAME.char.toml`` lists the input vectors that lead to the state before the edge. Where an arc has more than one such side state (the arbiter latch's Q falling with B low, and with B high after T won), every side state is simulated and the delay table holds the slowest, with the transition of that same state. Energy is the supply's charge times VDD over the edge and the settling time, less the standing current over that time and less C VDD² for each output that rose, shared equally by the outputs that switched. Where an arc has two side states, its energy table is their mean. Pin capacitance is the input source's charge over the swing at the first slew and load, for each input edge. Leakage is the supply power in a DC operating point of each state, started from the node voltages that a transient into that state leaves, so that a stored state is kept. A state of the arbiter latch with both inputs high is the mean of its two stored states.

Cells with state
----------------

Every cell carries ``dont_use``, because the cells are placed by name and never mapped by synthesis (Yosys' abc also cannot read a ``statetable``). The arbiter latch and the PUF bit are described by a ``statetable``. In the arbiter latch, T and B both low clear both outputs, one input high sets its own output, and both high hold the state. Rising together from both low is a race that mismatch decides, so the table gives X there, the logic check's vectors raise T and B in separate steps, in both orders, and the simultaneous step is not judged.

The PUF bit's value after R falls is set by mismatch. Its table sets Q and QN high while R is high, gives X when R falls from that state and holds either decided state, with the nodes ``IQ`` (Q) and ``LA`` (the level of latch_a, so QN is ``!LA``). The logic check and the characteriser start the latch with latch_a low and latch_b high (Q low), the state that ``start`` in ``signoff/gec.toml`` sets, and the step after R falls is not judged. The reset arc to QN is characterised from the other decided state. The release has no timing arc, because the output that falls is not known, so its energy is the ``fall_power`` of pin R, measured with the first load on both outputs. The time from release to a full-rail output is the bench figure ``pufbit.settle_ns`` and must be allowed for in the block, where only one of Q and QN moves on each reset and release, so each output toggles at half the rate of R.

The arcs check of ``signoff`` reaches neither the reset arc to QN nor the release energy. ``tools/puf_reset.py`` (run by ``make test``) resets the extracted bit from both decided states at both corners and judges the levels, and simulates the QN delay at 0.1 ns and 10 fF and the release energy at 0.1 ns again, against the committed typical Liberty within 3% and 10%.

Q and QN should be loaded alike. On the extracted bit in a run of 2026-12-23 (typical, offset source in series with the gate of MN_A_CROSS), the flip offset was -8.6 mV with 1 fF on each output, -14.6 mV with 300 fF on Q and 1 fF on QN, and -4.7 mV the other way round.

No drawn cell has a data pin or a clock yet, so the library has no setup, hold, recovery or removal tables.

Run time
--------

The whole characterisation (three cells, two corners) is 46 ngspice processes and 932 transients and operating points. ``make bench-char`` took 33.2 s on the 8 cores of the build machine and 101.0 s with ``JOBS=2`` (runs of 2026-12-23, ``build/bench-char/summary.txt``), against 12 minutes that the CI time budget gives characterisation on 2 cores.

Comparison with the kit
-----------------------

Typical corner, input slew 0.1 ns and 10 fF on every output of the cell, read off ``lib/gec_typ_1p20V_25C.lib`` and the kit's ``sg13g2_stdcell_typ_1p20V_25C`` Liberty by linear interpolation. A kit chain is the first gate loaded by the input of sg13g2_inv_1 and the inverter loaded by 10 fF. Energy is rise plus fall internal energy of all outputs that switch. The kit's internal energy leaves out the node between the gates of a chain, which is inside the cells here.

.. list-table::
   :header-rows: 1
   :widths: 30 18 34 18

   * - Arc
     - Delay (ps) rise / fall
     - Kit gates replaced
     - Delay (ps) rise / fall
   * - gec_ring_stage_1 A to Y
     - 90.0 / 108.9
     - sg13g2_nand2_1 A to Y
     - 79.1 / 99.2
   * - gec_ring_stage_1 A to TAP
     - 191.3 / 158.0
     - sg13g2_nand2_1 and sg13g2_inv_1
     - 118.8 / 100.2
   * - gec_arbiter_latch_1 T to Q
     - 142.1 / 122.4
     - sg13g2_nand2_1 and sg13g2_inv_1
     - 118.8 / 100.2
   * - gec_puf_bit_1 R to Q
     - 120.8 / none
     - sg13g2_nor2_1 and sg13g2_inv_1
     - 110.9 / none

The ring stage's internal node Y carries 10 fF of its own here as well as the TAP inverter, which the kit chain's first gate does not, so A to TAP is slower. In the arbiter latch each latch node drives the other NAND gate's two devices besides the output inverter, and its delay hardly depends on the other output's load (142.05 ps with 10 fF or 1 fF on QN in a run of 2026-12-23). Internal energy at the same point: ring stage 14.5 fJ for both outputs on a rising and a falling A (kit sg13g2_nand2_1 4.0 fJ and sg13g2_inv_1 3.2 fJ), arbiter latch 17.5 fJ for Q rising and falling from T, the fall being the mean of its two side states.
