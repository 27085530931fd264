Sequencer logic
===============

The sequencer (rtl/sequencer.sv) runs the 80-tick conversion frame, captures the comparator
decisions at the end of each sampling phase and registers the corrected code with EOC in tick 38.
The add-only correction is a ripple of nine cells (rtl/correction_cell.sv), one for each cycle.
Each cell takes its two data inputs from a thermometer-to-binary decoder
(rtl/thermometer_decoder.sv) of that cycle's decisions, i1 = qtop AND qbot and
i2 = qtop XOR qbot, so the pair upper-high, lower-low reads as digit 1. The gates and node names
of the cell are those of Fig. 4(b) of "Indirect testing of digital-correction circuits in ADCs
with redundancy". The last upper decision b, taken on r(9), is the carry into the ninth cell.
With TEST high it is held at 0. TEST is synchronised and latched at tick 0 of each frame, so a
frame converts in one mode only.

Logic bench
-----------

You run the logic bench with ``make logic-bench``, or through the sign-off tool with
``signoff sim signoff/adc.toml logic --corner tt``. Both run scripts/logic_bench.py, which builds
tests/rtl/logic_bench.sv and tests/rtl/reset_bench.sv with the RTL in Icarus, runs them and
prints the figures below. The script exits non-zero when a bench does not compile, does not reach
``$finish`` or leaves a figure out.

The bench drives the sequencer through CLK, RST_N, TEST, QTOP and QBOT, as the comparators do.
A pattern is the nine digits e(1) to e(9) in {0, 1, 2}, plus b in normal mode. Each pattern takes
one frame. Its decisions are presented in the strobe tick of each cycle and b in tick 37, and
every other tick carries random levels, which the sequencer must ignore. DOUT is read while EOC is
high and must equal

.. math::

   D = \sum_{i=1}^{9} e(i) \, 2^{9-i} + b

with b = 0 in TEST mode. The bench then checks the following, with fixed seeds:

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Step
     - Frames
     - Check
   * - Normal mode
     - 3^9 patterns with b = 0 and 1 (39,366)
     - code equal to D, EOC high in tick 38 alone, TEST latched low
   * - TEST
     - 3^9 patterns (19,683), with a random upper decision in tick 37
     - code equal to D with b = 0, TEST latched high
   * - One-to-one codes
     - from the two enumerations
     - the codes reached by exactly one pattern are 0 and 1023 in normal mode and the 19 codes of
       Table 2 of the paper with TEST, and the TEST set is the larger
   * - Stuck-at faults
     - 146 faults on the one-to-one patterns of each mode
     - coverage, below; not a failure
   * - TEST toggled
     - 2,000 frames of random decisions, digit 1 drawn as either pair
     - TEST toggles at a random moment of every tick and toggles back a few ns later in about
       half of them. Every code must equal D for the mode that TEST had on the edge into tick 78
       of the frame before, which is the level latched at tick 0.

Every mismatch counts as a failure, as does a missing or extra one-to-one code. Digit 1 is driven
as the lower comparator alone in the enumerations, and as either pair in the toggled frames. The
decoding of the pair upper-high, lower-low is therefore checked only by the random frames and by
``make rtl-check``.

Reset test
----------

tests/rtl/reset_bench.sv counts the output pins (AMP, SAMP, S1, TRK, STROBE, EOC and the ten
DOUT bits) that are X or Z. RST_N is low from time zero and is held across three rising clock
edges, because Icarus sees no falling edge on a reset that is low from the start. The outputs are
read after each of those edges and compared with the reset state. RST_N is then released between
edges, and every output is read in both halves of each tick through the 40 idle ticks and three
frames. RST_N is asserted again in tick 20 of a conversion, the outputs are read 1 ns later,
before any clock edge, and once more under reset. A last release with TEST high runs the idle
ticks and three more frames. Outside the ticks in which the sequencer reads them, QTOP and QBOT
are driven to X, so an unknown decision that leaked into an output would be counted. A wrong reset
state counts as a failure of the logic bench.

Stuck-at coverage
-----------------

The coverage follows the definition of Section III of the paper. The one-to-one patterns of a
mode are applied, one node at a time is stuck at 0 or at 1, and a fault is detected when any code
differs from the fault-free code. The bench forces each net of the sequencer's own correction
instance for a whole frame and runs the patterns through the clocked sequencer.

A node is a net of the RTL's gates, counted once where two cells join:

