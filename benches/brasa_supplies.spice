* ----------------------------------------------------------------------
* brasa_supplies.spice    Supplies, clock, reset and input resistors
* ----------------------------------------------------------------------

* Integration accuracy for every converter bench. At the default reltol
* of 1e-3 a step can cross the start of regeneration and the latch lands
* on the wrong side at -40 C; the convergence bench reruns at tenfold
* tighter settings to show that this one decides by the circuit.
.options reltol=1e-4

.param period = {1 / 1.4e6}

* input common mode and added differential offset, volts
.param input_common = 0.6 input_offset = 0

* The supplies may ramp from supply_start; reset is released at release.
.param supply_start = {vdd} reference_start = {vref}
.param ramp_from = 1u ramp_to = 1.5u release = 2u

* supplies behind their source impedance
vsupply    supply    0    pwl(0 {supply_start} {ramp_from} {supply_start} {ramp_to} {vdd})
rsupply    supply    vdd  1
vreference reference 0    pwl(0 {reference_start} {ramp_from} {reference_start} {ramp_to} {vref})
rreference reference vref 500

* clock and reset, behind 1 kOhm
vclock clock_source 0    pulse(0 {vdd} 0 2n 2n {period / 2 - 2n} {period})
rclock clock_source clock_in 1k
vreset reset_source 0    pwl(0 0 {release} 0 {release + 2n} {vdd})
rreset reset_source reset_n  1k

* inputs behind 5 kOhm
rinput_p inp_ideal vinp 5k
rinput_n inn_ideal vinn 5k
