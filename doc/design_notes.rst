Design notes
============

Each entry records a design failure met while the converter was built: what failed, its
cause and its fix.

OTA, CMFB and bias
------------------

Standard-threshold PMOS
   The first OTA used pfet_01v8, whose threshold is about 1.1 V at tt and 1.3 V at ss_cold.
   It left no headroom at 1.62 V. Every analog device in the OTA, CMFB and bias now uses the
   low-threshold types.

Second-stage current following the first-stage level
   With a plain common-source second stage, a 75 mV offset in the first-stage common-mode
   loop (from mirror errors) made the second-stage current 3.9 times too large and put the
   output common mode 160 mV off. The switched-capacitor CMFB could not absorb it, because
   its correction range is cmc − vbp. The second stage is now an NMOS pair on a shared tail,
   and the first-stage loop only sets that tail's headroom.

First-stage common-mode sense at ss_cold
   A PMOS sense pair had no tail headroom at ss_cold. It is now an NMOS pair that steers
   15 µA into the fold nodes.

Gain at ff_hot
   A0 was 78 dB at ff_hot, because the PMOS cascode bias left the cascodes in triode. The
   cascode bias diode and the PMOS unit were resized, giving 93.8 dB.

Stability bench operating point
   With the switches held, cmc and the summing nodes had no DC path, and junction leakage
   pulled the summing nodes to ground, which turned the OTA off in the AC run. The bench now
   ties each summing node to vcmi through 1 MΩ of res_high_po and finds the charge that the
   refresh capacitors hold by a bounded bisection of the injection source's DC offset.

Negative AC magnitude ignored
   ngspice ignored a negative AC magnitude set by alter on the n-side injection sources, so
   the differential injection was silently common mode. Those sources now use a 180° phase.

Comparator and ladder
---------------------

Standard-threshold switches at ss_cold
   The comparator's standard-threshold transmission gates measured 290 to 740 kΩ at 0.8 to
   0.9 V at 1.62 V and −40 °C. The top plates were never reset and the thresholds came out
   at ±294 mV. Every switch is now low-threshold (about 15 kΩ for a 1/2 µm gate there).

Kick through the ladder taps
   The tail's edge pulled the top plates down by about 150 mV, and the reference switches
   carried this through the 11 kΩ taps to the other comparator, giving offsets of −27 and
   +42 mV. The taps got MIM decoupling, the tail was made weaker, and a 9 fF MIM capacitor
   from clk to each top plate cancels the kick.

Reference-switch charge
   The channel charge the reference switches draw from the taps differs between 0.7 V and
   0.9 V, which cost about 4 mV. A dummy switch of the same size on each reference input,
   clocked in opposition, returns that charge.

State-dependent latch load
   A NAND latch on the StrongARM outputs loaded them differently for each held state,
   giving ±7 mV of hysteresis. Minimum inverters now buffer the outputs into a NOR latch.

Tap recovery (open)
   The taps recover with a time constant of about 40 ns (11 kΩ and 3.6 pF), so at a 10 ns
   strobe delay the tap difference is still about 2 mV low. Both thresholds move toward zero
   by 3 to 4 mV. The shift is the same in every sample and the redundancy of ±200 mV covers
   it.

Metastable latches at the start of the comparator bench
   At the crossing ff, 1.98 V, -40 C the comparator bench stopped with "no decision": both
   latch outputs started at 0.89 V, because the operating point settles on the latch's
   metastable point and a nodeset does not move it, and there the end of tracking tipped the
   latch 10 ns before the strobe. The bench now holds the latches low by an initial condition,
   and the same corner reads a decision time of 0.72 ns (make crossings).

Sequencer, phase generator and switches
---------------------------------------

Transmission-gate dead zone
   Standard-threshold transmission gates measured about 90 kΩ near 0.8 V at ss_cold, where
   both devices were off. Low-threshold devices bring the worst case to 2.0 to 2.5 kΩ.

Reset in Icarus
   With RST_N low from time zero and released before the first clock edge, every sequencer
   output stayed at 0, because Icarus sees no negative edge on a level that starts low. The
   benches hold RST_N low across at least one rising clock edge.

