# BRASA

BRASA is a 10-bit, 100 kS/s differential charge-redistribution SAR ADC hard
macro on SKY130 for the housekeeping channel of a power-management chip. It
converts divided battery, rail and die-temperature voltages from a 1.62 to
1.98 V supply at -40 to 125 C, against a 1.2 V reference, over a full scale
of 2.4 V differential (1 LSB = 2.34 mV). Its comparator offset is trimmed
in production through a 5-bit signed trim code.

Two bootstrapped NMOS switches sample the inputs onto the top plates of two
binary-weighted MIM arrays of 512 units each. Inverters on the reference
rail drive the bottom plates, a StrongARM comparator with a low-threshold
PMOS input pair and a capacitive trim bank compares the top plates, and a
synchronous controller of 14 clock cycles a conversion closes the loop.

```
 VINP -[5k]-[bootstrap]--+-- TOPP --+----------------------------+
                         |          |                            |
                  [array P, 512u]  [EQ]   [StrongARM + trim] ----+-- CMP --> [brasa_sar] --> DOUT[9:0], DONE
                  [17 drivers]      |        ^ CMPCLK  ^ TRIM[4:0]            |  ^ CLK 1.4 MHz, RST_N
                         |          |                                         |
 VINN -[5k]-[bootstrap]--+-- TOPN --+                                         |
                  [array N, 512u]  <----- UP[8:0], DN[8:0] (kit buffers) -----+
                  [17 drivers]     <----- TRACK, EQ (kit buffers) ------------+
```

## 1. Results

The figures below come from the sign-off run `signoff run signoff/brasa.toml`
that `.ci/run` made in a fresh clone on 2026-12-26 (commit 9f58b07, run F
in the datasheet). The DAC unit array is simulated from its extracted
layout (capacitance only), every other block from its schematic, and the
controller runs in Icarus through d_cosim, except in the power bench,
where it runs at transistor level from the flow's final netlist in kit
cells (design note 1.10), and in the controller bench. The
converter benches run at reltol 1e-4, where the
convergence row shows that tenfold tighter settings leave the codes
unchanged. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C,
high R and C) and ff_hot (ff, 1.98 V, 125 C, low R and C). The first rows
are the specification's, and the rows from the comparator decision down are
the project's own.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Unit capacitor of the DAC array, extracted | at most 10 fF | 7.82 fF | 9.47 fF | 6.39 fF | met |
| Telemetry error at typical, after trim, 8 inputs on the converter's own code centres, which leave out the quantisation error of up to 0.5 LSB that any other input adds | at most 1 LSB | 0.008 LSB | | | met |
| Telemetry error, after trim, the same 8 code centres | at most 3 LSB | 0.008 LSB | 0.008 LSB | 0.008 LSB | met |
| Gain error, two outermost codes (reported) | none | 5.07 % | 4.23 % | 6.05 % | reported |
| Offset after trim, 3 mismatch samples, 27 C | within 1 LSB | -0.53 to 0.16 LSB | | | met |
| Offset before trim, same samples (reported) | none | -0.53 to 3.25 LSB | | | reported |
| Offset at -40 C and 125 C after the 27 C trim | within 5 LSB | -0.59 to 0.59 LSB | | | met |
| Comparator offset, mean and 3 sigma, 20 samples, over the trim half-span | within 1 | -0.40 to 0.33 | | | met |
| Full-scale step error at the end of track | at most 0.5 LSB | | 0.092 LSB | | met |
| Least switch gate-source voltage, share of VDD | at least 0.85 | 0.909 | 0.899 | 0.912 | met |
| Greatest front-end oxide voltage of any one device, held 0.01 ns, share of VDD, inputs -0.1 to 1.3 V | at most 1 | 1.020 | 1.039 | 1.015 | missed |
| First conversion after power-up against settled code | at most 1 LSB | 0 LSB | 0 LSB | 0 LSB | met |
| Supply and reference power at 100 kS/s, controller on transistors | at most 12 uW (6 uW stretch) | 5.12 uW | | | met, stretch met |
| Model SNDR, 10 kHz at -1 dBFS, 4096 points (model) | at least 56 dB (59 dB stretch) | 60.0 dB | 60.5 dB | 59.6 dB | met, stretch met |
| Model against transistors, the 8 telemetry inputs on the transistors' own code centres, so without quantisation | at most 1 LSB | 0 LSB | | | met |
| Controller bench around the ideal model, failed checks | 0 | 0 | | | met (no corner) |
| Unknown outputs in the reset test | 0 | 0 | | | met (no corner) |
| Detailed-route violations of the controller | 0 | 0 | | | met (no corner) |
| Worst setup slack, slow and fast Liberty, 5 % derate | at least 0 ns | 47.30 ns | | | met (no corner) |
| Worst hold slack, slow and fast Liberty, 5 % derate | at least 0 ns | 0.075 ns | | | met (no corner) |
| Strobe gate enable after CLK at the gate, same edge, slow and fast Liberty, 5 % derate | at least 0 ns | 0.336 ns | | | met (no corner) |
| Flow's controller netlist on transistors against the RTL, mismatched samples of 1856 | 0 | | 0 | 0 | met |
| Least strobe-enable margin against the clock at its gate, on transistors | at least 0 ns | | 0.572 ns | 0.283 ns | met |
| Narrowest of codes 510 to 513 on transistors, transitions to 1/16 LSB | at least 0.5 LSB | 0.922 LSB | 0.922 LSB | 0.906 LSB | met |
| Largest code-width difference, codes 510 to 513, model against transistors | at most 0.25 LSB | 0.031 LSB | 0.031 LSB | 0.031 LSB | met |
| Codes around the midscale transition that move at tenfold tighter settings | none | 0 | 0 | 0 | met |
| Larger trip-point shift after a high or low MSB move (decision_bias circuit, system bench) | at most 0.25 LSB | 0.042 LSB | 0.031 LSB | 0.054 LSB | met |
| VREF's mean lift over the comparator's integration window (reference bench) | at most 0.59 mV | 0.10 mV | 0.04 mV | 0.18 mV | met |
| Droop of the held difference over a conversion's compare cycles, DAC held at reset so that the top plates stay at the inputs, inputs at -0.1 and 1.3 V | at most 0.25 LSB | 0.002 LSB | 0.002 LSB | 0.081 LSB | met |
| Comparator decision, 0.1 LSB at 0.7 V common mode | at most 100 ns | 28.1 ns | 75.1 ns | 19.6 ns | met |
| CMP held through the reset phase | held | held | held | held | met |
| Mean trim step | 0.55 to 0.85 LSB | 0.73 LSB | | | met (held at tt only) |
| Trip point monotonic in the signed trim code | monotonic | yes | yes | yes | met |
| Trip-point shift, TRIM = 11111 (raise) | at least 1 LSB | 10.9 LSB | 5.3 LSB | 17.8 LSB | met |
| Trip-point shift, TRIM = 01111 (lower) | at least 1 LSB | 10.9 LSB | 5.2 LSB | 17.8 LSB | met |
| Trip point after a forced high less after a forced low decision | within 0.1 LSB | 0.000 LSB | 0.000 LSB | 0.000 LSB | met |
| Codes 48 LSB beyond full scale | 1023 and 0 | yes | yes | yes | met |
| Telemetry error at 0.5 V and 0.7 V input common mode, the same 8 code centres | at most 1 LSB | 0.008 and 0.008 LSB | | | met |
| Worst weight error of a switched capacitor, extracted array | at most 0.02 LSB | 0.011 LSB | 0.009 LSB | 0.013 LSB | met |

