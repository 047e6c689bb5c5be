=====================
BRASA design notes
=====================

Each note records a failure met while building the design, its cause and
its fix.

1. Controller and benches
=========================

1.1 Co-simulation stalled on a wide port
----------------------------------------

The first converter bench never left its operating point: TRACK stayed low
and ngspice ran on without end. The controller alone ran. A test with one
output port showed that d_cosim with Icarus stalls once a port is wider
than 32 bits, and the bench top had a single 55-bit output. The bench top
now has the controller's 32-bit output vector and a second, 23-bit vector
for the tester.

1.2 One Icarus run a process
----------------------------

d_cosim with Icarus takes one instance in an ngspice process, and a second
transient in the same process stops with "This VVP simulation has already
run and can not be reused". The drift bench must trim at 27 C and measure
at another temperature, so it is a command that runs two ngspice processes
on the same header, which gives them the same mismatch sample. Each stage
prints the circuit temperature it ran at, from a source on ``temper``.

1.3 Transition search crossed slowly with gain error
----------------------------------------------------

The tester stepped by the code difference to bracket a transition, so with
2 % gain error it approached the far end of the range in small steps, and
bisection from a ten-LSB bracket took 45 conversions for the telemetry
procedure. Each bracketing step now overshoots by an eighth and half an
LSB, the bracket is narrowed by interpolation while it spans two codes or
more, and the second edge of each code starts from the first. The procedure
takes 32 to 34 conversions on a linear converter model.

1.4 Conversion time
-------------------

One conversion took about 25 s of one core, over the 20 s aim. Device
evaluation took three quarters of the time. The UP, DN and TRIM lines now
use the kit's buf_1 and inv_1 in place of buf_2 and inv_2, since each
drives one driver gate of a few fF, which removes about 80 transistors.

1.5 KLU stalled after reset
---------------------------

With ``.option klu`` the converter benches slowed to a crawl just after
reset was released: 5 us of simulated time took more than 150 s of CPU,
against 6 s with ngspice's default solver, and one run stopped with
"Timestep too small" at 2.18 us. The converter benches use the default
solver.

1.6 Transitions where the codes disagree
----------------------------------------

The transition measurement first refused every record in which an input
read the target code or above while a higher input read less. At ff_hot and
ss_cold that left the telemetry, over-range and gain figures without a
value, and one drift run at -40 C without an offset, although the search had
bracketed each transition. Where the codes disagree, the transition is now
the middle of the span between the lowest input at or above the target and
the highest input below it, and the bench prints that span as
``edge_spread_lsb`` (telemetry) or ``offset_spread_lsb`` (trim and drift).
Monotonic records give the same transitions as before and a spread of 0.

1.7 Strobes timed as generated clocks
--------------------------------------

CMPCLK and EQ are CLK gated by the window flip-flops (a nor2b_1 and an
a21boi_0 after synthesis). The first constraints declared each strobe a
generated clock on its port, so that OpenSTA would infer a gating check on
its gate. OpenSTA inferred none, because a gate that drives a port is not
part of the clock network, and check_setup then found both ports
unconstrained. A generated clock on the gate's output pin drew
"missing paths from master clock", and with gating checks enabled one
report stopped with signal 11 inside the generated-clock search. The ports
are now timed as the clock used as data against the falling edge, within
50 ns of their clock edge like the data outputs, and the path from each
window flip-flop to its strobe is false because the gate is shut while the
flip-flop changes. A set_data_check between the gate's clock and enable
pins was tried on the routed layout and paired the enable with a CLK edge
one period away (-358 ns of setup slack at ff_n40C_1v95), so it is not
used.

Fix. The timing script times each strobe's gate on its own at both
corners, with the extracted wiring, the 5 % derate and propagated clocks.
It finds the gate behind the port's output buffer, the gate's pin on the
clock network and its pin from a window flip-flop, and prints two margins
from the same rising CLK edge at the port. On the hold side the earliest
arrival of the enable (clock tree, flip-flop and wire) must come after the
latest arrival of the rising edge at the gate plus the 0.05 ns hold
uncertainty. On the setup side the latest arrival of the enable must come
0.25 ns ahead of the earliest falling edge at the gate. Clock
reconvergence pessimism is not credited, and the RST_N input of the EQ
gate is left to the boundary constraints. find_timing_paths found no path
through the enable of the EQ gate, although it found one through that of
CMPCLK, and in one session it returned no paths after earlier calls where
a fresh session found them. The script therefore reads each pin's own
arrivals and fails when one lies outside the half period of its edge.

The margins in the following table come from ``make flow`` at commit
a117f0a on 2026-12-25, OpenSTA on the routed layout with the platform's
extracted wiring. Times are counted from the rising CLK edge at the port.

.. list-table::
   :header-rows: 1
   :widths: 22 16 14 14 17 17

   * - Gate
     - Corner
     - CLK rises at the gate, latest (ns)
     - Enable changes, earliest (ns)
     - Hold-side margin (ns)
     - Setup-side margin (ns)
   * - CMPCLK, nor2b_1
     - ss_n40C_1v60
     - 0.863
     - 1.711
     - 0.798
     - 355.65
   * - EQ, a21boi_0
     - ss_n40C_1v60
     - 0.866
     - 1.743
     - 0.827
     - 355.14
   * - CMPCLK, nor2b_1
     - ff_n40C_1v95
     - 0.294
     - 0.565
     - 0.222
     - 356.50
   * - EQ, a21boi_0
     - ff_n40C_1v95
     - 0.295
     - 0.590
     - 0.246
     - 356.42

The least hold-side margin, 0.222 ns at the CMPCLK gate at the fast
corner, is the strobe_gating row. The 0.56 ns read earlier at the fast
corner equals the enable's arrival counted from the CLK port, whereas
counted from the gate the enable follows CLK by 0.27 ns.

With the clock tree of clkbuf_2 and no port buffers (note 1.10), the flow
of CI run C (commit 0d96e49) gives hold-side margins of 0.336 ns (CMPCLK)
and 0.357 ns (EQ) at the fast corner and 1.202 and 1.237 ns at the slow
one, and setup-side margins of at least 354.64 ns.

1.8 Flow figures from an earlier route pass
-------------------------------------------

The first version of the flow figure script took the last violation count
that it could read in the route log. A garbled count in the final pass then
gave the count of the pass before it (16 in the recorded log) instead of
failing. Every line that reports a violation count must now be read, and
a slack must be a plain number (a slack of "INF" was read as infinite
slack before).

1.9 Corners and reset timing of the controller flow
---------------------------------------------------

The kit's Liberty files stop at 100 C, so the flow's corners are
ss_n40C_1v60 (slow) and ff_n40C_1v95 (fast). Neither reaches 125 C or the
supply limits of 1.62 V and 1.98 V exactly. The controller has no reset
synchroniser, so its constraints require RST_N to be released while CLK is
low, at least 50 ns ahead of the rising edge. A release near a rising edge
can violate the recovery time of the flip-flops. The converter benches
release it 214 ns after a falling edge (2 us), and the controller benches
36 ns after one. The startup bench released it at 25 us, which is a
rising edge of the bench clock, and now releases it at 25.5 us, 143 ns
after a falling edge.

1.10 Power bench over its time
------------------------------

The power bench ran the controller in d_cosim, which counts no logic
power, and printed 2.28 uW for the analog blocks alone. It now simulates
the controller at transistor level from the flow's final netlist as a
subcircuit of kit cells (note 1.14 on the writer).

Before the flow's netlist was built, a Yosys synthesis of the same RTL
stood in (151 cells, 1921 MOSFETs). Averaged over four conversions it
gave 4.31 uW at tt, 3.23 uW from VDD and 1.08 uW from VREF, code 646 at
every conversion for 0.3 V differential input (S+X, ``signoff sim
signoff/brasa.toml power --corner tt`` on 2026-12-25, run P1). That run
took 1046 s of one core for 52 us, against the ten minutes planned. The
four conversions gave 4.309, 4.306, 4.303 and 4.303 uW each.

The flow's first final netlist (210 cells, 3054 MOSFETs in the kit's
cell netlists, with a clock tree of nine clkbuf_16 and 33
clkdlybuf4s15_1) gave 6.89 uW over two conversions, 5.81 uW from VDD and
1.08 uW from VREF, code 646 at each, in 2536 s of one core on a loaded
machine (S+X, run P2, 2026-12-25). That is longer than the 30 minutes a
sign-off deck may take, so the bench ran outside CI. The controller
alone, in a deck of its own with a square wave for the comparator output
and reset released at 1 us, drew 4.30 uW between 2 and 6 us from that
netlist against 1.69 uW from the Yosys netlist, and took 2.4 times the
CPU time.

The clock tree synthesis chose clkbuf_16 as root, sink and only buffer
because the flow named none (CTS-0050 to CTS-0052 in its log). The
clkdlybuf4s15_1 cells were not hold buffers. The flow's port buffering
placed one on each input but the clock and on each output (RSZ-0027 and
RSZ-0028 in the global placement log), and hold repair after clock tree
synthesis and after global routing found no violation at the 0.1 ns
margin. The flow configuration now names clkbuf_2 as the only clock
buffer (``CTS_BUF_LIST``) and turns port buffering off
(``DONT_BUFFER_PORTS``), because each output to the core drives a kit
buffer beside the macro. The final netlist has 177 cells and 2494
MOSFETs by the same count, with nine clkbuf_2 and three dummy loads in
the clock tree. The buf_8 and clkbuf_16 that slew repair puts on RST_N
do not switch during conversions. ``make flow`` on 2026-12-25 gave 0
route violations, 47.30 ns of setup slack and 0.075 ns of hold slack at
ff_n40C_1v95 (0.233 ns before). The worst hold path now runs from RST_N
through the a21boi_0 of EQ to its port, without the delay of a port
buffer. The controller bench and the reset test pass on the new netlist
(``make gate-test``).

In the controller-alone deck on 2026-12-25, the new netlist drew 2.51 uW
and took 131.5 s of transient analysis for 2076 time points, against
1.70 uW, 61.2 s and 1481 time points for the Yosys netlist, which has
no clock tree. A flow that also left out the dummy loads (through
``CTS_ARGS``, which replaces every argument of the stock clock tree
synthesis, so it is not kept) gave 2.36 uW and 2067 time points. These
runs were made once each, outside the benches, with the kit's full cell
library included.