Restarted co-simulation
   A DC sweep after a transient restarted d_cosim, and a DC sweep before it left the RTL
   dead. Switch resistance is measured inside the transient, on a copy of the switches
   driven by slow ramps.

Delays on falling RC edges
   The first single-stage delays discharged an RC node through the NMOS leg. Their gaps came
   out 2.3 to 2.5 times longer at ss_cold than at ff_hot, more than a 2 to 5 ns window
   allows, because the switching threshold of the reading gate drops at ss_cold, which
   lengthens a falling crossing and shortens a rising one. Delays with one timed edge (c1 and
   c2, cfo, clkc) now rise through a resistor in the PMOS leg, with a spread of 1.6 to 1.8.
   The two nodes that time both edges are read by inverters with a strong NMOS.

Comparator clock spread
   clkc made as a NOR of a falling RC node spread from 5.2 to 12.2 ns over the corners. It
   is now a NAND of strobe and a rising RC node, which gives 5.4 to 9.0 ns and clears clkc
   as soon as strobe falls.

Whole circuit
-------------

Simulation time of a frame
   The first whole-circuit frame took about 300 s of CPU at tt on one thread, far over the
   minute a frame that the CPU budget allows. Every CLK edge cost about 80 accepted time
   points, because the CMFB clocks toggle every half tick and each edge ran through the
   phase generator's chains of gates, and every time point evaluated about 650 transistors.
   The copy of the trim array on Cf is now wired to the centre code without switches, which
   removes 48 transistors. The phase generator was rebuilt with one RC delay a phase pair
   and short drivers, from 314 to 110 transistors, which brought the same stretch from
   25,796 to 17,322 accepted time points. Each CLK edge still costs about 66 points,
   because the CMFB is refreshed every half tick. One whole-circuit frame at ss_cold now
   takes 133 s of CPU on one thread: the convert deck cut to 10.9 µs (reset, 40 idle ticks
   and one conversion, which gave the right code), run once through signoff sim and once in
   plain ngspice for the counts of 13,447 accepted and 4,851 rejected time points. The
   convert bench's 62 µs therefore takes about 13 minutes at ss_cold, over the 6 minutes
   budgeted for it.

Gain at the corners with the 110-transistor phase generator
   With the rebuilt phase generator the first-cycle gain error at the centre code became
   0.041 % at tt, 0.036 % at ss_cold and 0.099 % at ff_hot (gain bench), where the
   314-transistor version gave −0.038 %, −0.053 % and −0.035 %, so ff_hot now misses the
   specification's 0.05 %. The residue is steady from 200 ns on, so this is a static error
   of the sampled charge, not settling. Runs at ff_hot ruled out the length of the early
   lead (twice longer: 0.101 %), the comparator input select (held on the OTA output:
   0.097 %) and the bench's phase alignment (moved from 0.7 ns before to 0.35 ns after the
   clock edges: 0.099 %). Runs at ff_hot with single outputs taken from the old generator
   found the cause in the two top-plate switches: with both from the old one the error was
   −0.049 %, with only the Cs top-plate switch +0.19 % and with only the summing-node switch
   −0.09 %. The gain therefore moves by about 1 % for each nanosecond between the instants
   at which the Cs and Cf top plates are isolated.

   Three fixes were tried, each at the three corners (tt, ss_cold, ff_hot):

   1. The summing-node switch driven by a NOR of amp and samp, in the same gate delay as the
      Cs top-plate switch: −0.047 %, −0.178 %, −0.073 %.
   2. As 1, with Cs kept on the summing node through S1 and A1, so that both top plates are
      one node when the early switches open: −0.041 %, −0.154 %, −0.057 %.
   3. As 2, with the OTA and trim-bridge resets released in the same gate delay:
      −0.043 %, −0.170 %, −0.064 %.

   None met 0.05 % at every corner. The cause was the order of the edges around the sampling
   instant rather than any one delay: the bottom plates, the resets and VCMI all moved within
   a nanosecond of the top plates. The sampling sequence now freezes the charge at one switch
   and orders every other edge after it by gates (see Sampling sequence), VCMI is decoupled and
   the trim switches left their dead zone. With code 011111 from make trim-search, the
   extracted core reads 0.006 % at tt, 0.018 % at ss_cold and 0.010 % at ff_hot (gain bench,
   signoff sim at the three corners on the final sequence), and the skew runs below bound each
   edge's share.

