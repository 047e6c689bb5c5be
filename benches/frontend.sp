BRASA front end, bootstrap gate drive and oxide stress
* ----------------------------------------------------------------------
* frontend.sp    Bootstrap gate drive and oxide stress
* ----------------------------------------------------------------------

.include ../spice/brasa_cdac.spice

* Gear integration and a tight tolerance, because trapezoidal ringing and
* loose steps put false overshoots of several mV on the rails. At
* reltol=1e-4 the oxide figure still moved by 2e-4 of the supply against
* a run ten times tighter.
.options method=gear reltol=1e-5

* ----------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------
* Tracks 0 to 5 are consecutive conversions. Track 6 follows a reset
* that holds TRACK low for 1 ms. The run stops 1 us after track 6.

.param period = {1 / 1.4e6}
.param cycle  = {14 * period}
.param window = {2 * period}
.param half   = {period / 2}
.param edge   = 2n
.param t0     = 2u
.param t1     = {t0 + cycle}
.param t2     = {t0 + 2 * cycle}
.param t3     = {t0 + 3 * cycle}
.param t4     = {t0 + 4 * cycle}
.param t5     = {t0 + 5 * cycle}
.param t6     = {t5 + 1m}

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------

vsupply     vdd_source  0           {vdd}
rsupply     vdd_source  vdd         1
vreference  vref_source 0           {vref}
rreference  vref_source vref        500

* ----------------------------------------------------------------------
* Phase strobes, behind 1 kOhm and a kit buffer
* ----------------------------------------------------------------------

vtrack      track_source 0 pwl(
+ 0 0
+ t0 0 {t0 + edge} {vdd} {t0 + window} {vdd} {t0 + window + edge} 0
+ t1 0 {t1 + edge} {vdd} {t1 + window} {vdd} {t1 + window + edge} 0
+ t2 0 {t2 + edge} {vdd} {t2 + window} {vdd} {t2 + window + edge} 0
+ t3 0 {t3 + edge} {vdd} {t3 + window} {vdd} {t3 + window + edge} 0
+ t4 0 {t4 + edge} {vdd} {t4 + window} {vdd} {t4 + window + edge} 0
+ t5 0 {t5 + edge} {vdd} {t5 + window} {vdd} {t5 + window + edge} 0
+ t6 0 {t6 + edge} {vdd} {t6 + window} {vdd} {t6 + window + edge} 0)
rtrack      track_source track_in   1k
xtrack      track_in 0 0 vdd vdd    track     sky130_fd_sc_hd__buf_2

* EQ is high in the second half of the cycle before each track.
vequalize   equalize_source 0 pwl(
+ 0 0
+ {t0 - half} 0 {t0 - half + edge} {vdd} {t0 - edge} {vdd} t0 0
+ {t1 - half} 0 {t1 - half + edge} {vdd} {t1 - edge} {vdd} t1 0
+ {t2 - half} 0 {t2 - half + edge} {vdd} {t2 - edge} {vdd} t2 0
+ {t3 - half} 0 {t3 - half + edge} {vdd} {t3 - edge} {vdd} t3 0
+ {t4 - half} 0 {t4 - half + edge} {vdd} {t4 - edge} {vdd} t4 0
+ {t5 - half} 0 {t5 - half + edge} {vdd} {t5 - edge} {vdd} t5 0
+ {t6 - half} 0 {t6 - half + edge} {vdd} {t6 - edge} {vdd} t6 0)
requalize   equalize_source equalize_in 1k
xequalize   equalize_in 0 0 vdd vdd equalize  sky130_fd_sc_hd__buf_2

* CMPCLK is high in the second half of cycles 2 to 11 of each
* conversion, one pulse train for each conversion in series, and stays
* low through the reset.
vclock0     clock_0      0       pulse(0 {vdd} {t0 + 2.5 * period} {edge} {edge} {half - edge} {period} 10)
vclock1     clock_1      clock_0 pulse(0 {vdd} {t1 + 2.5 * period} {edge} {edge} {half - edge} {period} 10)
vclock2     clock_2      clock_1 pulse(0 {vdd} {t2 + 2.5 * period} {edge} {edge} {half - edge} {period} 10)
vclock3     clock_3      clock_2 pulse(0 {vdd} {t3 + 2.5 * period} {edge} {edge} {half - edge} {period} 10)
vclock4     clock_4      clock_3 pulse(0 {vdd} {t4 + 2.5 * period} {edge} {edge} {half - edge} {period} 10)
vclock5     clock_5      clock_4 pulse(0 {vdd} {t5 + 2.5 * period} {edge} {edge} {half - edge} {period} 10)
vclock6     clock_source clock_5 pulse(0 {vdd} {t6 + 2.5 * period} {edge} {edge} {half - edge} {period} 10)
rclock      clock_source clock_in   1k
xclock_soft     clock_in 0 0 vdd vdd    soft_clock    sky130_fd_sc_hd__buf_2
xclock_stiff    clock_in 0 0 vdd vdd    stiff_clock   sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------
* The input common mode runs from 0.5 to 0.7 V, so each input spans
* -0.1 to 1.3 V. VINP alternates 1.3, -0.1, 1.3, -0.1 V, ramps up through
* track 4 and down through track 5, and is 1.3 V for track 6. VINN is
* its mirror. Steps fall in the hold phase, half a conversion before the
* next track.

