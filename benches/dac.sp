BRASA DAC side, unit and array capacitance, weights and settling
* ----------------------------------------------------------------------
* dac.sp    DAC unit, array capacitance, weights and settling
* ----------------------------------------------------------------------

.include ../spice/brasa_cdac.spice

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------

vsupply     vdd_source  0           {vdd}
rsupply     vdd_source  vdd         1
vreference  vref_source 0           {vref}
rreference  vref_source vref        500

* ----------------------------------------------------------------------
* Driver inputs
* ----------------------------------------------------------------------
* Inputs that never move share a low and a high buffer.

.param edge = 2n

vlow        low_source  0           0
rlow        low_source  low_in      1k
xlow        low_in  0 0 vdd vdd     low       sky130_fd_sc_hd__buf_2

vhigh       high_source 0           {vdd}
rhigh       high_source high_in     1k
xhigh       high_in 0 0 vdd vdd     high      sky130_fd_sc_hd__buf_2

* B0 of the held side rises to VREF at 0.3 us
vunit       unit_source 0           pwl(0 {vdd} 300n {vdd} {300n+edge} 0)
runit       unit_source unit_in     1k
xunit       unit_in 0 0 vdd vdd     unit_d0   sky130_fd_sc_hd__buf_2

* B8A of the free side falls to VSS at 1.3 us
vfall       fall_source 0           pwl(0 0 1300n 0 {1300n+edge} {vdd})
rfall       fall_source fall_in     1k
xfall       fall_in 0 0 vdd vdd     fall_d8a  sky130_fd_sc_hd__buf_2

* B8B of the free side rises to VREF at 2.3 us
vrise       rise_source 0           pwl(0 {vdd} 2300n {vdd} {2300n+edge} 0)
rrise       rise_source rise_in     1k
xrise       rise_in 0 0 vdd vdd     rise_d8b  sky130_fd_sc_hd__buf_2

* Each held-side input from B8A to B1B steps once, 300 ns apart from
* 3.4 us, so that each plate and the plates it couples to have settled
* before the next step (150 ns left 0.03 LSB of charge in flight at
* ss_cold). A halves fall from VREF and B halves rise to it.
.subckt step_input OUT VDD start=0 at=1
vstep       source  0               pwl(0 {start} {at} {start} {at+edge} {vdd-start})
rstep       source  in              1k
xbuffer     in 0 0 VDD VDD          OUT       sky130_fd_sc_hd__buf_2
.ends step_input

xstep8a     held_d8a vdd            step_input start=0     at=3400n
xstep8b     held_d8b vdd            step_input start={vdd} at=3700n
xstep7a     held_d7a vdd            step_input start=0     at=4000n
xstep7b     held_d7b vdd            step_input start={vdd} at=4300n
xstep6a     held_d6a vdd            step_input start=0     at=4600n
xstep6b     held_d6b vdd            step_input start={vdd} at=4900n
xstep5a     held_d5a vdd            step_input start=0     at=5200n
xstep5b     held_d5b vdd            step_input start={vdd} at=5500n
xstep4a     held_d4a vdd            step_input start=0     at=5800n
xstep4b     held_d4b vdd            step_input start={vdd} at=6100n
xstep3a     held_d3a vdd            step_input start=0     at=6400n
xstep3b     held_d3b vdd            step_input start={vdd} at=6700n
xstep2a     held_d2a vdd            step_input start=0     at=7000n
xstep2b     held_d2b vdd            step_input start={vdd} at=7300n
xstep1a     held_d1a vdd            step_input start=0     at=7600n
xstep1b     held_d1b vdd            step_input start={vdd} at=7900n

* ----------------------------------------------------------------------
* Held side
* ----------------------------------------------------------------------
* TOP held at 0.6 V, stepped to 0.7 V at 0.8 us

vhold       hold_source 0           pwl(0 0.6 800n 0.6 {800n+edge} 0.7)
rhold       hold_source top_held    1k

xheld  top_held vref 0
+      held_d8a held_d8b held_d7a held_d7b held_d6a held_d6b held_d5a held_d5b
+      held_d4a held_d4b held_d3a held_d3b held_d2a held_d2b held_d1a held_d1b unit_d0
+      brasa_cdac

* ----------------------------------------------------------------------
* Free side
* ----------------------------------------------------------------------
* TOP floats from 0.6 V

xfree  top_free vref 0
+      fall_d8a rise_d8b low  high low  high low  high
+      low  high low  high low  high low  high high
+      brasa_cdac

* comparator input and front-end switch, estimate
ctop_load   top_free    0           60f

.ic v(top_free) = 0.6

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------

