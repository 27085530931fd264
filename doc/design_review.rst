Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through it by hand (headroom, range, stability and start-up at the worst corner,
the logic's sequences and the CPU time of the longest run) and reported only faults they could
show. Every fault below is fixed in the plan that this design follows. The last column names the
test or run in this project that covers the fix, or says that it is still pending.

.. list-table::
   :header-rows: 1
   :widths: 5 33 10 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The first-cycle transitions fall at codes 383 and 639, and comparator offsets move them
       by several codes, so a trim that reads fixed codes finds no minimum.
     - blocks gain error, trim and yield
     - Each spike is located as the largest abs(DNL) within 32 codes of 383 and 639, and the
       code that nulls both is chosen.
     - scripts/trim_procedure.py; its tests on the model with each comparator 30 LSB off in
       both directions; the trim bench at tt and the yield bench.
   * - R2
     - The trim array's bridge nodes have no DC path, so the operating point falls back to a
       transient and the latches start metastable.
     - blocks the whole circuit
     - The cap array has rst and vcmi ports, and the bridge nodes are reset with vg in S1.
     - caparray (bridge reset switches). The logs of the sign-off run of 2026-12-20 were read:
       every operating point converged, some through dynamic gmin stepping, and none fell back
       to a transient. The comparators' SR latches still sit near mid-rail in the operating
       point (0.85 V at tt in the convert bench) until their first strobe in the first S1.
   * - R3
     - An input common mode of VCM + 0.1 V moves vg by 0.1 V in A1 and leaves 0.06 V on the
       input pair's tail at ss_cold.
     - costs margin
     - The input pair is budgeted at VCMI +- 0.1 V.
     - settling bench at input common mode VCM + 0.1 V; the model bench's whole-circuit inputs
       at VCM +- 0.1 V.
   * - R4
     - In S1 and idle only the OTA outputs are shorted, so the first stage saturates and A1
       starts with a slew of the Miller nodes.
     - costs settling
     - The first-stage outputs are shorted as well, and the outputs are held at VCM.
     - ota (reset switches); settling bench, which starts each case after a full idle.
   * - R5
     - The logic bench's pattern set was undefined, and the state upper-high, lower-low could
       close both reference switches.
     - blocks the logic bench
     - A pattern is nine digits in {0, 1, 2} plus b in normal mode, and upper-high, lower-low
       decodes as digit 1 in the DAC select and in the sequencer.
     - phasegen DAC select and the sequencer's decode; the RTL self-check; the logic bench,
       which runs every pattern and draws digit 1 as either pair in its random frames.
   * - R6
     - A trim of small units on Cs alone does not track a Cf of large units across the
       capacitor corners, shifting G/2 by up to 0.08 % at ff_hot.
     - blocks gain error
     - Cs and Cf are built of equal numbers of one unit, and a fixed copy of the trim array at
       the centre code hangs on Cf.
     - caparray; gain bench at every corner on the extracted core.
   * - R7
     - At 64 hits per code the code-density estimate lands one trim code off in about 30 % of
       cases.
     - blocks gain error at the corners
     - At least 1000 hits per code on the four codes about each spike.
     - The trim procedure's test over 20 noise seeds at 120 µV rms on the model. One case
       with the null 0.1 step from a decision stays in as a listed miss.
   * - R8
     - The settling row measured x near full scale, an easy step, and the single-pole estimate
       undercounted the time a 60 degree loop needs.
     - hides a miss
     - Stimuli at x = +-(vref/4 + 2 LSB), the 3/4 vref recirculating step and the resampling
       step, with the budget restated for 70 degrees.
     - settling bench.
   * - R9
     - The CPU table left out the model bench's transistor frames and the 2-core case.
     - blocks landing on a small machine
     - A CPU table per bench, one whole-circuit frame timed first.
     - The frame time in the design notes; the CI time in the README.
   * - R10
     - The untrimmed code was undefined; 000000 leaves Cs/Cf 1.57 % low.
     - minor
     - The untrimmed code is the centre 100000, designed for G = 2 at tt.
     - trim code file; the model bench's dnl_untrimmed_lsb at code 100000.
   * - R11
     - A differential-difference StrongARM's threshold follows the input common mode, and at
       ss_cold the first cycle overranges.
     - blocks conversion
     - The comparators have a switched-capacitor input that tracks at a fixed common mode and
       then switches to the ladder taps.
     - comparator bench (threshold shift at VCM +- 0.1 V); the model bench's whole-circuit inputs
       at VCM +- 0.1 V.
   * - R12
     - The SC CMFB's control node has no DC path, starts empty after a ramp and is not
       refreshed in idle, and its control on a first-stage gate closes a positive loop.
     - blocks start-up
     - cmc tied to its bias in reset, refreshed every tick, 20 idle ticks after reset, cmc on
       the second stage's PMOS loads, and a first-stage CM loop of its own.
     - cmfb and the sequencer's idle start; the model bench's power-up frame at every corner;
       pm_cmfb in the stability bench.
   * - R13
     - An OTA at exactly 60 degrees in amplification has about 37 degrees when it holds the
       residue with Cs on its output.
     - blocks pm_hold
     - PM of at least 70 degrees in amplification at every corner.
     - stability bench, both configurations.
   * - R14
     - An asynchronous TEST changing inside the output register's setup window can capture a
       mix of two codes.
     - minor
     - TEST is synchronised and latched at tick 0 of each frame.
     - sequencer; the RTL self-check; the logic bench, which toggles TEST in every tick of
       2,000 frames and checks each code against the mode latched at tick 0.

Review of the first circuit
---------------------------

The first whole circuit converted at every corner on the schematic, with a first-cycle gain
error of 0.099 % at ff_hot. Its netlists and the plate waveforms of the gain bench at ff_hot
were read, two trial runs were made on copies of the benches, and the changed sampling
sequence was read again. A separate review of the plan found the coupling case listed last.

.. list-table::
   :header-rows: 1
   :widths: 5 33 10 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - In the gain bench at ff_hot the Cs top plate, the resets, vg and the bottom plates
       opened at 0.69, 0.78, 0.83 and 1.73 ns after the amplification edge, and an
       undecoupled VCMI moved by +12 and -40 mV. Cf held 175.38 mV for 175.00 mV, a 0.1 %
       gain error.
     - blocks gain error
     - One freeze, the vg switch, with Cs joined to vg through S1. The bottom plates open at
       least 2 ns later, then the trim bridge resets, then the OTA reset, then the DAC and Cf
       switches, each group started by the previous group's gate (the bridge release moved
       after the bottom plates, see V5). VCMI has 22 pF of MIM. The input network's time
       constant is 2.2 ns at ss_cold (phases bench).
     - gain bench at every corner on the extracted core; phases bench; skew runs (make skew).
   * - G2
     - Every deck set vdd and vref after the corner's parameters, so a copy of the ff_hot gain
       deck ran at 1.8 V.
     - hides a miss
     - Decks take vdd and vref from the run alone.
     - supply_v, read from the supply node, in every bench's figures at every corner.
   * - G3
     - 1 fF from vg to a Cs bottom plate adds to Cs in A1 and subtracts in each resampling, so
       after trim the first-cycle gain is 0.1 % off, and 1 fF from vg to an output costs
       0.05 %.
     - blocks gain error on the extracted core
     - Grounded shields between the top-plate buses and between the columns. The top plates
       leave the array to the north and the bottom plates to the south, and the outputs run
       about 90 µm from vg.
     - make couplings on the extracted core; gain bench on the extracted core.
   * - G4
     - A Cs-to-VCMI switch that stayed closed through S1 would tie vg to VCMI after the vg
       switch opened, so the input gates would take the sample.
     - blocks gain error
     - The Cs-to-VCMI switch is open through S1 and A and breaks before the Cs-to-vg switch
       makes.
     - phases bench (edge order); skew runs.
   * - G5
     - One ordered chain for every S-to-A edge would make the Cs-to-output switch the sampling
       switch in S2 to S9, about 0.25 % of the residue, unseen by the first-cycle gain.
     - costs yield and model agreement
     - Each later S-to-A edge freezes at the Cs-to-VCMI opening, then opens the Cs-to-output
       switch, then closes the Cs-to-vg and DAC switches.
     - recirculating gain of the gain bench; skew runs.
   * - G6
     - At ff the freeze and the bottom plates were 0.9 ns apart, so a 1 ns skew reverses
       them, and a DAC switch closing before the bridge resets released would dump trim
       charge into VCMI.
     - fails the skew check
     - At least 2 ns from the freeze to the bottom plates at every corner (2.75 ns at
       ff_hot), closing edges after the last release.
     - phases bench at every corner; skew runs.
   * - G7
     - The comparator input select switched on the freeze edge and could open 0.5 ns before
       it, a signal-dependent charge of about 0.03 % of gain.
     - costs margin
     - The select leaves VIN in tick 1 once the comparators stop tracking, and no edge falls
       within the 50 ns before a freeze (57 ns at ss_cold).
     - phases bench; skew runs.
   * - G8
     - "Loaded by its own Cs" could be read as the hold configuration, about 46 degrees by
       design.
     - blocks core phase margin
     - The row takes the amplification configuration, Cf from the output to vg and Cs from vg
       to a DAC level.
     - core bench of signoff/mdac_core.toml, on the extracted core.
   * - C1
     - Coupling c from vg to a Cs bottom plate gives a first-cycle gain of 2 + d + g and a
       recirculating gain of 2 + d - g (g = c/Cf), so a trim that nulls the recirculating
       error leaves 2g in the first cycle: 0.1 % for 1 fF.
     - blocks gain error
     - As G3.
     - As G3.