The bench now averages one whole conversion and stops at 22.2 us, after
the second DONE pulse, because the four conversions of run P1 differed by
0.006 uW. In runs P3 and P4 the array is simulated from its extracted
layout, the other analog blocks from their schematics (S+X), and the
controller from the new netlist in the kit's cell netlists. Run P3 (S+X, ``signoff sim signoff/brasa.toml power --corner
tt`` on 2026-12-25, reltol 1e-4, maximum step 10 ns) gave 5.17 uW, 4.09
uW from VDD and 1.08 uW from VREF, code 646 at both DONE pulses. It took
1084 s of one core on a machine that ran four to five other simulations
on its eight cores, and 969 s in a rerun with the same figures (``make
power``, about one other simulation running), over the ten minutes
planned. That meets the 12 uW row and the 6 uW stretch, and the bench is
back in the converter's sign-off. A run at reltol 1e-3 took 535 s, but
the controller's outputs stayed low and DONE never rose, so the bench
stays at 1e-4.

Run P4 (S+X), the same deck at reltol 1e-5 and a maximum step of 1 ns
(``signoff sim benches/power.toml power --corner tt --at
tightening=10``, as ``make power-tight`` runs it, on 2026-12-25), gave
5.16 uW, 4.08 uW from VDD and 1.08 uW from VREF, code 646 at both DONE
pulses, in 3243 s of one core. It lies 0.012 uW (0.23 %) below run P3,
0.30 % from VDD and 0.03 % from VREF. An average power counts as
unchanged within 1 %, so the settings of run P3 hold and its 5.17 uW
stands. The tight run needs more than the 30 minutes that a sign-off deck
may take, so ``benches/power.toml`` gives it three hours. In CI run C
(commit 0d96e49) the sign-off's power bench gave the figures of run P3
again in 1066 s, with seven other runs on the machine, and the sign-off
allows it 40 minutes.

1.11 Listed cells that the deck did not use
-------------------------------------------

With the cells of both the flow's netlist and the Yosys stand-in in the
power bench's cell list, signoff refused the run ("the deck of bench
power does not instantiate ..."). The list now holds only the cells of
the flow's netlist and of the converter core. ``make controller-spice``
fails with the missing names when the netlist uses a cell that the list
lacks, so a change of the flow's cells shows before a run. The netlist
that OpenROAD writes keeps the tap cells (sky130_fd_sc_hd__tapvpwrvgnd_1,
no devices), so they are listed too.

1.12 CI time of the converter's sign-off
----------------------------------------

The sign-off run of the converter took 2756 s of the 3089 s of the CI run
at commit fae0c04. Its benches spent about 18700 s of CPU on eight cores,
at about 37 s for each conversion on transistors with eight runs sharing
the machine (25 s alone). The five telemetry runs (three corners and two
input common modes) took a third of it, and signoff starts benches in the
order of their rows, so the agreement bench, the two convergence runs and
the two common-mode telemetry runs, whose rows come last, set the end.

Three changes cut the CPU time without changing what a row measures. The
convergence bench converts its ten inputs at the bench's settings first
and then only the pair of inputs on either side of the code step at the
tighter settings, so its tight stage takes three conversions instead of
eleven. Since one of that pair lies within 1/16 LSB of the transition, it
is the input that tighter settings would move first. A code that falls
while the input rises at the bench's settings now counts as a change too,
because the converter is monotonic over these steps. The telemetry
procedure guesses the edge into code 983 as the negated edge into code
41, which saves one or two conversions at each corner. The two longest
project rows come first among the project rows.

Two more changes were tried and dropped. With ``set xtrtol=7`` the
converter benches keep ngspice's default trtol of 7 instead of the 1 that
XSPICE sets for the whole circuit once a d_cosim device is present. That
took 1.4 times less CPU, but the codes of the convergence bench at
ss_cold wandered over three codes across one LSB of input (406 406 408
406 409 409 407 407 407 407) and one of them moved at the tight settings,
so the benches keep trtol at 1. In the agreement bench, eight inputs at
an ideal converter's code centres in place of the telemetry procedure
saved 17 conversions but reached codes 18 and 1005, where the model read
one code less and one more, and they are not the telemetry procedure's
inputs that the row names, so the bench keeps that procedure. KLU and
Gear integration each took longer than the default sparse solver with
trapezoidal integration on three conversions at tt.

With these changes and the power bench back in the sign-off, ``.ci/run``
took 2375 s in a fresh clone (commit 0d96e49, run C), of which the
converter's sign-off took 2031 s. Its runs took about 14200 s of CPU
together: 4289 s for the five telemetry runs, 2429 s for the six drift
runs, 1872 s for the three trim runs, 1066 s for the power bench and
997 s for the two convergence runs, which now take 474 to 523 s each
instead of about 1250 s. Eight cores need at least 1775 s for that, so
the 30 minutes that CI aims at cannot be reached by packing alone. The
power bench set the end. It started 1140 s into the sign-off, when the
first telemetry, trim and drift runs freed a core, because its row comes
after theirs.

With the widths bench at three corners, the convergence row at ff_hot, the
decision_bias bench and that circuit's run inside the system, agreement
and widths benches, ``.ci/run`` took 2419 s in a fresh clone (commit
dc019dc, run D), of which the converter's sign-off took 1966 s for its
rows and 345 s for its four planted faults; the shell's clock gave 270 min
of user CPU for the whole CI run. With the comparator of note 2.11, the
per-device oxide figure of note 4.18 and the reference_lift row,
``.ci/run`` took 2496 s in a fresh clone (commit 655ce2a, run E), of which
the converter's sign-off took 2000 s for its rows and 388 s for its four
planted faults, which now include a system bench run at each corner for
the decoupling fault; the shell's clock gave 284 min of user CPU.

The cuts of run C were the first attempt at the CI time, and the two
measures dropped then the second. A third attempt cut the work of the
benches without changing a setting or a row:

* The decision_bias circuit brackets 0.375 LSB either side of each ideal
  transition instead of 1.5 LSB, which takes the same five last halvings
  and gives the same figures, and its MSB runs stop after the first
  decision. It takes 21 transient runs instead of 27, and about 0.7 of the
  time.
* The system bench prints the decision bias of its own decision_bias run,
  so the decision_bias bench and its three runs are gone, and VREF's lift
  has a small bench of its own (``reference``, the top_plate and
  comparator_noise circuits), so the decoupling fault no longer runs the
  system bench.
* The offset search of the tester starts from its conversion at zero
  input instead of converting it again, and steps half an LSB from it.
  Each telemetry edge after the first starts one code above the last. An
  offset takes 5 to 7 conversions instead of 8, and the four edges 12 to
  14 instead of 15 to 18 (``tests/test_measure.py`` holds both counts).
* The controller rows come first among the project rows, and the
  controller bench uses KLU (note 1.13).

With these and the new controller bench, ``.ci/run`` took 2133 s in a
fresh clone (commit 9f58b07, run F), of which the converter's sign-off
took 1778 s for its rows and 251 s for its four planted faults, and the
build and tests 104 s. The CI shell's children used 237 min of CPU. The
times of each bench's runs added up are listed in the following table,
each run's wall time on the machine loaded with eight runs (file times of
its run folder). The system and agreement benches run two processes at
once.

.. list-table::
   :header-rows: 1
   :widths: 30 10 16 16 28

   * - Bench
     - Runs
     - Time, all runs (s)
     - Longest run (s)
     - Time-out (min)
   * - telemetry
     - 5
     - 2859
     - 642
     - 30
   * - widths
     - 3
     - 1709
     - 594
     - 90
   * - drift
     - 6
     - 1412
     - 252
     - 30
   * - convergence
     - 3
     - 1099
     - 384
     - 30
   * - trim
     - 3
     - 1005
     - 336
     - 30
   * - power
     - 1
     - 884
     - 884
     - 40
   * - controller
     - 2
     - 847
     - 437
     - 30
   * - agreement
     - 1
     - 704
     - 704
     - 30
   * - frontend
     - 3
     - 699
     - 237
     - 30
   * - startup
     - 3
     - 605
     - 208
     - 30
   * - system
     - 3
     - 485
     - 185
     - 30
   * - comparator
     - 20
     - 275
     - 14
     - 30
   * - comparator_sweep
     - 3
     - 205
     - 70
     - 30
   * - sampling
     - 3
     - 115
     - 39
     - 30
   * - dac
     - 3
     - 104
     - 37
     - 30
   * - reference
     - 3
     - 38
     - 13
     - 30

Every run stayed under half its time-out, the closest being the power
bench at 884 s of 2400 s and the agreement bench at 704 s of 1800 s. The
runs add up to 13046 s, which eight cores need 1631 s for with perfect
packing. The power and agreement rows are among the specification's, which
signoff starts first, and they come after the telemetry, trim, drift,
comparator, front-end and start-up rows, so these two runs start 560 and
752 s in and end at about 1450 s. A schedule of the recorded run times in
signoff's order gives 1779 s against the 1778 s seen, and no order of the
project rows gives less than 1756 s. With the 251 s of the faults and the
104 s of the build, CI needs at least 1986 s for this work, so the 30
minutes stay out of reach until the benches themselves take less, and
``ci_time`` stays on the pending list with this run's 2133 s.

Three more measures were tried and not kept. Device bypass
(``.options bypass=1``) took 29.8 s against 36.1 s for two conversions of
the telemetry deck at tt, at different loads of the machine, but moved
the code at zero input from 511 to 512. KLU in the power bench took 529 s
instead of 797 s, but a flip-flop changed state at a falling clock edge
(note 1.13). The front-end bench's deck stopped after track 5 took 134 s
alone, against 228 to 237 s for the whole run in run F, so its 1 ms reset
hold, which sets the condition of track 6 in the bootstrap_vgs row, takes
a part of it but not most.

1.13 Controller on transistors beyond the Liberty corners
---------------------------------------------------------

The flow times the controller only at ss_n40C_1v60 and ff_n40C_1v95
(note 1.9), and the converter benches run the RTL at zero delay, so
nothing checked the hardened controller at 125 C, 1.62 V or 1.98 V. The
controller bench (``benches/controller.py``) now simulates the flow's
final netlist alone at transistor level, from ``make controller-spice``,
as the power bench feeds it: CLK through a clkbuf_2 from a source behind
1 kOhm with 2 ns edges, RST_N behind 1 kOhm released 214 ns after a
falling edge, and a comparator pattern on CMP behind 1 kOhm with 2 ns
edges, 143 ns into the low half of each compare cycle. Each output drives
the buffers and inverters that the core hangs on it, read from the core's
netlist, or 5 fF for DOUT and DONE. After reset come two whole
conversions, of codes 1010101010 and 0101010101, so that every DOUT, UP
and DN bit and DONE takes both values and CMP changes at every compare
cycle. Icarus runs the RTL on the same pattern, and all 32 output bits
are compared at a quarter and three quarters of every one of the 29
periods, 1856 samples, with a level under 20 % or over 80 % of VDD as a
logic value and anything between as a mismatch. The bench fails when the
pattern leaves an RTL output at one value.

