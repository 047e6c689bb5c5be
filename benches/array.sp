BRASA DAC unit array, unit and top-plate capacitance
* ----------------------------------------------------------------------
* array.sp    Unit and top-plate capacitance of one array
* ----------------------------------------------------------------------

.param edge = 2n

* ----------------------------------------------------------------------
* Top plate
* ----------------------------------------------------------------------
* TOP held at 0.6 V, stepped to 0.7 V at 1 us

vtop        top_source  0           pwl(0 0.6 1u 0.6 {1u+edge} 0.7)
rtop        top_source  top         1k

* ----------------------------------------------------------------------
* Bottom plates
* ----------------------------------------------------------------------
* Every plate is held at 0 V behind its own 1 kOhm, and B0 rises to
* VREF at 0.3 us.

vlow        low_source  0           0
vunit       unit_source 0           pwl(0 0 300n 0 {300n+edge} {vref})

r8a  low_source  b8a  1k
r8b  low_source  b8b  1k
r7a  low_source  b7a  1k
r7b  low_source  b7b  1k
r6a  low_source  b6a  1k
r6b  low_source  b6b  1k
r5a  low_source  b5a  1k
r5b  low_source  b5b  1k
r4a  low_source  b4a  1k
r4b  low_source  b4b  1k
r3a  low_source  b3a  1k
r3b  low_source  b3b  1k
r2a  low_source  b2a  1k
r2b  low_source  b2b  1k
r1a  low_source  b1a  1k
r1b  low_source  b1b  1k
r0   unit_source b0   1k

xarray top b8a b8b b7a b7b b6a b6b b5a b5b b4a b4b b3a b3b b2a b2b b1a b1b b0 0
+      brasa_cdac_array

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------

.control
set num_threads=1
option reltol=1e-5 abstol=1e-15 chgtol=1e-18
save v(top) v(b0) i(vtop)
tran 0.2n 1.6u 0 0.5n

* unit charge from B0
meas tran q_unit     integ i(vtop)  from=250n  to=950n
meas tran b0_before  find  v(b0)    at=250n
meas tran b0_after   find  v(b0)    at=950n
let unit_ff = q_unit / (b0_after - b0_before) * 1e15

* array charge from the TOP step
meas tran q_array    integ i(vtop)  from=950n  to=1550n
meas tran top_before find  v(top)   at=950n
meas tran top_after  find  v(top)   at=1550n
let array_pf = -q_array / (top_after - top_before) * 1e12

* An open B0 reads near zero, which the row's lone maximum would pass,
* so no unit figure is printed below 1 fF.
if unit_ff > 1
  print unit_ff
else
  echo "array: no capacitance found on B0"
end
print array_pf
.endc

.end
