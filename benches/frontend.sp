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
  save v(x{$inst}.eq_gate) v(x{$inst}.eq_n)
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

* Oxide stress of every device. Gate-bulk counts only while the device
* is off, taken as both gate overdrives below 0.3 V.
define nstress(g, d, s) larger(larger(abs(g - d), abs(g - s)), abs(g) * ((g - d) lt 0.3) * ((g - s) lt 0.3))
define pstress(g, d, s, b) larger(larger(abs(g - d), abs(g - s)), abs(g - b) * ((g - d) gt -0.3) * ((g - s) gt -0.3))

* Device numbers run in the order of the list below, switch side p first,
* then side n, then the shared devices. The stiff instance adds 100.
set devices = ( MP1 MP2 MP3 MP4 MP5 MP6 MP7 MP8 MP9 MP10 MP11 MP12 MP13 MP14 MP15 )
set devices = ( $devices MN1 MN2 MN3 MN4 MN5 MN6 MN7 MN8 MN9 MN10 MN11 MN12 MN13 MN14 MN15 )
set devices = ( $devices MC1 MC2 MC3 MC4 MC5 MC6 MC7 MC8 MC9 MC10 MC11 MC12 MC13 MC14 MEQ )
set devices = ( $devices MEQF MEQD MEQI_P MEQI_N )

let stress = 0 * time
let worst = 0 * time
let base = 0
foreach inst soft stiff
  foreach side p n
    let d1  = nstress(v(x{$inst}.gate_{$side}), v(x{$inst}.switch_{$side}), v({$inst}_top{$side}))
    let d2  = nstress(v(x{$inst}.gate_{$side}), v(x{$inst}.switch_{$side}), v(x{$inst}.base_{$side}))
    let d3  = nstress(v(x{$inst}.pass_gate_{$side}), v(x{$inst}.base_{$side}), v(x{$inst}.base_stack_{$side}))
    let d4  = nstress(v(x{$inst}.hold_late), v(x{$inst}.base_stack_{$side}), 0)
    let d5  = pstress(v(x{$inst}.charge_gate_{$side}), v(vdd), v(x{$inst}.boost_{$side}), v(x{$inst}.boost_{$side}))
    let d6  = pstress(v(x{$inst}.pass_gate_{$side}), v(x{$inst}.gate_{$side}), v(x{$inst}.boost_{$side}), v(x{$inst}.boost_{$side}))
    let d7  = pstress(v(x{$inst}.pass_gate_{$side}), v(x{$inst}.charge_gate_{$side}), v(x{$inst}.boost_{$side}), v(x{$inst}.boost_{$side}))
    let d8  = nstress(v(x{$inst}.gate_{$side}), v(x{$inst}.pass_gate_{$side}), v(x{$inst}.base_{$side}))
    let d9  = pstress(v(x{$inst}.settle_n), v(x{$inst}.base_{$side}), v(x{$inst}.pass_gate_{$side}), v(vdd))
    let d10 = pstress(v(x{$inst}.settled), v(x{$inst}.lift_{$side}), v(vdd), v(vdd))
    let d11 = pstress(0, v(x{$inst}.pass_gate_{$side}), v(x{$inst}.lift_{$side}), v(vdd))
    let d12 = nstress(v(vdd), v(x{$inst}.gate_{$side}), v(x{$inst}.gate_stack_{$side}))
    let d13 = nstress(v(x{$inst}.hold), v(x{$inst}.gate_stack_{$side}), 0)
    let d14 = nstress(v(x{$inst}.pass_gate_{$side}), v(x{$inst}.charge_gate_{$side}), v(x{$inst}.base_{$side}))
    let d15 = nstress(v(track), v(vdd), v(x{$inst}.gate_stack_{$side}))
    foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let worst = worst * (stress ge d{$k}) + (base + {$k}) * (d{$k} gt stress)
      let stress = larger(stress, d{$k})
    end
    let base = base + 15
  end

  let d1  = nstress(v(track), v(x{$inst}.hold), 0)
  let d2  = pstress(v(track), v(x{$inst}.hold), v(vdd), v(vdd))
  let d3  = nstress(v(track), v(x{$inst}.delay_in), 0)
  let d4  = pstress(v(track), v(x{$inst}.delay_in), v(vdd), v(vdd))
  let d5  = nstress(v(x{$inst}.delay_out), v(x{$inst}.track_late), 0)
  let d6  = pstress(v(x{$inst}.delay_out), v(x{$inst}.track_late), v(vdd), v(vdd))
  let d7  = nstress(v(track), v(x{$inst}.settle_n), v(x{$inst}.settle_mid))
  let d8  = nstress(v(x{$inst}.track_late), v(x{$inst}.settle_mid), 0)
  let d9  = pstress(v(track), v(x{$inst}.settle_n), v(vdd), v(vdd))
  let d10 = pstress(v(x{$inst}.track_late), v(x{$inst}.settle_n), v(vdd), v(vdd))
  let d11 = nstress(v(x{$inst}.settle_n), v(x{$inst}.settled), 0)
  let d12 = pstress(v(x{$inst}.settle_n), v(x{$inst}.settled), v(vdd), v(vdd))
  let d13 = nstress(v(x{$inst}.track_late), v(x{$inst}.hold_late), 0)
  let d14 = pstress(v(x{$inst}.track_late), v(x{$inst}.hold_late), v(vdd), v(vdd))
  let d15 = nstress(v(x{$inst}.eq_gate), v({$inst}_topp), v({$inst}_topn))
  let d16 = nstress(v(equalize), v(vdd), v(x{$inst}.eq_gate))
  let d17 = nstress(v(x{$inst}.eq_n), v(x{$inst}.eq_gate), 0)
  let d18 = pstress(v(equalize), v(x{$inst}.eq_n), v(vdd), v(vdd))
  let d19 = nstress(v(equalize), v(x{$inst}.eq_n), 0)
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
    let worst = worst * (stress ge d{$k}) + (base + {$k}) * (d{$k} gt stress)
    let stress = larger(stress, d{$k})
  end
  let base = 100
