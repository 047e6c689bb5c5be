==============================
BRASA converter model
==============================

1. Design
=========

``model/brasa_model.sv`` is a real-number SystemVerilog model of the
converter's analog core, the front end, both DAC sides and the comparator
with its trim bank. It has the logic ports and timing that the controller
``rtl/brasa_sar.sv`` sees, so the controller closes the loop around it in
Icarus and in Verilator. It is not for synthesis.

Each top plate holds the voltage that it sampled plus the charge that the
bottom-plate moves have put on it since, over the side's whole top-plate
capacitance:

.. code-block:: text

   top_p = sampled_p + vref * (sum of C_B over UP - sum of C_A over DN + C_B0 * UP[0]) / C_total
   top_n = sampled_n + vref * (sum of C_B over DN - sum of C_A over UP + C_B0 * DN[0]) / C_total
   C_total = sum of the 17 switched capacitors + C_dummy + C_parasitic

The A half of each capacitor starts at VREF and the B half at VSS, as in
``spice/brasa_core.spice``. The parasitic is the top-plate load that no
move drives, so it sets the gain error. At the end of track each top plate
holds the input less the step from its equalised start, decayed over the
track time by a first-order time constant:

.. code-block:: text

   sampled = vin(end) + (start - vin(begin)) * exp(-T_track / tau)

EQ shares the charge of the two top plates equally. At each rising CMPCLK
the comparator decides

.. code-block:: text

   CMP = (top_p - top_n) + sigma * n > offset + trim shift + decision shift

where n is a draw of ``$dist_normal`` from the seed in the parameter file
and the trim shift is the magnitude TRIM[3:0] times the raising step when
TRIM[4] = 1, and minus the magnitude times the lowering step when
TRIM[4] = 0. CMP holds until the next CMPCLK. The decision shift is zero
for the MSB decision, and for every later decision it is the shift after
a high MSB (DN8 moved) or after a low one (UP8 moved). It stands for the
comparator's kick at the start of each evaluation: the kick reaches VREF
and the bottom plates through the array and the drivers, and the part of
it that the DAC's state turns into a top-plate difference moves the trip
point with the sign of the MSB decision, about equally at every later
evaluation. The decision_bias circuit measures both shifts at the DAC
state of the last decision next to midscale.

2. Ports
========

The ports are listed in the following table. The logic ports are those of
``brasa_core`` without the supplies.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Description
   * - vinp, vinn
     - real in
     - input voltages, V
   * - track
     - in
     - high while the top plates track the inputs
   * - eq
     - in
     - rising edge shares the top plates' charge
   * - cmpclk
     - in
     - rising edge makes a decision
   * - up[8:0], dn[8:0]
     - in
     - DAC moves
   * - trim[4:0]
     - in
     - TRIM[4] is the sign, TRIM[3:0] the magnitude
   * - cmp
     - out
     - decision, high when TOPP is above TOPN

The parameter ``PARAMETERS`` names the parameter file. An empty name gives
the ideal converter: binary weights of 8 fF units, no parasitic, no track
error, offset, trim step or noise, and VREF at 1.2 V. Icarus binds a string
parameter only to a literal, so the testbenches pass the name from the
macro ``BRASA_PARAMETERS``.

3. Parameter file
=================

The file holds one ``name = value`` line for each parameter, in SI units,
with ``#`` comments. A named file must give every parameter exactly once,
and a missing, repeated, unknown or unreadable line stops the run. The
system bench writes the file from its own runs of the block circuits at
its corner, as shown in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Parameter
     - Circuit
     - Taken as
   * - capacitance_b8a to capacitance_b0
     - ``benches/dac.sp``, extracted array
     - each net's charge into the held top plate over its plate's swing
   * - capacitance_dummy
     - ``benches/dac.sp``
     - the mean unit
   * - capacitance_parasitic
     - ``benches/top_plate.sp``, core
     - the whole top-plate capacitance over the three moves that return a +450 LSB sample to the common mode, less the units
   * - track_time_constant
     - ``benches/sampling.sp``
     - the time constant that leaves the full-scale step's error at the end of track
   * - comparator_offset
     - ``benches/comparator.sp``
     - trip point at trim code 0
   * - trim_step_raise, trim_step_lower
     - ``benches/comparator.sp``
     - trip shift at codes 11111 and 01111 over 15
   * - comparator_noise
     - ``benches/comparator_noise.sp``
     - .noise estimate over the integration window
   * - decision_shift_high, decision_shift_low
     - ``benches/decision_bias.sp``, core
     - trip point of the second evaluation after a high and a low MSB move
       less that of the MSB decision, each found by bisection to 0.023 LSB
   * - noise_seed
     - fixed
     - 1
   * - vref
     - fixed
     - 1.2 V

