BRASA comparator, input noise over the integration window
* ----------------------------------------------------------------------
* comparator_noise.sp    Comparator input noise estimate from .noise
* ----------------------------------------------------------------------

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the figure is an estimate. A transient finds the
* integration window, from the clock edge to the first rise of a
* StrongARM output, and the drain voltage halfway through it. The drains
* are then held there for .noise, and the input-referred density is
* weighted by the window's averaging, sinc(pi f T) squared, from 10 Hz
* to 10 GHz. Noise below 10 Hz acts as offset over a record of 4096
* conversions (41 ms). The latch's own noise during regeneration is left
* out. The deck holds no nfet_g5v0d10v5, whose kit model reads negative
* thermal noise when the device is on.

.param common = 0.6
.param lsb    = {2.4/1024}
.param hold   = 0
.param drain_bias = 0.3

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------
* The kit buffers run from their own supply, as in the comparator
* fixture.

vsupply     vdd_source    0           {vdd}
rsupply     vdd_source    vdd         1
vlogic      logic_source  0           {vdd}
rlogic      logic_source  vdd_logic   1

* ----------------------------------------------------------------------
* Compare clock
* ----------------------------------------------------------------------
* The transient starts in reset and evaluates from 100 ns. With the
* holds on, the clock is high from the start, so .noise sees the
* integration phase.

vclock      clock_source  0  pwl(0 {hold * vdd} 100n {hold * vdd} 102n {vdd})
rclock      clock_source  clock_in    1k
xclock      clock_in 0 0 vdd_logic vdd_logic  clock  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* Trim code 0
* ----------------------------------------------------------------------

vtrim       trim_source   0           0
rtrim4      trim_source   trim4_in    1k
rtrim3      trim_source   trim3_in    1k
rtrim2      trim_source   trim2_in    1k
rtrim1      trim_source   trim1_in    1k
rtrim0      trim_source   trim0_in    1k
xtrim4      trim4_in 0 0 vdd_logic vdd_logic  trim4  sky130_fd_sc_hd__buf_2
xtrim3      trim3_in 0 0 vdd_logic vdd_logic  trim3  sky130_fd_sc_hd__buf_2
xtrim2      trim2_in 0 0 vdd_logic vdd_logic  trim2  sky130_fd_sc_hd__buf_2
xtrim1      trim1_in 0 0 vdd_logic vdd_logic  trim1  sky130_fd_sc_hd__buf_2
xtrim0      trim0_in 0 0 vdd_logic vdd_logic  trim0  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* Inputs with their array load
* ----------------------------------------------------------------------
* 0.1 LSB differential in the transient. The noise is referred to the
* comparator's own inputs, because the top plates float while it
* decides, so with the holds on the source resistors drop to 1 mOhm and
* carry no noise. Behind 5 kOhm the 4.1 pF load would roll the gain off
* above 8 MHz and raise the input-referred density there.

vdifference difference    0  dc 0 ac 1
vcommon     common_node   0  {common}
einp        inp_source    common_node  difference 0  0.5
einn        inn_source    common_node  difference 0 -0.5
vstep       step          0  {0.1*lsb}
estep_p     inp_drive     inp_source   step 0  0.5
estep_n     inn_drive     inn_source   step 0 -0.5
rinp        inp_drive     inp         {5k * (1 - hold) + 1m * hold} noisy=0
rinn        inn_drive     inn         {5k * (1 - hold) + 1m * hold} noisy=0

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
* Integration-phase holds
* ----------------------------------------------------------------------
* Noiseless conductances of 1 kS hold the drains at their mid-window
* voltage and the outputs at 0 V for .noise, and carry no current in the
* transient. The drain voltage then reads each device's noise current
* over 1 kS, and the gain from the input is the pair's transconductance
* over 1 kS, so the input-referred density is the pair's own.

bhold_mid_pos  xdut.mid_pos  0  i = {hold} * 1000 * (v(xdut.mid_pos) - {drain_bias})
bhold_mid_neg  xdut.mid_neg  0  i = {hold} * 1000 * (v(xdut.mid_neg) - {drain_bias})
bhold_out_pos  xdut.out_pos  0  i = {hold} * 1000 * v(xdut.out_pos)
bhold_out_neg  xdut.out_neg  0  i = {hold} * 1000 * v(xdut.out_neg)

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------

.control
set num_threads=1
option reltol=1e-5
save v(vdd) v(clock) v(xdut.mid_pos) v(xdut.mid_neg) v(xdut.out_pos) v(xdut.out_neg)
tran 0.02n 200n 0 0.05n

* integration window
meas tran supply      find v(vdd) at=50n
let half_supply = supply / 2
let latch_start = 0.1 * supply
meas tran clock_edge  when v(clock) = $&half_supply rise=1
meas tran rise_pos    when v(xdut.out_pos) = $&latch_start rise=1
meas tran rise_neg    when v(xdut.out_neg) = $&latch_start rise=1
let window_end = rise_pos
if rise_neg < rise_pos
  let window_end = rise_neg
end
let window = window_end - clock_edge
let window_middle = clock_edge + window / 2
meas tran drain_pos   find v(xdut.mid_pos) at=$&window_middle
meas tran drain_neg   find v(xdut.mid_neg) at=$&window_middle
let drain_mid = (drain_pos + drain_neg) / 2
set window_value = "$&window"
set drain_value = "$&drain_mid"

* noise with the drains held at mid-window
alterparam hold = 1
alterparam drain_bias = $drain_value
reset
op
let held_mv = (v(xdut.mid_pos) + v(xdut.mid_neg)) / 2 * 1e3
let clock_high = v(clock)
set held_value = "$&held_mv"
set clock_value = "$&clock_high"
noise v(xdut.mid_pos, xdut.mid_neg) vdifference dec 40 10 10g

* averaging over the window, trapezoids on the log grid
setplot noise1
let window = $window_value
let f = frequency
let weight = (sin(pi * f * window) / (pi * f * window))^2
let density = inoise_spectrum^2 * weight
let points = length(f)
let lower = density[0, points - 2]
let upper = density[1, points - 1]
let steps = f[1, points - 1] - f[0, points - 2]
let variance = mean((lower + upper) / 2 * steps) * (points - 1)
let noise_uv = sqrt(variance) * 1e6
let noise_lsb = sqrt(variance) / (2.4 / 1024)
let density_10mhz_nv = inoise_spectrum[240] * 1e9
let window_ns = window * 1e9
let drain_mv = $drain_value * 1e3

* A density that is negative, zero or not a number gives no figure.
if variance > 0
  echo "noise_uv = $&noise_uv"
  echo "noise_lsb = $&noise_lsb"
end
echo "window_ns = $&window_ns"
echo "drain_mv = $&drain_mv"
echo "held_mv = $held_value"
echo "clock_held_v = $clock_value"
echo "density_10mhz_nv = $&density_10mhz_nv"
.endc

.end