.control
set num_threads=1
option reltol=1e-5 abstol=1e-15 chgtol=1e-18
save v(top_held) v(top_free) v(unit_d0) v(fall_d8a) v(rise_d8b) i(vhold)
save v(xheld.b8a) v(xheld.b8b) v(xheld.b7a) v(xheld.b7b) v(xheld.b6a) v(xheld.b6b)
save v(xheld.b5a) v(xheld.b5b) v(xheld.b4a) v(xheld.b4b) v(xheld.b3a) v(xheld.b3b)
save v(xheld.b2a) v(xheld.b2b) v(xheld.b1a) v(xheld.b1b) v(xheld.b0)
tran 0.2n 8200n 0 0.5n

* unit charge from B0
meas tran q_unit     integ i(vhold)    from=250n  to=750n
meas tran b0_before  find  v(xheld.b0) at=250n
meas tran b0_after   find  v(xheld.b0) at=750n
let unit_ff = q_unit / (b0_after - b0_before) * 1e15

* array charge from the TOP step
meas tran q_array    integ i(vhold)    from=750n  to=1250n
meas tran top_before find  v(top_held) at=750n
meas tran top_after  find  v(top_held) at=1250n
let array_pf = -q_array / (top_after - top_before) * 1e12

* settling of the falling half
let lsb = 2 * 1.2 / 1024
meas tran logic_high find  v(rise_d8b) at=2250n
let logic_half = logic_high / 2
meas tran fall_edge  when  v(fall_d8a) = $&logic_half rise=1
meas tran fall_final find  v(top_free) at=2250n
let fall_band = fall_final + lsb / 4
meas tran fall_done  when  v(top_free) = $&fall_band cross=last from=1300n to=2250n
let fall_ns = (fall_done - fall_edge) * 1e9

* settling of the rising half
meas tran rise_edge  when  v(rise_d8b) = $&logic_half fall=1
meas tran rise_start find  v(top_free) at=2290n
meas tran rise_final find  v(top_free) at=3250n
let rise_step = rise_final - rise_start
let rise_band = rise_final - lsb / 4
let tail_early = rise_start + rise_step * (1 - exp(-2))
let tail_late = rise_start + rise_step * (1 - exp(-6))
meas tran rise_done  when  v(top_free) = $&rise_band cross=last from=2300n to=3250n
meas tran tail_from  when  v(top_free) = $&tail_early rise=1 from=2300n
meas tran tail_to    when  v(top_free) = $&tail_late rise=1 from=2300n
let rise_ns = (rise_done - rise_edge) * 1e9

* Take the time constant from the tail of the rise, because the PMOS
* slews in saturation until its plate nears VREF.
let settle_tau_ns = (tail_to - tail_from) / 4 * 1e9
let settle_ns = rise_ns
if fall_ns > rise_ns
  let settle_ns = fall_ns
end
let top_step_mv = rise_step * 1e3

* weights of the held side
* Each capacitor is its charge into the held TOP over its own plate's
* swing, and its weight is that over the mean unit of the 511 switched
* units, so a change common to every unit reads as no error. One unit on
* one side moves the differential top-plate voltage by one LSB, so an
* error in units is an error in LSB.
compose ideal values 128 128 64 64 32 32 16 16 8 8 4 4 2 2 1 1
let capacitance = vector(16)
let index = 0
foreach net b8a b8b b7a b7b b6a b6b b5a b5b b4a b4b b3a b3b b2a b2b b1a b1b
  let step_from = 3370n + index * 300n
  let step_to = step_from + 300n
  meas tran q_$net      integ i(vhold)      from=$&step_from to=$&step_to
  meas tran before_$net find  v(xheld.$net) at=$&step_from
  meas tran after_$net  find  v(xheld.$net) at=$&step_to
  let capacitance[index] = q_$net / (after_$net - before_$net)
  let index = index + 1
end
let unit_cap = q_unit / (b0_after - b0_before)
let mean_unit = (16 * mean(capacitance) + unit_cap) / 511
let weight_error = capacitance / mean_unit - ideal
let weight_error_b0_lsb = unit_cap / mean_unit - 1
let index = 0
foreach net b8a b8b b7a b7b b6a b6b b5a b5b b4a b4b b3a b3b b2a b2b b1a b1b
  let weight_error_{$net}_lsb = weight_error[index]
  let index = index + 1
end
let weight_error_lsb = max(vecmax(abs(weight_error)), abs(weight_error_b0_lsb))

print unit_ff
print array_pf
print settle_ns
print settle_tau_ns
print fall_ns
print rise_ns
print top_step_mv
print weight_error_lsb
print weight_error_b8a_lsb weight_error_b8b_lsb weight_error_b7a_lsb weight_error_b7b_lsb
print weight_error_b6a_lsb weight_error_b6b_lsb weight_error_b5a_lsb weight_error_b5b_lsb
print weight_error_b4a_lsb weight_error_b4b_lsb weight_error_b3a_lsb weight_error_b3b_lsb
print weight_error_b2a_lsb weight_error_b2b_lsb weight_error_b1a_lsb weight_error_b1b_lsb
print weight_error_b0_lsb
.endc

.end
