BRASA rail telemetry after trim
* ----------------------------------------------------------------------
* telemetry.sp    Eight DC inputs after the tester trim search
* ----------------------------------------------------------------------

.param bench_mode=0 bench_argument=0
.include brasa_sources.spice

.control
set num_threads=1
save v(finished)
stop when v(finished) > 0.5
tran 10n 500u
.endc

.end
