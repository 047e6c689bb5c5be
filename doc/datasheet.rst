==========================================
BRASA 10-bit 100 kS/s SAR ADC datasheet
==========================================

1. Description
==============

BRASA is a 10-bit, 100 kS/s differential charge-redistribution SAR ADC
hard macro on SKY130 for the housekeeping channel of a power-management
chip. It converts divided battery, rail and die-temperature voltages from
a supply of 1.62 to 1.98 V at -40 to 125 C, against a 1.2 V reference.
The full scale is 2.4 V differential, so one LSB is 2.34 mV. The
comparator offset is trimmed in production through a 5-bit signed code.

Two bootstrapped NMOS switches sample the inputs onto the top plates of
two binary-weighted arrays of 512 cap_mim_m3_1 units each. Inverters on
the VREF rail drive the bottom plates, with every capacitor from two units
up split into halves that start at VREF and VSS, so the top plates stay at
the input common mode during the search, and about 48 pF of MOS and
stacked MIM capacitance decouples VREF inside the macro. A StrongARM
comparator with a
low-threshold PMOS input pair, a current-limiting tail and its integration
capacitors and capacitive trim bank on the latch outputs compares the top
plates. A synchronous controller in
sky130_fd_sc_hd cells makes one decision a cycle, MSB first, and a
conversion takes 14 cycles of a 1.4 MHz clock.

Every figure in this datasheet is marked with the netlist that produced
it, as shown in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Mark
     - Netlist
   * - S
     - Every block from its schematic, with estimated wire loads.
   * - S+X
     - Blocks from their schematics, with the DAC unit array from its
       extracted layout (capacitance only).
   * - X
     - The extracted layout of the DAC unit array.
   * - M
     - The real-number behavioural model.

Unless a row says otherwise, the figures come from the sign-off run
``signoff run signoff/brasa.toml`` made by ``.ci/run`` in a fresh clone on
2026-12-26 at commit 9f58b07 (run F). Runs A to E are earlier
sign-off runs of the same kind (commits 85d1291, fae0c04, 0d96e49,
dc019dc and 655ce2a). Converter figures are taken at
reltol 1e-4, where tenfold tighter settings leave every code unchanged
(row ``convergence``). In that run the controller runs in Icarus through
d_cosim, beside the analog blocks on transistors, except in the power
bench, where it runs at transistor level from the flow's netlist (section
7, which also lists the power runs P1 to P4 made outside it), and in the
controller bench of section 4.

2. Block diagram
================

The macro's signal path is shown below. Resistances at the inputs are
those of the benches' sources.

::

   VINP -[5k]-[bootstrap]--+-- TOPP --+----------------------------+
                           |          |                            |
                    [array P, 512u]  [EQ]   [StrongARM + trim] ----+-- CMP --> [brasa_sar] --> DOUT[9:0], DONE
                    [17 drivers]      |        ^ CMPCLK  ^ TRIM[4:0]            |  ^ CLK, RST_N
                           |          |                                         |
   VINN -[5k]-[bootstrap]--+-- TOPN --+                                         |
                    [array N, 512u]  <----- UP[8:0], DN[8:0] (kit buffers) -----+
                    [17 drivers]     <----- TRACK, EQ (kit buffers) ------------+

Every logic signal reaches the analog blocks through a kit buffer
(sky130_fd_sc_hd buf_1, buf_2 or inv_1), and the clock enters through a
clkbuf_2.

3. Pins
=======