4. Results
==========

The system bench of the sign-off run that ``.ci/run`` made on 2026-12-25
at commit 655ce2a (run E in the datasheet) converts a 4096-point record
of a -1 dBFS sine on bin 409 at 100 kS/s (9.99 kHz) after the tester trim
search. The figures in the following table come from the model, with
parameters from the extracted array and the schematics of the other
blocks.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - SNDR (dB)
     - 60.02
     - 60.46
     - 59.56
   * - Signal (dBFS)
     - -0.57
     - -0.64
     - -0.48
   * - Gain error from charge sharing (%)
     - 5.29
     - 4.43
     - 6.38
   * - Worst weight error (LSB)
     - 0.011
     - 0.009
     - 0.013
   * - Track time constant (ns)
     - 160
     - 153
     - 173
   * - Offset (mV)
     - -0.054
     - -0.052
     - 0.053
   * - Trim step, raise and lower (mV)
     - 1.71, 1.70
     - 0.82, 0.82
     - 2.78, 2.78
   * - Comparator noise (uV rms)
     - 390
     - 314
     - 446
   * - Integration window (ns)
     - 5.6
     - 12.0
     - 3.8
   * - Decision shift after a high and a low MSB (mV)
     - +0.044, -0.098
     - +0.073, -0.019
     - +0.127, -0.073
   * - VREF lift over the integration window (mV)
     - 0.10
     - 0.04
     - 0.18

The signal reads above -1 dBFS by the gain error, because the codes span
more than the input. The comparator noise is an estimate: ngspice has no
periodic noise analysis and its devices are silent in transient, so the
deck takes the input-referred density of .noise with the StrongARM held at
its mid-window bias and averages it over the integration window. A run at
reltol 1e-6 with a tenfold shorter step and ten times the frequency points
gave 191.9 uV against 191.4 uV at tt with the comparator of run D. The
latch's own noise while it regenerates is not counted. With the
comparator integrating on its outputs (design note 2.11) the drains sit
at 737 mV in that bias, where the latch PMOS
conducts, so the estimate may overstate the noise; it was not checked
another way.

The agreement bench of run E gives the eight telemetry inputs that the
transistor converter's tester procedure chose to the model as well. The
model reads the transistors' codes at all eight (40, 175, 309, 444, 579,
714, 848 and 983), and it moves the 511 to 512 transition by 10.98 LSB at
code 11111 and by -10.58 LSB at code 01111, against 10.93 and -10.95 LSB
on transistors (design note 5.5). The widths bench of run E finds the
transitions into codes 510 to 514 on the model without noise and on
transistors, to 1/16 LSB, and the widths of codes 510 to 513 agree
within 0.031 LSB at every corner (datasheet, section 5.1).

The model's DNL and INL from a code-density ramp, and the spectra of the
system bench's records, are given at the three corners in the datasheet
(sections 5.1 and 5.2).

A 4096-point record takes about 2 s in Icarus and 0.04 s in Verilator
once built, and both give the same codes (``tests/test_model.py``).

5. Limits
=========

The model has linear capacitors, so it leaves out the voltage dependence
of the comparator's input capacitance (design note 2.5). It has no DAC
settling or reference droop, it carries the comparator's kick only as the
decision shift, and one set of weights serves both
sides, since the dac circuit measures one side. The track error has the
sign of an unfinished settling, because the sampling circuit prints its
size only. The decision shift is taken at one DAC state, that of the last
decision next to midscale, and applied to every decision after the MSB;
the widths bench compares the model's code widths with the transistors'
at codes 510 to 513 at every corner, and ``make widths-quarter`` at codes
255, 256, 767 and 768.
