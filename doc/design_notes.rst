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

3. DAC
======

3.1 No model for a short low-threshold PMOS
-------------------------------------------

A driver sized in pfet_01v8_lvt at L = 0.15 um found no model bin (the
shortest lvt length is 0.35 um). The driver uses pfet_01v8 at W = 3 um,
which settles the 128-unit half to 0.25 LSB in 47 ns at ss_cold.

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
