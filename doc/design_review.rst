Design review
=============

The design of the gec library had two reviews before the parts concerned were drawn. The first found R1 to R10, and its fixes are part of the design of the first release. The second found S1 to S6, which all concern cells and block parts that are not built yet. Their rules are given with each part in ``doc/planned_cells.rst``, and each case stands on ``signoff/pending`` until its part is built and a run covers it.

Where a finding is not covered yet, the table says so, and the pending key that tracks the part is given.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Signal rows on the router's 0.42 um Metal1 tracks lie 0.12 um from the rails, and the default band between the device rows holds one row of gate contacts, so the switch stage cannot be routed under any placement.
     - high
     - Routing rows are derived from the Metal1 rules and the rails' space. Device rows are placed per cell so that the band can hold two contact rows. Pad-to-strap spacing is a placement constraint, and Metal2 can make a crossing at a high cost under an OBS.
     - ``signoff run`` drc on gec_ring_stage_1, gec_arbiter_latch_1 and gec_puf_bit_1, which route with gate contacts on two band rows and crossings over the device rows. The switch stage is still a listed solver miss (``solver:gec_arbiter_switch_1``).
   * - R2
     - A cross-coupling cut made in the generator's input changes the schematic and the layout together, so LVS matches, and no fault had a build step to remake its cell.
     - high
     - Every fault has a build that remakes its one cell. The cut is planted in the layout writer with the schematic unchanged, and the challenge and data swap is caught by the logic check.
     - The faults check of ``signoff run`` with the ``cross_coupling_cut`` entry, whose build remakes gec_puf_bit_1. The swap comes with the switch stage (``plan:fault:challenge_data_swap``). The Cnt.f fault is the ``no_cnt_f`` entry, caught by drc (see H5).
   * - R3
     - The template script compared device Activ rows across five kit cells, which differ (a22oi_1 has NMOS Activ from 0.48 to 1.22 um), so ``make`` stopped at its first step.
     - high
     - Only abutment quantities are compared across cells. The device rows of sg13g2_nand2_1 are recorded as a default only.
     - ``tests/test_template.py``, in which a planted disagreement in an abutment quantity must fail.
   * - R4
     - With an offset sigma near 20 mV against 1.7 mV of noise, only about 7% of untrimmed metastable bits are decided by noise.
     - high
     - The metastable bit carries a trim on its latch nodes, and the block runs a loop that steps the trim toward equal ones and zeros. S2 sets the trim's range and step.
     - Not covered yet. gec_metastable_bit_1 is not built (``plan:cell:gec_metastable_bit_1``).
   * - R5
     - Tables of 7 by 7 points need about 17,000 ngspice runs over two corners, between 45 minutes and 5.5 hours on 2 cores.
     - high
     - One ngspice process for each arc and corner loops over all its points. Delay tables are 5 by 5, constraint tables 3 by 3 with at most 8 bisection steps, and ``make bench-char`` records the time and the run count.
     - Not covered yet. There is no characteriser yet (``plan:char``).
   * - R6
     - Excluding one placement after a routing failure let the next round return the same order shifted by 5 nm, so all 8 rounds stayed at one width and a cell that routes one site wider failed the build.
     - high
     - A deterministic compaction fixes the x positions, exclusion is by order signature, and n sites are excluded once their rounds are used up. An infeasible routing is a cut.
     - ``tests/test_drc_cases.py``, test_routed_nand2_widens_by_one_site, on the routed NAND2 case: both orders at 4 sites are refuted and the case is built at 5 (run of 2026-12-23). The latch and the PUF bit start their search at ``min_sites`` (12), so they show no widening, and ``tests/test_stick_cases.py`` checks that each is placed first and built at that count.
   * - R7
     - Raising T and B of the arbiter latch together from T = B = 0 leaves one output high as layout asymmetry decides, which Liberty and Verilog cannot predict.
     - medium
     - The arbiter's vectors raise T and B in separate steps, in both orders, and the simultaneous step is not judged.
     - Covered by the ``vectors`` of gec_arbiter_latch_1 in ``signoff/gec.toml``, where ``? T=1 B=1`` is the one step not judged; the logic check passed at both corners on 2026-12-23 (``signoff run signoff/gec.toml --only logic``). The model gives Q and QN as x in that step (``tests/test_verilog_models.py``).
   * - R8
     - A falling-edge flop sampling the delayed clock stores 0 after a short high phase and 1 again after the next normal one, so GLITCH clears itself.
     - medium
     - The flop samples the delayed clock ANDed with its own output, and CLR_N presets it.
     - Not covered yet. gec_glitch_detect_1 is not built (``plan:cell:gec_glitch_detect_1``).
   * - R9
     - Ideal sources at the pins hide the input capacitance difference of the crossing nets. At 7 to 9 ps/fF, 0.15 fF gives about 1 ps a stage and 16 ps over 16 stages, against a 1 ps limit.
     - medium
     - Benches drive and load each cell with neighbouring cells as the block does. The generator bounds the estimated capacitance difference of every mirrored pair, and the project's own check reports it from the extracted netlist.
     - Not covered yet. The benches come with the switch stage and the arbiter latch (``gec:spec:switch_symmetric``, ``gec:spec:arbiter_offset``).
   * - R10
     - Tied optima of z3 and CP-SAT were counted as misses, and routing the largest cell (about 51,000 flow variables) to a proven optimum would overrun the count limit.
     - medium
     - The solvers are compared stage by stage on one shared input, and equal costs with different solutions are not a miss. Routing is solved as satisfiable under a tightening wire-length bound, with count limits from a timed run on 2 cores.
     - ``solver/compare.py`` and the solver table that ``make test`` prints: both solvers on every placement file and on the routing file of the build. Routing is solved by CP-SAT in the build (see K3 below), and z3 stays undecided on every routed cell, which is listed as ``solver:CASE``.

