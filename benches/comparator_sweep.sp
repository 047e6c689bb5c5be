BRASA comparator, trim steps, decisions, hold and hysteresis
* ----------------------------------------------------------------------
* comparator_sweep.sp    Comparator trip points, trim steps and decisions
* ----------------------------------------------------------------------

.include comparator_fixture.spice

* ----------------------------------------------------------------------
* Trim code, one frame each
* ----------------------------------------------------------------------
* Frames 0 to 8 hold codes -15, -8, -7, -1, 0, 1, 7, 8 and 15. Frames 9
* and 10 hold code 0 at 0.7 V common mode, and frames 11 to 14 code 0 at
* 0.6 V.

vtrim4      trim4_source  0  pwl(0 0
+   50.15u 0  {50.15u+edge} {vdd}  90.15u {vdd}  {90.15u+edge} 0)
vtrim3      trim3_source  0  pwl(0 {vdd}
+   20.15u {vdd}  {20.15u+edge} 0  70.15u 0  {70.15u+edge} {vdd}
+   90.15u {vdd}  {90.15u+edge} 0)
vtrim2      trim2_source  0  pwl(0 {vdd}
+   10.15u {vdd}  {10.15u+edge} 0  20.15u 0  {20.15u+edge} {vdd}
+   30.15u {vdd}  {30.15u+edge} 0  60.15u 0  {60.15u+edge} {vdd}
+   70.15u {vdd}  {70.15u+edge} 0  80.15u 0  {80.15u+edge} {vdd}
+   90.15u {vdd}  {90.15u+edge} 0)
vtrim1      trim1_source  0  pwl(0 {vdd}
+   10.15u {vdd}  {10.15u+edge} 0  20.15u 0  {20.15u+edge} {vdd}
+   30.15u {vdd}  {30.15u+edge} 0  60.15u 0  {60.15u+edge} {vdd}
+   70.15u {vdd}  {70.15u+edge} 0  80.15u 0  {80.15u+edge} {vdd}
+   90.15u {vdd}  {90.15u+edge} 0)
vtrim0      trim0_source  0  pwl(0 {vdd}
+   10.15u {vdd}  {10.15u+edge} 0  20.15u 0  {20.15u+edge} {vdd}
+   40.15u {vdd}  {40.15u+edge} 0  50.15u 0  {50.15u+edge} {vdd}
+   70.15u {vdd}  {70.15u+edge} 0  80.15u 0  {80.15u+edge} {vdd}
+   90.15u {vdd}  {90.15u+edge} 0)

* ----------------------------------------------------------------------
* Search frames
* ----------------------------------------------------------------------
* Frames 0 to 9 are searched from a guess. Frame 10 makes fixed moves
* around the trip point found in frame 9 instead.

.param searched_frames = 10

* search start, 0.7 LSB for each trim step
vguess      guess         0  pwl(0 -24m
+   10.005u -24m    10.01u -12.8m  20.005u -12.8m  20.01u -11.2m
+   30.005u -11.2m  30.01u -1.6m   40.005u -1.6m   40.01u 0
+   50.005u 0       50.01u 1.6m    60.005u 1.6m    60.01u 11.2m
+   70.005u 11.2m   70.01u 12.8m   80.005u 12.8m   80.01u 24m
+   90.005u 24m     90.01u 0)
vcommon     common        0  pwl(0 0.6 90.01u 0.6 {90.01u+edge} 0.7 110.01u 0.7 {110.01u+edge} 0.6)

* frame 10: 5.5 LSB below the trip point, then 0.1 LSB above and below
bmove       0  state  i = (v(frame_index) > 9.5 && v(frame_index) < 10.5)
+   ? v(window) / {area} * (abs(v(cycle_index) - 1) < 0.5 ? -5.5 * {lsb}
+   : abs(v(cycle_index) - 3) < 0.5 ? 5.6 * {lsb}
+   : abs(v(cycle_index) - 4) < 0.5 ? -0.2 * {lsb} : 0) : 0

* ----------------------------------------------------------------------
* Hysteresis frames
* ----------------------------------------------------------------------
* Every trial decision follows a decision forced by 20 LSB of input, high
* in frames 11 and 12 and low in frames 13 and 14. Force falls in cycles
* 2 to 10 and trials in cycles 3 to 11. Each pair of frames starts at the
* trip point held from frame 4 and halves its step from 2 mV over ten
* trials.

bforce      force         0  v = (v(frame_index) > 10.5 && v(cycle_index) > 1.5 && v(cycle_index) < 10.5
+   && abs(v(cycle_index) - 2 * floor(v(cycle_index) / 2)) < 0.5)
+   ? (v(frame_index) < 12.5 ? 20 : -20) * {lsb} : 0

chold       hold          0  1
rhold       hold          0  1T
bhold       0  hold   i = (v(frame_index) > 3.5 && v(frame_index) < 4.5 && v(cycle_index) > 12.5)
+   ? 0.2G * v(window) * (v(state) - v(hold)) : 0

