vouch-cyclic datasheet
======================

vouch-cyclic is a 10-bit, 100 kS/s algorithmic analog-to-digital converter for the sensor
inputs of a microcontroller, built as a hard macro in the SKY130 process. One fully
differential 1.5-bit MDAC stage is used for nine cycles, and a last comparison on the ninth
residue gives the tenth bit. The comparator thresholds and DAC levels are shifted by a quarter
of the reference, so every stage digit is 0, 1 or 2 and the digital correction only adds. The
interstage gain is trimmed once in production through six TRIM pins, by the code-density
procedure given below.

Features
--------

* 10 bits at 100 kS/s from an 8 MHz clock, one conversion every 80 clock cycles
* 1.6 V peak-to-peak differential full scale (vref = 0.8 V), input common mode VCM ± 0.1 V
* one MDAC stage with 1 pF sampling and feedback capacitors a side, a folded-cascode Miller OTA
  and switched-capacitor common-mode feedback
* add-only digital correction, and a TEST pin that makes the last cycle ignore its upper
  comparator, which raises the stuck-at coverage of an all-codes test
* 6-bit gain trim of about 0.05 % a step, set by a tester procedure of two code-density ramps
* 1.62 V to 1.98 V supply, −40 °C to 85 °C
* a real-number SystemVerilog model (model/) for chip simulations

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V
   * - VINP, VINN
     - analog in
     - differential input x = VINP − VINN within ±vref, common mode VCM ± 0.1 V
   * - VREFP, VREFN
     - analog in
     - VCM + vref/2 and VCM − vref/2, vref = 0.8 V. The comparator ladder between the two pins
       draws 16.6 µA at tt, 15.1 µA at ss_cold and 18.7 µA at ff_hot, from the vref_v that the
       model bench of the sign-off run under Electrical characteristics reads at the pins behind 20
       Ω a pin (0.79934 V at tt). Drive each pin from at most 20 Ω, as every bench does. A larger
       source resistance lowers vref by that current times both resistances (about 0.4 % at 100 Ω a
       pin), which moves the codes near both ends of the range by about 2 LSB against the source's
       vref and fails the 1 LSB conversion figure.
   * - VCM
     - analog in
     - 0.8 V
   * - IBIAS
     - analog in
     - 10 µA into the pin
   * - CLK
     - in
     - 8 MHz, duty cycle 40 % to 59 %
   * - RST_N
     - in
     - asynchronous reset, active low
   * - TEST
     - in
     - the last cycle ignores its upper comparator; synchronised and latched at the start of
       each frame
   * - TRIM[5:0]
     - in
     - static trim code; 100000 is the untrimmed centre
   * - DOUT[9:0]
     - out
     - output code, valid while EOC is high
   * - EOC
     - out
     - high for one clock cycle per frame

The output code of an ideal converter is D = floor((x + vref)/LSB − 1/4), clamped to 0 to
1023, with LSB = 2 vref/1024 = 1.5625 mV. The quarter-LSB shift comes from deciding the last
bit at +vref/4. With TEST high the largest code is 1022.

Operation
---------

A frame is 80 cycles of CLK (10 µs). The input is tracked from the end of the previous
conversion and sampled at the rising clock edge that starts cycle 2. Each sampling and
amplification phase lasts two cycles (250 ns).

.. list-table::
   :header-rows: 1
   :widths: 16 22 62

   * - Phase
     - Cycles
     - Action
   * - S1
     - 0 and 1
     - input sampled at the start of cycle 2; the comparators track the input in cycle 0 and
       decide in cycle 1
   * - A1 to A9
     - 2-3, 6-7, ..., 34-35
     - amplification, r(i) = 2 r(i−1) − (e(i) − 1) vref
   * - S2 to S9
     - 4-5, ..., 32-33
     - Cs takes the held residue while the comparators decide on it
   * - F
     - 36 and 37
     - the upper comparator decides on r(9)
   * - output
     - 38
     - DOUT registered, EOC high
   * - idle
     - 39 to 79
     - OTA reset, input tracked

The comparator strobe ends on the falling clock edge, 62.5 ns before a sampling instant at a
50 % duty cycle. No switch edge may fall within 50 ns before a sampling instant, and the strobe
must last long enough for a decision, so CLK must have a duty cycle of 40 % to 59 %. The
sequencer's flow times the strobe's falling-edge path at 40 %. After
RST_N rises the sequencer waits 40 idle cycles before the first S1, so the common-mode
feedback has settled when A1 starts. In simulation, hold RST_N low across at least one rising
clock edge.