Second review
-------------

The six cases were found by reading the design document and the specification. Each was worked through with the design's own numbers, as given below, and all six held. None of the parts concerned is built, so none was simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Rule for the part
     - Covered by
   * - S1
     - Switch stages abutted in one row are shifted copies of a cell that is mirrored about its own centre line, so the T and B wires of every link differ in length and the systematic skew of up to 60 ps over 15 links outweighs mismatch.
     - high
     - The stages are stacked in one column on a common mirror axis, with fixed mirrored wires between them. The skew and offset benches include the extracted inter-stage wiring.
     - Not simulated; part not built. Pending as ``plan:review:S1``.
   * - S2
     - A trim of three bits and SIDE cannot both cover 60 mV of offset and leave less than the noise, so the bit stays 99.4% constant at the best setting while a loop running between two settings balances the counts.
     - high
     - Six trim bits and SIDE, with steps near 1 mV over at least 60 mV each way. The bias of each mismatch sample is judged at a fixed trim setting.
     - Not simulated; part not built. Pending as ``plan:review:S2``.
   * - S3
     - The butterfly bit races the falling edge of the preset stage against the rising edge of the clear stage, whose designed difference of 5 ps or more outweighs the 1 to 2 ps that mismatch moves.
     - high
     - Two identical, mirrored inverting halves that EXCITE forces to the same level and that race on the same edge. A bench row bounds the nominal offset well below the mismatch sigma.
     - Not simulated; part not built. Pending as ``plan:review:S3``.
   * - S4
     - A short high phase that follows a normal one after a short low phase is missed, because the delayed clock still shows the earlier high phase.
     - medium
     - Every delay element of the glitch detector is gated by CLK, so that a low phase empties the delay line quickly but the delayed clock still falls later than the flop's hold time. The bench includes the double-pulse case.
     - Not simulated; part not built. Pending as ``plan:review:S4``.
   * - S5
     - The PUF bit rows apply only +20 and -20 mV, so a built-in offset of +15 mV passes both rows and still gives 77% ones at every bit position.
     - medium
     - A bench figure finds the applied offset at which the extracted PUF bit flips, bounded within 2 mV of zero at both corners.
     - Not simulated; part not built. Pending as ``plan:review:S5``.
   * - S6
     - The metastable bit's outputs are equalised while CLK is low, so a rising-edge kit flop on the same CLK captures the reset level and never the decision.
     - high
     - Q and QN are held by an output set-reset latch that loads both latch nodes alike and keeps its state during equalisation.
     - Not simulated; part not built. Pending as ``plan:review:S6``.

Working of the second review's cases
------------------------------------

S1
   A stage of width W with TI at x = 1.2 um and TO at x = 3.2 um has BI at W - 1.2 and BO at W - 3.2. When the next stage is a shifted copy, the T wire spans W + (xTI - xTO) and the B wire W - (xTI - xTO), which for W = 9.6 um gives 7.6 and 11.6 um. At about 0.1 fF/um the 4 um difference is 0.4 fF, and at the design's figure of 1 ps for 0.1 fF it is about 4 ps a link. With every challenge bit straight, 15 links add about 60 ps to one path on every chip. The difference is 2 (xTO - xTI) for any pin positions, so only coinciding TI and TO x positions would remove it, and nothing in the generator places them so. The benches connect extracted cells by ideal nodes and would not see it.

