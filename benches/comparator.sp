BRASA comparator, trim span, decision time and hold
* ----------------------------------------------------------------------
* comparator.sp    Comparator trip points, trim steps and decisions
* ----------------------------------------------------------------------

.param period = {10u/14}
.param frame  = 10u
.param edge   = 2n
.param lsb    = {2.4/1024}
.param area   = 95n

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------
* The kit buffers run from their own supply, so that vsupply carries
* the comparator alone.

vsupply     vdd_source    0           {vdd}
rsupply     vdd_source    vdd         1
vlogic      logic_source  0           {vdd}
rlogic      logic_source  vdd_logic   1

* ----------------------------------------------------------------------
* Compare clock
* ----------------------------------------------------------------------
* High in the second half of cycles 2 to 11 of every 14-cycle frame.

vclock      clock_source  0  pwl(0 0
+   1784.714n 0  1786.714n {vdd}  2141.857n {vdd}  2143.857n 0
+   2499.000n 0  2501.000n {vdd}  2856.143n {vdd}  2858.143n 0
+   3213.286n 0  3215.286n {vdd}  3570.429n {vdd}  3572.429n 0
+   3927.571n 0  3929.571n {vdd}  4284.714n {vdd}  4286.714n 0
+   4641.857n 0  4643.857n {vdd}  4999.000n {vdd}  5001.000n 0
+   5356.143n 0  5358.143n {vdd}  5713.286n {vdd}  5715.286n 0
+   6070.429n 0  6072.429n {vdd}  6427.571n {vdd}  6429.571n 0
+   6784.714n 0  6786.714n {vdd}  7141.857n {vdd}  7143.857n 0
+   7499.000n 0  7501.000n {vdd}  7856.143n {vdd}  7858.143n 0
+   8213.286n 0  8215.286n {vdd}  8570.429n {vdd}  8572.429n 0
+   10u 0) r=0
rclock      clock_source  clock_in    1k
xclock      clock_in 0 0 vdd_logic vdd_logic  clock  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* Trim code, one frame each
* ----------------------------------------------------------------------
* Frames 0 to 8 hold codes -15, -8, -7, -1, 0, 1, 7, 8 and 15. Frames 9
* and 10 hold code 0 at 0.7 V common mode.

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

rtrim4      trim4_source  trim4_in    1k
rtrim3      trim3_source  trim3_in    1k
rtrim2      trim2_source  trim2_in    1k
rtrim1      trim1_source  trim1_in    1k
rtrim0      trim0_source  trim0_in    1k
xtrim4      trim4_in 0 0 vdd_logic vdd_logic  trim4  sky130_fd_sc_hd__buf_2
xtrim3      trim3_in 0 0 vdd_logic vdd_logic  trim3  sky130_fd_sc_hd__buf_2
xtrim2      trim2_in 0 0 vdd_logic vdd_logic  trim2  sky130_fd_sc_hd__buf_2
xtrim1      trim1_in 0 0 vdd_logic vdd_logic  trim1  sky130_fd_sc_hd__buf_2
xtrim0      trim0_in 0 0 vdd_logic vdd_logic  trim0  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* Search logic
* ----------------------------------------------------------------------
* The node state holds the differential input in volts. Each frame
* starts it at a guess for its code, and every decision moves it by
* half the last step, from 32 mV down to 62.5 uV, in the first half of
* the next cycle. Frame 10 makes fixed moves around the trip point
* found in frame 9 instead.

* update window, 95 ns by area
vwindow     window        0  pwl(0 0 20n 0 25n 1 115n 1 120n 0 {period} 0) r=0
* search start, 0.7 LSB for each trim step
vguess      guess         0  pwl(0 -24m
+   10.005u -24m    10.01u -12.8m  20.005u -12.8m  20.01u -11.2m
+   30.005u -11.2m  30.01u -1.6m   40.005u -1.6m   40.01u 0
+   50.005u 0       50.01u 1.6m    60.005u 1.6m    60.01u 11.2m
+   70.005u 11.2m   70.01u 12.8m   80.005u 12.8m   80.01u 24m
+   90.005u 24m     90.01u 0)
vcommon     common        0  pwl(0 0.6 90.01u 0.6 {90.01u+edge} 0.7)

bframe      frame_index   0  v = floor(time / {frame})
bcycle      cycle_index   0  v = floor(time / {period}) - 14 * floor(time / {frame})

cstate      state         0  1
rstate      state         0  1T
bstart      0  state  i = (v(frame_index) < 9.5 && v(cycle_index) < 0.5)
+   ? 0.2G * v(window) * (v(guess) - v(state)) : 0
bsearch     0  state  i = (v(frame_index) < 9.5 && v(cycle_index) > 2.5 && v(cycle_index) < 12.5)
+   ? v(window) / {area} * 32m * pow(2, 3 - v(cycle_index)) * (1 - 2 * v(decision) / {vdd}) : 0
* frame 10: 5.5 LSB below the trip point, then 0.1 LSB above and below
bmove       0  state  i = (v(frame_index) > 9.5)
+   ? v(window) / {area} * (abs(v(cycle_index) - 1) < 0.5 ? -5.5 * {lsb}
+   : abs(v(cycle_index) - 3) < 0.5 ? 5.6 * {lsb}
+   : abs(v(cycle_index) - 4) < 0.5 ? -0.2 * {lsb} : 0) : 0

* ----------------------------------------------------------------------
* Inputs with their array load
* ----------------------------------------------------------------------

binp        inp_source    0  v = v(common) + v(state) / 2
binn        inn_source    0  v = v(common) - v(state) / 2
rinp        inp_source    inp         5k
rinn        inn_source    inn         5k

* 4.1 pF top plate on each side
xloadp      inp 0  sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 m=4
xloadn      inn 0  sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 m=4

* ----------------------------------------------------------------------
* Comparator and its logic load
* ----------------------------------------------------------------------

xdut        vdd 0 inp inn clock trim4 trim3 trim2 trim1 trim0 cmp
+           brasa_comparator
xdecision   cmp 0 0 vdd_logic vdd_logic  decision  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------

.control
set num_threads=1

* Keep reltol at 1e-5. At the default the latch decides on integration
* error for inputs under about 0.5 mV, and the search wanders.
option reltol=1e-5
save v(inp) v(inn) v(cmp) v(clock) v(vdd_source) i(vsupply)
tran 1n 104.3u 0 5n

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
let half_span = (trip_p15 - trip_m15) / 2
let step_lsb = (trip_p15 - trip_m15) / 30 * 1e3 / lsb_mv
let offset_over_span = trip_0 / half_span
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

echo "offset_mv = $&offset_mv"
echo "step_lsb = $&step_lsb"
echo "offset_over_span = $&offset_over_span"
echo "decision_ns = $&decision_ns"
echo "held = $&held"
echo "monotonic = $&monotonic"
echo "offset_high_mv = $&offset_high_mv"
echo "power_uw = $&power_uw"
echo "raise_lsb = $&raise_lsb"
echo "lower_lsb = $&lower_lsb"
.endc

.end