Drive the input from a source of at most 100 kΩ a side, as the section on source resistance
shows.

Electrical characteristics
--------------------------

The table is written by scripts/results_table.py from the sign-off run named above it. Each
figure names its bench and the netlist it was simulated on. Typical is tt at 1.8 V and 27 °C;
the other corners are ss at 1.62 V and −40 °C (ss_cold) and ff at 1.62 V and 85 °C (ff_hot).
Min and max are taken over the corners that a row runs at.

.. results: generated by scripts/results_table.py; do not edit by hand

Figures of ``.ci/run (signoff run on each configuration)`` on signoff/adc.toml, 2026-12-22.

.. list-table::
   :header-rows: 1
   :widths: 34 11 9 11 14 7 14

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Status
     - Source
   * - Interstage gain error, first cycle, trim code found at tt and 27 C, extracted MDAC core
     - 0.01614 (ff_hot)
     - 0.02157
     - 0.02157 (tt)
     - ≤ 0.05 %
     - met
     - gain bench, extracted mdac_core
   * - Committed trim code minus the code that the trim procedure finds (absolute)
     - 
     - 0
     - 
     - ≤ 0 codes
     - met
     - trim bench, the model with parameters from the extracted core
   * - Residue settling error at the end of the 250 ns amplification phase, extracted MDAC core
     - 
     - 
     - 0.0019 (ss_cold)
     - ≤ 0.25 LSB
     - met
     - settling bench, extracted mdac_core
   * - OTA phase margin, amplification-phase feedback and load
     - 79.02 (ff_hot)
     - 83.14
     - 87.94 (ss_cold)
     - ≥ 60 deg
     - met
     - stability bench, schematic
   * - Offset sigma of the upper comparator, untrimmed
     - 
     - 
     - 5.39 (ss_cold)
     - ≤ 12 mV, sigma of 50 samples
     - met
     - comparator bench, schematic
   * - Offset sigma of the lower comparator, untrimmed
     - 
     - 
     - 5.38 (ss_cold)
     - ≤ 12 mV, sigma of 50 samples
     - met
     - comparator bench, schematic
   * - Share of mismatch samples with |DNL| at most 0.75 LSB and no missing code after trim, on the model
     - 
     - 1
     - 
     - ≥ 0.95, mean of 200 samples
     - met
     - yield bench, the model with the extracted array
   * - Power of the analog section at 100 kS/s: supply, reference and bias current (the Power section adds the sequencer)
     - 
     - 0.6689
     - 
     - ≤ 2.0 mW
     - met
     - power bench, extracted mdac_core
   * - SNDR of a near-full-scale sine, on the model (stretch)
     - 61.3 (ss_cold)
     - 61.33
     - 61.33 (tt)
     - ≥ 58 dB
     - met
     - model bench, the model with parameters from the extracted core
   * - |DNL| with the trim pins at their reset code, on the model (stretch)
     - 0.051 (ff_hot)
     - 0.07
     - 0.07 (tt)
     - ≤ 1 LSB
     - met
     - model bench, the model with parameters from the extracted core
   * - Whole circuit, DC inputs over full scale: largest code error, from the same transistor frames that the model is compared with
     - 
     - 1
     - 
     - ≤ 1 LSB
     - met
     - model bench, extracted mdac_core
   * - Whole circuit, DC inputs over full scale: largest code error, from the same transistor frames that the model is compared with
     - 1 (every corner)
     - 1
     - 1 (every corner)
     - ≤ 1 LSB
     - met
     - model bench, extracted mdac_core
   * - Code error of the first frame after the supply ramps up from 0 V with every node at 0 V, one of the model bench's transistor frames
     - 0 (every corner)
     - 0
     - 0 (every corner)
     - ≤ 1 LSB
     - met
     - model bench, extracted mdac_core
   * - OTA phase margin in the sampling phase, with only the feedback capacitor around it
     - 62.53 (ff_hot)
     - 68.47
     - 75.25 (ss_cold)
     - ≥ 45 deg
     - met
     - stability bench, schematic
   * - Phase margin of the common-mode feedback loop
     - 98.89 (ff_hot)
     - 107
     - 113.1 (ss_cold)
     - ≥ 45 deg
     - met
     - stability bench, schematic
   * - Largest code difference between the model and the transistors, same DC inputs
     - 1 (every corner)
     - 1
     - 1 (every corner)
     - ≤ 1 LSB
     - met
     - model bench, the model with parameters from the extracted core
   * - Failures of the sequencer's self-checking bench
     - 
     - 0
     - 
     - ≤ 0
     - met
     - logic bench, RTL in Icarus
   * - Outputs unknown after reset in Icarus
     - 
     - 0
     - 
     - ≤ 0
     - met
     - logic bench, RTL in Icarus
   * - Violations of the routed sequencer
     - 
     - 0
     - 
     - ≤ 0
     - met
     - flow bench, routed sequencer
   * - Worst setup or hold slack of the routed sequencer at the slow corner, 5 % derate
     - 
     - 0.5783
     - 
     - ≥ 0 ns
     - met
     - flow bench, routed sequencer
   * - Worst setup or hold slack of the routed sequencer at the fast corner, 5 % derate
     - 
     - 0.1063
     - 
     - ≥ 0 ns
     - met
     - flow bench, routed sequencer