S2
   TRIM[2:0] and SIDE give steps from -7 to +7. Covering 60 mV (3 sigma of 20 mV) takes 60 / 7 = 8.6 mV steps, which leave up to 4.3 mV, or 2.5 noise sigmas of 1.7 mV, so the bit is 99.4% constant. Steps of 2 mV reach only 14 mV, which covers about 52% of chips. With 63 steps of about 0.95 mV the residual offset is at most 0.5 mV, or 0.3 noise sigma, which gives at most about 62% ones at the best fixed setting.

S3
   EXCITE high forces stage A to 1 through its preset and stage B to 0 through its clear. On release A must fall while B rises, through two different gates whose fall and rise delays differ by design by 5 ps or more, and the balance between them moves from the typical to the slow corner. A 20 mV mismatch on a gate overdrive near 0.8 V moves a 40 ps delay by about 1 to 2 ps, so the designed difference decides the bit on most chips.

S4
   With a 1 ns delay, a normal 5 ns high phase ending at 0 ns, and CLK rising again at 0.3 ns and falling at 0.6 ns, the flop samples at 0.6 ns the CLK of -0.4 ns, which is still high, and keeps its 1. The short high phase is missed whenever it and the low phase before it together last less than the delay.

S5
   With a built-in offset of +15 mV, the applied +20 mV gives +35 mV and the applied -20 mV gives -5 mV, and the output follows the sign in both rows. Against a mismatch sigma of 20 mV the bit is 1 with a probability of about 0.77 on every chip position. A flip offset bounded within 2 mV of zero leaves at most about 54% ones.

S6
   The latch nodes are equalised while CLK is low and are released on the rising edge of CLK. A kit flop clocked on the same rising edge samples them inside its setup window, before the pair has started to decide, and the decision is lost when CLK falls again.

Review of the routing model as first built
------------------------------------------

The findings below were made on the routing model of the ring stage (pins as flow terminals, Metal2 as a second pass along the rows only). Their fixes are part of the routing model built for issue 6.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Metal2 was tried only after a refutation of the Metal1-only model, which for the switch stage took most of the count budget on every round.
     - high
     - One routing model with Metal2 at its cost, solved as satisfiable under a tightening bound.
     - The builds of gec_arbiter_latch_1 and gec_puf_bit_1 in CI, which route in one model with Metal2 in use. The counts of ``crates/stick/src/count.rs`` (gate pads, pin slots, crossing demand) reject an order before the solver where they can, with unit tests in the same file. In the build of the no_cnt_f fault they refute 21 of the 25 orders tried.
   * - G2
     - Metal2 along the rows only cannot cross a mirrored pair of cross-coupled nets whose landings lie on neighbouring rows.
     - high
     - Metal2 may also run up contact columns.
     - The builds of gec_arbiter_latch_1 and gec_puf_bit_1, whose cross-coupled nets route.
   * - G3
     - Routing costs every via and Metal2 edge alike, so one net of a crossing pair takes Metal2 and the other Metal1.
     - high
     - Mirror-matched routing with a bound on the pair's capacitance difference.
     - ``crates/stick/src/mirror.rs`` and its unit tests, and the pair-capacitance report of ``make pair-report``, which reads the extracted netlists of the latch and the PUF bit and fails on a pair over its bound that is not on ``signoff/pending``.
   * - G4
     - Pin A of the ring stage holds a Via1 centre only over 50 nm, so the flow's Metal2 tracks reach it in one site phase of seven.
     - high
     - Every pin holds a legal Via1 centre over 0.42 um, with the cell's Metal2 clear of that run.
     - ``tests/test_pin_access.py``, which places each committed LEF at the seven site phases against the flow's Metal2 tracks, as placed and mirrored.
   * - G5
     - Spacing was judged in projection, so a via landing diagonal to a foreign strap was refused where the deck allows it.
     - medium
     - Euclidean distance worked out in Rust, and least area for lone pads and landings in the model.
     - ``signoff run`` drc on the three drawn cells and on the routed NAND2 case of ``tests/test_drc_cases.py``.
   * - G6
     - A router Via1 on pin TAP at x = 0.18 um had its Metal1 landing 0.035 um from the cell edge, 0.165 um from the Metal1 of a filler placed after routing.
     - high
     - A signal pin's LEF shapes keep 0.235 um (half a Via1 landing and half the Metal1 space) from the side edges, and the net's metal nearer the edge is obstruction.
     - ``tests/test_pin_access.py``, which places a landing at every point of each pin. The routed check on a block is not run yet (``gec:routed``).