.param ramp = {window - 50n}

vinput_p    inp_source 0 pwl(
+ 0 1.3
+ {t1 - 5u} 1.3  {t1 - 5u + 10n} -0.1
+ {t2 - 5u} -0.1 {t2 - 5u + 10n} 1.3
+ {t3 - 5u} 1.3  {t3 - 5u + 10n} -0.1
+ t4 -0.1 {t4 + ramp} 1.3
+ t5 1.3  {t5 + ramp} -0.1
+ {t6 - 5u} -0.1 {t6 - 5u + 10n} 1.3)
vinput_n    inn_source 0 pwl(
+ 0 -0.1
+ {t1 - 5u} -0.1 {t1 - 5u + 10n} 1.3
+ {t2 - 5u} 1.3  {t2 - 5u + 10n} -0.1
+ {t3 - 5u} -0.1 {t3 - 5u + 10n} 1.3
+ t4 1.3  {t4 + ramp} -0.1
+ t5 -0.1 {t5 + ramp} 1.3
+ {t6 - 5u} 1.3  {t6 - 5u + 10n} -0.1)

* The soft front end sees 5 kOhm, the stiff one a near-ideal source.
rsoft_p     inp_source  soft_vinp   5k
rsoft_n     inn_source  soft_vinn   5k
rstiff_p    inp_source  stiff_vinp  10
rstiff_n    inn_source  stiff_vinn  10

* ----------------------------------------------------------------------
* Front ends, their arrays and comparators
* ----------------------------------------------------------------------
* Every driver input sits in its reset state, so each top plate holds
* its sample until EQ.

vlow        low_source  0           0
rlow        low_source  low_in      1k
xlow        low_in  0 0 vdd vdd     low       sky130_fd_sc_hd__buf_2
vhigh       high_source 0           {vdd}
rhigh       high_source high_in     1k
xhigh       high_in 0 0 vdd vdd     high      sky130_fd_sc_hd__buf_2

xsoft   vdd 0 soft_vinp soft_vinn soft_topp soft_topn track equalize
+       brasa_frontend
xstiff  vdd 0 stiff_vinp stiff_vinn stiff_topp stiff_topn track equalize
+       brasa_frontend

xsoft_array_p   soft_topp vref 0
+       low high low high low high low high low high low high low high low high high
+       brasa_cdac
xsoft_array_n   soft_topn vref 0
+       low high low high low high low high low high low high low high low high high
+       brasa_cdac
xstiff_array_p  stiff_topp vref 0
+       low high low high low high low high low high low high low high low high high
+       brasa_cdac
xstiff_array_n  stiff_topn vref 0
+       low high low high low high low high low high low high low high low high high
+       brasa_cdac

* trim code 0 through the core's kit buffers
xtrim4      low_in 0 0 vdd vdd      trim4     sky130_fd_sc_hd__buf_1
xtrim3      low_in 0 0 vdd vdd      trim3     sky130_fd_sc_hd__buf_1
xtrim2      low_in 0 0 vdd vdd      trim2     sky130_fd_sc_hd__buf_1
xtrim1      low_in 0 0 vdd vdd      trim1     sky130_fd_sc_hd__buf_1
xtrim0      low_in 0 0 vdd vdd      trim0     sky130_fd_sc_hd__buf_1

xsoft_comparator    vdd 0 soft_topp soft_topn soft_clock
+       trim4 trim3 trim2 trim1 trim0 soft_decision brasa_comparator
xstiff_comparator   vdd 0 stiff_topp stiff_topn stiff_clock
+       trim4 trim3 trim2 trim1 trim0 stiff_decision brasa_comparator
xsoft_decision      soft_decision 0 0 vdd vdd   soft_decision_out   sky130_fd_sc_hd__buf_2
xstiff_decision     stiff_decision 0 0 vdd vdd  stiff_decision_out  sky130_fd_sc_hd__buf_2

* top-plate wiring between the blocks, the core's estimate
csoft_top_p     soft_topp  0  15f
csoft_top_n     soft_topn  0  15f
cstiff_top_p    stiff_topp 0  15f
cstiff_top_n    stiff_topn 0  15f

* ----------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------