bhstart     0  state  i = ((abs(v(frame_index) - 11) < 0.5 || abs(v(frame_index) - 13) < 0.5) && v(cycle_index) < 0.5)
+   ? 0.2G * v(window) * (v(hold) - v(state)) : 0
bhsearch    0  state  i = (v(frame_index) > 10.5 && v(cycle_index) > 3.5 && v(cycle_index) < 12.5
+   && abs(v(cycle_index) - 2 * floor(v(cycle_index) / 2)) < 0.5)
+   ? v(window) / {area} * 2m * pow(2, -(5 * (1 - abs(v(frame_index) - 2 * floor(v(frame_index) / 2)))
+   + (v(cycle_index) - 4) / 2)) * (1 - 2 * v(decision) / {vdd}) : 0

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------

.control
set num_threads=1

* Keep reltol at 1e-5. At the default the latch decides on integration
* error for inputs under about 0.5 mV, and the search wanders.
option reltol=1e-5
save v(inp) v(inn) v(cmp) v(clock) v(vdd_source) i(vsupply)
tran 1n 149.3u 0 5n

let difference = v(inp) - v(inn)
let period = 10u / 14
let settled = 12 * period + 340n

* trip point of each code
let t = 0 * 10u + settled
meas tran trip_m15 find difference at=$&t
let t = 1 * 10u + settled
meas tran trip_m8  find difference at=$&t
let t = 2 * 10u + settled
meas tran trip_m7  find difference at=$&t
let t = 3 * 10u + settled
meas tran trip_m1  find difference at=$&t
let t = 4 * 10u + settled
meas tran trip_0   find difference at=$&t
let t = 5 * 10u + settled
meas tran trip_p1  find difference at=$&t
let t = 6 * 10u + settled
meas tran trip_p7  find difference at=$&t
let t = 7 * 10u + settled
meas tran trip_p8  find difference at=$&t
let t = 8 * 10u + settled
meas tran trip_p15 find difference at=$&t
let t = 9 * 10u + settled
meas tran trip_high find difference at=$&t
let t = 12 * 10u + settled
meas tran trip_after_high find difference at=$&t
let t = 14 * 10u + settled
meas tran trip_after_low find difference at=$&t

* decisions at 0.7 V common mode
meas tran supply find v(vdd_source) at=1u
let half = supply / 2
let high = 0.9 * supply
let low = 0.1 * supply
let t = 100u + 3.5 * period - 50n
meas tran before_rise find v(cmp) at=$&t
meas tran rise_time trig v(clock) val=$&half td=$&t rise=1 targ v(cmp) val=$&high td=$&t rise=1
let t = 100u + 4.5 * period - 50n
meas tran fall_time trig v(clock) val=$&half td=$&t rise=1 targ v(cmp) val=$&low td=$&t fall=1
let t = 100u + 4 * period
let t_end = t + period / 2
meas tran held_high min v(cmp) from=$&t to=$&t_end
let t = 100u + 5 * period
let t_end = t + period / 2
meas tran held_low max v(cmp) from=$&t to=$&t_end

* power over the code 0 frame
meas tran supply_current avg i(vsupply) from=40u to=50u

* figures
let lsb_mv = 2400 / 1024
let offset_mv = trip_0 * 1e3
let step_lsb = (trip_p15 - trip_m15) / 30 * 1e3 / lsb_mv
let decision_ns = rise_time * 1e9
if fall_time > rise_time
  let decision_ns = fall_time * 1e9
end
let held = 0
if before_rise < low
  if held_high > high
    if held_low < low
      let held = 1
    end
  end
end
let monotonic = 0
if trip_m15 < trip_m8
  if trip_m8 < trip_m7
    if trip_m7 < trip_m1
      if trip_m1 < trip_0
        if trip_0 < trip_p1
          if trip_p1 < trip_p7
            if trip_p7 < trip_p8
              if trip_p8 < trip_p15
                let monotonic = 1
              end
            end
          end
        end
      end
    end
  end
end
let offset_high_mv = trip_high * 1e3
let raise_lsb = (trip_p15 - trip_0) * 1e3 / lsb_mv
let lower_lsb = (trip_0 - trip_m15) * 1e3 / lsb_mv
let power_uw = -supply_current * supply * 1e6
let hysteresis_lsb = (trip_after_high - trip_after_low) * 1e3 / lsb_mv

echo "offset_mv = $&offset_mv"
echo "step_lsb = $&step_lsb"
echo "decision_ns = $&decision_ns"
echo "held = $&held"
echo "monotonic = $&monotonic"
echo "offset_high_mv = $&offset_high_mv"
echo "power_uw = $&power_uw"
echo "raise_lsb = $&raise_lsb"
echo "lower_lsb = $&lower_lsb"
echo "hysteresis_lsb = $&hysteresis_lsb"
.endc

.end