The bench finds each strobe's gate from the netlist as the timing script
does (note 1.7): the first cell with more than one input behind the port,
its pin that the clock port reaches through single-input cells, and its
pin from a flip-flop. Each change of the enable at half the supply is
paired with the rising crossing of the gate's clock pin nearest it. The
hold side runs from that edge to the change and the setup side from the
change to the next falling edge at the gate. ``strobe_margin_ns`` is the
least of both sides over both gates and all changes, four a gate; the
hold side sets it. The bench also prints ``strobe_hold_margin_ns`` and
``strobe_setup_margin_ns``.

The first runs took 650 s of one core at ss_cold, more than the 8 minutes
a corner that CI can spare. The deck has no d_cosim device, and with ``.options
klu`` the same deck took 379 s for 6209 time points against 6220, so the
bench uses KLU (note 1.5 found it stalling only beside d_cosim). ngspice
read ``v(eq)`` in the ``write`` command as a comparison and wrote
nothing, so the deck names each output's node with the suffix ``_out``.

KLU was also tried on the power bench, whose time the controller sets
(5 us of it took 74 s of analysis against 99 s, with the same time points
and the same supply charge within 2e-7). Over the whole bench it took 529 s
instead of 797 s, but the second DONE pulse came one cycle early. In a run
that saved every node, cycle[0] of the counter flipped at the falling
clock edge at 11.07 us, during a step of 0.78 ns that began 0.5 ns after
the clock source's breakpoint, while its own clock pin was still high, so
the state 13 lasted half a cycle. The default solver's run shows no such
flip. The power bench therefore keeps the default solver. The controller
bench would show such a flip as mismatched samples, not as a pass, and
its runs at four corners and at tenfold tighter settings show none.

Runs T1 to T4 were made on 2026-12-26 at commit bacd17a: T1 and T2 with
``signoff sim signoff/brasa.toml controller --corner ss_cold`` (and
``ff_hot``) ``-j 1``, and T3 and T4 with ``make controller-corners``,
which runs the slow corner at 125 C and the fast one at -40 C through
``--at temp``. Each run senses the circuit's temperature from a source on
``temper`` and fails unless it is the corner's. The figures come from the
flow's netlist in the kit's cell netlists, schematic-level cells with no
extracted wiring.

.. list-table::
   :header-rows: 1
   :widths: 26 12 16 16 16 14

   * - Run
     - Mismatches of 1856
     - Hold side, CMPCLK gate (ns)
     - Hold side, EQ gate (ns)
     - Setup side, least (ns)
     - CPU of ngspice (s)
   * - T1: ss_cold (ss, 1.62 V, -40 C)
     - 0
     - 0.5828
     - 0.5717
     - 356.60
     - 387
   * - T2: ff_hot (ff, 1.98 V, 125 C)
     - 0
     - 0.2834
     - 0.2832
     - 356.95
     - 353
   * - T3: ss, 1.62 V, 125 C
     - 0
     - 0.5282
     - 0.5448
     - 356.54
     - 311
   * - T4: ff, 1.98 V, -40 C
     - 0
     - 0.2601
     - 0.2550
     - 357.08
     - 477

The rows ``controller_mismatches`` (at most 0) and
``controller_strobe_margin`` (at least 0 ns) hold at ss_cold and ff_hot:
0 and 0.5717 ns, 0 and 0.2832 ns. For the same netlist with its extracted
wiring, OpenSTA gives hold-side margins of 1.202 and 1.237 ns at
ss_n40C_1v60 and 0.336 and 0.357 ns at ff_n40C_1v95 after the 0.05 ns
uncertainty. On transistors at ss_cold the clock at the EQ gate rises
0.57 ns after the clock source's half-supply point, and the enable
follows it by 0.57 ns. A run takes 6.5 min of one core at ss_cold and
6 min at ff_hot, 12.5 min for the two in the sign-off, and 5 and 8 min
in runs T3 and T4.

Run T5 is T1's deck at reltol 1e-5 and a maximum step of 1 ns
(``signoff sim benches/controller.toml controller --corner ss_cold --at
tightening=10``, as ``make controller-tight`` runs it, on 2026-12-26, with
the bench of commit d5aaf17 before it printed its count of time points).
It took 1192 s of one core for 33121 time points. It gave 0 mismatches,
hold-side margins of 0.5775 ns (CMPCLK) and 0.5885 ns (EQ) and a least
setup side of 356.68 ns. The least margin moved from 0.5717 to 0.5775 ns,
and the EQ gate's by 0.017 ns, so the margins hold to about 0.02 ns at
the bench's settings, 3 % of the least of them, which leaves both rows'
verdicts as they are. The tight run comes close to the 30 minutes that a
sign-off run may take, and would pass them on a loaded machine, so
``benches/controller.toml`` gives it more.

Runs T1 to T4 used the netlist of the project's earlier Verilog-to-SPICE
script. On the netlist that OpenROAD writes (note 1.14), with its tap
cells and its own port order, runs T6 and T7 (``signoff sim`` at ss_cold
and ff_hot, 2026-12-26, on the files of commit c8c9859) gave 0
mismatches and 0.5717 and 0.2832 ns, the figures of T1 and T2, in 373 and
347 s of ngspice. Runs T8 and T9 (``make -j2 controller-corners``, the
same day and files) gave 0 mismatches at ss, 1.62 V, 125 C and at ff,
1.98 V, -40 C, with least margins of 0.5281 ns (CMPCLK gate) and
0.2555 ns (EQ gate), in 314 and 474 s.

1.14 Controller netlist from the flow's own writer
--------------------------------------------------

The power and controller benches simulate the controller from the flow's
final database, which OpenROAD's ``write_cdl`` writes as a subcircuit of
kit cells (``flow/write_cdl.tcl``, run by ``make controller-spice``). The
kit's own SPICE library is the master file, so the port order of every
instance is that of the cells that the benches simulate. This replaced a
project script of 515 lines that read the flow's Verilog with its own
tokenizer. The written netlist keeps the 96 tap cells of the layout, which
hold no devices, and its ports come in OpenROAD's order (buses from bit 0,
then VSS and VDD), which the decks follow.

The power bench gave 5.12398 uW on the new netlist, 3.99119 uW from VDD
and 1.13280 uW from VREF, code 646 at both DONE pulses (S+X, ``signoff
sim signoff/brasa.toml power --corner tt`` on 2026-12-26, on the files
of commit 921f985, 797 s of one core), against 5.12399 uW in CI run E
from the old script's netlist, so the figure moved by less than 1e-5 of
itself.

1.15 Release check
------------------

``signoff run --release`` applies the release bars, under which an open
item fails. It was run on both configurations on 2026-12-26 in the clone
of CI run F (commit 9f58b07), after that run. The converter's run ended
SIGNOFF FAIL, with 36 of its 37 rows passed and its four planted faults
caught (252 s). The one failed row is ``oxide_stress``, at 1.039 of VDD at
ss_cold, 1.020 at tt and 1.015 at ff_hot against 1.0. Its pending row
names the three recorded attempts of note 4.18, but the row is one of the
locked specification rows, so the project cannot give it the
``out_of_reach`` record that would let it stand at a release, and a
release is not cut while it fails. The array's run ended SIGNOFF PASS (DRC,
LVS, extraction, its two rows and its planted layout fault). The pending
items ``oxide_crossings`` and ``ci_time`` are the project's own, and the
release bars do not judge them.

2. Comparator
=============

2.1 No gain before the latch
----------------------------

Without capacitance on the input-pair drains the drains rose in 0.3 ns, so
the latch decided with almost no preamplifier gain and the trim bank, which
acts through those nodes, moved the trip point very little. A 7 x 7 um MIM
capacitor (about 100 fF) on each drain sets the integration time, the gain
and the trim step.

2.2 Search wandered at small inputs
-----------------------------------

At ngspice's default tolerance the comparator bench's bisection saw
decisions that were not monotonic in the input below about 0.5 mV. The
cause was integration error, not the circuit. The bench runs with
``reltol=1e-5``, for about 10 % more CPU time.

2.3 Trim step too small
-----------------------

Trim varactors of 0.42 x 0.15 um gave 0.31 LSB a step. At L = 0.3 um the
step is 0.65 LSB at 27 C typical.

2.4 Comparator power
--------------------

The first input pair, W = 20 um and L = 1 um, took 1.41 uW. W = 10 um and
L = 2 um with a smaller tail take 1.32 uW at typical, with decisions well
under 100 ns at ss_cold. The budget line is 1.0 uW; the total analog power
is well inside the row.

2.5 Comparator input load bent the transfer curve
-------------------------------------------------

With 20 um2 input devices the first converter run at typical read codes
174, 308 and 443 for the inputs of codes 175, 309 and 444, and 715 and 849
for 714 and 848: an error of 1.007 LSB against the 1 LSB row. The input
gates load each top plate with about 170 fF whose value depends on the
top-plate voltage, because the input devices sit near threshold in the
reset phase while the DAC moves. Large early moves then see another
effective capacitance than the small late ones. At 10 um2 (W = 5 um,
L = 2 um), the size the offset budget asks for, the same run at typical
reads every input on its code, with an error of 0.006 LSB.

2.6 Decision errors at -40 C
----------------------------

At -40 C the converter's codes near a transition were not monotonic in
the input. In the sign-off run of 2026-12-24 on the schematics, the codes
around the 40 to 41 transition at ss_cold disagreed over 1.8 LSB and the
telemetry error was 3.28 LSB, against 3 LSB. A residual of -1.95 LSB was
decided high at tt and -40 C, and holding the StrongARM tail low through
reset did not remove the error.

The cause is the simulator's step control, not the circuit. At the default
reltol of 1e-3 and a 10 ns maximum step, the trapezoidal rule sometimes
takes one step of 1 to 4 ns across the start of regeneration. For a
growing exponential a step of more than twice its time constant changes
the sign of the result, so the latch lands on the wrong side. The
converter benches now run at reltol 1e-4 (``benches/brasa_sources.spice``),
and the convergence bench reruns ten inputs an eighth of an LSB apart at
reltol 1e-5 with a 1 ns maximum step (note 2.7).

2.7 Convergence of the converter benches
----------------------------------------

Runs of the converter with ten inputs from -99.94 to -98.81 LSB in eighths
of an LSB (tester mode 6, no mismatch, trim code 0) gave the following
codes. They were made by hand from the sign-off header of each corner,
with other runs sharing the machine, so their CPU times are only good as
ratios.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Case
     - Settings
     - Codes
   * - ss_cold, 0.6 V common mode
     - reltol 1e-3
     - 411 409 409 410 410 409 409 412 (eight inputs)
   * - ss_cold, 0.6 V common mode
     - reltol 1e-4
     - 410 at all eight inputs
   * - ss_cold, 0.6 V common mode
     - reltol 1e-5, 1 ns step
     - 410 at all eight inputs
   * - tt, 0.7 V common mode
     - reltol 1e-3
     - 410 410 409 410 410 410 410 410 (eight inputs)
   * - tt, 0.7 V common mode
     - reltol 1e-4
     - 409 409 410 410 410 410 410 410
   * - tt, 0.7 V common mode
     - reltol 1e-5, 1 ns step
     - 409 409 410 410 410 410 410 410
   * - ss_cold, 0.7 V common mode
     - reltol 1e-4
     - 409 410 410 410 410 410 410 410 410 411
   * - ss_cold, 0.7 V common mode
     - reltol 1e-5, 1 ns step
     - the same codes at all ten inputs
   * - tt, -40 C, 0.7 V common mode
     - reltol 1e-4
     - 409 409 410 410 410 410 410 410 410 410
   * - tt, -40 C, 0.7 V common mode
     - reltol 1e-5, 1 ns step
     - the same codes at all ten inputs