.csparam supply = {vdd}
.csparam window = {window}
.csparam t0 = {t0}
.csparam t1 = {t1}
.csparam t2 = {t2}
.csparam t3 = {t3}
.csparam t4 = {t4}
.csparam t5 = {t5}
.csparam t6 = {t6}

.control
set num_threads=1

foreach inst soft stiff
  save v({$inst}_vinp) v({$inst}_vinn) v({$inst}_topp) v({$inst}_topn)
  save v(x{$inst}.base_n) v(x{$inst}.base_p) v(x{$inst}.base_stack_n)
  save v(x{$inst}.base_stack_p) v(x{$inst}.boost_n) v(x{$inst}.boost_p)
  save v(x{$inst}.charge_gate_n) v(x{$inst}.charge_gate_p)
  save v(x{$inst}.gate_n) v(x{$inst}.gate_p) v(x{$inst}.gate_stack_n)
  save v(x{$inst}.gate_stack_p) v(x{$inst}.hold) v(x{$inst}.lift_n)
  save v(x{$inst}.lift_p) v(x{$inst}.pass_gate_n) v(x{$inst}.pass_gate_p)
  save v(x{$inst}.switch_n) v(x{$inst}.switch_p) v(x{$inst}.delay_in)
  save v(x{$inst}.delay_out) v(x{$inst}.track_late) v(x{$inst}.settle_n)
  save v(x{$inst}.settle_mid) v(x{$inst}.settled) v(x{$inst}.hold_late)
  save v(x{$inst}.eq_gate) v(x{$inst}.eq_n) v(x{$inst}.eq_in)
end
save v(vdd) v(track) v(equalize) v(inp_source)
tran 0.2n 1.0545m 0 50n

define smaller(a, b) (a lt b) * a + (a ge b) * b
define larger(a, b) (a gt b) * a + (a le b) * b

* switch gate drive, from 100 ns after each rise to the fall
let inside = 0 * time
foreach k 0 1 2 3 4 5 6
  let inside = inside + (time ge t{$k} + 100n) * (time le t{$k} + window - 5n)
end
let drive = 10 + 0 * time
foreach inst soft stiff
  foreach side p n
    let source = smaller(v(x{$inst}.switch_{$side}), v({$inst}_top{$side}))
    let drive = smaller(drive, v(x{$inst}.gate_{$side}) - source)
  end
end
let vgs_min_ratio = vecmin(drive * inside + 10 * (1 - inside)) / supply
print vgs_min_ratio

* on-resistance halfway up the ramp of track 4
let middle = t4 + window / 2
meas tran source_volts find v(inp_source) at=$&middle
meas tran input_volts find v(soft_vinp) at=$&middle
meas tran switch_volts find v(xsoft.switch_p) at=$&middle
meas tran top_volts find v(soft_topp) at=$&middle
let ron_kohm = (switch_volts - top_volts) / (source_volts - input_volts) * 5
print ron_kohm

* bootstrap droop over each track with a steady input
let droop = 0
foreach k 0 1 2 3 6
  foreach side p n
    let charge = v(xsoft.boost_{$side}) - v(xsoft.base_{$side})
    let early = t{$k} + 100n
    let late = t{$k} + window - 5n
    meas tran start find charge at=$&early
    meas tran finish find charge at=$&late
    let droop = larger(droop, start - finish)
  end
end
let droop_ratio = droop / supply
print droop_ratio

* Oxide stress of every device, one vector each for the bench's post
* script, which takes the held and the peak stress of each device on its
* own. Gate-bulk counts only while the device is off, taken as both gate
* overdrives below 0.3 V.
define nstress(g, d, s) larger(larger(abs(g - d), abs(g - s)), abs(g) * ((g - d) lt 0.3) * ((g - s) lt 0.3))
define pstress(g, d, s, b) larger(larger(abs(g - d), abs(g - s)), abs(g - b) * ((g - d) gt -0.3) * ((g - s) gt -0.3))

