====================================
BRASA design review of the plan
====================================

The plan was reviewed before design work by reading and arithmetic, with
no simulation. Each finding below keeps its failing case, its severity, the
fix that the design carries, and the test or run that covers it. Rows C1 to
C4 come from a second reading of the plan, rows D1 to D7 from a review
of the first whole converter, which ran its benches and cases beyond them,
rows D8 to D10 from runs of the drawn array and of the power-up, and rows
E1 to E6 from the model, the controller's flow, the whole-macro power and
the converter's sign-off time, rows F1 to F5 from a review of the
converter's code widths, its reference and its front-end benches, rows
G1 and G2 from a review of the oxide figure and of the trim bank's place,
and rows H1 to H3 from a review of the controller beyond its Liberty
corners, of CI's time and of the controller's netlist writer. A cover marked *pending* names a
part that is not built yet and stands in ``signoff/pending``.

1. Findings
===========

The findings and their covers are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - A standard-threshold PMOS input pair at ss, 1.62 V, -40 C sees at
       most 1.02 V of VSG against a threshold near 1.1 V and integrates for
       microseconds instead of 357 ns.
     - serious
     - Input pair and cross-coupled PMOS in pfet_01v8_lvt.
     - Comparator bench, project row ``comparator_decision``: decision
       time for a 0.1 LSB input at 0.7 V common mode, at most 100 ns at
       every corner. Telemetry and startup rows at ss_cold.
   * - R2
     - An offset sigma near 5 mV against a trim half-span of 15 steps of
       0.4 LSB leaves less than three sigma of span.
     - serious
     - Offset sigma at most 4.5 mV with the latch, trim step 0.55 to
       0.85 LSB at 27 C, monotonic at every corner.
     - Locked rows ``trim_span`` (20 seeds) and ``trim_offset``; project
       rows ``trim_step`` (tt) and ``trim_monotonic`` (every corner); the
       comparator bench prints ``step_lsb`` at every corner.
   * - R3
     - A 2.0 um unit reaches 11.2 fF at the high capacitor corner.
     - serious
     - Unit drawn 1.85 x 1.85 um (8.0, 9.8 and 6.5 fF) in the plan, and
       1.75 x 1.75 um once drawn, where extraction adds about 0.7 fF
       (7.88, 9.54 and 6.46 fF extracted).
     - Locked row ``unit_cap`` from ``dac.unit_ff`` at every corner.
   * - R4
     - After the bottom-plate reset each top plate returns to its previous
       sample, so a bootstrapped gate rising with a new input of 1.2 V sees
       0 V on its drain, 1.07 to 1.5 VDD across the oxide.
     - serious
     - EQ shorts TOPP to TOPN in the second half of cycle 13; switch
       resistance at most 2.5 kOhm at ss_cold; long-channel equaliser.
     - Frontend bench with samples alternating between 0 and 1.2 V and
       the bottom-plate reset, locked row ``oxide_stress`` at every
       corner.
   * - R5
     - With cycle 0 as the reset state the bootstrap capacitor is empty on
       the first track after power-up; at ff_hot a long reset drains a
       charged capacitor through off-PMOS leakage.
     - serious
     - Reset holds the controller in cycle 13 with TRACK low, so the
       capacitor charges during reset.
     - Startup bench (reset held through the supply ramp), locked row
       ``startup``; the frontend bench counts a track after a 1 ms hold
       in ``vgs_min_ratio`` at every corner; the controller testbench
       checks the reset state.
   * - R6
     - A PMOS StrongARM resets its outputs low, the forbidden input of a
       NAND latch, so CMP reads 1 in every reset phase.
     - minor
     - Inverters between the StrongARM and the NAND latch.
     - Comparator bench, project row ``comparator_held``.
   * - R7
     - Decisions at the falling edge leave a track phase of 1.07 us, or a
       15-cycle conversion.
     - minor
     - CMPCLK high in the second half of each compare cycle, CMP read at
       the next rising edge, track over the whole of cycles 0 and 1.
     - Controller testbench ``tests/logic/brasa_sar_tb.sv`` checks the
       cycle of every output, run by ``make test``.
   * - R8
     - Inputs on ideal code centres score up to 0.87 LSB on a perfectly
       linear converter with gain and offset error.
     - minor
     - The telemetry procedure finds the outermost codes' transitions and
       puts the inputs on the converter's own code centres.
     - ``tests/test_measure.py``: linear converters with gain and offset
       error score under 0.02 LSB, in Python and through the tester in
       Icarus.
   * - R9
     - 36 flip-flops at 1.4 MHz take about 2.4 uW of clock power against
       a 2 uW line.
     - minor
     - 3 uW budgeted for the controller.
     - Locked row ``power``, with the controller on transistors from the
       flow's netlist.
   * - R10
     - The benches add to about 200 CPU minutes, near 30 minutes on 8
       cores only with good packing.
     - minor
     - Capacitance-only extraction, faults on short benches, mismatch at
       typical only.
     - The README records the wall time of ``.ci/run`` and the CPU time of
       one conversion.
   * - C1
     - With a stiff source (a filter capacitor or a buffer) the switch's
       input node does not sag when TRACK rises, and gate-drain heads for
       2.08 V at 1.62 V supply until the array charges.
     - serious
     - A kit poly resistor of about 5 kOhm in series with each input
       inside the front end, ahead of the bootstrap connection.
     - Frontend bench: a second front end behind a 10 Ohm source in
       ``oxide_max_ratio``.
   * - C2
     - Rows that the specification holds to the extracted array run on
       the schematic array, whose weights are exactly binary.
     - serious
     - The array is extracted with Magic and its netlist used in the dac,
       sampling, telemetry and agreement benches.
     - The dac, sampling, telemetry, agreement, widths and system
       benches of the converter's sign-off simulate the array extracted
       from its drawn layout (``[[cell]]`` in ``signoff/brasa.toml``), and
       ``signoff/brasa_array.toml`` checks its DRC and LVS.
   * - C3
     - A startup bench at full scale reads 1023 even when the first
       sample is 10 LSB short, because the code clips.
     - serious
     - The startup bench powers up twice, at the input of code 983 and of
       code 40, and compares the first code with the settled one.
     - Startup bench, locked row ``startup``.
   * - C4
     - The polarity of TRIM[4] is open to two readings, so a tester
       program written for the model can push the offset the wrong way.
     - serious
     - TRIM[4] = 1 raises the 511 to 512 transition voltage; the
       comparator and the tester procedure follow it.
     - Comparator bench, project rows ``trim_raise`` and ``trim_lower``;
       tester tests in
       ``tests/test_measure.py`` for both signs; the agreement bench
       compares the model's and the transistors' shift of the 511 to 512
       transition at trim codes 11111 and 01111 at tt and prints the
       larger difference (``trim_shift_diff_lsb``), which no row holds.
   * - D1
     - At ss_cold and at tt with 0.7 V common mode the converter's codes
       wander by 2 to 3 LSB at a fixed input, because one 1 to 4 ns step
       at reltol 1e-3 crosses the start of regeneration.
     - serious
     - Converter benches at reltol 1e-4, chosen by a convergence study
       (design note 2.7).
     - Project rows ``convergence`` (tt and ss_cold, 0.7 V common mode,
       codes equal at tenfold tighter settings), ``comparator_hysteresis``
       (every corner) and ``telemetry_common_mode`` (0.5 and 0.7 V at tt);
       locked row ``telemetry`` at every corner.
   * - D2
     - The oxide figure depends on the crossing of process, supply and
       passives, and its worst device moves between them (1.0058 VDD at
       ss, 1.62 V, -40 C with low passives).
     - serious
     - The frontend bench prints the device and instant that set the
       figure; attempts at the cause are kept in the design notes.
     - Locked row ``oxide_stress`` at every corner; ``make crossings``.
   * - D3
     - A start-up stage at 125 C logs a time reversal of the Icarus shim
       and still passes, because the stage runner read only the exit code.
     - serious
     - The stage runner fails on every error line of ngspice, XSPICE or
       the Icarus shim.
     - Tests of the stage runner's log scan in ``tests/``.
   * - D4
     - The trim step moves 3.5 times across corners, so a part trimmed at
       27 C far into its span drifts by its code times the change of step.
     - minor
     - None needed: the drift procedure with 25 mV added at the input
       (trim codes 11 and 15) stays within 3.1 LSB (design note 2.9).
     - ``make drift-span``, recorded in the design notes.
   * - D5
     - The trim bank sits on the input pair's drains, while the
       specification puts it on the comparator's outputs.
     - minor
     - None: on the outputs the step moves 8.8 times across corners and
       would drift a part trimmed to the end of the span by 7.2 LSB at
       125 C (design note 2.8).
     - *pending*: the bank's place stands on the pending list.
   * - D6
     - Two leaf schematics that are not regular were typed out by
       scripts.
     - minor
     - The comparator and front-end schematics are kept by hand, and
       their scripts are removed.
     - The netlist tests in ``tests/test_netlists.py`` on every cell.
   * - D7
     - The measurements inside the decks have no known-answer tests.
     - minor
     - Each deck's own measurement runs on an ideal stand-in with set
       figures.
     - ``tests/test_comparator_deck.py`` and the tests of the dac,
       sampling and frontend decks.
   * - D8
     - On the first drawn array the switched capacitors' weights are off by
       up to 0.080 LSB at tt and 0.097 LSB at ff_hot, because the coupling
       from each bottom plate to TOP differs from net to net: edge rows
       under the via4 and metal5, the last column without a top plate
       beside it, and outer tracks under the straps.
     - serious
     - Odd columns mirrored into pairs, straps as wide as a via4 landing,
       metal2 and metal4 shields on VSS over the tracks, and the ring
       rows 4 um further out (design note 3.6).
     - Project row ``dac_weights`` on the extracted array at every
       corner; ``signoff/brasa_array.toml``.
   * - D9
     - The dac bench stepped its plates 150 ns apart, so at ss_cold charge
       from plates still recovering through the bottom-plate coupling fell
       into the next capacitor's window (0.03 LSB).
     - minor
     - Steps 300 ns apart (design note 3.6).
     - Project row ``dac_weights`` at ss_cold; the dac deck's known-answer
       tests.
   * - D10
     - With the clock running during the supply ramp, the start-up runs at
       tt and ss_cold log "XSPICE time is behind vtime" at an edge of EQ,
       which followed the clock under reset, so the startup row is void.
     - serious
     - EQ stays high under reset, so no controller output switches during
       the ramp (design note 4.13).
     - Locked row ``startup`` at every corner; the stage runner's error
       scan.
   * - E1
     - At +450 LSB the model read 985 against the transistors' 983,
       because the comparator's kick at each evaluation lifts VREF (500
       Ohm, no decoupling) by 4.5 mV, and that lift reaches the two top
       plates through capacitances on VREF that differ with the DAC's
       state.
     - serious
     - The model carried the reference lift, taken from the top-plate
       deck at each corner (design note 5.5). Since row F1, VREF is
       decoupled inside the macro and the model's decision shift takes
       the lift term's place (design note 2.10).
     - Locked row ``agreement`` at tt.
   * - E2
     - The whole-macro power bench with the controller from the flow's
       netlist does not finish in the 30 minutes that a deck may take;
       the flow's clock tree of clkbuf_16 and its port buffers cost 2.5
       times the power and 2.4 times the CPU of a Yosys netlist.
     - serious
     - The flow builds its clock tree of clkbuf_2 and places no port
       buffers, and the bench averages one conversion (design note 1.10).
     - Locked rows ``power`` and ``power_stretch`` at tt in the converter's
       sign-off.
   * - E3
     - No check times the enable of each strobe gate (CMPCLK, EQ) against
       CLK at the gate, because OpenSTA infers no gating check on a gate
       that drives a port.
     - minor
     - The ports are timed as clock used as data, and the enable paths
       are false. The flow's timing script times each gate's enable
       against CLK at the gate on the same edge (design note 1.7).
     - Project row ``strobe_gating`` (flow bench, both Liberty corners).
   * - E4
     - The kit's Liberty corners stop at 100 C and at 1.60 and 1.95 V.
     - minor
     - The flow times ss_n40C_1v60 and ff_n40C_1v95, and the controller
       bench runs the flow's netlist on transistors beyond them (H1).
     - Project rows ``controller_mismatches`` and
       ``controller_strobe_margin``; ``make controller-corners``.
   * - E5
     - The startup bench released reset at a rising clock edge, inside
       the controller's recovery window.
     - minor
     - Release at 25.5 us, in the low half of the clock (design note
       1.9).
     - Locked row ``startup``; the flow's reset constraint.
   * - E6
     - With ngspice's default trtol of 7 in place of the 1 that XSPICE
       sets once a d_cosim device is present, the converter's codes at
       ss_cold wander over three codes across one LSB of input.
     - serious
     - The converter benches keep trtol at 1 (design note 1.12).
     - Project row ``convergence``, which also counts a falling code
       across its rising inputs.
   * - F1
     - At ff_hot codes 511 and 512 were 0.15 and 0.22 LSB wide on
       transistors and about 0.9 and 1.0 LSB on the model, because the
       comparator's kick lifted an undecoupled VREF and the drivers carried
       the lift onto the top plates with the sign of the MSB decision. The
       agreement bench compares codes at code centres and passed.
     - serious
     - VREF decoupled inside the macro (``brasa_reference_decap``, 47 to
       50 pF); the model's decision shift, read from the decision_bias
       circuit at each corner, in place of the reference-lift term (design
       note 2.10).
     - Project rows ``decision_bias`` (0.25 LSB), ``widths_narrowest``
       (0.5 LSB) and ``widths_agreement`` (0.25 LSB) at every corner;
       project row ``reference_lift`` (0.59 mV), which catches the planted
       fault ``tests/faults/decap_on_vdd.patch`` since the comparator of
       design note 2.11 no longer turns the lift into a decision bias;
       quarter-scale widths in ``make widths-quarter``.
   * - F2
     - The convergence row left out ff_hot, where the latch regenerates
       fastest, and its inputs sat near code 410, away from the midscale
       transitions where the decisions are closest.
     - minor
     - The row runs at every corner, and its tight stage converts the two
       inputs either side of the step into code 512.
     - Project row ``convergence`` at tt, ss_cold and ff_hot.
   * - F3
     - The reference had no decoupling inside the macro, and the pin table
       stated nothing about its source, so every figure depended on the
       bench's 500 Ohm.
     - serious
     - ``brasa_reference_decap`` in the core; the pin table states the
       capacitance, the area estimate and the source that the sign-off
       uses (1.2 V behind 500 Ohm, nothing outside).
     - The converter benches, whose reference is 500 Ohm with no
       decoupling outside the macro; row ``decision_bias``.
   * - F4
     - The sampling and frontend benches left the comparator input and the
       wire estimate off the top plates and spanned 0 to 1.2 V on each
       input, not the -0.1 to 1.3 V that the datasheet allows. Over the
       whole range, with the DAC held at reset, the held difference
       drooped 0.76 LSB over a conversion at ff_hot through the
       equaliser.
     - serious
     - Both benches load the plates as the core does and span -0.1 to
       1.3 V; a W = 0.42, L = 8 equaliser whose gate rises only to VDD less
       a threshold, and two-finger sampling switches with the top plate on
       the middle drain (design notes 4.16 and 4.17).
     - Project row ``sampling_droop`` (0.25 LSB) at every corner with
       the DAC held at reset, which leaves the leak in a conversion open
       (datasheet section 5), and the oxide row, still on the pending
       list, at the new range.
   * - F5
     - The datasheet did not say that RST_N clears DOUT and DONE at once,
       and rows C2 and C4 were still marked pending though both were
       built.
     - minor
     - Section 4 of the datasheet states the reset's effect; C2 and C4
       name their covers.
     - Reset bench (``benches/logic/reset_bench.sv``).
   * - G1
     - The oxide figure held the greatest voltage over all devices for
       1 ns, so kicks on different devices added up, while the hold hid a
       dip of the bootstrap base at the start of hold that put MN9 and MP9
       at about 1.12 VDD for 0.25 to 0.63 ns. Taken device by device, a
       single gate driven by track_late set the figure at ss_cold, because
       track_late overshot the supply for 1.4 to 2.9 ns when TRACK fell,
       where note 4.11 said that no single device was held past it.
     - serious
     - Each device is taken on its own, with its unheld peak and its time
       above the supply printed, and a hold of 0.01 ns on which runs at
       reltol 1e-5 and 1e-6 agree within 2e-4. A stronger lift, a narrower
       input-to-base device, a wider base reset and an RC filter on EQ
       take the figure from 1.17 to 1.039 VDD at this hold. Three
       attempts and the kept design are in design note 4.18, and note
       4.11 is corrected. The row stays pending.
     - Locked row ``oxide_stress`` at every corner (pending);
       ``tests/test_oxide_stress.py`` and ``tests/test_frontend_deck.py``;
       ``make crossings``.
   * - G2
     - The trim bank sat on the input pair's drains, not on the StrongARM
       outputs as the specification words it, after one design on the
       outputs whose step moved 8.8 times across corners; its drift far
       into the span at 125 C (7.2 LSB) was arithmetic, not a run.
     - serious
     - The bank and the two integration capacitors are on the outputs, and
       the tail is a W = 1, L = 1 device that limits the current. The step
       is 0.727 LSB at tt and moves 1.42 times from -40 C to 125 C (design
       note 2.11, designs A and B).
     - Rows ``trim_step``, ``trim_monotonic``, ``trim_raise``,
       ``trim_lower``, ``trim_span``, ``offset_drift`` and
       ``comparator_decision``; ``make drift-span`` (worst 2.41 LSB at
       -40 C); planted fault ``tests/faults/trim_sign_backwards.patch``.
   * - H1
     - No check stood in for the controller above 100 C or at 1.62 and
       1.98 V. The flow times ss_n40C_1v60 and ff_n40C_1v95 only, the
       converter benches run the RTL at zero delay, and only the power
       bench ran the flow's netlist on transistors, at tt.
     - serious
     - The controller bench runs the flow's final netlist at transistor
       level in kit cells, alone with its clock buffer and the core's
       loads, through reset and two conversions, and compares all 32
       output bits with the RTL in Icarus in both halves of every cycle
       (1856 samples). It also times each strobe gate's enable against
       the clock at that gate (design note 1.13).
     - Project rows ``controller_mismatches`` (0) and
       ``controller_strobe_margin`` (at least 0 ns) at ss_cold and
       ff_hot; ``make controller-corners`` at ss, 1.62 V, 125 C and ff,
       1.98 V, -40 C; ``make controller-tight``;
       ``tests/test_controller_check.py``.
   * - H2
     - CI had no margin on its 30 minutes. A converter run took 1000 to
       1100 s of one core against signoff's 30-minute time-out, and a run
       of ``.ci/run`` on a machine loaded to 12 to 17 processes timed out
       three runs.
     - serious
     - Fewer transient runs in the decision_bias circuit, its bench folded
       into the system bench, a small reference bench for the decoupling
       fault, and tester searches that reuse their first conversion (design
       note 1.12). CI run F took 2133 s with every run under half its
       time-out, the longest the power bench at 884 s of 2400 s. Its runs
       add up to 13046 s, so the 30 minutes stay out of reach without less
       work in the benches.
     - *pending*: ``ci_time``; the run-time table of design note 1.12.
   * - H3
     - A hand-written tool of 515 lines, with its own Verilog tokenizer,
       turned the flow's netlist into SPICE, where OpenROAD has a writer.
     - minor
     - OpenROAD's ``write_cdl`` writes the final database as a subcircuit
       of kit cells, with the kit's SPICE library as the master file, and
       the script and its tests are gone (design note 1.14). The power
       bench gave 5.12398 uW on the new netlist against 5.12399 uW.
     - Locked row ``power``; ``make controller-spice`` fails on a cell
       that the power bench does not list.