.. list-table::
   :header-rows: 1
   :widths: 28 52 20

   * - Set
     - Nets
     - Faults
   * - Correction cells
     - in each of the nine cells i1 (``msb[i]``), i2 (``lsb[i]``), o1 (``carry[i]``, the next
       cell's c), o2 (a code bit), o3 and o4, and b (``carry[10]``, c of the ninth cell)
     - 55 nets, 110 faults
   * - Correction and decoder cells
     - the nets above and the two comparator inputs of each decoder (``top[i]``, ``bot[i]``)
     - 73 nets, 146 faults

The decoder's outputs are the cells' i1 and i2, so it adds only its inputs. Each missed fault is
printed by its hierarchical net name, for example ``sequencer.correct.lsb[4] stuck-at-0``.

Results
-------

The figures come from ``signoff sim signoff/adc.toml logic --corner tt`` on this tree.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Normal mode
     - Paper
     - TEST
     - Paper
   * - One-to-one codes
     - 2
     - 4
     - 19
     - 19
   * - Coverage, correction cells
     - 83.64 %
     - 63.64 %
     - 90.91 %
     - 81.82 %
   * - Coverage, correction and decoder cells
     - 87.67 %
     - 71.51 %
     - 93.15 %
     - 84.30 %

The same run gave 0 failures over 62,153 frames and 0 unknown outputs in 1,161 samples of the
reset test. The logic bench takes about 80 s of CPU time and the reset test well under a second.

The normal mode misses i2 (``lsb[i]``) stuck at 0 and o3 stuck at 0 in each of the nine cells,
18 faults. With TEST it misses o3 stuck at 0 in each cell and b (``carry[10]``) stuck at 0, 10
faults. Every decoder input is detected in both modes. The two modes together miss only the nine
o3 faults.

Differences from the paper
--------------------------

The faults missed in each cell are the ones that the paper names in Sections III and V. The
one-to-one patterns of normal mode drive every cell through rows 1 and 6 of its truth table only
(c i1 i2 = 000 and 110), which leaves i2 and o3 stuck at 0 unseen. With TEST the patterns of
Table 2 add rows 2 and 3 and catch i2, and o3 stuck at 0 needs row 5, which no one-to-one pattern
reaches. The percentages differ for the following reasons, each a matter of structure or of the
fault list:

* This design has nine correction cells, with b as the carry into the ninth, where the paper's
  has eight cells and a last stage of three comparators whose 2-bit code needs no cell. Here b
  and e(9) overlap (e(9) = 1 with b = 0 gives the same code as e(9) = 0 with b = 1), so only 0
  and 1023 are one-to-one in normal mode, where the paper's Table 1 also holds 1 and 1022. Both
  sets drive the cells through the same two rows, and the misses repeat cell by cell, two in
  every twelve faults, so the number of cells moves the figure very little.
* With TEST, b is held at 0, so the ninth cell never sees a carry. Its carry input stuck at 0
  cannot show in that mode. It is the one fault that TEST misses here and normal mode catches
  (code 1023). In the paper the carry into the last cell comes from the last stage's decoder and
  keeps both levels with TEST.
* This decoder is an AND and an XOR, whose outputs are the cells' own inputs, so it adds only the
  two comparator inputs of each cycle. Digits 0 and 2 drive both of them low and high in every
  one-to-one set, so all 36 of its faults are caught, which raises the combined figure above the
  correction-only figure, as in the paper. The paper's converters also include the
  three-comparator decoder of its last stage.
* The paper names the same two faults per cell as the limits of the test, but it does not list
  its nodes or count its faults. Its lower percentages mean that a larger share of its fault list
  lies where the one-to-one patterns do not reach than of the six nets per cell counted here, so
  its figures cannot be recomputed from the paper alone.

The coverage describes the RTL's gates. Synthesis flattens the cells, and the routed sequencer
holds each decoder and cell pair as one full-adder cell of the library, fed by the two decisions
and the carry. Its nodes are not the nodes counted above.

Flow
----

``make flow``, or ``signoff sim signoff/adc.toml flow --corner tt``, runs flow/run_flow.py. It
places and routes the sequencer with the stock OpenROAD flow scripts on the sky130hd platform
(flow/config.mk, flow/constraint.sdc) in its own run folder, then runs the flow's KLayout DRC on
the final GDS and times the routed block with OpenSTA (flow/timing.tcl), one corner a session.
The flow's ``make lvs`` fails as installed, so it is not run.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - Liberty
     - Parasitics
   * - slow
     - sky130_fd_sc_hd__ss_100C_1v60
     - OpenRCX, max rules
   * - fast
     - sky130_fd_sc_hd__ff_n40C_1v95
     - OpenRCX, min rules

The flow repairs both corners (CORNERS = slow fast) with a hold margin of 0.1 ns, and repairs
timing once more after the clock tree with the SDC read again. CLK is constrained at 125 ns. The
falling edge is placed at 40 % of the period, the shortest high time that the CLK duty range of
40 to 59 % allows, because the strobe flop is clocked on the falling edge and its input comes from
a rising-edge register. Cell and net delays carry a 5 % derate, early and late. QTOP and QBOT
have an input budget of 25 ns after the rising edge and may change right after it, and the
outputs have 25 ns budgets. TEST and RST_N are asynchronous. TEST enters a two-flop synchroniser. RST_N may
rise at any moment, because on the first edge after reset only the lowest bit of the tick count
(40 or 41) and the synchroniser's first flop can take a new value, and either outcome is a valid
state. Both keep a one-period bound and have no hold or removal check.

The bench prints ``violations``, the sum of the router's DRC markers, the KLayout DRC items, the
antenna violations and, at each corner, the setup, hold, slew, capacitance and fanout violations
and the warnings of ``check_setup``. ``slack_slow_ns`` and ``slack_fast_ns`` are the worse of the
setup and hold slack at each corner.

``signoff sim signoff/adc.toml flow --corner tt`` on this tree gave the following, in about
3 minutes of CPU time on one core:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - slow
     - fast
   * - Setup slack
     - 47.72 ns
     - 49.02 ns
   * - Hold slack
     - 0.578 ns
     - 0.106 ns
   * - Setup, hold, slew, capacitance and fanout violations
     - 0
     - 0
   * - Warnings of ``check_setup``
     - 0
     - 0

The router left no DRC marker, and the KLayout DRC and the antenna check found no violation, so
``violations`` is 0. The worst setup path is the strobe output, launched on the falling edge, and
the worst hold path runs from the first to the second flop of the TEST synchroniser.
