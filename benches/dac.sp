BRASA DAC side, unit and array capacitance and settling
* ----------------------------------------------------------------------
* dac.sp    DAC unit, array capacitance and settling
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

* ----------------------------------------------------------------------
* Held side
* ----------------------------------------------------------------------
* TOP held at 0.6 V, stepped to 0.7 V at 0.8 us

vhold       hold_source 0           pwl(0 0.6 800n 0.6 {800n+edge} 0.7)
rhold       hold_source top_held    1k

xheld  top_held vref 0
+      low  high low  high low  high low  high
+      low  high low  high low  high low  high unit_d0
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
save v(top_held) v(top_free) v(xheld.b0) v(unit_d0) v(fall_d8a) v(rise_d8b) i(vhold)
tran 0.2n 3300n 0 0.5n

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

print unit_ff
print array_pf
print settle_ns
print settle_tau_ns
print fall_ns
print rise_ns
print top_step_mv
.endc

.end