Review of the changed sequence
------------------------------

The built sequence departs from the plan in three points: the comparators track only in the
first tick of each sampling phase and in idle, their strobe ends in mid-tick, and in a
conversion the CMFB clocks change only with the amplification phase. A reviewer who had no part
in the change read the specification, the plan and the netlists, and ran the gain bench with
extra probes and with the comparator tracking moved 1.5 ns early. A second reviewer read the
later move of the trim bridge release (V5) and ran the gain bench with its gates probed.

.. list-table::
   :header-rows: 1
   :widths: 5 33 10 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At each A-to-S edge the comparators' return to tracking was not ordered after the
       opening of the Cs-to-vg switch (pa), only 0.1 to 0.2 ns later by gate depth. With the
       tracking 1.5 ns early the recirculating gain read 1.9841 at ss_cold and 1.949 at
       ff_hot.
     - hides a miss of the gain error
     - The comparators' track clock is now trk AND (pab OR s1e), so at each A-to-S edge it
       follows pa's opening by a gate.
     - phases bench (edge order); skew runs, which move the track edge.
   * - V5
     - With the bridge release moved after the bottom plates (because a release within 1 ns
       of the freeze moved the ff_hot gain by 0.04 % per ns), the DAC and Cf switches closed
       0.2 to 1.6 ns before the weak bridge-reset PMOS turned off, so part of the trim units'
       step leaked into VCMI: -0.0085 % of first-cycle gain at tt.
     - costs margin, fails the skew check
     - The OTA reset release, which the DAC and Cf switches wait for, is started by the bridge
       release.
     - phases bench (edge order); skew runs.
   * - V2
     - The output common mode sits 16 to 32 mV below VCM over a frame at ss_cold, against
       the CMFB's 10 mV budget, and it is the cause of the VCMI swing.
     - costs margin
     - None yet. The sense capacitors could be preset to VCM minus vbp in reset, or the loop
       left running through idle.
     - Open, listed in signoff/pending.
   * - V3
     - The strobe and, in S1, the CMFB clocks end on the falling clock edge, 62.5 ns before a
       freeze, so a clock duty cycle above about 59 % breaks the 50 ns quiet window.
     - minor
     - The datasheet states a duty cycle of 40 to 59 %.
     - doc/datasheet.rst (pins and operation); the flow times the strobe's falling-edge path
       at a 40 % duty cycle.
   * - V4
     - At the return to S1 the Cs-to-output and Cf-to-output switches open only 0.25 ns
       before the input switches close at ff, so an overlap would join the output holding
       r(9) to VIN for a moment.
     - minor
     - None. The conversion is over by then, and the only effect is a kick of about 15 fC on
       VIN.
     - phases bench (return-to-S1 break).