The macro pins are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Type
     - Description
   * - VDD
     - supply
     - 1.62 to 1.98 V, logic, comparator and front end
   * - VSS
     - supply
     - ground
   * - VREF
     - supply
     - 1.2 V reference for the DAC bottom plates, decoupled inside the
       macro (``brasa_reference_decap``: 48.3, 49.6 and 47.0 pF at tt,
       ss_cold and ff_hot, about 7200 um2 estimated, not drawn). Signed
       off at 1.2 V only, from a source of 500 Ohm with no decoupling
       outside the macro (capacitance from an AC run of the cell's
       netlist at each corner, 2026-12-25)
   * - VINP, VINN
     - analog in
     - differential input of up to 1.2 V on each pin about a common mode
       of 0.5 to 0.7 V, so each pin spans -0.1 to 1.3 V. The codes reach
       1023 and 0 at about plus and minus 1.14, 1.15 and 1.13 V
       differential at tt, ss_cold and ff_hot, which is 1.2 V / (1 + gain
       error) at the gain errors of run F (section 5). The figures hold
       for a source of at most 5 kOhm a pin. A higher source resistance
       leaves a full-scale step unsettled at the end of track
   * - CLK
     - in
     - 1.4 MHz conversion clock, 14 cycles a conversion
   * - RST_N
     - in
     - asynchronous reset, active low
   * - TRIM[4:0]
     - in
     - comparator offset trim, TRIM[4] the sign and TRIM[3:0] the
       magnitude (section 6)
   * - DOUT[9:0]
     - out
     - conversion result, offset binary, 512 at zero differential input
   * - DONE
     - out
     - high for one cycle while a new DOUT is valid

4. Timing
=========

A conversion takes 14 cycles of CLK, which gives 100 kS/s at 1.4 MHz. The
phases of a conversion are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Cycles
     - Phase
     - Action
   * - 0, 1
     - track
     - TRACK high from the rising edge of cycle 0 to that of cycle 2
       (1.43 us), the top plates follow the inputs
   * - 2 to 11
     - compare
     - CMPCLK high in the second half of each cycle, one decision a cycle,
       MSB first; the DAC moves at the next rising edge and settles in the
       first half of the cycle (357 ns)
   * - 12
     - output
     - DOUT loaded at the rising edge that starts the cycle, DONE high for
       the cycle
   * - 13
     - reset
     - DAC moves cleared, EQ shorts TOPP to TOPN in the second half

DOUT holds its value from the start of cycle 12 until the same edge of the
next conversion, so it may be read at the falling edge of DONE. While
RST_N is low the controller waits in cycle 13 with EQ high and TRACK low.
The first conversion starts at the first rising edge of CLK after RST_N is
released. RST_N clears DOUT and DONE at once, without waiting for a clock
edge (the controller's asynchronous reset in ``rtl/brasa_sar.sv``), so a
reset between DONE and the read of DOUT loses that conversion's code. The
reset bench asserts RST_N in every cycle and phase of a conversion and
between DONE and the read of DOUT, and finds no unknown output. RST_N must be held
low while the supplies ramp, and the first conversion after the ramp is
then within 1 LSB of the settled code (section 5).

The flow times the controller at ss_n40C_1v60 and ff_n40C_1v95, where the
kit's Liberty ends. At the specification's extremes the flow's final
netlist runs on transistors in the kit's cell netlists, without extracted
wiring, and is compared with the RTL on one pattern of reset and two
conversions, every output in both halves of every cycle. Its results are
listed in the following table (S, controller bench, run F for ss_cold and
ff_hot, ``make controller-corners`` on 2026-12-26 for the other two).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Corner
     - Mismatched samples of 1856
     - Least enable margin after CLK at the gate
     - Limit
   * - ss, 1.62 V, -40 C (ss_cold)
     - 0
     - 0.572 ns
     - 0, at least 0 ns
   * - ff, 1.98 V, 125 C (ff_hot)
     - 0
     - 0.283 ns
     - 0, at least 0 ns
   * - ss, 1.62 V, 125 C
     - 0
     - 0.528 ns
     - recorded
   * - ff, 1.98 V, -40 C
     - 0
     - 0.256 ns
     - recorded

5. Electrical characteristics
=============================

The figures at the three sign-off corners are shown in the following
table. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high
R and C) and ff_hot (ff, 1.98 V, 125 C, low R and C), with VREF at 1.2 V.
The limit is the specification's for the rows it sets and the project's
for the others. An empty cell is a corner at which the row is not run.

