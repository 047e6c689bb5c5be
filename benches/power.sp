BRASA power at 100 kS/s
* ----------------------------------------------------------------------
* power.sp    Supply and reference power over whole conversions
* ----------------------------------------------------------------------

.param bench_mode=4 bench_argument=0
.include brasa_sources.spice

* Idle current is taken from the transient, not an operating point,
* because a failed operating point leaves the latch metastable.
.control
set num_threads=1
save v(finished) v(vdd) i(vsupply) v(vref) i(vreference)
stop when v(finished) > 0.5
tran 10n 120u
let supply_current = -i(vsupply)
let reference_current = -i(vreference)
wrdata power.dat v(vdd) supply_current v(vref) reference_current
.endc

.end