Gain at the centre code
   At the untrimmed centre code the first-cycle gain reads G/2 − 1 = −0.038 % at tt and
   −0.053 % at ss_cold after 250 ns (gain bench), which misses the specification's 0.05 %
   at ss_cold. With a 2 µs amplification phase the tt error is −0.024 %, so about a third
   is settling and the rest is static. The static part is not explained by the OTA's gain
   (about 95 dB open loop), and its cause is still open. One trim step moves G/2 by
   0.025 %, so the trim procedure, which is not built yet, will choose a code about two
   steps above the centre. The static part came with the old sampling sequence. On the
   extracted core with the present sequence the centre code reads +0.014 % at tt, and the trim
   search chooses 011111, one step below the centre.

Sampling sequence
-----------------

Non-overlap under 2 ns
   With gates alone, the S-to-A and A-to-S chains gave 0.07 to 0.46 ns between a switch opening
   and the next one closing. A single RC step started by the previous group's gate (pse_late,
   pab_late) now gives 2.2 to 3.8 ns over the corners, and the freeze leads the bottom plates
   by 2.75 ns at ff_hot and 4.5 ns at ss_cold (phases bench).

Kicks late in the amplification phase
   CMFB clocks toggling at mid-tick, and the comparators resuming their tracking during A, left
   tails in the A1 residue at ss_cold. In conversion the CMFB clocks now follow the
   amplification phase, so each of their edges comes after a freeze inside the ordered chain,
   and the comparators track only in sampling phases and in idle. Their strobe ends in
   mid-tick, 62.5 ns before the freeze, from a falling-edge flop of the sequencer.

Phases bench refused by the sign-off
   The search for the quiet window before a freeze let a measure find nothing, which the
   sign-off refuses. A crossing is now looked up only where the window's extremes straddle
   mid-supply.

Trim switches in their dead zone
   With standard-threshold trim switches the residue at ss_cold still moved at the end of the
   250 ns amplification phase with a time constant of about 70 ns, worth about -0.025 % of
   gain, because near vcm both devices of each gate are nearly off at 1.62 V and -40 C. The 48
   trim switches are now low-threshold devices (NMOS 1/0.15, PMOS 2/0.35). On the extracted
   core the ss_cold gain at code 100000 moved from -0.054 % to within 0.002 % of 2, and the
   recirculating gain from -0.127 % to -0.021 % (gain bench, signoff sim runs before and after
   the change).

Comparator tracking racing pa
   At each A-to-S edge the comparators' return to tracking followed the opening of pa by only
   0.1 to 0.2 ns of gate depth, and nothing ordered the two. With the tracking edge 1.5 ns
   early the comparators' capacitors reached the outputs while Cf was still being charged,
   and the recirculating gain read 1.9841 at ss_cold and 1.949 at ff_hot (a copy of the gain
   bench with extra probes). The track clock is now trk AND (pab OR s1e), so at each A-to-S
   edge it waits for pa to open by a gate and in S1 it follows trk alone.

DAC and CMFB clocks racing pa
   The skew runs moved the DAC's opening at the A-to-S edge 1 ns ahead of pa and found the
   recirculating gain 0.020 % off at ss_cold, and the CMFB clock 1 ns ahead gave 0.019 % at
   ff_hot. With the DAC open first, its channel charge reaches the summing node through Cs
   while pa is still closed. amp_go, which gates the DAC and the CMFB clocks, now falls only
   when amp has fallen and pab has risen, so both follow pa by gates.

Trim bridge release
   With the bridge resets released in the same gate depth as the vg switch, the skew run at
   ff_hot moved the release 1 ns ahead of the freeze and changed the first-cycle gain by
   0.094 %, and a release 0.2 ns after the freeze still gave 0.037 %, while one 1 ns or more
   after it changed nothing measurable. The release was first moved to the OTA reset, after
   the bottom plates. A review of that change found that the DAC and Cf switches then closed
   0.2 to 1.6 ns before the weak bridge-reset PMOS turned off, so part of the trim units'
   step leaked into VCMI and the tt gain moved by -0.0085 %. The bridge resets now follow the
   bottom plates by two gates and the OTA reset release is started by the bridge release, so
   every closing switch waits for it.