Review of the routing redesign
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - One more site spread over the gaps adds about 30 nm each and opens no routing site, and excluded orders came back at the next width.
     - high
     - Exclusions hold at every width, and the new site becomes an empty routing column where the crossing count finds the shortfall.
     - Exclusions hold at every width (``crates/stick/src/place.rs``), and the ladder starts each round at the last placed count. Each whole site of slack becomes an empty routing column in the gap with the largest crossing demand of the count, never beside another empty column (unit tests in ``crates/stick/src/place.rs``). Only the rest is spread. The library cells in CI have less than two sites of slack. The build of the no_cnt_f fault widens the ring stage to 7 sites and draws it with empty columns.
   * - H2
     - Refutations, tightening and a second solve of every library cell in the solver cases overrun the CI time.
     - high
     - Count limits of their own, column windows, and solver cases that reuse the build.
     - The library cells' solver cases in ``tests/test_stick_cases.py`` read the build of ``make views``. CP-SAT has a routing limit of its own (``conflicts_route``), and the CI step times are in the closing note of issue 6.
   * - H3
     - The pair bound ignores sidewall coupling, which alone can differ by 0.08 to 0.21 fF.
     - medium
     - The estimate adds the coupling of parallel features on the next row or column.
     - The sidewall term of ``crates/stick/src/mirror.rs``, compared by hand with the kit's extraction values in its unit tests (a 1 um Metal1 wire, 85 aF, and two such wires 0.18 um apart, 234 aF), and the pair-capacitance report, which judges the extracted netlist.
   * - H4
     - The deck's space rules are blind to nets, so same-net features closer than the space leave notches.
     - medium
     - Same-net features conflict unless a used wire joins them, and the layout fills the gap. Via1 and contact cuts keep their space whatever the nets.
     - ``signoff run`` drc on the three drawn cells and on the routed NAND2 case.
   * - H5
     - With x fixed by the compaction, a model without Cnt.f only proposes too few sites, and the layout does not move.
     - high
     - The fault drops the Cnt.f term from the pitch that the model and the compaction share.
     - The no_cnt_f fault of ``signoff/gec.toml``, caught by drc (Cnt.f). With Cnt.f dropped, poly lines on either side of a contact column lie 290 nm apart, and no gate pad fits between two lines of different nets (it needs 395 nm to each), so the ring stage routes only at 7 sites. While one empty column took all the new sites, the remaining slack was spread over the contacted pitches and restored the contact spacing, and DRC passed. Now each new site is an empty column, the contacted pitches keep the faulty 145 nm, and the kit's deck reports 15 Cnt.f errors.

Review of the routing change of issue 6
---------------------------------------