.. end of results

Power
-----

The power row above counts the analog section alone, because the sequencer runs as RTL in the
whole-circuit decks and draws no current there. The flow bench weighs the routed sequencer at
the typical corner with the switching activity of 32 simulated conversion frames on its routed
netlist, and the two parts add up to the macro's power.

.. power: generated by scripts/results_table.py; do not edit by hand

Power at tt, 1.8 V and 27 °C, from ``.ci/run (signoff run on each configuration)``.

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Part
     - mW
     - Source
   * - Analog section (supply, references and bias)
     - 0.6689
     - power bench, whole circuit on transistors with the extracted core, one frame at 100 kS/s
   * - Sequencer
     - 0.0379
     - flow bench, routed sequencer at tt with the activity of 32 simulated frames (clock tree 0.0197)
   * - Total
     - 0.7068
     - sum of the two

.. end of power

Model parameters
----------------

The model bench measures the stage at each corner and converts with those parameters. Its
figures, from the same sign-off run:

.. model: generated by scripts/results_table.py; do not edit by hand

Figures of the model bench in ``.ci/run (signoff run on each configuration)``, 2026-12-22.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - first-cycle gain G
     - 1.999569
     - 1.999637
     - 1.999677
   * - first-cycle DAC gain Gd
     - 0.999575
     - 0.999589
     - 0.999617
   * - recirculating gain
     - 1.999247
     - 1.999251
     - 1.999220
   * - recirculating DAC gain
     - 0.999127
     - 0.999171
     - 0.999209
   * - trim step below the committed code
     - 5.200e-04
     - 5.286e-04
     - 5.114e-04
   * - trim step above the committed code
     - 4.171e-04
     - 4.286e-04
     - 3.800e-04
   * - upper threshold (mV)
     - 196.36
     - 197.14
     - 195.87
   * - lower threshold (mV)
     - -196.36
     - -197.19
     - -195.87
   * - settling error (share of the step)
     - 5.09e-07
     - 8.14e-06
     - 2.55e-07
   * - input-referred noise, estimate from .noise (µV rms)
     - 78.1
     - 85.2
     - 87.0
   * - largest code difference, model against transistors (LSB)
     - 1
     - 1
     - 1
   * - SNDR, -0.5 dBFS sine (dB)
     - 61.33
     - 61.30
     - 61.33
   * - largest abs(DNL) at code 100000 (LSB)
     - 0.070
     - 0.062
     - 0.051

.. end of model

Noise
-----

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the
noise figure is an estimate from .noise. The model bench integrates the noise of the charge
that the S1 sampling instant leaves on Cs and Cf, and the OTA's output noise in A1 referred to
the input by the first-cycle gain. It leaves out the resampling and amplification noise of the
later cycles and the comparator noise. The model adds the estimate to every conversion. The
estimate at each corner is the input-referred noise row of the model parameters above, written
from the sign-off run. It stays well under the quantisation noise of 451 µV (LSB/sqrt(12)), and
the model's SNDR is within 0.2 dB of an ideal 10-bit converter. The model bench's log gives the
sampled-charge and OTA parts of each estimate.

