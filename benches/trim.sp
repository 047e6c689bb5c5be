BRASA production trim
* ----------------------------------------------------------------------
* trim.sp    Offset before and after the tester trim search
* ----------------------------------------------------------------------

.param bench_mode=1 bench_argument=0
.include brasa_sources.spice

.control
set num_threads=1
save v(finished)
stop when v(finished) > 0.5
tran 10n 300u
.endc

.end