The routing model of issue 6 and the move of the build's routing to CP-SAT were reviewed once, from the plan, the issue and the change, with the kit's rule values worked through in short scripts. Nothing was solved or routed in the review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The latch's own Metal2 ran between pin T's landings, and no Via1 Metal2 landing on T kept Mn.b from it.
     - high
     - A Metal2 keep-out the size of a Via1 Metal2 landing at each pin's centre, in conflict with every Metal2 feature within Mn.b.
     - ``signoff run`` lef on the three cells. The 0.42 um access run of G4 comes with the next issue.
   * - K2
     - The Makefile built the ring stage only, so a clean clone could not make the latch's views.
     - high
     - Every library cell is in ``CELLS``, and its LEF is committed and judged by rebuilt.
     - ``.ci/run`` on a clean clone.
   * - K3
     - A CP-SAT conflict limit of one million allows about two hours for one routing call.
     - high
     - A routing limit of its own, ``conflicts_route`` of 20,000, set from the latch's proof at 14,482 conflicts.
     - ``solver/solver.toml`` and the CI step times of the closing note.
   * - K4
     - A routing refuted inside fixed column windows refuted nothing outside them, yet the order was excluded.
     - medium
     - A cell that finds no routable placement is searched again with no windows.
     - ``crates/gec/src/main.rs``; no cell of CI needed the second search.
   * - K5
     - The crossing count and the empty routing column of H1 were missing.
     - medium
     - Build them or list them.
     - Both are built (see G1 and H1).
   * - K6
     - CP-SAT's solutions come through the project's translator and were not checked against the SMT assertions.
     - medium
     - Check every CP-SAT solution against the assertions with z3 before it is used.
     - ``solver/solve.py`` and ``tests/test_solver.py``.
   * - K7
     - Pending rows for the latch had gone stale.
     - medium
     - Rewrite them after a real ``make test``.
     - ``signoff/pending``, which the solver-case tests hold to the results.
   * - K8
     - The PUF bit, the faults, the routed NAND2 case, the R6 test and this table were missing from the change.
     - medium
     - Deliver them or list them.
     - Built in issue 6. The no_cnt_f fault was caught only once each new site became an empty routing column (see H5).
   * - K9
     - A block of rail-net metal under a long joined run on the rail row would be wide metal 180 nm from a wire on the next row, below M1.e (0.22 um).
     - low
     - One drop to the rail for each run of joined nodes, so no wide block is drawn. Two same-net columns filled into a wide block are not modelled against M1.e.
     - ``signoff run`` drc on the three cells. The filled-column case is listed as ``plan:review:K9``.
   * - K10
     - Some pairs are refused where the deck would accept them: a Via1 landing diagonal to a node of its own net, a single Metal2 hop between vias 430 to 470 nm apart, a gate pad on a contact column beside another net's line.
     - low
     - Allow them where a fill or the whole piece makes them legal.
     - Not changed. The model errs on the safe side, and the cells of CI route within it. Listed as ``plan:review:K10``.


Review of mirror-matched routing and pin bars
---------------------------------------------

