Planned cells
=============

Five cells of the first release and the block that uses them are not built yet. Each stands on ``signoff/pending`` under its ``plan:cell`` key until it is drawn and judged. The rules below are part of each design and must hold when the part is built. The sections on the switch stage and the PUF bit also hold the rules for the block and the benches that use these built cells.

.. list-table::
   :header-rows: 1
   :widths: 22 34 18 10 16

   * - Cell
     - Function
     - Inputs
     - Outputs
     - Pending key
   * - gec_butterfly_bit_1
     - butterfly PUF bit of two identical inverting halves
     - EXCITE
     - Q
     - ``plan:cell:gec_butterfly_bit_1``
   * - gec_metastable_bit_1
     - trimmed metastable-latch random bit with held outputs
     - CLK, TRIM[5:0], SIDE
     - Q, QN
     - ``plan:cell:gec_metastable_bit_1``
   * - gec_debias_1
     - von Neumann corrector, V = A ^ B, Y = A & !B
     - A, B
     - V, Y
     - ``plan:cell:gec_debias_1``
   * - gec_shield_check_1
     - active-shield check, ALARM held from the first mismatch until CLR_N
     - S, R, CLK, CLR_N
     - ALARM
     - ``plan:cell:gec_shield_check_1``
   * - gec_glitch_detect_1
     - clock-glitch detector, GLITCH held until CLR_N
     - CLK, CLR_N
     - GLITCH
     - ``plan:cell:gec_glitch_detect_1``
   * - gec_demo
     - routed block with every row cell
     -
     -
     - ``plan:block``

gec_arbiter_switch_1 and the PUF column of the block
----------------------------------------------------

The switch stage is two AOI22 gates that are mirror images about the cell's vertical centre line, each with its own inverter for the complement of C (cn_l and cn_r), so the cell is its own mirror image with TI and BI, TO and BO and the two CN nets exchanged. The straight and the crossed path of each challenge value see the same devices. The cell is composed of the TO gate with its inverter as one half, its mirror image, and an axis part that holds the pin of C and the one place where the layout is not symmetric: TI and BI each have gates in both halves, so their wires cross each other there.

In the block, the 16 stages of the arbiter PUF are stacked in one column, one stage per row, with every stage's centre line on the same vertical axis. Row flips about the horizontal axis keep the pins' x positions, so the column can use the block's alternating rows. The wires from TO to the next stage's TI and from BO to the next stage's BI are drawn by the floorplan script as fixed shapes that are mirror images about the axis. Signal nets other than C are kept off the column by a routing blockage, so that no other net couples to one path only. The arbiter latch sits at the foot of the column with its centre line on the same axis, and the last stage reaches T and B through a mirrored pair of wires as well.

The stages must not be abutted in one row. Shifted copies of a mirrored cell give the T and B wires of every link lengths that differ by 2 (xTO - xTI), which is 4 um or about 4 ps a link for pins 2 um apart (S1).

The benches for the locked rows ``switch_symmetric`` (switch.skew_ps, at most 1 ps) and ``arbiter_offset`` (arbiter.offset_ps, from -1 to 1 ps) are run on an extracted layout that includes the column's inter-stage wires. The stage under test sits between an upstream and a downstream stage joined by those wires, and the arbiter latch is driven by the last stage of a short column. Cells joined by ideal nodes do not count as such a bench.

The fault ``challenge_data_swap`` comes with this cell. It exchanges C and TI in the schematic, the layout follows, and the logic check must fail.

gec_metastable_bit_1 and its trim loop
--------------------------------------

The bit is a clocked cross-coupled pair that is equalised while CLK is low and released on the rising edge of CLK. Its offset sigma is near 20 mV against about 1.7 mV of kT/C noise, and both scale alike with device area, so the offset is trimmed and not sized away.

The trim is a set of binary-weighted loads on the latch node that SIDE selects, switched by TRIM[5:0]. This gives 63 steps on either side. Every step must be near 1 mV, and the range must reach at least 60 mV on either side at both corners, so that an offset of 3 sigma can be brought within about 0.5 mV of zero. At that residual the bit gives at most about 62% ones. Three trim bits cannot do this, because steps wide enough to cover 60 mV leave up to 4.3 mV of offset, which gives 99.4% ones (S2).

The block's trim loop is built from kit gates. It counts ones and zeros and steps the signed setting of SIDE and TRIM toward balance.

The bias is judged at a fixed trim setting for each mismatch sample. The bench searches the trim setting of the sample first, with its mismatch kept across the search, then holds the best setting and counts ones over a fixed number of decisions with noise sources of fixed seeds. A bias figure taken while the loop is running is not used. A loop that hops between a setting of nearly all ones and one of nearly all zeros balances the counts while every bit is predictable.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure, for every mismatch sample at both corners
     - Requirement
   * - trim range on either side
     - at least 60 mV
   * - trim step
     - near 1 mV
   * - bias at the best fixed trim setting
     - within the bound of the cell's spec rows