At the default setting the codes wander by up to 3 LSB over one LSB of
input, and at reltol 1e-4 they rise by one code across the span, as a
linear converter must, and match the tenfold tighter run. For seven
conversions at ss_cold and zero input the CPU time was 77 s at reltol
1e-3, 163 s at 1e-4, 246 s at 1e-5 and 206 s with a 1 ns maximum step,
and the ten conversions at 0.7 V took 243 s at reltol 1e-4 against 682 s
at reltol 1e-5 with a 1 ns step.
Breakpoints every 0.5 ns for 45 ns after each falling clock edge, which
keep the step short only where the latch regenerates, took 172 s at
reltol 1e-3. Each breakpoint cuts the next step to a tenth of the interval,
so the windows cost as much as the tighter tolerance everywhere, and the
benches use reltol 1e-4. At zero input the codes alternate between 511
and 512 at every setting, because the equalised top plates start each
conversion at a tie that the previous decision breaks.

2.8 Trim bank on the StrongARM outputs
--------------------------------------

The trim varactors were moved in a copy of the comparator from the input
pair's drains (mid_pos, mid_neg) to the StrongARM outputs (out_pos,
out_neg), and the comparator bench (trim codes -15, 0 and 15, no
mismatch) was run on the copy. The mean step in LSB is shown in the
following table, with the bank on the drains for comparison.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Bank
     - tt, -40 C
     - tt, 27 C
     - tt, 125 C
     - ss_cold
     - ff_hot
     - Spread
   * - outputs, W 0.42 um, L 0.15 um
     -
     - 0.34
     -
     -
     -
     -
   * - outputs, W 0.42 um, L 0.3 um
     -
     - 0.59
     -
     -
     -
     -
   * - outputs, W 0.5 um, L 0.3 um
     - 0.39
     - 0.65
     - 1.13
     - 0.19
     - 1.68
     - 8.8 times
   * - drains, W 0.42 um, L 0.3 um
     - 0.60
     - 0.73
     - 0.88
     - 0.33
     - 1.14
     - 3.5 times

On the outputs the step meets the 0.55 to 0.85 LSB window at 27 C, but it
moves with temperature almost three times as much as on the drains. A part
trimmed at 27 C to the end of the span (15 steps) would move by
15 x (1.13 - 0.65) = 7.2 LSB at 125 C from the step alone, against the
offset drift row of 5 LSB, while the bank on the drains moves it by
2.3 LSB. A likely reason is that the outputs only start to move once the
drains have passed the latch PMOS threshold, so a capacitance there acts
through the latch's own gain, which changes with temperature and corner
far more than the integration on the 100 fF drain capacitors. The bank
stayed on the drains until the integration capacitors were moved to the
outputs with it (note 2.11).

2.9 Drift of a part trimmed far into its span
---------------------------------------------

The offset drift row is held on three mismatch samples whose trim codes
are small. ``make drift-span`` runs the same drift procedure on two
mismatch samples with a differential offset added at the input, so that
the 27 C trim search ends far into the span. Its run of 2026-12-25 on the
schematics at tt, with reltol 1e-4, gave the figures in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 25 25

   * - Added offset
     - Sample
     - Trim code
     - Offset at -40 C (LSB)
     - Offset at 125 C (LSB)
   * - +9.3 mV (3 sigma)
     - 1
     - 19 (+3)
     - -0.64
     - +0.66
   * - +9.3 mV (3 sigma)
     - 2
     - 23 (+7)
     - -1.15
     - -0.09
   * - -25 mV
     - 1
     - 15 (-15)
     - +3.10
     - -0.66
   * - -25 mV
     - 2
     - 11 (-11)
     - +2.41
     - -1.55

The worst case is 3.10 LSB at -40 C at the end of the span, inside the
row's 5 LSB. It follows the fall of the trim step from 0.73 LSB at 27 C to
0.60 LSB at -40 C (note 2.8): 15 steps lose about 2 LSB of correction.

2.10 Midscale step at ff_hot
----------------------------

At ff_hot the telemetry error was 1.005 LSB, inside the 3 LSB row but just
over the 1 LSB that the design aims at everywhere (``signoff sim
signoff/brasa.toml telemetry --corner ff_hot`` on 2026-12-25, schematic,
reltol 1e-4). The three inputs below midscale read one code low and the
three above one code high, and a transition search into codes 510 to 514
found codes 511 and 512 0.148 and 0.219 LSB wide on transistors, against
0.906 and 1.000 LSB on the model. A run at reltol 1e-5 with a 1 ns
maximum step gave the same codes, so it was the circuit, not the step
control.

Cause. The top-plate charge was right: the plates read 2 ns before each
evaluation matched the linear charge model within 0.073 LSB. The error was
in the evaluation. The comparator's kick at the start of each evaluation
reaches VREF through the array and the bottom-plate drivers, and behind the
bench's 500 Ohm with no decoupling VREF lifted by 12 mV within 0.2 ns. The
drivers, about as fast as the kick, carried the lift back onto the top
plates, and the part that the DAC's state turned into a difference moved
the trip point of every decision after the MSB with the sign of the MSB
decision. The reference-lift term of note 5.5 scales with the present
difference of the two sides' capacitance on VREF, about one unit at the
last midscale decision, so it gave the model a gain error and no gap.

The circuit ``benches/decision_bias.sp`` measures this alone: the core
samples an input, decides the MSB and then takes the DAC state of the last
decision next to midscale (DN8 with UP7 to UP0, or UP8 with DN7 to DN0),
and bisections on the input find the top-plate difference at which the MSB
decision and the second decision in each state flip. Copies of it at
ff_hot (reltol 1e-4, made by hand from the sign-off header, 2026-12-25)
with ideal capacitors on VREF gave the following trip points of the
second decision less that of the first.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - VREF inside the macro
     - after a high MSB (mV)
     - after a low MSB (mV)
     - odd part (mV)
   * - no decoupling
     - -1.79
     - +1.68
     - 1.73
   * - 30 pF
     - -0.41
     - +0.14
     - 0.28
   * - 100 pF
     - -0.14
     - -0.33
     - -0.10

The odd part, half the difference of the two, narrows both codes next to
midscale (a negative one widens them). It changes sign between 30 and
100 pF, and at 100 pF the even part, a shift of both, still leaves
0.33 mV after a low MSB, so a larger capacitor buys little. These runs
were at reltol 1e-4, which the last paragraph shows to be some 0.25 mV
off, so the table gives the trend, not the figures.

Fix. ``cells/brasa_reference_decap.sch`` decouples VREF inside the macro
with 47 pF at ff_hot: a MOS capacitor of 500 fingers of 5 x 2 um with
its gate on VREF (39 pF) and 4500 um2 of MIM stacked over it (8 pF), about
7200 um2 in all, more than half the array's 12,942 um2. The model carries
what remains: its decision shift (doc/brasa_model.rst) takes both shifts
from the decision_bias circuit at the same corner, and the reference-lift
term is gone. The project row ``decision_bias`` holds the larger shift at
0.25 LSB at every corner, and the rows ``widths_narrowest`` (0.5 LSB) and
``widths_agreement`` (0.25 LSB) hold the transistor widths of codes 510 to
513 and their agreement with the model.

The shifts need reltol 1e-5. At ff_hot with the decoupling, and with the
front end as it stood before note 4.16, the circuit read -0.412 and +0.248 mV at reltol 1e-4, -0.137 and +0.083 mV at 1e-5
(with the bench's 2 ns maximum step and with a tenfold shorter one alike)
and -0.137 and +0.083 mV at 1e-6, the same to 0.1 uV (copies of the deck,
2026-12-25). A shift of a tenth of an LSB is 0.2 mV on plates near 0.6 V,
which is the size of reltol 1e-4's tolerance, so the bench runs at 1e-5
and its figure is the one that the tenfold tighter run leaves unchanged.
The converter benches stay at reltol 1e-4: the convergence row, now at
every corner with its tight inputs next to the midscale transition, shows
that their codes do not move at 1e-5 (design note 2.7).

With the decoupling and the front end of note 4.17, the widths bench gave
codes 510 to 513 at least 0.906, 0.922 and 0.859 LSB wide at tt, ss_cold
and ff_hot, each within 0.031 LSB of the model at the same corner, to
the bench's 1/16 LSB (``signoff sim signoff/brasa.toml widths`` at each
corner, 2026-12-25; the tt and ss_cold runs were made before the front-end
change of note 4.16 and with the decision_bias circuit still at reltol
1e-4). The sign-off run of CI run D at commit dc019dc gave the same
narrowest widths (0.906, 0.922 and 0.859 LSB) and 0.031 LSB of
difference at every corner, the telemetry error at ff_hot fell from
0.998 LSB in run C to 0.008 LSB, the agreement bench read the
transistors' codes at all eight inputs at tt, and the model's SNDR was
60.94, 61.17 and 60.43 dB at tt, ss_cold and ff_hot. The quarter-scale codes 255, 256, 767 and 768 were
1.000 LSB wide at all three corners, within 1/16 LSB, and within 0.156,
0.031 and 0.094 LSB of the model at tt, ss_cold and ff_hot (``make
widths-quarter``, 2026-12-25, 12.6 min of wall time on three cores). The
planted fault ``tests/faults/decap_on_vdd.patch``, which connects the
decoupling to VDD, gives a decision bias of 0.763 LSB at ff_hot, and
0.098 and 0.055 LSB at tt and ss_cold, where the latch averages over the
lift.

With the comparator of note 2.11 the decision bias no longer shows the
fault. In a CI run of commit aff0a9a it read 0.042, 0.031 and
0.054 LSB at tt, ss_cold and ff_hot with the patch applied, the same as
without it to 1e-4 LSB, and the fault check failed. The integrating
outputs and the current-limited tail no longer carry VREF's lift into the
decisions with the sign of the MSB, although the lift itself is still
there: the system bench on the patched copy reads 1.65 mV over the
integration window at ff_hot (``signoff sim signoff/brasa.toml system
--corner ff_hot``, 2026-12-25), against 0.10, 0.04 and 0.18 mV with the
decoupling in that CI run. The project row ``reference_lift`` holds that lift to
0.59 mV (0.25 LSB) at every corner, and the planted fault is now judged
by it. The row's figure now comes from the reference bench, which runs
only the top_plate and comparator_noise circuits (note 1.12). In CI run F
the patched copy read 1.65 mV at ff_hot and 0.15 mV at the lowest corner,
so the fault was caught, and the four fault checks took 251 s.