.. list-table::
   :header-rows: 1
   :widths: 32 14 12 12 12 8 10

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Mark
     - Status
   * - Telemetry error after trim, 8 DC inputs on the converter's own
       code centres, so without quantisation (below the table)
     - at most 3 LSB, 1 LSB at tt
     - 0.008 LSB
     - 0.008 LSB
     - 0.008 LSB
     - S+X
     - met
   * - Gain error, line through the two outermost codes
     - reported
     - 5.07 %
     - 4.23 %
     - 6.05 %
     - S+X
     - reported
   * - Telemetry error at 0.5 V and 0.7 V input common mode, the same
       code centres
     - at most 1 LSB
     - 0.008, 0.008 LSB
     -
     -
     - S+X
     - met
   * - Codes 48 LSB beyond full scale
     - 1023 and 0
     - yes
     - yes
     - yes
     - S+X
     - met
   * - Codes around the midscale transition moved by tenfold tighter
       integration
     - none
     - 0
     - 0
     - 0
     - S+X
     - met
   * - Narrowest of codes 510 to 513, transitions found to 1/16 LSB
     - at least 0.5 LSB
     - 0.922 LSB
     - 0.922 LSB
     - 0.906 LSB
     - S+X
     - met
   * - Largest difference of a code width, codes 510 to 513, model
       against transistors
     - at most 0.25 LSB
     - 0.031 LSB
     - 0.031 LSB
     - 0.031 LSB
     - M and S+X
     - met
   * - Larger trip-point shift after a high or a low MSB move
     - at most 0.25 LSB
     - 0.042 LSB
     - 0.031 LSB
     - 0.054 LSB
     - S+X
     - met
   * - VREF's mean lift over the comparator's integration window
     - at most 0.59 mV
     - 0.10 mV
     - 0.04 mV
     - 0.18 mV
     - S+X
     - met
   * - Offset after trim, 3 mismatch samples, 27 C
     - within 1 LSB
     - -0.53 to 0.16 LSB
     -
     -
     - S+X
     - met
   * - Offset before trim, same samples
     - reported
     - -0.53 to 3.25 LSB
     -
     -
     - S+X
     - reported
   * - Offset at -40 C and 125 C after the 27 C trim
     - within 5 LSB
     - -0.59 to 0.59 LSB
     -
     -
     - S+X
     - met
   * - Full-scale step error at the end of track
     - at most 0.5 LSB
     -
     - 0.092 LSB
     -
     - S+X
     - met
   * - Droop of the held difference over one conversion's compare
       cycles, DAC held at reset so that the top plates stay at the
       inputs, inputs at -0.1 and 1.3 V
     - at most 0.25 LSB
     - 0.002 LSB
     - 0.002 LSB
     - 0.081 LSB
     - S+X
     - met
   * - First conversion after power-up against the settled code,
       reset held through the supply ramp
     - at most 1 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - S+X
     - met
   * - Least switch gate-source voltage, share of VDD
     - at least 0.85
     - 0.909
     - 0.899
     - 0.912
     - S+X
     - met
   * - Greatest oxide voltage of any one front-end device, held
       0.01 ns, share of VDD, inputs -0.1 to 1.3 V
     - at most 1
     - 1.020
     - 1.039
     - 1.015
     - S+X
     - missed
   * - Comparator decision, 0.1 LSB at 0.7 V common mode
     - at most 100 ns
     - 28.1 ns
     - 75.1 ns
     - 19.6 ns
     - S
     - met
   * - Comparator offset, mean and 3 sigma, 20 samples, over the trim
       half-span
     - within 1
     - -0.40 to 0.33
     -
     -
     - S
     - met
   * - Trim step, mean over the span
     - 0.55 to 0.85 LSB at tt
     - 0.73 LSB
     -
     -
     - S
     - met
   * - Trip-point shift at TRIM = 11111 and 01111
     - at least 1 LSB
     - 10.9, 10.9 LSB
     - 5.3, 5.2 LSB
     - 17.8, 17.8 LSB
     - S
     - met
   * - Comparator hysteresis
     - within 0.1 LSB
     - 0.000 LSB
     - 0.000 LSB
     - 0.000 LSB
     - S
     - met
   * - Unit capacitor of the DAC array
     - at most 10 fF
     - 7.82 fF
     - 9.47 fF
     - 6.39 fF
     - X
     - met
   * - Worst weight error of a switched capacitor
     - at most 0.02 LSB
     - 0.011 LSB
     - 0.009 LSB
     - 0.013 LSB
     - X
     - met
   * - Supply and reference power at 100 kS/s, controller from the
       flow's netlist (section 7)
     - at most 12 uW (6 uW stretch)
     - 5.12 uW
     -
     -
     - S+X
     - met, stretch met
   * - SNDR, 10 kHz at -1 dBFS, 4096 points
     - at least 56 dB (59 dB stretch)
     - 60.0 dB
     - 60.5 dB
     - 59.6 dB
     - M
     - met
   * - Model against transistors, the 8 telemetry inputs on the
       transistors' own code centres, so without quantisation
     - within 1 LSB
     - 0 LSB
     -
     -
     - M and S+X
     - met