The two model rows come from the system and agreement benches of the same
sign-off run. The model takes its parameters from the
block circuits at the same corner, with the extracted array (see
`doc/brasa_model.rst`). The comparator noise in them is an estimate from
.noise, because ngspice has no periodic noise analysis. The model carries
the comparator's kick as a shift of the trip point of every decision after
the MSB, with the MSB's sign, which the decision_bias circuit measures at
the same corner with VREF decoupled inside the macro (design note 2.10);
the widths rows compare its code widths at midscale with the transistors'.

The array alone is signed off by `signoff run signoff/brasa_array.toml`,
which ended SIGNOFF PASS in the same CI run: zero DRC errors in the kit's
KLayout deck and in Magic's rules, an LVS match, and the planted layout
fault caught by LVS. Its datasheet is `doc/brasa_cdac_array.rst`.

The model's DNL and INL at each corner, from a code-density ramp on the
model at the parameters of the same sign-off run's system bench, are at
most 0.19 and 0.17 LSB in magnitude, at ff_hot, with no missing code, and
its spectra are plotted in section 5 of the datasheet. The transistors'
codes 510 to 513 are 0.91 to 0.98 LSB wide at ff_hot (widths row).

The controller rows come from the logic, reset and flow benches of the
same sign-off run. The logic bench closes
the loop through the converter model in its ideal mode (83 conversions), the reset test runs the controller alone in Icarus, and
the flow rows are OpenSTA's on the routed layout of `make flow` with the
platform's extracted wiring, at ss_n40C_1v60 and ff_n40C_1v95 (design note
1.9). The flow figures come from the reports of the build, which the
bench refuses when they are older than the sources.