Q and QN are driven by an output set-reset latch and hold the last decision until the next one (S6). Without it the outputs are equalised while CLK is low, and a kit flop on the rising edge of the same CLK captures the reset level and never a decision. The latch nodes are equalised to a rail level that the output latch takes as a hold. When the pair decides, one node leaves the rail and sets or resets the output latch. The two inputs of the output latch are a mirror pair in the cell's TOML, so both latch nodes carry the same load. Q and QN change once after each rising edge of CLK, so a kit flop on the next rising edge reads the previous decision. The Liberty arc is CLK to Q and QN.

gec_butterfly_bit_1
-------------------

The bit has two identical inverting halves, cross-coupled and placed as a mirror pair about the cell's centre line. EXCITE high forces both latch nodes to the same level through a mirror pair of devices. On release both nodes leave that level on the same edge, and mismatch decides which one returns. Q is taken from one node through an inverter, and the other node drives an equal inverter with no pin, so both nodes carry the same load.

A preset stage and a clear stage are not used. They race a falling edge against a rising edge of different gates, which differ by design by 5 ps or more, while a 20 mV mismatch moves a 40 ps delay by only 1 to 2 ps, so design and not mismatch would set the bit (S3).

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Figure
     - Meaning
     - Limit
   * - butterfly.flip_mv
     - applied offset at which the extracted bit flips, without mismatch
     - from -2 to 2 mV at both corners

The row bounds the nominal offset at a tenth of the mismatch sigma near 20 mV, which leaves at most about 54% ones at any bit position. It stands in ``signoff/gec.toml`` beside the rows that the locked limits bring for the cell.

gec_glitch_detect_1
-------------------

The detector delays CLK through a chain of delay elements, and a flop clocked by the falling edge of CLK samples the delayed clock ANDed with its own output. A high phase shorter than the delay clears the flop, and GLITCH stays high until CLR_N presets the flop again.

Every delay element is gated by CLK, so that CLK low forces its output low. The delayed clock then rises a full delay after CLK rises, but falls shortly after CLK falls. Each high phase is thus judged on its own, whatever high phase came before it. An ungated line still shows an earlier normal high phase, and misses a short high phase whenever that phase and the low phase before it together last less than the delay (S4).

The line must not empty too fast. The delayed clock must fall later than the hold time of the cell's own flop after CLK falls, at both corners, or a normal high phase is sampled low and GLITCH rises falsely. The emptying time is set just above that hold time.

.. list-table::
   :header-rows: 1
   :widths: 20 55 25

   * - Bench case
     - CLK and CLR_N
     - GLITCH at the end
   * - normal clock
     - 5 ns high and low phases
     - low
   * - short high phase
     - a long low phase, then a high phase shorter than the delay
     - high
   * - double pulse
     - a normal high phase, then a low and a high phase that together last less than the delay (0.3 ns each with a 1 ns delay)
     - high
   * - held flag
     - a short high phase, then a normal clock
     - high
   * - clear
     - CLR_N asserted after a flag, then a normal clock
     - low

gec_puf_bit_1 and its benches
-----------------------------

The PUF bit is a cross-coupled NOR latch with reset. R high forces both latch nodes low, and when R falls both rise together until mismatch decides. The two NOR gates are a mirror pair, and two equal output inverters load both nodes alike. The cross-coupling nets cross the centre line, so the generator bounds their capacitance difference and the project's own check reports it from the extracted netlist. The bench drives R and loads the outputs as the block's read mux does. The locked limits give the cell three rows.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Row
     - Figure
     - Limit
   * - puf_bit_resolves
     - pufbit.settle_ns
     - at most 2 ns
   * - puf_bit_follows_offset
     - pufbit.follows
     - at least 1
   * - puf_bit_flip_offset
     - pufbit.flip_mv
     - from -2 to 2 mV

The first two rows apply only +20 and -20 mV, so they pass a built-in offset of nearly the mismatch sigma. A built-in offset of +15 mV passes both and gives 77% ones at every bit position (S5). The figure pufbit.flip_mv is the applied offset at which the extracted bit flips, found by bisection in the deck with the offset applied as in the first two rows, to better than 0.5 mV. It must lie within 2 mV of zero at both corners, which leaves at most about 54% ones.

The fault ``cross_coupling_cut`` comes with this cell. The layout writer drops one Metal1 segment of one cross-coupling net with the schematic unchanged, and LVS must fail.