Skew runs (open at ff_hot)
   make skew drives the switch gates at the phase generator's own edge times, checks that the
   driven deck reproduces the generator's gains (within 0.003 % at ss_cold and 0.010 % at
   ff_hot), and moves every edge that is not a freeze by 1 ns either way, stopping short of
   the neighbouring group of its ordered chain. On the final sequence and code 011111 every
   move changes the first-cycle and the recirculating gain by at most 0.0006 % at ss_cold. At
   ff_hot the recirculating gain stays within 0.0003 %, but the first-cycle gain moves by up
   to 0.0144 % when the bottom plates open 1 ns earlier and by 0.0129 % when the bridge
   release moves 0.87 ns later, against the 0.005 % the plan asks. Three positions of the
   bridge release were tried: in the freeze's gate depth (0.094 % for a 1 ns lead), with the
   OTA reset (the closing switches overlapped the release, V5 of the design review), and
   after the bottom plates with the OTA reset started from it (0.0144 %). The cause of the
   remaining ff_hot sensitivity is not found yet, and it stays on the pending list. With the
   PMOS-only freeze switches the ff_hot run was repeated (signoff sim at ff_hot, 36 moved
   edges): the first-cycle gain moves by 0.0150 % for bottom plates 1 ns earlier, 0.0137 % for
   a bridge release 0.9 ns later and 0.0070 % for bottom plates 0.4 ns later, and the
   recirculating gain by at most 0.00014 %, so the switch change did not touch it. The trim
   units are charged until their bridges are released, after the bottom plates have opened,
   while Cs and Cf are frozen at the vg switch, so kicks between the two instants reach the trim
   units alone. That is the likely path, not yet shown by a run.

VCMI swing (open)
   The bias block holds about 22 pF of MIM on VCMI. The charge that pse returns at each A-to-S
   edge still moves VCMI by 3.2 to 4.0 mV on the extracted core (vcmi_swing_mv of the gain
   bench), over the 1 mV that the plan allows, because Cs comes back from A with its top plate
   about 10 mV off VCMI when the output common mode sits 23 mV low at ss_cold. VCMI is back
   within 0.45 mV by each freeze on the schematic. Meeting 1 mV needs about 60 pF or a smaller
   common-mode error in the core.

Convert codes on the edge of a bin
   The convert bench reads 1 LSB on its extreme inputs: 1019 for 1018 at every corner and 4 for
   5 at tt and ff_hot (the sign-off run of .ci/run on the final design). The inputs sit at code centres of the nominal 0.8 V reference, but the pins
   see 0.79934 V behind the bench's 20 ohm sources, which leaves those two inputs 0.08 LSB from
   a code boundary, and each digit-2 cycle leaves about 0.75 mV. The row allows 1 LSB and is met.

Freeze switch halves
   The tester's trim procedure, run on the model, found code 011101 while the gain search had
   committed 011111. The model's DAC gains were 0.030 % (first cycle) and 0.066 %
   (recirculating) below G − 1 at tt, where the OTA's finite gain explains 0.004 %. Runs on
   copies of the gain and DAC decks traced most of both to the two freeze switches, the vg
   reset (s1e) and the Cs top-plate switch to VCMI (pse). Their PMOS half opened about 0.3 ns
   before the NMOS half, and the common-mode kick of that opening settled through the
   signal-dependent input and Cs-to-output switches before the NMOS half froze the charge.
   With either half disabled the term fell below 0.002 %. Both freeze switches are now PMOS
   alone, which VCMI (1.04 V at ss_cold, 0.68 V at ff_hot) leaves enough overdrive. The
   deficits became −0.001 % and 0.012 % at tt, and the first-cycle gain error at 011111 is
   0.022 %, 0.018 % and 0.016 % at tt, ss_cold and ff_hot (gain bench, signoff sim at each
   corner). The skew runs below were made with the earlier switches and were not repeated.