The strobe row is the least margin of the enable of the CMPCLK and EQ
gates after the rising CLK edge at each gate, less the hold uncertainty,
and the enable settles at least 355 ns ahead of the falling edge (design
note 1.7).

The kit's Liberty stops at 100 C and at 1.60 and 1.95 V, so the two
controller rows on transistors cover the specification's extremes. The
controller bench runs the flow's final netlist in the kit's cell netlists
(no extracted wiring), which OpenROAD's `write_cdl` writes, alone with its
clock buffer and the core's loads, through reset and two conversions, and
compares all 32 output bits with the RTL in Icarus in both halves of every
cycle. It also times each strobe gate's enable against the clock at that
gate. `make controller-corners` runs it at ss, 1.62 V, 125 C and at ff,
1.98 V, -40 C, where it gave 0 mismatches and least margins of 0.528 and
0.256 ns on 2026-12-26 (design note 1.13).

At ff_hot the telemetry error was set by a step of about 2 LSB across
midscale until VREF was decoupled inside the macro (0.998 LSB in run C,
0.005 LSB here): the comparator's kick lifted VREF and the drivers carried
it onto the top plates with the sign of the MSB decision (design note
2.10). The oxide row is missed. Each device's stress is held for only
0.01 ns, because runs at tenfold tighter reltol leave the greatest
unheld peak unchanged within 2e-4 of VDD, and the sub-nanosecond switching overshoot
of ordinary gates and of the bootstrap's kicked nodes then counts (design
note 4.18, three attempts). The trim bank sits on the comparator's latch
outputs with the integration capacitors, behind a current-limiting tail
(design note 2.11), so the decisions take 28 ns at tt and 75 ns at
ss_cold, and VREF's lift no longer biases them. The gain error grew from
about 2 % to about 5 % with the shields that balance the array's weights,
which add capacitance from the top plates to VSS (design note 3.6).

Rows that are not met, and parts that are not built yet, are listed with
their figures in `signoff/pending`, which CI prints. Two items stand open.
The oxide row, a specification row, is missed by up to 3.9 % of VDD for
tens of picoseconds, after three recorded attempts (design note 4.18),
and the same figure is over 1.0 at the crossings of `make crossings`. CI
took 2133 s in run F against the 30 minutes that it aims at, with every
run under half its time-out, because its runs add up to 13046 s (design
note 1.12). A release check, `signoff run --release` on both
configurations, is recorded in design note 1.15: the converter fails it
on the oxide row alone, because a locked row cannot carry the out-of-reach
record that would let it stand at a release, and the array passes. The design notes in
`doc/design_notes.rst` keep every failure met so far, and
`doc/design_review.rst` the review findings with the test that covers
each.

## 2. Set-up

The machine needs ngspice 45, xschem, Magic, Icarus Verilog, Yosys and the
OpenROAD flow scripts in `$FLOW_HOME`, Python 3 and
the sky130A kit in `$PDK_ROOT`, and the sign-off command `signoff`, which
runs KLayout and netgen for the drawn array. `signoff` is
a required tool: its last line decides, and only `SIGNOFF PASS` is signed
off (`SIGNOFF OPEN` means every failure is on the pending list).

Run the converter at typical, which builds the netlists, the array layout
and the controller for d_cosim, powers the converter up from 0 V at two
inputs and prints the first and the settled codes (the startup bench,
about five minutes of one core):

    make conversion

Run the tests (controller testbench in Icarus, measurement and netlist
tests in pytest):

    make test

Harden the controller in the stock OpenROAD flow (sky130hd), which leaves
the final gate-level netlist in `build/flow/brasa_sar.v` and the reports
that the flow bench reads in `build/flow/`:

    make flow

`make gate-test` runs the controller bench and the reset test on that
netlist with the kit's functional cell models at zero delay. On
2026-12-25 both passed there (0 failures in 83 conversions, 0 unknown
outputs), as on the RTL.