The test procedure places the eight telemetry inputs after trim on the
centres of codes 40, 175, 309, 444, 579, 714, 848 and 983, found on the
converter itself, the outermost two at about plus and minus 1.05 V at
the gain errors above. Each code then lands on its target, so the
telemetry and agreement figures leave out the quantisation error of up to
0.5 LSB that any other input adds. In a conversion at ff_hot with a pin
at -0.1 V the DAC moves the top plates to the common mode, the off
sampling switch of that pin leaks, and the droop fails the row's
0.25 LSB. Such an input puts at least 1.2 V across the pins, beyond the
range of the codes (section 3).

The model's rows come from the system, agreement and widths benches of
run F. The model takes its weights, parasitic, offset, trim step, track
settling and decision shift from block circuits at the same corner, and its
comparator noise from a .noise estimate (390 uV rms at tt, 314 uV at
ss_cold, 446 uV at ff_hot), because ngspice has no periodic noise
analysis and its devices are silent in transient. The noise deck holds
the comparator's drains at their mid-window voltage, which suits the bank
on the drains that it was written for and may overstate the noise of the
comparator on its integrating outputs (design note 2.11). The model is described
in ``doc/brasa_model.rst``. Its linearity and spectrum are given in
sections 5.1 and 5.2.

The comparator's kick at the start of each evaluation shifts the later
decisions of a conversion with the sign of the MSB decision; with VREF
decoupled inside the macro and the comparator integrating on its outputs
the shift is at most 0.054 LSB, and codes 510 to 513 on transistors are at
least 0.90 LSB wide (design notes 2.10 and 2.11). The oxide row misses its
limit by 3.9 % of VDD at ss_cold, where MN9 sees the bootstrap base's dip
at the start of hold. Each device's stress is held for 0.01 ns only,
because runs at tenfold tighter reltol leave the greatest unheld peak
unchanged within 2e-4 of VDD, and at a hold of 1 ns the figure would be
1.0018 (design note 4.18). The gain error grew from about 2 % to about 5 %
with the shields that balance the array's weights (design note 3.6).

5.1 Model linearity
-------------------

The DNL and the transfer error (INL) are found on the model by a code
density test. The controller and the model run in Icarus at the
parameters of each corner, first through the tester trim search at zero
input and then over a slow ramp from -520 to +520 LSB at the input, one
conversion at each step of 1/64 LSB (66561 conversions). The number of
conversions below each code, times the step, places that code's
transition, so each transition is resolved to half a step. DNL and INL
are given in LSB of the straight line through the first and the last
transition, and the INL is taken at each transition. The ramp is run by ``make
model-plots`` (``scripts/plot_datasheet.py``, figures by
``measure/linearity.py``), about 1.5 min of one core a corner.