2.11 Trim bank on the integrating outputs
-----------------------------------------

The trim bank is placed on the StrongARM outputs (out_pos, out_neg), as
the specification words it. The two 7 x 7 um MIM integration capacitors
of note 2.1 are placed on the outputs with it, and the drains keep only
their device and wire capacitance. The tail is a W = 1 um, L = 1 um
device that limits the current, in place of the 10 um switch, and the
varactors are twice as wide as on the drains (W 0.84 um, L 0.3 um, with
1, 2, 4 and 8 units a side).

The design follows from the likely cause of the spread in note 2.8. With
the integration capacitors on the drains, the outputs move only once the
drains have passed the latch PMOS threshold. By then the input difference
has been integrated on the drains and reaches the outputs with the drain
stage's gain, while a capacitance on the outputs acts through the
outputs' own integration alone. The step of a bank on the outputs is then
the step on the drains divided by that gain, which grows with the
threshold and with the input pair's gm/I, and both fall as the
temperature rises. With the capacitors on the outputs the drains rise at
once to a PMOS gate voltage above the outputs, and the outputs are the
integrating nodes. The step then depends on the bank's share of the
output capacitance and on the pair's I/gm, as it did on the drains.

Two designs were recorded. Design A moves the integration capacitors to
the outputs and keeps the 10 um tail switch and the varactors of the
bank on the drains (W 0.42 um). Design B, the one described above, adds
the current-limiting tail. Their figures are given in the following
table, each from one of these runs on the schematic on 2026-12-25:

- sweep: ``signoff sim signoff/brasa.toml comparator_sweep --corner
  CORNER -j 1`` at tt, ss_cold and ff_hot
- temperatures: ``signoff sim signoff/brasa.toml comparator --corner tt
  --samples 0 --at temp=-40,125 -j 1``
- span: ``signoff sim signoff/brasa.toml comparator --corner tt -j 4``,
  three sigma of 20 mismatch samples
- drift-span: ``make drift-span``
- drift: ``signoff sim signoff/brasa.toml drift --corner tt -j 3``, the
  worst of three samples at -40 C and 125 C
- noise: ``signoff sim signoff/brasa.toml comparator_noise --corner
  CORNER -j 1``
- system: ``signoff sim signoff/brasa.toml system --corner CORNER -j 1``
- bias: ``signoff sim signoff/brasa.toml decision_bias --corner ff_hot
  -j 1``

.. list-table::
   :header-rows: 1
   :widths: 40 22 22 16

   * - Figure
     - Design A
     - Design B
     - Run
   * - Trim step at tt, ss_cold, ff_hot (LSB)
     - 0.777, 0.329, 1.481
     - 0.727, 0.350, 1.186
     - sweep
   * - Trim step at tt, -40 C and 125 C (LSB)
     - 0.628, 1.008
     - 0.613, 0.873
     - temperatures
   * - Monotonic at tt, ss_cold, ff_hot
     - 1, 1, 1
     - 1, 1, 1
     - sweep
   * - Raise and lower at tt (LSB)
     - 11.68, 11.63
     - 10.88, 10.93
     - sweep
   * - Raise and lower at ss_cold (LSB)
     - 4.91, 4.96
     - 5.28, 5.23
     - sweep
   * - Raise and lower at ff_hot (LSB)
     - 22.24, 22.19
     - 17.77, 17.81
     - sweep
   * - Decision at tt, ss_cold, ff_hot (ns)
     - 8.94, 29.08, 5.97
     - 28.05, 75.10, 19.64
     - sweep
   * - Held at tt, ss_cold, ff_hot
     - 1, 1, 1
     - 1, 1, 1
     - sweep
   * - Hysteresis at tt, ss_cold, ff_hot (LSB)
     - -0.0002, 0.0066, 0.0033
     - 0.0000, 0.0000, 0.0000
     - sweep
   * - Offset over the half-span, three sigma
     - -0.348
     - -0.397
     - span
   * - Worst offset at -40 C and at 125 C far into the span (LSB)
     - +2.41, -3.55
     - +2.10, -2.13
     - drift-span
   * - Worst offset drift of the row's samples (LSB)
     - -0.90
     - -0.74
     - drift
   * - Noise at tt, ss_cold, ff_hot (uV rms)
     - 496, 384, 610
     - 390, 314, 446
     - noise
   * - Integration window at tt, ss_cold, ff_hot (ns)
     - 1.14, 3.37, 0.65
     - 5.56, 12.01, 3.80
     - noise
   * - Model SNDR at tt, ss_cold, ff_hot (dB)
     - 59.30, 60.03, no value
     - 60.01, 60.44, 59.65
     - system
   * - Decision bias at ff_hot (LSB)
     - 0.153
     - 0.056
     - bias

Design A failed at ff_hot. Its outputs reach a tenth of the supply
0.65 ns after the clock edge, and the system bench refuses a window
shorter than the 1 ns at which its reference-lift table starts, so the
sndr row has no value there. The cause is the short window. Nothing
delays the outputs once the drains carry no capacitor, and behind the
10 um tail switch the pair charges them within a nanosecond at ff_hot.
The fix is design B's tail, which limits the current and lengthens the
window to 3.80 ns at ff_hot. It also brings the step close to that of
the bank on the drains in note 2.8 (0.60, 0.73 and 0.88 LSB at -40 C,
27 C and 125 C, 0.33 LSB at ss_cold and 1.14 LSB at ff_hot). With the
varactors of design A the limited current halved the step (0.375 LSB at
27 C in a trial run), so design B's varactors are twice as wide.

Design B is the better of the two and holds every trim and comparator
row. At tt the step moves 1.42 times from -40 C to 125 C, against 1.61
times for design A, 1.47 times for the bank on the drains and 2.9 times
in note 2.8. Across the corners it spreads 3.4 times, against 4.5, 3.5
and 8.8 times.

Its costs are the decision and the noise estimate. The decisions take
28.1 ns at tt and 75.1 ns at ss_cold, against 7.3 ns at tt with the bank
on the drains and the project's 100 ns row. The noise deck reads 390, 314 and
446 uV rms at tt, ss_cold and ff_hot, against 191, 117 and 313 uV for the
bank on the drains, and the model's SNDR falls from 60.94, 61.17 and
60.43 dB in run D to 60.01, 60.44 and 59.65 dB. Note that the deck was written
for integration on the drains. It holds the drains through 1 kS at their
mid-window voltage, 737 mV at tt against 353 mV, where the latch PMOS
conducts, and the hold then counts that device's noise as if the drains
were a low-impedance node. Its figure for this design was not checked
another way.

At ff_hot, where the decision is fastest, a copy of design B's sweep deck
at reltol 1e-6, made by hand from that run's deck, gave the same step of
1.1858 LSB, raise and lower within 0.004 LSB, a decision of 19.83 ns
against 19.64 ns, and trip points within the search's last move of
62.5 uV. The copy of design A's deck gave the same agreement.

``make drift-span`` gave the figures in the following table. At -25 mV
the search ended at codes 12 to 14, short of the end of the span, so the same
procedure was also run at -29 mV for design A and at -27 mV for design B
(``signoff sim signoff/brasa.toml drift --corner tt --samples 2 -j 4
--at input_offset=OFFSET``, with -j 2 for design B).

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 10 10 12 10 10

   * - Added offset
     - Sample
     - A code
     - A, -40 C (LSB)
     - A, 125 C (LSB)
     - B code
     - B, -40 C (LSB)
     - B, 125 C (LSB)
   * - +9.3 mV
     - 1
     - 22 (+6)
     - -0.90
     - +0.30
     - 21 (+5)
     - -0.63
     - +0.21
   * - +9.3 mV
     - 2
     - 21 (+5)
     - -0.79
     - +0.71
     - 21 (+5)
     - -1.09
     - -0.09
   * - -25 mV
     - 1
     - 12 (-12)
     - +2.21
     - -3.55
     - 14 (-14)
     - +2.01
     - -2.13
   * - -25 mV
     - 2
     - 13 (-13)
     - +2.41
     - -2.98
     - 13 (-13)
     - +2.10
     - -1.63
   * - -29 mV (A), -27 mV (B)
     - 1
     - 14 (-14)
     - +2.71
     - -3.83
     - 15 (-15)
     - +2.30
     - -2.09
   * - -29 mV (A), -27 mV (B)
     - 2
     - 15 (-15)
     - +2.87
     - -3.23
     - 14 (-14)
     - +2.41
     - -1.59

For design B the worst case is +2.41 LSB at
-40 C, inside the specification's 5 LSB, and at code 15 the offset moves
by +2.30 LSB at -40 C and -2.09 LSB at 125 C. The bank on the drains
moved by +3.10 and -0.66 LSB at code 15 (note 2.9), and design A by
+2.87 and -3.23 LSB.

With the planted fault ``tests/faults/trim_sign_backwards.patch``
applied, design B's sweep at tt read -10.88 and -10.93 LSB for raise and
lower and 0 for monotonic. At the five crossings of ``make crossings``
(run with ``CROSSING_BENCHES=comparator_sweep`` on 2026-12-25) design B
decides in 23.6 to 61.6 ns, the slowest at ss, 1.62 V, -40 C with low
passives, holds its decision, stays monotonic and raises and lowers the
trip point by 6.3 to 14.8 LSB. Its step there is 0.42 to 0.99 LSB, outside
the 27 C window at three of them, as for the bank on the drains in note
4.15.

3. DAC
======

3.1 No model for a short low-threshold PMOS
-------------------------------------------

A driver sized in pfet_01v8_lvt at L = 0.15 um found no model bin (the
shortest lvt length is 0.35 um). The driver uses pfet_01v8 at W = 3 um,
which settles the 128-unit half to 0.25 LSB in 47 ns at ss_cold.

3.2 Extracted unit over 10 fF at ss_cold
----------------------------------------

With 1.85 um units the extracted unit read 10.49 fF at ss_cold. Magic
adds 0.64 to 0.71 fF from each bottom plate to TOP, nearly all of it the
top-plate metal4 counted against the metal3 plate through the capacitor,
and the schematic's 9.79 fF left no room for it. The unit is now drawn at
1.75 um, which extracts to 7.88, 9.54 and 6.46 fF at tt, ss_cold and
ff_hot.

3.3 Via4 refused on the capacitor contact
-----------------------------------------

Magic does not stack via4 on a MIM contact (512 errors). The top plates
are joined on metal4, with via4 only beyond the last active row.