set written = ( )
foreach inst soft stiff
  foreach side p n
    let s_{$inst}_m{$side}1  = nstress(v(x{$inst}.gate_{$side}), v(x{$inst}.switch_{$side}), v({$inst}_top{$side}))
    let s_{$inst}_m{$side}2  = nstress(v(x{$inst}.gate_{$side}), v(x{$inst}.switch_{$side}), v(x{$inst}.base_{$side}))
    let s_{$inst}_m{$side}3  = nstress(v(x{$inst}.pass_gate_{$side}), v(x{$inst}.base_{$side}), v(x{$inst}.base_stack_{$side}))
    let s_{$inst}_m{$side}4  = nstress(v(x{$inst}.hold_late), v(x{$inst}.base_stack_{$side}), 0)
    let s_{$inst}_m{$side}5  = pstress(v(x{$inst}.charge_gate_{$side}), v(vdd), v(x{$inst}.boost_{$side}), v(x{$inst}.boost_{$side}))
    let s_{$inst}_m{$side}6  = pstress(v(x{$inst}.pass_gate_{$side}), v(x{$inst}.gate_{$side}), v(x{$inst}.boost_{$side}), v(x{$inst}.boost_{$side}))
    let s_{$inst}_m{$side}7  = pstress(v(x{$inst}.pass_gate_{$side}), v(x{$inst}.charge_gate_{$side}), v(x{$inst}.boost_{$side}), v(x{$inst}.boost_{$side}))
    let s_{$inst}_m{$side}8  = nstress(v(x{$inst}.gate_{$side}), v(x{$inst}.pass_gate_{$side}), v(x{$inst}.base_{$side}))
    let s_{$inst}_m{$side}9  = pstress(v(x{$inst}.settle_n), v(x{$inst}.base_{$side}), v(x{$inst}.pass_gate_{$side}), v(vdd))
    let s_{$inst}_m{$side}10 = pstress(v(x{$inst}.settled), v(x{$inst}.lift_{$side}), v(vdd), v(vdd))
    let s_{$inst}_m{$side}11 = pstress(0, v(x{$inst}.pass_gate_{$side}), v(x{$inst}.lift_{$side}), v(vdd))
    let s_{$inst}_m{$side}12 = nstress(v(vdd), v(x{$inst}.gate_{$side}), v(x{$inst}.gate_stack_{$side}))
    let s_{$inst}_m{$side}13 = nstress(v(x{$inst}.hold), v(x{$inst}.gate_stack_{$side}), 0)
    let s_{$inst}_m{$side}14 = nstress(v(x{$inst}.pass_gate_{$side}), v(x{$inst}.charge_gate_{$side}), v(x{$inst}.base_{$side}))
    let s_{$inst}_m{$side}15 = nstress(v(track), v(vdd), v(x{$inst}.gate_stack_{$side}))
    foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      set written = ( $written s_{$inst}_m{$side}{$k} )
    end
  end

  let s_{$inst}_mc1    = nstress(v(track), v(x{$inst}.hold), 0)
  let s_{$inst}_mc2    = pstress(v(track), v(x{$inst}.hold), v(vdd), v(vdd))
  let s_{$inst}_mc3    = nstress(v(track), v(x{$inst}.delay_in), 0)
  let s_{$inst}_mc4    = pstress(v(track), v(x{$inst}.delay_in), v(vdd), v(vdd))
  let s_{$inst}_mc5    = nstress(v(x{$inst}.delay_out), v(x{$inst}.track_late), 0)
  let s_{$inst}_mc6    = pstress(v(x{$inst}.delay_out), v(x{$inst}.track_late), v(vdd), v(vdd))
  let s_{$inst}_mc7    = nstress(v(track), v(x{$inst}.settle_n), v(x{$inst}.settle_mid))
  let s_{$inst}_mc8    = nstress(v(x{$inst}.track_late), v(x{$inst}.settle_mid), 0)
  let s_{$inst}_mc9    = pstress(v(track), v(x{$inst}.settle_n), v(vdd), v(vdd))
  let s_{$inst}_mc10   = pstress(v(x{$inst}.track_late), v(x{$inst}.settle_n), v(vdd), v(vdd))
  let s_{$inst}_mc11   = nstress(v(x{$inst}.settle_n), v(x{$inst}.settled), 0)
  let s_{$inst}_mc12   = pstress(v(x{$inst}.settle_n), v(x{$inst}.settled), v(vdd), v(vdd))
  let s_{$inst}_mc13   = nstress(v(x{$inst}.track_late), v(x{$inst}.hold_late), 0)
  let s_{$inst}_mc14   = pstress(v(x{$inst}.track_late), v(x{$inst}.hold_late), v(vdd), v(vdd))
  let s_{$inst}_meq    = nstress(v(x{$inst}.eq_gate), v({$inst}_topp), v({$inst}_topn))
  let s_{$inst}_meqf   = nstress(v(x{$inst}.eq_in), v(vdd), v(x{$inst}.eq_gate))
  let s_{$inst}_meqd   = nstress(v(x{$inst}.eq_n), v(x{$inst}.eq_gate), 0)
  let s_{$inst}_meqi_p = pstress(v(x{$inst}.eq_in), v(x{$inst}.eq_n), v(vdd), v(vdd))
  let s_{$inst}_meqi_n = nstress(v(x{$inst}.eq_in), v(x{$inst}.eq_n), 0)
  foreach name mc1 mc2 mc3 mc4 mc5 mc6 mc7 mc8 mc9 mc10 mc11 mc12 mc13 mc14 meq meqf meqd meqi_p meqi_n
    set written = ( $written s_{$inst}_{$name} )
  end
end

* binary, whatever the start-up files set
set filetype=binary
write stress.raw $written
.endc

.end