Review of the trim against the gain
-----------------------------------

The tester's procedure was run on the model with the parameters measured at tt, and its code
was set against the code that the gain search had committed.

.. list-table::
   :header-rows: 1
   :widths: 8 40 12 25 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The procedure nulls the DNL spikes at the first-cycle transitions, which fall where the
       first-cycle and recirculating DAC gains agree with the gains, not where the first-cycle
       gain is 2. At tt the first-cycle DAC gain sat 0.03 % and the recirculating one 0.066 %
       below G − 1, so the procedure found 011101 while the gain search had committed 011111,
       and committing 011101 would have put the tt gain error near 0.053 %.
     - blocks trim_found or gain_error
     - The two freeze switches are PMOS alone, which brings both DAC deficits under 0.012 %,
       and the model takes the trim step on each side of the committed code. The committed
       code is now the one the procedure finds.
     - trim bench at tt; gain bench at every corner at that code.

Review of the drawn section and the modes
-----------------------------------------

With every row of the specification met, the plan was extended: the rest of the analog
section is to be drawn (the mdac level with the switches, phase generator and bias, then the
comparator pair with the ladder), and three modes follow (power-down, 200 kS/s and direct
test). A reviewer with no part in the plan read the specification, the plan and the built
converter by hand and reported D1 to D5. A review of the landed converter's netlists, benches
and a clean-clone run added P1 and P2. Findings marked open are fixed in the plan and are
covered once the part that they concern is built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 27 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A row of at least 2 ns on every non-overlap would fail on a converter that meets the
       specification, because only the S1 freeze lead and the two late releases are RC-timed
       (2.2 to 4.7 ns) while the later handovers follow by gates at 0.07 to 0.46 ns.
     - blocks a row
     - The drawn level's row is the S1 freeze lead over the bottom-plate input switches, at
       least 2 ns at every corner. Every other handover must keep its order, and a misorder
       voids the run.
     - Open until the mdac level is drawn: freeze_lead in signoff/mdac.toml and make skew on
       the extracted switches.
   * - D2
     - A clean-clone CI took 43.6 minutes on 8 cores of the CI machines and about 290 minutes
       of runs, so 2 cores would need 90 to 145 minutes against a limit of 120.
     - blocks landing
     - The conversion rows and the model's agreement share one set of six transistor frames
       in the model bench, each frame a deck of its own from reset, run in parallel. The
       convert bench left the sign-off, the startup row reads one of the six frames, which
       starts from 0 V with the supply ramped, and the power deck runs with ngspice's truncation
       tolerance of 7. Every bench prints its own CPU time. No relaxed tolerance gave the same
       codes at every corner, so the decks that convert keep ngspice's defaults, and the total
       stays over the plan's 150 CPU minutes (signoff/pending, cpu_budget).
     - The tolerance study in the design notes (make tolerance-study) and the README's CPU
       table from a clean-clone run.
   * - D3
     - The sequencer draws nothing in Icarus, so a missing power-down clock gate and its
       leakage would pass a 1 µA standby row, and a signed sum of pin currents would hide the
       ladder's current through a switch left closed.
     - blocks a row
     - Standby is the sum of the magnitudes of the average pin currents, the flow bench prints
       the routed sequencer's leakage with PD high, and the logic bench fails on any
       flip-flop clock edge while PD is high.
     - Open until the modes are built: the modes bench, the flow bench and the logic bench.
   * - D4
     - The skew runs replace the one phase generator instance with sources, so inside a flat
       drawn switch bank the gate nets are internal and the runs that cover G1 and G4 to G7
       are lost.
     - costs margin
     - switches and phasegen stay two subcells of the drawn level, with every gate net between
       them a labelled pin, and the skew runs drive the extracted switches at the extracted
       phase generator's edge times.
     - Open until the mdac level is drawn: make skew at ss_cold and ff_hot on the extracted
       switches.
   * - D5
     - With only the core drawn, the plate nets between the core and the switches run tens of
       micrometres outside any extraction, and 20 µm of vg beside a Cs bottom-plate wire
       couples about 0.8 fF (0.08 % of gain) that no bench sees.
     - blocks gain error
     - The core, switches, phase generator and bias form one drawn level, with vg and the Cs
       top plates shielded and the 0.05 fF limit extended to every plate net of the level.
     - Open until the mdac level is drawn: make couplings on mdac and gain_error on the
       extracted mdac.
   * - P1
     - The power row counts the analog transistors only, because the sequencer runs in Icarus,
       while the documents called 0.669 mW the total.
     - hides a miss
     - The flow bench prints the routed sequencer's power at tt with switching activity from
       a simulation of normal frames, and the datasheet gives analog, logic and their sum.
     - flow bench; the datasheet's power table.
   * - P2
     - The ladder draws 15 to 19 µA in at VREFP and out at VREFN, so 100 Ω of reference source
       resistance a pin shrinks vref by about 0.4 % of full scale, which the gain bench cannot
       see, and the datasheet states no requirement for the reference pins.
     - costs margin
     - The ladder's current is lowered where its taps still settle before the strobe, and the
       datasheet gives the reference pins' current, charge per conversion, offset and
       full-scale errors and the largest source resistance from a whole-circuit sweep.
     - Open until the comparator pair is drawn: make reference-impedance and the datasheet.