The change of issue 7 (mirror terms, pin bars, the LEF's pin shapes, the routing cache, ``min_sites`` and the centring of the compaction) was reviewed once after it was first built, from the plan, the issue and the change, with the kit's rule and extraction values and the first 12-site builds of the latch and the PUF bit. Nothing was solved or routed in the review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The compaction put both empty columns of a widened mirrored cell on one side of the axis, so the latch nodes' drains differed by 0.45 um2 of Activ in the PUF bit (about 0.39 fF of junction capacitance) and by 0.30 um2 in the latch. With more whole sites of slack no column would have a mirror image and the mirror terms would vanish without notice.
     - high
     - A mirrored cell takes empty columns on its axis or in mirrored pairs. An order whose columns outside the centre window have no mirror image is refuted, not routed without mirror terms.
     - ``crates/stick/src/place.rs`` and ``crates/stick/src/search.rs``. In the rebuilt PUF bit the extracted drains of the two cross-coupled PMOS are equal (ad and as of 0.5152 um2 with 3.16 um of edge, build of 2026-12-23). The pair report reads wiring capacitance only, so a diffusion difference is not reported (``plan:review:L1``).
   * - L2
     - Nets that pair with themselves (R, VDD, VSS) were not mirrored. In the PUF bit R's pin bar and Metal2 lay on one side, and R, VDD and VSS made up most of the 0.072 fF between latch_a and latch_b.
     - high
     - Outside the centre window every net is mirrored, each net of a pair onto the other and every other net onto itself.
     - ``crates/stick/src/mirror.rs``; the pair report on the rebuilt PUF bit, where latch_a and latch_b lie 0.039 fF apart (build of 2026-12-23; 0.072 fF before).
   * - L3
     - The capacitance estimate leaves out Metal2 over another net's Metal1, line ends, pin bars, gate pads, Via1 landings, the rails and neighbours beyond the next row, each up to tens of aF.
     - medium
     - Add them and calibrate the estimate against the extracted cells.
     - Not done. Listed as ``plan:review:L3``; the pair report judges the extracted netlist.
   * - L4
     - The shortest pin run from each column looking right is not closed under mirroring where a short pitch is followed by a break pitch, and a bar across the window's edge was left free.
     - medium
     - Pin runs are taken looking right and looking left. A bar across the window's edge is refused, and one outside it has its mirror image.
     - ``crates/stick/src/route.rs`` and ``crates/stick/src/mirror.rs``; the pin-access test.
   * - L5
     - ``min_sites`` skips widths that a recorded run refuted with eight orders each, and for the PUF bit one order at 11 sites ended at the count limit, which the plan counts as a build failure. Nothing ties the value to the model that made the record.
     - medium
     - Tie recorded refutations to a hash of the model's inputs, or raise the routing count limit so that narrower widths are refuted in the build.
     - Not done. Listed as ``plan:review:L5``.
   * - L6
     - The routing cache key left out the solver versions.
     - low
     - The key holds ``requirements.txt`` too.
     - ``crates/stick/src/search.rs``. A clean clone, as in CI, has no cache.


Review of the side rule and the mirrored gap layout
---------------------------------------------------

Two placement changes of issue 7 were reviewed once after they were built, from the plan, the issue and the change: each diffusion net of a mirrored pair keeps its devices on one side of the axis, and a broken gap right of the axis is laid as the mirror image of one on the left where the width is the same. The review ran the unit tests, compacted hand-made orders with the kit's rule values, solved the placement models of small test netlists with z3 and ran ``solver/check_order.py`` on hand-made solutions. Nothing was routed in the review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A row that ends beside a shared contacted node is charged one contact column (540 nm), and a row that begins there two (850 nm). The image of the first never has the width the model charged, so it keeps the left-hand layout, and every column beyond it loses its image. Rounds 1 and 2 of the latch at 12 sites are refuted this way.
     - medium
     - Charge the cheaper of the two groupings for every broken gap, and lay the cheaper one, with ties going to the left column left of the axis and to the right column right of it.
     - Not done. A trial build that charged and laid the cheaper grouping in every cell (2026-12-23, this machine) left the PUF bit as committed, but the ring stage took 13 rounds to route at 7 sites with a new layout, because the one-column gaps took the contact column that its routing had used, and the latch's first order at 12 sites did not route (the trial was stopped while its second was being solved). Listed as ``plan:review:M1``.
   * - M2
     - A gap whose left column holds a strap that crosses the band is charged 1155 nm, while its image is charged 1020 nm, so it is not mirrored. A switch order with gates CN TI BI C, C, C BI TI CN is refuted this way wherever the window lies.
     - medium
     - The same as M1.
     - Not done. Listed as ``plan:review:M2``.
   * - M3
     - The README said that only a crossing strap keeps a gap from being mirrored, and a unit test showed an image that the compaction never lays.
     - low
     - The README names the gaps that keep the left-hand layout, and the test says that the image is not laid.
     - ``README.md``; ``mirrored_gap_reads_its_image_backwards`` in ``crates/stick/src/tech.rs``.
   * - M4
     - The gap on the axis of an even column count keeps the left-hand layout. In the PUF bit VSS shares its column with latch_a, and in the latch VDD shares its column with latch_t, so the other latch node's column leaves a routing row free. Both columns lie in the centre window, and the capacitance bound covers the wires but not the straps.
     - low
     - Contact the shared node in both columns of the axis gap and treat both straps as one terminal.
     - Not done. Listed as ``plan:review:M4``; the pair report judges the extracted wiring.
   * - M5
     - The order checker took the nets that one device of a pair has and its partner lacks, which leaves out nets paired through gates, and it grouped fingers by stripping ``_f`` and a number from the name, so a device of its own named like a finger was taken for one.
     - low
     - The checker reads the net pairs as the generator does and groups fingers by the device they came from.
     - ``tests/test_check_order.py``: the net pairs of the latch and the PUF bit against the same table as the generator's unit test, and a folded pair beside a device named MA_f2.
   * - M6
     - A mirrored equaliser between latch_a and latch_b touches both nets, so no placement kept both nets on one side and the cell had no placement at any width.
     - low
     - A device whose drain and source pair with each other is left out of the rule.
     - ``an_equaliser_between_paired_nets_keeps_no_side`` in ``crates/stick/src/place.rs`` and the equaliser case of ``tests/test_check_order.py``.
   * - M7
     - A test solution put the mirrored pair at columns 0 and 1 of 3, which the model never returns, and a top-level ``mirror = 3`` in a TOML crashed the checker.
     - low
     - The cases place the pair at mirrored columns, and a ``mirror`` that is not a list of tables is a bad-toml failure.
     - ``tests/test_check_order.py``.

Review of the characterised views
---------------------------------

The characteriser's models of the stateful cells (statetables, side states, start state, energy and capacitance definitions) were reviewed once after they were first built, from the plan, the issue and the change. The review ran the logic, liberty and arcs checks in a copy, a 17-step ngspice run of the extracted arbiter latch against its statetable and model, Icarus runs of the models, Yosys' abc and OpenSTA's report_power on the Liberty, and flip-offset runs of the extracted PUF bit at the typical corner. The slow corner's energies and offsets were not run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - abc with the kit's Liberty and ``lib/gec_typ_1p20V_25C.lib`` stopped at the statetable node IQ, so a block flow that hands the library to synthesis fails.
     - high
     - Every cell carries ``dont_use``. The cells are placed by name and never mapped.
     - The liberty check of ``signoff run`` (OpenSTA and Yosys read the files), and a Yosys run of 2026-12-23 of a NAND2 and an AND3 with ``abc -liberty`` on the kit's and the library's typical files, which mapped to sg13g2_nand2_1 and sg13g2_and3_1.
   * - C2
     - The PUF bit's release drew 28.3 fJ at the typical corner with 10 fF on each output, and the library gave nothing for R falling, so a block's power analysis missed most of the bit's energy.
     - high
     - The release energy is the ``fall_power`` of pin R (``[[pin_energy]]`` in the cell's char.toml), and the documentation says that each output toggles at half the rate of R.
     - ``tools/puf_reset.py`` simulates the release energy at 0.1 ns again and compares it with the committed Liberty within 10% (``tests/test_puf_reset.py``).
   * - C3
     - Both statetables held states that the silicon never holds: the PUF bit kept Q and QN high after R fell, and the arbiter kept both outputs low after T and B rose together.
     - medium
     - Rows with X for the release of the PUF bit, for T and B rising together in the arbiter, and for the impossible stored states.
     - The liberty and logic checks of ``signoff run`` read the new tables. The X rows are not simulated, since those steps are not judged.
   * - C4
     - An arbiter model that waits #0 took T rising with B rising by a non-blocking assignment in the same step as a win of T.
     - medium
     - The model records the time at which a one-hot state was entered and gives x when both inputs are high in that same time step.
     - ``tests/cases/verilog/gec_arbiter_latch_1_tb.v``, run by ``tests/test_verilog_models.py``, with both delta-apart races.
   * - C5
     - The PUF bit's model gave Q low and QN high for an undriven R at power-up, where Q may be high.
     - low
     - An unknown R leaves high outputs high and makes the others x.
     - ``tests/cases/verilog/gec_puf_bit_1_tb.v`` (undriven instance).
   * - C6
     - The reset arc to QN and both energies of the PUF bit were checked by nothing, because the arcs check does not reach them.
     - medium
     - ``tools/puf_reset.py`` simulates the QN delay at 0.1 ns and 10 fF and the release energy again and compares them with the Liberty.
     - ``tests/test_puf_reset.py``. The rise energy of the reset arcs is still compared with nothing.

Smaller notes of the same review were left as they are and stand in the characterisation document: an arc with two side states gives the mean of their energies (16.7 fJ against 18.9 fJ and 31.1 fJ against 28.8 fJ at the last grid point of Q falling from T), no ``when`` separates them, so a minimum delay analysis reads up to 8 ps long, and the extracted PUF bit flips at -8.6 mV, outside the locked row ``puf_bit_flip_offset``, which stands on the pending list.

Review of matched cells by construction
---------------------------------------

The composition of matched cells from a generated half, its mirror image and an axis part was reviewed by reading before it was built (J1 to J5 and the smaller notes of the design review's part of that name). The table gives the test or run that covers each finding in the build of issue 13.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - With the switch stage's inverter as two fingers on the axis, the axis column holds CN's drain and its band crossing, so no axis node can carry TI on one layer and BI on the other.
     - high
     - The crossing lies inside the axis part, which is drawn with the stitch's own columns. Each AOI22 gate of the switch stage has its own inverter, because with one inverter on the axis no half of 6 to 9 sites routed its four exits (C, CN, TI and BI) in runs of 2026-12-23.
     - The build of the switch stage, whose report gives the width of each part: 22 sites and 39.917 um2, with a half of 8 sites (3.84 um) on each side and an axis part of 6 sites (2.88 um), in the build of 2026-12-23 on this machine. Both figures of the review, 16 to 18 sites, and the 15-site target are missed and stand on the pending list.
   * - J2
     - A half routed without mirror terms may put a pair net on a column that the stitch or the mirror image also uses, and a failed stitch never returned to the search.
     - high
     - The nets that leave a half reach an exit column of their own, a quarter site beyond the half's edge, and no other net of the half may enter it. A stitch that fails at every axis width excludes the half's order.
     - ``only_exits_reach_the_exit_column`` and ``a_refused_routing_excludes_its_order`` in ``crates/stick/tests/search.rs``, ``right_half_is_the_mirror_image_of_the_left`` in ``crates/stick/tests/composed.rs``, and the switch stage's build, in which halves that routed but did not stitch were excluded before the one that was built.
   * - J3
     - A bound of 0.05 fF net by net lets the R pair of the PUF bit differ by about 27 mV.
     - high
     - The bound weights each coupling difference by the cell's sensitivity, and the bench on the extracted cell judges.
     - Not covered yet. The row ``puf_bit_flip_offset`` stands on the pending list until the benches of issue 14 run.
   * - J4
     - The offset device of the PUF bit's bench was named by a rule that two devices meet.
     - medium
     - The bench takes the NMOS with its gate on latch_b, one diffusion on latch_a and the other on VSS.
     - Not covered yet. The bench and its tests belong to issue 14 (``gec:spec:puf_bit_follows_offset``).
   * - J5
     - Building both versions of every matched cell with both solvers adds to a tests step that is already over its budget.
     - medium
     - Each cell's TOML records in ``[compose]`` which version is built and the run that chose it, and CI builds only that one. The build routes with CP-SAT.
     - The TOMLs of the three matched cells, and the CI step times against the budget, with each step over it on the pending list as ``plan:ci:STEP``.

The smaller notes hold as well. The challenge and data swap makes C and BI the crossing pair and TI a net that is its own image, and the faulted schematic builds composed because the split follows the device mirror pairs (the ``faults`` check of ``signoff run``). Pins of nets that are their own image are drawn in the axis part, and ``pins_are_drawn_once`` in ``crates/stick/tests/composed.rs`` checks each port's label and LEF pin.

Review of the composed switch stage
-----------------------------------

The first composed build of the switch stage was reviewed once, from the plan, the issue and the change, with a KLayout script on the built GDS, a switch-level simulation of the schematic, the extracted netlist and the pin access script on copies. Nothing was routed or signed off in the review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - MP_TO_C (1.12 um) and MP_CN_L (0.56 um) share a VDD contact column, and the Activ step of the wider device lay 65 nm from MP_CN_L's poly, under Gat.d (0.07 um).
     - high
     - The compaction raises the pitch from such a contact column to the narrower device's poly to 285 nm. The placement model does not charge it, so an order without 5 nm of slack fails the build (``plan:width_step``).
     - ``width_step_tests`` in ``crates/stick/src/place.rs``, and the drc and abutment checks of ``signoff run``.
   * - W2
     - The stitch crossed BI over TI on 0.96 um of GatPoly with two gate contacts, which the extraction read as 117 aF more to VSS and about 80 ohm more on BI.
     - high
     - Not built. With poly kept out of the axis part the two halves that routed did not stitch with axis parts of 3 to 7 sites (round 3) and 3 to 6 sites (round 8) in runs of 2026-12-23, and the run was stopped, so the built cell still crosses on poly.
     - Not covered (``plan:review:W2``).
   * - W3
     - The guard beside the crossing reaches one grid node, and C ran two rows above TI's crossing segment, 127 aF more to TI than to BI.
     - medium
     - Not built. A guard of two nodes either way, tried together with the poly rule of W2, stitched neither half with axis parts of up to 8 and 7 sites. The capacitance estimate also pairs next rows only (``plan:review:L3``).
     - Not covered (``plan:review:W3``). The pair report of the switch stage reads the difference.
   * - W4
     - The pair report stopped on CN_L, because the extraction writes internal nets in lower case.
     - medium
     - The inverter nets are named cn_l and cn_r, as every other internal net.
     - ``make pair-report`` in ``make test``.
   * - W5
     - The committed Liberty had no switch stage, so its Verilog model could not be made.
     - high
     - The Liberty, the model and the LEF of the switch stage are committed from the build.
     - The rebuilt check of ``signoff run``.
   * - W6
     - The pending list still said that the switch stage had no layout.
     - medium
     - The rows were written again with the measured figures.
     - The pending list.
   * - W7
     - The area misses both figures, because the two halves alone take 16 sites and no 7-site half routed.
     - high
     - None in this issue. The area rows stand on the pending list.
     - ``area:gec_arbiter_switch_1`` and ``gec:goals:gec_arbiter_switch_1.area_um2``.
   * - W8
     - The half that stitched was the last of the 8 rounds at its width, so a small change would have widened the cell.
     - medium
     - The switch stage's TOML gives the search 12 rounds a width.
     - The switch stage's build report.