`make power` runs the whole-macro power bench alone, as the sign-off runs
it, with the controller on transistors from the flow's netlist
(`make controller-spice` writes the final database as a subcircuit of
kit cells with OpenROAD's `write_cdl`). `make signoff`
runs `signoff run` on every configuration in `signoff/`, and `.ci/run`
does all three on a fresh machine.

Longer runs stay out of CI. Each is a make target whose results are
recorded in the design notes, as shown in the following table.

| Target | Runs | Record |
|---|---|---|
| `make crossings` | block benches at five crossings of the ranges | design notes 4.15, 2.11 and 4.18 |
| `make drift-span` | drift procedure with 9.3 mV and -25 mV added at the input | design notes 2.9 and 2.11 |
| `make weights-mismatch` | dac bench weight errors at ten mismatch seeds | design note 3.7 |
| `make widths-quarter` | widths bench at codes 255, 256, 767 and 768 on transistors and on the model, three corners | design note 2.10 |
| `make layout-image` | picture of the array from its GDS | `doc/brasa_cdac_array.png` |
| `make power-tight` | whole-macro power bench at tenfold tighter reltol and maximum step | design note 1.10 |
| `make controller-corners` | controller bench at ss, 1.62 V, 125 C and at ff, 1.98 V, -40 C | design note 1.13 |
| `make controller-tight` | controller bench at ss_cold at tenfold tighter reltol and maximum step | design note 1.13 |
| `make datasheet-plots` | plots of a sign-off run for the datasheet, the model plots included | `doc/datasheet.rst` |
| `make model-plots` | the model's INL, DNL and spectrum from the system bench folders at three corners, with a ramp of 66561 conversions on the model at each | `doc/datasheet.rst`, section 5.1 |

## 3. Run times

One conversion on transistors at tt, with the controller in d_cosim, takes
about 18 s of one core at the benches' reltol of 1e-4 (the power bench of
the earlier tree on 2026-12-25: 137 s of CPU for its reset and seven
conversions, operating point and netlist parsing included). The
convergence bench's tenfold tighter stage takes about 2.8 times as long.
With the controller on transistors from the flow's netlist, the power
bench took 1084 s of one core for its 22.2 us and one whole conversion
(run P3), on a machine that ran four to five other simulations at the
time, and 969 s in a rerun beside about one other simulation. That is
over the ten minutes planned for it. Its tenfold tighter run took
3243 s, beside a whole CI run on the same machine (design note 1.10).

`make flow` took 85 to 145 s of wall time on two cores in six runs on
2026-12-25, both corners' timing included. The controller bench and the
reset test take under a second each. CI runs the flow once, in its build
step, and the flow bench only reads its reports.

A record of 4096 conversions on the model takes about 2 s in Icarus, and
the datasheet's ramp of 66561 conversions about 90 s of one core. The
system bench takes about 1.5 min of CPU a corner, most of it in the block
circuits, and the agreement bench 13 min of wall time at tt on two
threads, most of it in the telemetry procedure and the
three offset searches on transistors.

The whole of `.ci/run` took 2375 s (39.6 min) of wall time on 8 cores in
a fresh clone with an empty HOME on 2026-12-25 (commit 0d96e49), over the
30 minutes that CI aims at. The build and the tests took 174 s, the
sign-off run of the converter 2031 s and its planted faults 163 s. Its
runs took about 14200 s of CPU together, so eight cores need at least
1775 s for them however they are packed. The five telemetry runs took
4289 s, the six drift runs 2429 s and the three trim runs 1872 s. The
power bench (1066 s) starts only when the first runs free a core, about
1140 s into the sign-off, because signoff starts benches in the order of
their rows, and it sets the end (design note 1.12).

## 4. Layout of the project

The following table lists where each part lives.

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells: brasa_frontend, brasa_comparator and brasa_dac_driver drawn by hand, brasa_cdac_array typed out by its script |
| `scripts/` | script that types out the regular array schematic and the layout's plan, the layout picture, the crossing table, the datasheet plots |
| `layout/` | Magic Tcl script that draws the DAC unit array |
| `spice/` | SPICE levels above the leaf cells: brasa_cdac, brasa_core |
| `rtl/`, `cosim/` | SAR controller in SystemVerilog and its d_cosim wrapper |
| `flow/` | the controller's OpenROAD flow: design configuration, constraints, timing script, figure script |
| `model/` | real-number model of the analog core, described in `doc/brasa_model.rst` |
| `benches/` | ngspice benches, the converter harness, the tester procedures, controller bench and reset test (`benches/logic/`), configurations for the runs outside CI (`crossings.toml`, `weights_mismatch.toml`, `power.toml`) |
| `measure/` | figures from the bench records: codes, transitions, telemetry error, power, SNDR and SFDR, DNL and INL of a ramp |
| `tests/` | controller testbench, tester and measurement tests, netlist checks, known-answer tests of the deck measurements on ideal stand-ins (`tests/standins/`), planted faults (`tests/faults/`), recorded inputs (`tests/cases/`) |
| `signoff/` | sign-off configurations of the converter and the drawn array, the locked limits and the pending list |
| `doc/` | the macro's datasheet and its plots, design review table, design notes, the array's datasheet and its picture |
