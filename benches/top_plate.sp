BRASA converter core, top-plate capacitance in the compare phase
* ----------------------------------------------------------------------
* top_plate.sp    Core top-plate capacitance over a full-scale return
* ----------------------------------------------------------------------

* The core samples +450 LSB, the outermost telemetry input, and makes the
* three moves that a high MSB and the next two high decisions make (DN8,
* DN7, DN6), with the comparator in reset as between decisions. They
* bring both top plates back to about the 0.6 V common mode, so each side
* sweeps the range that a full-scale input sweeps. The charge that the
* moving halves put on each top plate over its step gives that side's
* whole top-plate capacitance, averaged over the range, load included.
* CMPCLK evaluates in the second half of every cycle from the first
* compare cycle, as the controller drives it. Each evaluation kicks both
* top plates, and the kick's charge through the arrays lifts VREF behind
* its 500 Ohm for some ns. The deck prints that lift, averaged from the
* start of the evaluation after the last move over windows of 1 to 16 ns.

.include ../spice/brasa_core.spice

.param period = {1 / 1.4e6}
.param edge   = 2n
.param track_from = 500n
.param track_to   = {track_from + 2 * period}
.param move_at    = {track_to + period}
.param input_half = {450 * 2.4 / 1024 / 2}

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------

vsupply     vdd_source  0           {vdd}
rsupply     vdd_source  vdd         1
vreference  vref_source 0           {vref}
rreference  vref_source vref        500

* ----------------------------------------------------------------------
* Logic inputs, behind 1 kOhm into the core's kit buffers
* ----------------------------------------------------------------------

vequalize   equalize_source 0 pwl(0 0 100n 0 {100n + edge} {vdd} 450n {vdd} {450n + edge} 0)
requalize   equalize_source equalize 1k
vtrack      track_source    0 pwl(0 0 {track_from} 0 {track_from + edge} {vdd} {track_to} {vdd} {track_to + edge} 0)
rtrack      track_source    track    1k
vmove8      move8_source    0 pwl(0 0 {move_at} 0 {move_at + edge} {vdd})
rmove8      move8_source    move8    1k
vmove7      move7_source    0 pwl(0 0 {move_at + period} 0 {move_at + period + edge} {vdd})
rmove7      move7_source    move7    1k
vmove6      move6_source    0 pwl(0 0 {move_at + 2 * period} 0 {move_at + 2 * period + edge} {vdd})
rmove6      move6_source    move6    1k
vcompare    compare_source  0 pulse(0 {vdd} {track_to + period / 2} {edge} {edge} {period / 2 - edge} {period})
rcompare    compare_source  compare  1k
vlow        low             0 0

* ----------------------------------------------------------------------
* Inputs, behind 5 kOhm
* ----------------------------------------------------------------------

vinput_p    input_p_source  0 {0.6 + input_half}
vinput_n    input_n_source  0 {0.6 - input_half}
rinput_p    input_p_source  vinp     5k
rinput_n    input_n_source  vinn     5k

* ----------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------

xcore vdd 0 vref vinp vinn track equalize compare
+ low low low low low low low low low
+ move8 move7 move6 low low low low low low
+ low low low low low cmp brasa_core

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------

* before the first evaluation, and in the reset half after the last move
.csparam before_move = {track_to + period / 2 - 20n}
.csparam after_move  = {move_at + 2 * period + 300n}

.control
set num_threads=1

* The lift moves by 5 % from the default reltol to 1e-4, and a run at
* 1e-5 with a tenfold shorter step leaves it within 1.5 %.
option reltol=1e-4
save v(xcore.topp) v(xcore.topn) v(vref) v(compare) v(vdd)
save v(xcore.xdac_p.b8a) v(xcore.xdac_p.b7a) v(xcore.xdac_p.b6a)
save v(xcore.xdac_n.b8b) v(xcore.xdac_n.b7b) v(xcore.xdac_n.b6b)
tran 0.5n 5.1u 0 2n

meas tran topp_before find v(xcore.topp) at=$&before_move
meas tran topp_after  find v(xcore.topp) at=$&after_move
meas tran topn_before find v(xcore.topn) at=$&before_move
meas tran topn_after  find v(xcore.topn) at=$&after_move
let step_p = topp_after - topp_before
let step_n = topn_after - topn_before
print step_p step_n

* reference lift in the evaluation after the last move
meas tran supply     find v(vdd) at=100n
let half_supply = supply / 2
meas tran evaluation when v(compare) = $&half_supply rise=4
let base_at = evaluation - 5n
meas tran vref_base  find v(vref) at=$&base_at
foreach window 1 2 4 8 16
  let until = evaluation + $window * 1e-9
  meas tran vref_mean avg v(vref) from=$&evaluation to=$&until
  let lift = vref_mean - vref_base
  echo "vref_lift_$window = $&lift"
end

* bottom-plate swing of each moving half
foreach net b8a b7a b6a
  meas tran before find v(xcore.xdac_p.$net) at=$&before_move
  meas tran after  find v(xcore.xdac_p.$net) at=$&after_move
  let swing = after - before
  echo "swing_$net = $&swing"
end
foreach net b8b b7b b6b
  meas tran before find v(xcore.xdac_n.$net) at=$&before_move
  meas tran after  find v(xcore.xdac_n.$net) at=$&after_move
  let swing = after - before
  echo "swing_$net = $&swing"
end
.endc

.end