Recirculating gain below the first-cycle gain (open)
   The recirculating gain is 0.016 % to 0.03 % lower than the first-cycle gain at every
   corner, which moves the procedure's null about a code below the code where the first-cycle
   gain is 2. Runs on copies of the decks split it into a loss of the held residue at each
   A-to-S edge (about 1.6e-4 of the residue) and a memory of the previous DAC level (about
   2.2e-4 of vref a digit), both independent of the phase length. When the Cs-to-output
   switch closes, vg swings by up to 0.6 V differential. The cause is not found.

Layout of the MDAC core
-----------------------

Magic procedures inside a namespace
   Inside the drawing namespace the global names load, box and port did not resolve to
   Magic's commands, and procedures of the same names recursed into themselves with an empty
   error. The scripts call magic::box, magic::load and magic::port explicitly.

MIM spacing in the CMFB
   The CMFB broke capm.11, which keeps a MIM at least 1.34 µm from unrelated metal3, because
   the via under each top plate and the gap between plates were too close. The via sits
   1.5 µm below the plate and the plates are 1.5 µm apart.

Track and gate-bar heights
   A net that is both a drain track and a gate bar in one OTA row had one height in the lookup
   table, so the drain vias of o1p and o1n landed at gate-bar height and pcm lost its track.
   Tracks and gate bars now have separate keys.

Crossed Miller resistor runs
   The metal4 run of zn to its capacitor crossed that of zp, and LVS merged the two nodes. The
   runs were swapped.

Switch row of the trim arrays
   The NMOS row sent its wires up and the PMOS row sent them down at the same x positions, so
   every trim bit was shorted to its inverse and the trim nodes to csbp. Both kinds now sit in
   one row at separate x ranges and every wire runs down to the rails.

Touching guard rings
   The kit transistors' own guard rings touched at a 1.75 µm pitch, which Magic refuses for
   contacts of neighbouring subcells. The devices are drawn without guard rings, with one
   continuous tap strip per row.

Off-centre transistor cells
   With one gate contact the kit's transistor generator shifts the device away from its cell
   centre, which broke the wiring grid. Both gate contacts are kept, and the unused one is
   widened to the least metal1 area.

High-resistance marker lost on a second write
   Magic 8.3.629 drops the high-resistance marker (86/20) from a cell the second time that cell
   is written in one session. In mdac_core the OTA's nulling resistors then extracted as
   generic poly resistors and LVS failed. layout/mdac_core.tcl reads the leaf GDS files back as
   read-only cells, which are copied unchanged.

Trim bit 0 coupled to the Cf bridge
   On the first extracted core the trim was not monotonic: at tt the first-cycle gain stepped
   by about two codes at each change of bit 0 and not at all from code 011111 to 100000, while
   the recirculating gain did the reverse (gain bench at codes 30 to 33). The extraction gave
   8.66 fF from bit 0's bottom plate to the bridge node of the Cf copy, which reaches the
   summing node through the Cf bridge capacitor. The Cf bridge track ran 0.4 µm from bit 0's
   track for about 40 µm, its metal3 rail sat 0.5 µm from the bit 0 rail for 53 µm, and the
   two switch leads ran side by side. The track moved 1 µm away behind a grounded metal4 line,
   grounded guard rails now flank the bridge rail, and a grounded metal2 line separates the
   switch rows. The coupling is now 0.23 fF, make couplings prints every trim bottom plate
   against vg and the Cf bridge, and the first-cycle gain steps evenly by about 0.0005 a code
   (1.9993, 1.9998, 2.0003 and 2.0008 at codes 30 to 33, gain bench at tt).

Pin lookup
   Magic's findlabel returned the previous box unless the cell was selected first, so every pin
   read the same place and the OTA was placed on top of the array. Each lookup now selects the
   cell first.

Coupling of the top-plate buses
   The trial array (the capacitor array extracted alone) gave 5.07 fF from vgp to csap, from
   buses running side by side. Grounded metal3 lines now run between the north buses, which
   brings every vg-to-top-plate coupling to about 1 fF. The couplings that cost gain, from each
   summing node to a Cs bottom plate or an output, extract at 0 fF on both sides (make
   couplings).

Crossings
---------

