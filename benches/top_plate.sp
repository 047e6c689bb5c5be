BRASA converter core, top-plate capacitance in the compare phase
* ----------------------------------------------------------------------
* top_plate.sp    Core top-plate capacitance seen by the MSB move
* ----------------------------------------------------------------------

* The core samples zero differential input at 0.6 V, holds, and makes
* the MSB move (DN8) with the comparator in reset, as after a high first
* decision. Each top plate's step against the step of the bottom plate
* that moved gives the share of its total capacitance that the moving
* capacitor holds, and so the gain that the top-plate load costs.

.include ../spice/brasa_core.spice

.param period = {1 / 1.4e6}
.param edge   = 2n
.param track_from = 500n
.param track_to   = {track_from + 2 * period}
.param move_at    = {track_to + 300n}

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
vmove       move_source     0 pwl(0 0 {move_at} 0 {move_at + edge} {vdd})
rmove       move_source     move     1k
vlow        low             0 0

* ----------------------------------------------------------------------
* Inputs, behind 5 kOhm
* ----------------------------------------------------------------------

vinput      input_source    0 0.6
rinput_p    input_source    vinp     5k
rinput_n    input_source    vinn     5k

* ----------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------

xcore vdd 0 vref vinp vinn track equalize low
+ low low low low low low low low low
+ move low low low low low low low low
+ low low low low low cmp brasa_core

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------

.csparam before_move = {move_at - 20n}
.csparam after_move  = {move_at + 280n}

.control
set num_threads=1
save v(xcore.topp) v(xcore.topn) v(xcore.xdac_p.b8a) v(xcore.xdac_n.b8b)
tran 1n 3.2u 0 5n

meas tran topp_before find v(xcore.topp)        at=$&before_move
meas tran topp_after  find v(xcore.topp)        at=$&after_move
meas tran topn_before find v(xcore.topn)        at=$&before_move
meas tran topn_after  find v(xcore.topn)        at=$&after_move
meas tran b8a_before  find v(xcore.xdac_p.b8a)  at=$&before_move
meas tran b8a_after   find v(xcore.xdac_p.b8a)  at=$&after_move
meas tran b8b_before  find v(xcore.xdac_n.b8b)  at=$&before_move
meas tran b8b_after   find v(xcore.xdac_n.b8b)  at=$&after_move

* share of each side's total capacitance held by the moving half
let share_p = (topp_after - topp_before) / (b8a_after - b8a_before)
let share_n = (topn_after - topn_before) / (b8b_after - b8b_before)
print share_p share_n
.endc

.end