The parameters come from the system bench of run F at each corner. They
take the DAC array from its extracted layout and the other blocks from
their schematics, and they carry the decision shift after the MSB move
(doc/brasa_model.rst). The worst figures of each corner are shown in the
following table (M, run F), with the widths of codes 510 to 513 on
transistors beside them (S+X, widths bench of run F, transitions found to
1/16 LSB).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - DNL, least and greatest (LSB)
     - -0.18, +0.17
     - -0.14, +0.16
     - -0.19, +0.18
   * - INL, least and greatest (LSB)
     - -0.15, +0.17
     - -0.10, +0.15
     - -0.14, +0.17
   * - Missing codes
     - 0
     - 0
     - 0
   * - Code width of the end-point line (LSB at the input)
     - 0.952
     - 0.960
     - 0.942
   * - Trim code found by the search
     - 10000
     - 10000
     - 00000
   * - Codes 510 to 513 on the model, no noise (LSB)
     - 0.95, 0.97, 0.95, 0.95
     - 0.95, 0.95, 0.98, 0.95
     - 0.94, 0.95, 0.98, 0.94
   * - Codes 510 to 513 on transistors, S+X (LSB)
     - 0.92, 1.00, 0.92, 0.98
     - 0.92, 0.98, 0.95, 0.92
     - 0.91, 0.98, 0.95, 0.97

The code width is below 1 LSB by the gain error, since the codes span
more than the input. The model's comparator noise (0.17, 0.13 and 0.19
LSB rms at tt, ss_cold and ff_hot) scatters each transition of the code
density test, so much of the DNL plotted is noise of the test and not of
the array. The INL shows steps at multiples of 128 codes, where the
largest capacitors switch. The model's widths of codes 510 to 513 lie
within 0.031 LSB of the transistors' at every corner. The INL and the DNL
of each corner are plotted below (M, run F, generated by ``make
datasheet-plots`` from that run).

.. image:: brasa_inl.png

.. image:: brasa_dnl.png

5.2 Model spectrum
------------------

The system bench converts a coherent record of 4096 points of a sine at
-1 dBFS on bin 409 (9.99 kHz at 100 kS/s) after the trim search. The
spectrum of each corner's record from run F is plotted below with no
window (M, made by ``make datasheet-plots``). The SNDR is 60.0 dB at tt,
60.5 dB at ss_cold and 59.6 dB at ff_hot, above the 59 dB stretch at each,
and the SFDR against the largest other bin is 83.7, 81.7 and 84.2 dBc.

.. image:: brasa_spectrum.png

6. Trim procedure
=================

The trim code is signed. TRIM[4] = 1 raises the 511 to 512 transition and
TRIM[4] = 0 lowers it, and TRIM[3:0] sets the magnitude in 15 steps of
0.73 LSB at 27 C typical (S). The trim bank is a set of binary-weighted
PMOS varactors on the comparator's latch outputs, beside the outputs'
integration capacitors (design note 2.11).

The production procedure runs at 27 C with zero differential input at the
pins and one conversion a step:

1. Convert with TRIM = 00000. A code of 512 or above sets TRIM[4] to 1,
   a lower code sets it to 0.
2. For each magnitude bit from TRIM[3] down to TRIM[0], set the bit and
   convert. Clear the bit again if the code has crossed to the other side
   of 512.
3. Keep the code for the part's life.

The search takes five conversions and leaves at most one step of
residue. The offsets of three mismatch samples before and after the
search, and after it at both ends of the temperature range, are plotted
below (S+X, run F, made by ``make datasheet-plots`` from that run).

.. image:: brasa_trim_residue.png

7. Power
========

Supply and reference power are taken together over one whole conversion
at 100 kS/s, between two rising edges of DONE, after the first conversion
that follows reset. The controller runs at
transistor level from the flow's final netlist in sky130_fd_sc_hd cells,
beside the analog blocks (bench ``power``). The clock and reset enter
through 1 kOhm, the supply through 1 Ohm and the reference through
500 Ohm. The input is held at 0.3 V differential about 0.6 V and TRIM at
00000, and each DOUT and DONE pin carries 5 fF.