The shortest bench of each block ran once at the crossings of the specification's ranges
(make crossings, analysis/crossings.toml, on the final design, the gain on the extracted
core at code 011111; comparator offsets are of the nominal sample). Every figure below meets
its row. The comparator bench first failed at ff_cold, which the entry on its metastable start
describes.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain error (%)
     - PM amp / hold / CMFB (deg)
     - Comparator offsets (mV), decision (ns)
     - Freeze to plates, quiet window (ns)
     - Input tau (ns)
     - Startup (LSB)
   * - ss, res and cap low, 1.62 V, -40 C
     - 0.021
     - 80.3 / 63.7 / 96.9
     - -5.5, +5.3, 1.36
     - 2.92, 59.3
     - 2.22
     - 0
   * - ff, res and cap high, 1.62 V, 85 C
     - 0.001
     - 85.3 / 72.4 / 108.0
     - -4.0, +4.0, 1.00
     - 4.30, 58.0
     - 0.83
     - 0
   * - ss, res and cap high, 1.62 V, 85 C
     - 0.016
     - 84.7 / 71.4 / 108.6
     - -4.6, +4.6, 1.42
     - 4.46, 57.4
     - 1.26
     - 0
   * - ff, res and cap low, 1.98 V, -40 C
     - 0.014
     - 81.6 / 65.8 / 106.1
     - -3.1, +3.3, 0.72
     - 2.13, 60.0
     - 0.55
     - 0
   * - tt, 1.98 V, 27 C
     - 0.014
     - 83.3 / 68.7 / 107.9
     - -3.3, +3.3, 0.88
     - 2.88, 59.4
     - 0.66
     - 0

Mismatch
--------

make mismatch ran the gain bench on the extracted core over 20 fixed-seed mismatch samples at
tt with code 011111 (analysis/mismatch.toml, on the final design). The first-cycle gain ranged
from 1.9994 to 2.0002 with a sigma of 0.00022, which is 0.011 % of G/2, and the recirculating
gain from 1.9993 to 2.0001. Four sigma is 0.044 % of G/2, so the trim range of at least 1.2 %
either side of the centre code covers it many times over. The Cs and Cf units are separate
instances in the schematic, and the extraction that the bench simulates lists every drawn
unit as a device of its own, so each unit draws its own mismatch.

Model and trim
--------------

Trim code between two codes
   After the switch change the procedure's null fell at code 30.4 to 30.6, between two
   codes, and the model's single trim step, taken across the major carry from 011110 to
   100000, placed the gains at the neighbouring code differently for each committed code.
   Committing 011111 found 011110 and committing 011110 found 011111. The bridged array's
   steps differ by 20 % there (0.00052 below 011111, 0.00042 above it), so the model now takes
   the measured step on each side of the committed code, and both codes about the null are
   then modelled from simulated gains. The procedure finds 011111 from either committed code.

Model ramp in Icarus
   The code-density ramp on the model took 48 µs of CPU a conversion in Icarus, 50 s for a
   million conversions, most of it in function calls. A trim takes about 0.6 million
   conversions and the yield bench runs 200 of them, so the same SystemVerilog is also
   compiled by Verilator for the ramps (build/verilator/model_ramp), which takes 0.09 s for
   a million. Its random generator is a xorshift in the model itself, because the simulators'
   $random differ, and a test checks that both give the same histogram with noise.

Noise estimate at ss_cold
   The first noise deck read 2.7 mV at the residue at ss_cold (SNDR 51 dB on the model)
   against 0.11 mV at tt. The B-source servo that holds the A1 operating point stayed live in
   .noise and added its own gain. The servo is now held before .noise runs, and ss_cold reads
   0.14 mV.

Source resistance and the pins
   The convert deck at 100 kΩ a side read a code error of 665 LSB, because code_error.py reads
   the input at the pins while EOC is high, and the pins sag behind 100 kΩ while the input
   network draws its charge. Read at the source, the same run converts within 1 LSB.

Sign-off CPU
------------