3.4 Via1 enclosure on narrow tracks
-----------------------------------

The 0.14 um metal1 tracks gave 5,216 via.5a errors. Each via now sits on a
metal1 pad of 0.32 x 0.26 um.

3.5 Open B0 read as a valid unit
--------------------------------

With B0 open the array bench read a unit near 0 fF, which a row with only
a maximum passes. The bench now prints no unit figure below 1 fF.

3.6 Weight errors of the extracted array
----------------------------------------

On the first drawn array the dac bench read weight errors up to 0.080 LSB
at tt (B8B +0.080, B8A -0.059, B5B -0.059), 0.063 LSB at ss_cold and
0.097 LSB at ff_hot, against 0.003 LSB on the schematic array and the
project's row of 0.02 LSB. The extracted coupling from each bottom plate
to TOP differed from net to net by up to 0.07 fF a unit.

Cause. Extractions of the array with its bottom-plate wiring left out, one
node a unit, gave a map of the coupling to TOP by site: 4 aF below the
mean inside the array, 59 aF above it on the last active row (the via4
landings and metal5 above it), 28 aF above it on the first row (the
strap's wide end) and 88 aF below it on the last active column, whose
bottom-plate metal4 has no top plate to its right. With the wiring drawn,
extractions with the trunks left off (one node a net and row) showed the
metal1 tracks in the outer slots coupling to the straps where they pass
beneath them, up to 0.5 fF a track on the last active row, within the
8 um halo of the metal5 above. The nets that hold the edge sites and the
outer tracks read high or low accordingly.

Fix, each step checked by an extraction of its own:

- the strap is 1.18 um wide all along, as wide as the via4 landing, so
  the first and last rows see the same metal4 as the others;
- a metal2 strip on VSS under the straps, and metal4 plates on VSS in
  the gaps between rows beside the straps, screen the tracks and stubs;
  the bottom-plate stubs move 0.5 um away from the capacitor to make room
  for the strip;
- the ring rows stand 4 um further from the active rows, so the via4 and
  metal5 of the top plate are farther from the last active row. The
  worst weight error estimated from the extracted couplings, against a
  unit of 7.8 fF, was 0.027, 0.020, 0.018 and 0.014 LSB for 0, 2, 3 and
  4 um. Via4 and metal5 above every gap instead made it worse (0.036 LSB
  in the same estimate), because their fringe reaches the tracks of every
  row;
- for the last active column, a metal4 line on VSS between all columns
  first stood between each unit's bottom-plate metal4 and the next
  column's top plate. It worked (0.014 LSB in the estimate) but added
  0.26 pF from TOP to VSS with the other shields (array_pf 4.33 pF at tt,
  from 4.11), about 5 % more gain error. The odd columns are now mirrored
  instead, so columns pair bottom-plate side to bottom-plate side, 6.0 um
  apart with a VSS line between the two metal4 strips, and plain side to
  plain side, 3.3 um apart, across the pairs. No bottom plate faces a top
  plate of another column, the last active column included, and TOP sees
  0.17 pF to VSS in all (0.011 LSB in the estimate).

The cell is 169.6 x 76.3 um (12,942 um2), against 174.4 x 68.3 um before.
The top-plate capacitance is 4.18 pF at tt (4.11 before), and less of it
switches, so the gain error of the telemetry bench grew from 2.12 % to
4.78 % at tt and from 1.99 % to 5.64 % at ff_hot (sign-off runs of
``.ci/run`` at commits 85d1291 and 3459ec9). The shields also add
bottom-plate capacitance to VSS, which slows the DAC's settling at tt from
33.6 to 39.8 ns, against 300 ns a cycle.

The dac bench also stepped its plates 150 ns apart. At ss_cold the plates
that a step couples to through the bottom-plate wiring were still
recovering when the next window opened, which moved up to 0.03 LSB of
charge from one capacitor's window into the next (B7A -0.033 LSB on an
intermediate layout; the schematic array, without that coupling, read
0.005 LSB). The steps are now 300 ns apart, which gave 0.011 LSB at
ss_cold on that layout against 0.033.

Result (``signoff sim signoff/brasa.toml dac`` at each corner, extracted
array, 2026-12-25): 0.0109 LSB at tt, 0.0092 LSB at ss_cold and
0.0127 LSB at ff_hot (B6B high and B5B low at every corner), against
0.02. The row is met.

3.7 Weight errors at mismatch seeds
-----------------------------------

``make weights-mismatch`` ran the dac bench at tt with mismatch on ten
fixed seeds on 2026-12-25, on the schematic array of 1.85 um units before
the layout was drawn (``benches/weights_mismatch.toml``, outside CI). The
worst weight error of each seed, in LSB, is shown in the following table.

.. list-table::
   :header-rows: 1

   * - Seed
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
   * - Worst
     - 0.026
     - 0.042
     - 0.025
     - 0.036
     - 0.014
     - 0.020
     - 0.016
     - 0.034
     - 0.042
     - 0.071

The largest errors are on B8B, B7A and B7B. Six seeds exceed 0.02 LSB,
because a 128-unit half already has about 0.027 LSB of sigma from the
unit's 0.24 % mismatch. The row holds the nominal weights only, and the
model will take the weights of the extracted array from this bench.

4. Front end
============

4.1 False overstress from trapezoidal ringing
---------------------------------------------

Trapezoidal integration put false ringing of up to 120 mV on TRACK and
2.7 V on floating stack nodes, which the oxide figure read as overstress.
The front-end benches use gear integration with ``reltol=1e-4``.

4.2 Delay inverters kicked their nodes
--------------------------------------

Long-channel delay inverters (L = 2 um) kicked internal nodes to -0.5 V
and overshot TRACK. The delay is now a poly RC between minimum-size
inverters.

4.3 Precharge device above the supply
-------------------------------------

A precharge NMOS gated by TRACK saw 2.9 V at the start of hold, because its
drain followed the boosted gate. It now sits behind the gate-discharge
guard.

4.4 Bootstrap capacitor's bottom plate below ground
---------------------------------------------------

At the start of track the bootstrap capacitor charged the switch gate while
its bottom plate still floated, which pulled that plate to -0.4 V and
overstressed the kick and lift devices. The gate is now precharged from VDD
first, the capacitor is connected about 1.5 ns later, and the lift device
is cascoded.

4.5 Base reset fired at hold for high inputs
--------------------------------------------

The reset of the bootstrap capacitor's bottom plate, gated by the pass
gate, fired at the start of hold for high inputs while the switch was still
on, and cost 1 LSB of sampling error. It is now gated by a delayed hold.

4.6 Cross-current at the start of hold
--------------------------------------

Current through the pass PMOS at the start of hold disturbed the top plate.
The pass device was made weaker, the gate discharge stronger, and the
follower weaker.

4.7 Pull-up leakage at ff_hot
-----------------------------

The pull-up on the pass gate leaked 100 nA at ff_hot and moved the tracked
input by 1 mV. It is now W = 0.6 um, L = 0.3 um.

4.8 Stiff source overstressed the switch at power-up
----------------------------------------------------

A 1.2 V step onto a 0 V top plate from a 10 Ohm source drove the switch's
gate to 1.03 VDD above the top plate. A 3.5 x 3.5 um MIM capacitor from
the gate to VSS now trims the boosted drive to 0.90 to 0.96 VDD, which
leaves room for the drop across the switch.

4.9 Slow start at ss_cold
-------------------------

At ss_cold the gate drive was only 0.18 VDD 100 ns into track. The kick
device is a low-threshold PMOS; at W = 1 um it leaked 1.3 uA at ff_hot, so
it is W = 0.5 um, L = 0.5 um (the shortest low-threshold PMOS length with a
model is 0.35 um).

4.10 Switching kicks past the rails
-----------------------------------

The oxide figure stays at 1.002 to 1.003 VDD at every corner, against a
limit of 1.0. The bootstrapped switch itself stays at or below 0.99 VDD,
also with the 10 Ohm source. What remains is a few mV of switching kick
past the rails on devices that see the full supply by design (inverters,
the base reset, the charge PMOS), and the kit buffer on TRACK and EQ, which
overshoots its own rail by 21 mV. The row stays open.

4.11 What sets the oxide figure
-------------------------------

The frontend bench printed the device and the instant that set the oxide
figure. The figure held each value for 1 ns, and the hold was taken over
the greatest voltage of all devices, so kicks on different devices that
followed each other within 1 ns counted together. This note said that
chains of such kicks set the figure and that no single device was held
past the supply. That was wrong. Taken device by device with the same
hold (note 4.18), the design of note 4.17 held MN5 of the stiff front end
at 1.0059 VDD at tt and 1.0328 at ss_cold, and only at ff_hot did a chain
set the bench's 1.0012, where no single device passed 1.00015. Before the
changes of note 4.12, in schematic runs at reltol 1e-4, the
figure was set by xsoft MC11 at tt (1.0020, 3.6 ns after TRACK rises),
xstiff MC8 at ss_cold (1.0032, 3.0 ns after TRACK falls), xsoft MC11 at
ff_hot (1.0010) and xstiff MN5 at ss, 1.62 V, -40 C with low passives
(1.0058, 3.4 ns after the first rise). At that crossing the gate precharge
reaches only 0.67 V before the kick. The fast fall of settle_n then pulls
the base and boost nodes down by 18 to 37 mV through the gate capacitance
of MP9 and MN9, and the charge gate follows the base through MP14 while
the pass gate is still high. In the same nanosecond the rise of
track_late kicks hold_late and settle_n up to 29 mV above VDD. At the start
of hold the base dips to -0.19 V for about 0.5 ns, because the gate is
discharged while the capacitor is still connected, and the 1 ns hold
removes that dip.

4.12 Three attempts at the oxide figure
---------------------------------------

Each attempt builds on the one before. The figures in the following table
are schematic runs of the frontend bench at reltol 1e-4, with the crossing
at ss, 1.62 V, -40 C and low passives in the last column.

.. list-table::
   :header-rows: 1
   :widths: 8 48 11 11 11 11

   * - Attempt
     - Change
     - tt
     - ss_cold
     - ff_hot
     - Crossing
   * - none
     -
     - 1.0020
     - 1.0032
     - 1.0010
     - 1.0058
   * - 1
     - RC1 from L = 19.1 um to 38.2 um, so the delay goes from 1.5 ns to
       3 ns and the kick waits for the precharge
     - 1.0021
     - 1.0022
     - 1.0009
     - 1.0059
   * - 2
     - MC7, MC8, MC11 and MC13 to W = 0.84 um, MC12 and MC14 to
       W = 1.68 um
     - 1.0012
     - 1.0021
     - 1.0009
     - 1.0031
   * - 3
     - MC7 back to 0.42 um, MC8 to 1.26 um, MP14 and MN14 to L = 1 um
     - 1.0029
     - 1.0044
     - 1.0009
     - 1.0044