The bench is part of the converter's sign-off (bench ``power``, rows
``power`` and ``power_stretch``). The flow builds the controller with a
clock tree of clkbuf_2 and without port buffers (design note 1.10). The
figures are shown in the following table, each with its netlist and
run. Runs P3 and P4 use the netlist of that flow, runs P1 and P2 earlier
ones.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Run
     - VDD
     - VREF
     - Total
     - Mark
   * - Run P3: controller from the flow's final netlist, one
       conversion, reltol 1e-4, maximum step 10 ns (``signoff sim
       signoff/brasa.toml power --corner tt`` as ``make power`` runs it,
       on 2026-12-25), limit 12 uW, stretch 6 uW
     - 4.09 uW
     - 1.08 uW
     - 5.17 uW
     - S+X
   * - Run P4: as run P3 at reltol 1e-5 and maximum step 1 ns
       (``signoff sim benches/power.toml power --corner tt --at
       tightening=10`` as ``make power-tight`` runs it, on 2026-12-25)
     - 4.08 uW
     - 1.08 uW
     - 5.16 uW
     - S+X
   * - Run P2: controller from the flow's first final netlist (flow at
       commit 4bf71e5, clock tree of clkbuf_16, port buffers), two
       conversions, reltol 1e-4 (``signoff sim signoff/brasa.toml power
       --corner tt`` on 2026-12-25)
     - 5.81 uW
     - 1.08 uW
     - 6.89 uW
     - S+X
   * - Run P1: controller from a Yosys synthesis of the same RTL into
       the same cells, four conversions, reltol 1e-4 (``signoff sim
       signoff/brasa.toml power --corner tt`` on 2026-12-25)
     - 3.23 uW
     - 1.08 uW
     - 4.31 uW
     - S+X
   * - Analog blocks alone, controller in d_cosim (run A, bench power of
       that tree)
     -
     -
     - 2.28 uW
     - S+X

Run P4 lies 0.23 % below run P3, within the 1 % in which an average
power counts as unchanged, so run P3's settings hold (design note 1.10).
The power bench of run C gave the figures of run P3 again (4.09, 1.08
and 5.17 uW). In run D, with VREF decoupled inside the macro and the
front end of design note 4.17, it gave 4.09, 1.13 and 5.23 uW; the
decoupling cell draws no DC current in an operating point at tt, and
the cause of the 0.05 uW more from VREF was not isolated. In run E, with
the comparator of design note 2.11 and the front end of design note 4.18,
it gave 3.99, 1.13 and 5.12 uW, and in run F, on the netlist that
OpenROAD's ``write_cdl`` writes, the same to five digits. Every run read
code 646 at every conversion. The split of run F is plotted below, made by ``make
datasheet-plots`` from that run.

.. image:: brasa_power_split.png

8. Layout
=========

The DAC unit array is the one block drawn so far. It holds one side's 512
units, drawn 1.75 x 1.75 um, in 16 rows of 32 inside a ring of 100 dummy
units, with every capacitor of two units or more in point-symmetric pairs
about the centre. The cell is 169.6 x 76.3 um. ``signoff run
signoff/brasa_array.toml`` in the same CI run as run F ended SIGNOFF PASS,
with the results shown in the following table (X).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Check
     - Limit
     - Result
   * - DRC, the kit's KLayout deck and Magic's rules
     - no error
     - 0
   * - LVS against the schematic
     - match
     - match
   * - Planted layout fault (a unit's via on the next track)
     - caught
     - caught by LVS

The array's own datasheet is ``doc/brasa_cdac_array.rst``. The front end,
the comparator, the drivers and the reference decoupling are not drawn
yet, so every figure outside
this section that involves them comes from their schematics. The
controller is placed and routed by the stock OpenROAD flow (``make
flow``), but its layout is not yet part of the macro.
