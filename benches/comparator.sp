BRASA comparator, offset over the trim span
* ----------------------------------------------------------------------
* comparator.sp    Comparator offset against the trim half-span
* ----------------------------------------------------------------------

.include comparator_fixture.spice

* ----------------------------------------------------------------------
* Frames
* ----------------------------------------------------------------------
* Frames 0 to 2 hold trim codes -15, 0 and 15, each searched from a
* guess of 0.7 LSB a step.

.param searched_frames = 3

vtrim4      trim4_source  0  pwl(0 0      20.15u 0      {20.15u+edge} {vdd})
vtrim3      trim3_source  0  pwl(0 {vdd}  10.15u {vdd}  {10.15u+edge} 0  20.15u 0  {20.15u+edge} {vdd})
vtrim2      trim2_source  0  pwl(0 {vdd}  10.15u {vdd}  {10.15u+edge} 0  20.15u 0  {20.15u+edge} {vdd})
vtrim1      trim1_source  0  pwl(0 {vdd}  10.15u {vdd}  {10.15u+edge} 0  20.15u 0  {20.15u+edge} {vdd})
vtrim0      trim0_source  0  pwl(0 {vdd}  10.15u {vdd}  {10.15u+edge} 0  20.15u 0  {20.15u+edge} {vdd})

vguess      guess         0  pwl(0 -24m  10.005u -24m  10.01u 0  20.005u 0  20.01u 24m)
vcommon     common        0  0.6
vforce      force         0  0

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------

.control
set num_threads=1

* Keep reltol at 1e-5. At the default the latch decides on integration
* error for inputs under about 0.5 mV, and the search wanders.
option reltol=1e-5
save v(inp) v(inn)
tran 1n 29.3u 0 5n

let difference = v(inp) - v(inn)
let settled = 12 * 10u / 14 + 340n

let t = 0 * 10u + settled
meas tran trip_m15 find difference at=$&t
let t = 1 * 10u + settled
meas tran trip_0   find difference at=$&t
let t = 2 * 10u + settled
meas tran trip_p15 find difference at=$&t

let lsb_mv = 2400 / 1024
let offset_mv = trip_0 * 1e3
let half_span = (trip_p15 - trip_m15) / 2
let step_lsb = (trip_p15 - trip_m15) / 30 * 1e3 / lsb_mv
let offset_over_span = trip_0 / half_span

echo "offset_mv = $&offset_mv"
echo "step_lsb = $&step_lsb"
echo "offset_over_span = $&offset_over_span"
.endc

.end