end
let supply_volts = supply
let sample = vector(length(time))

* The worst device voltage counts only where it holds for 1 ns, so the
* sub-nanosecond kicks past the rails at each logic edge drop out. The
* hold applies to the greatest voltage over all devices, so kicks on
* different devices that follow each other within 1 ns count together.
linearize stress
let n = length(stress)
let held = stress[0, n - 6]
let j = 1
while j le 5
  let held = smaller(held, stress[j, n - 6 + j])
  let j = j + 1
end
let oxide_max_ratio = vecmax(held) / tran1.supply_volts
print oxide_max_ratio

* worst instant, the first sample within 1 uV of the held maximum
let index = vector(length(held))
let first = vecmin(index + n * (held lt vecmax(held) - 1u))
let span = stress[first, first + 5]
let offset = vecmin(vector(6) + 6 * (span gt vecmin(span) + 1u))
let oxide_worst_time_ns = time[first + offset] * 1e9
print oxide_worst_time_ns
set moment = "$&oxide_worst_time_ns"

* worst device, from the larger of the two simulated points around it
setplot tran1
let moment = $moment * 1e-9
let before = vecmax(sample * (time le moment))
let after = before + (before lt length(time) - 1)
let pick = before + (after - before) * (stress[after] gt stress[before])
let oxide_worst_device = worst[pick]
print oxide_worst_device

let number = 0
foreach name $devices
  let number = number + 1
  if number eq oxide_worst_device
    echo "oxide worst device: xsoft.$name"
  end
  if number + 100 eq oxide_worst_device
    echo "oxide worst device: xstiff.$name"
  end
end
let phase = moment
set edge = "starts"
foreach k 0 1 2 3 4 5 6
  let rise = t{$k}
  let fall = t{$k} + window
  if moment ge rise
    let phase = moment - rise
    set edge = "rises in track $k"
  end
  if moment ge fall
    let phase = moment - fall
    set edge = "falls after track $k"
  end
end
let phase_ns = phase * 1e9
echo "oxide worst instant: $&phase_ns ns after TRACK $edge"
.endc

.end