Attempt 1 halved the base dip at the kick, but the kick on hold_late at the
same edge (MP4) took its place. Attempt 2 lowered the figure at tt and at
the crossing. Attempt 3 held the charge gate less firmly and was taken
back, so the design keeps attempt 2. The figure still moved by 2e-4 VDD
against a run ten times tighter, so the bench now runs at reltol 1e-5.
There the figures are 1.0014 (tt), 1.0015 (ss_cold) and 1.0006 (ff_hot),
and a run at reltol 1e-6 with a 5 ns step agrees within 2e-5 VDD. The
gate drive stays at 0.895 VDD or more, and the sampling error at ss_cold
is 0.151 LSB. The row stays open.

4.13 Lost co-simulation step at power-up
----------------------------------------

At ff_hot both start-up stages logged "XSPICE time is behind vtime" and
"Error: time reversal" at 4.65 us and still exited with 0. The supply is
0.52 V there, and the buffered clock first crosses the 0.5 V threshold of
the input bridge, so the controller toggles EQ under reset. ngspice
rejected a step after d_cosim had run the controller forward, and d_cosim
cannot take a step back. The message depends on the step sequence: it
went away with the bridge threshold at 0.9 V, with the clock held until
12 us, and at reltol 1e-4, and every variant read the same codes (991 and
32). The stage runner now fails on such lines. With the extracted array
and reltol 1e-4 the start-up stages run clean at ff_hot but log the same
lines at tt and ss_cold (at 5.73 us at tt), with 993 at every conversion.
The bench with the clock held until 12 us, after the ramp, ran clean at
every corner and read the same codes (993 and 30 at tt), and stood in as a
row while the startup row stayed on the pending list.

Fix. Under reset the controller's EQ followed the clock, so EQ was its one
output that switched while the supply ramped, and each of its edges is an
event that d_cosim hands to ngspice at the event's own time. The message
came at such an edge (XSPICE 5.72855 us, Cosim 5.72866 us at tt). EQ now
stays high under reset, so the comparator is held equalised and no output
of the controller switches during the ramp. With the paired-column array
(note 3.6) the old controller still logged the message at tt at the same
instant, and the new one runs clean at all three corners (``signoff sim
signoff/brasa.toml startup`` at tt, ss_cold and ff_hot on 2026-12-25,
first and settled codes 1005 and 18 at tt, 1003 and 20 at ss_cold, 1009
and 14 at ff_hot, 0 LSB). The startup row is met, and the late-clock
stand-in and its bench are removed.

4.14 Sampling error read zero without a step
--------------------------------------------

The sampling bench compared the held difference with the source at the
same instant, so a source that never stepped read 0 LSB. The error is now
printed only after a step of more than 2.3 V.

4.15 Crossings of the ranges
----------------------------

``make crossings`` runs the block benches at five crossings of the
specification's ranges beyond the three signed-off corners, each with
vref at 1.2 V. The figures in the following table come from its runs of
2026-12-25 on the schematics. The start-up runs were made at the
converter's earlier reltol of 1e-3, the frontend runs at the bench's
reltol of 1e-5, and the dac runs before its weight figures were added.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 14

   * - Figure
     - ff, 1.62 V, 125 C
     - ss, 1.62 V, -40 C, low R and C
     - ff, 1.98 V, 125 C, high R and C
     - ss, 1.62 V, 125 C
     - ff, 1.62 V, -40 C
   * - Start-up error (LSB)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Comparator decision (ns)
     - 7.2
     - 23.9
     - 4.4
     - 13.0
     - 10.6
   * - Trim step (LSB)
     - 0.82
     - 0.40
     - 0.93
     - 0.62
     - 0.54
   * - Trim raise and lower (LSB)
     - 12.3, 12.3
     - 6.1, 6.0
     - 14.0, 14.0
     - 9.4, 9.3
     - 8.2, 8.1
   * - Hysteresis (LSB)
     - -0.003
     - 0.000
     - -0.000
     - -0.003
     - 0.000
   * - Gate drive (VDD)
     - 0.900
     - 0.896
     - 0.891
     - 0.902
     - 0.902
   * - Oxide (VDD)
     - 1.0014
     - 1.0050
     - 1.0005
     - 1.0041
     - 1.0017
   * - Sampling error (LSB)
     - 0.31
     - 0.21
     - 0.25
     - 0.20
     - 0.24
   * - Unit capacitor (fF)
     - 6.46
     - 6.46
     - 9.79
     - 9.79
     - 6.46

Every block works at every crossing, the comparator holds its decision and
its trim stays monotonic. The oxide figure misses its limit at all five,
as at the signed-off corners (notes 4.11 and 4.12), and stands on the
pending list. The trim step is outside its 27 C window at three crossings,
where the row is not held.


4.16 Held top plates leaked at ff_hot
-------------------------------------

With the front-end benches loaded as the core loads the top plates (the
comparator and the 15 fF wire estimate) and driven over the whole input
range that the datasheet allows, -0.1 to 1.3 V on each plate, the sampling
bench's droop of the held difference over one conversion's compare cycles,
with every DAC driver held at reset, was 0.755 LSB at ff_hot, against the
0.25 LSB of the project row ``sampling_droop`` (``signoff sim
signoff/brasa.toml sampling --corner ff_hot`` on 2026-12-25); at tt and
ss_cold it was 0.006 and 0.001 LSB.

Cause. A plate held at -0.1 V is the source of every NMOS on it, so the
equaliser (W = 2, L = 1), whose gate is at 0 V in hold, conducts at VGS =
0.1 V across the 1.4 V between the plates, and the plate's drain junctions
are forward-biased by 0.1 V. Operating points of the front end and the
comparator at ff_hot with the plates held at -0.1 and 1.3 V gave 0.76 nA
into the low plate and 0.41 nA out of the high one; with the equaliser
shorted out, 0.07 and 0.01 nA. With the low plate at 0 V instead, the
equaliser alone passed 0.02 nA.

Attempts, each a copy of the bench at ff_hot with the cell edited in its
netlist:

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Change
     - Droop (LSB)
   * - equaliser W = 0.42, L = 4
     - 0.240
   * - two equalisers W = 0.42, L = 1 in series
     - 0.259
   * - the same, and the sampling switches in two fingers with the top
       plate on the shared middle drain
     - 0.197
   * - two in series W = 0.42, L = 2, two-finger switches
     - 0.179
   * - one equaliser W = 0.42, L = 4, two-finger switches
     - 0.177
   * - one equaliser W = 0.42, L = 8, two-finger switches
     - 0.111
   * - PMOS equaliser, gate at VDD in hold, two-finger switches
     - 0.006

The series pair does not help, because its middle node follows the low
plate and the upper device conducts at about the same VGS. The PMOS
equaliser does not leak, but in hold its gate at VDD stands 2.08 V above a
plate at -0.1 V for the whole conversion, beyond the oxide's supply, so it
was not kept.

Fix. One equaliser of W = 0.42, L = 8 and sampling switches of two fingers
with the top plate on the middle drain: 0.111 LSB at ff_hot, 0.003 at tt
and 0.001 at ss_cold (sampling bench at each corner, 2026-12-25). The
equaliser is then slow: at ss_cold it left 0.76 V of a 1.2 V difference at
the end of EQ. The track phase's 8.8 time constants at ss_cold take even
a whole full-scale step from the previous sample down to about 0.2 LSB, and
the sampling bench's error at ss_cold fell from 0.160 to 0.157 LSB, so the
equaliser is kept for tt and ff_hot, where the track is slower.

4.17 Equaliser gate above a plate below ground
-----------------------------------------------

The slow equaliser of note 4.16 raised the frontend bench's oxide figure to
1.046 at ff_hot, 1.051 at tt and 1.058 at ss_cold (device MEQ, ``signoff
sim signoff/brasa.toml frontend`` at each corner, 2026-12-25). Its gate
rises to VDD at the start of EQ while a plate still holds -0.1 V, and a
slow equaliser leaves that plate below ground for most of the phase.

Fix. The equaliser's gate is driven by an NMOS follower from EQ, so it
rises to VDD less a threshold and stays within VDD of a plate at -0.1 V,
and an NMOS gated by EQ's inverse discharges it. The follower leaves the
equaliser weaker still at ss_cold, where note 4.16 shows that it is not
needed. With it, the oxide figure is 1.0012 at ff_hot, 1.0059 at tt and
1.0327 at ss_cold, set by the stiff front end's MP10 and MN5 at the start
of the first track with its inputs at 1.3 and -0.1 V; the droop and the
sampling errors are unchanged (0.111, 0.003 and 0.001 LSB of droop; 0.339,
0.231 and 0.157 LSB of error at ff_hot, tt and ss_cold). These droops
hold with the DAC at reset, as the sampling bench keeps it, and not in a
conversion (datasheet section 5). Before the benches spanned -0.1 to 1.3 V
the oxide figure was 1.0006, 1.0014 and 1.0015 (note 4.11); the oxide row
stays on the pending list.

4.18 Oxide stress device by device
----------------------------------

The frontend bench writes the stress of each of its 98 devices to
``stress.raw``, and its post script, ``measure/oxide_stress.py``, takes
each device on its own. For each it prints the peak, the time spent above
the supply by more than the figure's resolution, and the held stress, the
greatest level that the device keeps without a break for the hold, with
the record taken as linear between the simulator's points. The bench's
figure is the greatest held stress of any device. Every device's line is
in the run's ``post.log``.

Hold. The bench was run at its reltol of 1e-5 and at 1e-6, with the same
design, at tt and ss_cold (``signoff sim signoff/brasa.toml frontend`` and
the same deck at reltol 1e-6, schematic, 2026-12-25). The greatest unheld
peaks of the two runs agree within 2e-4 of the supply, and so do their
figures at every hold from 0.001 to 1 ns, so no hold is needed against
numerical ringing. The bench holds each device for 0.01 ns, below the
0.1 ns edges of the kit buffers, and prints its figure to 1e-3 of the
supply. At each corner the figure lies within 3e-4 of the supply below the
greatest unheld peak, which is all that the hold hides.

Causes. With the hold this short, the figure follows the fastest kicks of
each device. At the start of hold the gate is discharged while MP6 still
joins the capacitor to it, so the floating base dips below the input and
MN9 and MP9, whose gates go to VDD at once, see it (1.17 VDD at tt and
ss_cold). At the start of track the precharged gate turns MP2 on against
the base reset, and at ss_cold the slow kick then leaves the base below
0 V while the charge gate follows it, so MN5 and MP5 see 1.03 VDD for
several nanoseconds. The kit buffer on EQ overshoots its rail by 81 mV for
0.1 ns at ss_cold, and the EQ inverter's output eq_n overshoots by 100 mV
when EQ rises. track_late overshoots by 2 to 3 mV for a whole nanosecond
while delay_out ramps, as note 4.11 found.