Source resistance
-----------------

The input network must recharge within the idle cycles and settle the kick of the comparator
inputs before the sampling instant. The gain bench was run with both inputs driven through
each resistance (``make source-impedance``, on the final design, 2026-12-21). Its input steps
by 0.35 V about 2 µs before the second sample, which is harder than a sensor's slow signal.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Source resistance a side
     - gain error, tt (%)
     - ss_cold (%)
     - ff_hot (%)
   * - 100 Ω
     - 0.0216
     - 0.0181
     - 0.0161
   * - 1 kΩ
     - 0.0219
     - 0.0204
     - 0.0143
   * - 3 kΩ
     - 0.0216
     - 0.0240
     - 0.0126
   * - 10 kΩ
     - 0.0200
     - 0.0271
     - 0.0106
   * - 30 kΩ
     - 0.0150
     - 0.0277
     - 0.0079
   * - 100 kΩ
     - 0.0197
     - 0.0360
     - 0.0103

Every figure meets the specification's 0.05 %, so the largest source resistance is 100 kΩ a
side, the largest value run. The convert deck of that run, with six DC inputs at 100 kΩ a side
at ss_cold and read against the source's own voltage, gave codes 4, 254, 384, 511, 700 and 1017
for ideal codes 5, 255, 384, 511, 700 and 1018, a largest error of 1 LSB, which meets the
conversion row. With the bench's 100 Ω the same inputs at ss_cold gave 5, 255, 384, 511, 700
and 1019, so the large source moves the codes down by up to 2 LSB against it while every code
stays within 1 LSB of ideal.

Trim procedure
--------------

The first-cycle transitions fall in codes 383 and 639. A gain error of the stage shows there as
a DNL spike, a code that is too wide or too narrow, while the rest of the transfer is hardly
affected. The tester nulls both spikes with the TRIM pins. A comparator offset moves a spike by
a few codes, so it is never read at a fixed code, and the spikes are summed so that one trim
serves both transitions.

#. Apply the supply, the references, IBIAS and CLK, hold TEST low, and release RST_N.
#. Set TRIM[5:0] to 100000.
#. Apply a slow linear ramp from code 347 to code 419 (73 codes) and collect the code histogram,
   at least 1100 conversions a code. Repeat over codes 603 to 675.
#. In each window of ±32 codes about 383 and 639, find the code of largest |DNL|, where the DNL
   of a code is its hits divided by the mean hits of the window, less 1. Take the spike as the
   DNL summed over the seven codes about it, against the mean of the rest of the window.
#. Add the two spikes. Each spike rises by about 0.055 LSB a trim code, so their sum rises by
   about 0.11 LSB.
#. Step the trim code by the sum divided by −0.11 LSB (the nominal slope of the sum), by at least
   four codes, and repeat steps 3 to 5.
#. Interpolate the code where the sum crosses zero from the last two codes. Repeat from step 3
   at the nearest code until the zero lies within one code of the codes measured.
#. Measure the two codes about the zero, and program the one whose sum is smaller in magnitude.

A trim takes three or four codes, 0.48 to 0.64 million conversions, about 6 s at 100 kS/s.
With 1100 hits a code, the error of the zero is about 0.1 of a trim step rms. If the zero lies
beyond code 0 or 63 the part is outside the trim range and is rejected.

scripts/trim_procedure.py holds the same procedure as code, and the trim bench runs it on the
model at tt.

Linearity and spectrum
----------------------

The plots come from the model with the parameters that the model bench measured at tt, at the
committed trim code, and are made by ``make plots``.

.. image:: linearity.png

.. image:: spectrum.png

.. image:: first_cycle.png

Test and logic
--------------

The correction logic, its one-to-one code sets and the stuck-at coverage of an all-codes test
are described in doc/logic.rst. In normal mode only codes 0 and 1023 are reached by one decision
pattern alone, and with TEST high 19 codes are. An all-codes test with TEST high therefore
detects more faults of the correction cells, as shown there.

Layout
------

The MDAC core (capacitor array, OTA and CMFB) is drawn in Magic and occupies 43,045 µm².
The Cs and Cf units of both sides share one common-centroid array in a ring of dummies.

.. image:: mdac_core_layout.png