Cost of a whole-circuit frame
   A clean-clone CI took 43.6 minutes on 8 cores of the CI machines, and its runs added up to
   about 290 minutes, most of them whole-circuit frames. One frame (reset, the 40 idle ticks
   and one conversion, 10.5 µs) took 290 to 363 s of CPU with ngspice's default settings in the
   first run of ``make tolerance-study`` (2026-12-21, 8 cores shared by up to ten runs): 8,800
   to 9,700 accepted and 2,400 to 3,000 rejected time points, about 92 an idle tick and 134 a
   converting tick. The XSPICE bridges of the sequencer make ngspice cut the truncation
   tolerance from 7 to 1 for the whole circuit, which accounts for most of the rejected points.
   Counted by their time within the tick (tt, frame 3), an idle tick spends 63 of its 94 points
   in the 9 ns after the falling clock edge, where the CMFB clocks c1 and c2 change through
   their RC-timed non-overlap and the CMFB switches kick the OTA outputs, and 14 after the
   rising edge. A converting tick spends 86 of its 131 points in the 10 ns after the rising
   edge, where the phase generator's ordered groups switch one after another, and 31 after the
   falling edge (strobe and CMFB). Between the edges the 10 ns maximum step sets the points.
   These places come from the timing of the points, not from a count per device, which ngspice
   does not give. The time goes into device evaluation (120 of 160 s of analysis in a frame at
   tt with a tolerance of 7 and KLU, about 4 Newton iterations a point), not into the matrix
   solution, and the Icarus thread of the sequencer takes under 0.2 % of it.

Relaxed truncation tolerance
   Restoring ngspice's own truncation tolerance of 7 with KLU (make tolerance-study, first run,
   every corner) cut a frame to 122 to 142 s, but it moved codes by 1 LSB against the default
   settings at ss_cold (255 to 256, 384 to 383, 1019 to 1020), at ff_hot (4 to 5, 511 to 512)
   and in the startup deck at tt and ss_cold (700 to 701). The six inputs sit at code centres,
   but the converter is up to about 1 LSB off at the ends of the range (1019 for 1018 at every
   corner, 4 for 5 at ff_hot with the default settings), so some of them convert within a few
   tenths of an LSB of a transition and a small timestep error moves the code. The 1020 at
   ss_cold would also have failed the conversion row. A tolerance of 5 with KLU, run on the
   moved frames alone, still moved ff_hot's 4 to 5, and device bypass with a tolerance of 3
   moved it too. A tolerance of 3 with KLU, run by the study at every corner in the trial
   setting alone, gave the default codes at ss_cold and ff_hot, 167 to 190 s a frame, but at tt
   four of the six frames came out 5 to 32 codes off (0, 368, 519 and 732 for 5, 384, 511 and
   700). The frame at 384 was simulated again with its comparator outputs and residue saved: in
   the sixth sampling phase the lower comparator read a residue of +31.9 mV as below −vref/4,
   where the default settings and the tolerance of 7 read it right, so the lost decision comes
   from the time step. No relaxed tolerance therefore gives the same codes at every corner, and
   the frame, startup and convert decks keep ngspice's defaults. Only the power deck, whose
   figure is no code and whose row runs at tt alone, runs with a tolerance of 7 and KLU, which
   gave 0.6689 mW in both settings. KLU alone, at the default tolerance, kept the default codes
   on the five frames that it was run on and saved about 11 % against the defaults in a paired
   run of one frame, which was left for a later study at every corner.

CPU budget
   The clean-clone run of .ci/run on 2026-12-21 took 26.3 minutes on 8 cores, and its
   simulations 173.9 CPU minutes, against the plan's 150. The 18 whole-circuit frames of the
   model bench took 66.4 of them at 3.7 to 4.2 minutes a frame, the model bench's block decks
   23.9, the yield bench's 200 samples 20.1, the startup deck 12.0 and the faults 15.7. Two
   more clean-clone runs of the same decks took 238.6 and 248.0 CPU minutes. The startup row
   now reads a power-up frame among the model bench's six, which costs about what a frame from
   reset costs, so the startup deck left the sign-off and the decks of the run of 2026-12-21
   come to 161.9 CPU minutes without it. The clean-clone run of 2026-12-22 took 10.1 minutes
   and 64.9 CPU minutes (README, CPU table), on a machine that ran the unchanged decks 1.9 to 3.0
   times faster (the gain deck at tt in 0.6 CPU minutes against 1.6), so that figure says more
   about the machine than about the decks. Every stimulus that a row needs is still simulated,
   and the frames keep ngspice's default settings, because each relaxed setting that was tried
   moved codes. The budget stays open in signoff/pending.