Attempts. Each of the following was run on a copy of the bench cut to its
first 25 us (tracks 0 to 2, both ends of the input range on each side) at
each corner, and read device by device at a hold of 1 ns and of 0.01 ns.
The figures in the following table are ratios of the supply.

.. list-table::
   :header-rows: 1
   :widths: 8 40 9 9 9 9 9 9

   * - Attempt
     - Change
     - tt, 1 ns
     - ss_cold, 1 ns
     - ff_hot, 1 ns
     - tt, 0.01 ns
     - ss_cold, 0.01 ns
     - ff_hot, 0.01 ns
   * - none
     - design of note 4.17
     - 1.0059
     - 1.0328
     - 1.0002
     - 1.172
     - 1.174
     - 1.156
   * - 1
     - lift MP10, MP11 to W = 1.5, L = 0.15 um; MC6 to W = 1.68 um
     - 1.0033
     - 1.0320
     - 1.0003
     - 1.043
     - 1.081
     - 1.026
   * - 2
     - 1, with kick MP9 to W = 1, L = 0.35 um, MP6 to L = 0.15 um,
       MP2 to W = 0.5 um, reset MP3, MP4 to W = 2 um, MC7, MC8 to
       W = 1.68 um
     - 1.0009
     - 1.0016
     - 1.0001
     - 1.081
     - 1.109
     - 1.039
   * - 3
     - 2, with the base reset held through the kick by a second reset
       device on an RC-delayed copy of settle_n
     - 1.0009
     - 1.0019
     - 1.0002
     - 1.097
     - 1.122
     - 1.055
   * - kept
     - 1, with MP2 to W = 0.5 um, reset MP3, MP4 to W = 2 um, an RC
       filter (5 kOhm poly, 2 x 2 um MIM) on EQ and a 4 x 4 um MIM on
       eq_n
     - 1.0008
     - 1.0015
     - 1.0003
     - 1.020
     - 1.039
     - 1.015

The stronger lift of attempt 1 raises the pass gate sooner at the start
of hold and cuts the dip's stress from 1.17 to 1.04 VDD at ss_cold, which
leaves the EQ kicks on top. Attempt 2 ends
the kick before the base leaves 0 V at ss_cold and removes the long stress
on MN5, but its wider kick device still conducts while the lift rises at
the start of hold and deepens the dip, and attempt 3, whose added inverter loads settled,
deepens it further. The kept design takes from attempt 2 only the narrow MP2
and the wide reset, which hold the base at 0 V against the precharged gate
without the stronger kick, and filters EQ. Variants with the discharge
gated by a NOR of TRACK and settled, with no precharge, with the reset
enabled by settle_n or by delay_out, and with the NAND's inputs swapped
were worse or broke the kick, and were dropped.

Result. The whole bench on the kept design gives 1.020 at tt (MN5 at the start
of track 4), 1.039 at ss_cold (MN9 at the start of the hold after track 0)
and 1.015 at ff_hot (MC12, the inverter that drives settled, at the start
of track 0), with ``signoff sim signoff/brasa.toml frontend`` at each
corner on 2026-12-25. At a hold of 1 ns the same runs give 1.0007, 1.0018
and 1.0003. The sampling bench gives errors of 0.133, 0.092 and 0.268 LSB
at tt, ss_cold and ff_hot, against 0.231, 0.157 and 0.339 before, and a
droop of 0.003, 0.002 and 0.087 LSB, and the gate drive stays at 0.899 VDD
or more. At the five crossings of ``make crossings`` (run with
``CROSSING_BENCHES="frontend sampling"`` on 2026-12-25) the oxide figure is
1.024 at ff, 1.62 V, 125 C, 1.053 at ss, 1.62 V, -40 C with low passives,
1.009 at ff, 1.98 V, 125 C with high passives, 1.046 at ss, 1.62 V, 125 C
and 1.020 at ff, 1.62 V, -40 C, set by MN9 at all but the third (MC12),
and the sampling errors are 0.09 to 0.39 LSB with a droop of at most
0.107 LSB. What is left is the switching overshoot of
ordinary gates: an inverter's output passes its rail by the share of its
input's edge that couples through the gate-drain capacitance, 1 to 3 % of
VDD for 10 to 100 ps here (MC10 to MC12, settle_n and settled), and the
bootstrapped nodes follow the kick's edges in the same way. Only a hold
near 1 ns, which the tighter runs do not justify, hides these, so the row
is out of reach of sizing and stays on the pending list with the kept
design's figures.

5. Model
========

5.1 String parameter refused by Icarus
--------------------------------------

The first system testbench passed its own string parameter on to the
model's ``PARAMETERS``, and Icarus 13 stopped with "Unable to bind
variable". A small test showed that Icarus binds a string-typed parameter
only to a literal. The model keeps ``parameter string PARAMETERS``, and the
testbenches pass the file name as a literal from the macro
``BRASA_PARAMETERS`` (``-DBRASA_PARAMETERS="..."``).

5.2 Icarus and Verilator disagreed on 26 codes
----------------------------------------------

The ideal 4096-point record differed between the two simulators in 26
codes, each by one. Verilator 5.046 rounds ``$realtime`` to the time unit
when it stands inside a real expression (``0.5 * $realtime`` at 357.143 ns
gave 178.5), so its sine and its track time were read at whole
nanoseconds. The testbench and the model now copy ``$realtime`` into a
variable first, and both simulators give the same codes.

5.3 Comparator noise read 5.4 mV
--------------------------------

The first run of the noise deck at tt gave 5354 uV rms. The input-referred
density rose from 17 nV per root hertz at 1 MHz to 2.2 uV at 10 GHz,
because the noise was referred to the source behind 5 kOhm and the 4.1 pF
load, whose pole at 8 MHz rolls the gain off. In the converter the top
plates float while the comparator decides, so the noise is now referred to
the comparator's own inputs: with the holds on, the source resistors drop
to 1 mOhm and carry no noise. The same run then gave 191 uV rms.

The first version also set the clock's DC value high for .noise. ngspice
uses a source's DC value for the transient's operating point too, so the
transient started in evaluation and found no window. The clock's level
now follows the hold parameter, which is 0 in the transient.

5.4 Planted array fault refused by the generators
-------------------------------------------------

The first planted circuit fault put the centre dummy's bottom plate on B0
in both the schematic writer of ``scripts/make_cdac_array.py`` and the
layout script. The layout script stopped with "VSS reaches no unit",
because the dummy is the one active unit on VSS. A slip in the unit
assignment is caught by the generator's own count of units a net, so no
single slip in the array's generators changes a weight and still builds.
The planted fault is a slip one level up instead, B2A and B1A swapped on
the array instance in ``spice/brasa_cdac.spice``. The system bench on a
patched copy read 49.6, 49.1 and 49.8 dB at tt, ss_cold and ff_hot
(``signoff sim signoff/brasa.toml system`` at each corner on 2026-12-25,
model with parameters from the extracted array and the schematic blocks,
before the reference lift of note 5.5), and 49.5 dB at tt with the lift.

5.5 Model two codes off at the outermost telemetry inputs
---------------------------------------------------------

The first agreement run (``signoff sim signoff/brasa.toml agreement
--corner tt`` on 2026-12-25, extracted array, schematic blocks) converted
the eight telemetry inputs on transistors and on the model. The codes are
shown in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 9 9 9 9 9 9 9 9

   * - Input (LSB)
     - -450
     - -321.2
     - -193.3
     - -64.4
     - 64.4
     - 193.2
     - 321.1
     - 450.0
   * - Transistors
     - 40
     - 175
     - 309
     - 444
     - 579
     - 714
     - 848
     - 983
   * - First model
     - 39
     - 174
     - 308
     - 444
     - 579
     - 715
     - 849
     - 985

The largest difference was 2 LSB, against the row's 1 LSB, and the codes
parted in proportion to the input. The model's gain error from charge
sharing was 5.32 %, the transistors' 4.78 % in the same run (the telemetry
bench read 2.12 % on the earlier array, before the shields of note 3.6
added about 0.07 pF on TOP).

The charge sharing was not the cause. Copies of the top-plate deck at tt
gave the same 4.209 pF a side for the MSB move from the common mode and
for the three moves that return a +450 LSB sample to it. A conversion on
transistors at +450 LSB (a deck made by hand on the agreement run's header
at tt, tester mode 4 with 1.0547 V added at the input, reltol 1e-4) read
983, and each move's step in the reset phase matched the model's within
0.1 mV. The held difference after track was 0.06 mV from the source's.
The same conversion showed the cause: the seventh decision, at a residual
of +2.74 mV, read low. At the start of
each evaluation the comparator's tail rises and kicks both top plates up
by about 8 mV. The kick's charge returns through the arrays, and the
plates on VREF pass it to VREF, which has 500 Ohm and no decoupling, so
VREF rose by 4.5 mV 1 ns into the evaluation and settled over about
10 ns. That lift reaches each top plate through its capacitance on VREF,
which differs between the sides by the DAC's state: at +450 LSB most of
the P side's A halves are low and most of the N side's B halves high, so
TOPN rose 13.6 mV against TOPP's 8.3 mV, and 1 ns into the evaluation
the difference was -2.5 mV. It came back to +1.6 mV only after 6 ns,
when the latch had decided.

Fix. The model now adds to the compared difference the reference lift
times the difference of the two sides' capacitance on VREF over the total.
``benches/top_plate.sp`` pulses CMPCLK as the controller does and prints
VREF's mean lift from the start of the evaluation after the last move,
and the system bench takes the lift over the integration window of the
comparator noise deck. At the default reltol the lift over the window was
3.04 mV at tt, 5 % above a run at reltol 1e-4, and a run at 1e-5 with a
tenfold shorter step stayed within 1.5 % of the latter, so the deck runs
at reltol 1e-4 (2.91 mV at tt, 0.44 mV at ss_cold, 6.97 mV at ff_hot). The
agreement runs with the lift, at 3.04 mV and again at 2.91 mV, both gave
the transistors' codes at all eight inputs (0 LSB), and the trim shifts
agree: code 11111 raises the 511 to
512 transition by 10.93 LSB on transistors and 10.98 LSB on the model, and
code 01111 lowers it by 10.95 and 10.90 LSB. The converter itself is
unchanged. Its telemetry row is taken from the line through the outermost
codes, which absorbs this error, and the SNDR on the model stays above
60 dB at every corner.

The reference-lift term has since gone (note 2.10). With VREF decoupled
inside the macro the lift over the integration window is 0.31 mV at tt,
0.13 mV at ss_cold and 0.46 mV at ff_hot, and the model's decision shift
stands for what the kick does to the decisions; the agreement bench of
CI run D read the transistors' codes at all eight inputs with it.
