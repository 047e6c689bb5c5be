BRASA converter core, decision bias after the MSB move
* ----------------------------------------------------------------------
* decision_bias.sp    Comparator trip point in each DAC state
* ----------------------------------------------------------------------

* The core samples a differential input, decides the MSB, and then takes
* the DAC state of the last decision next to midscale at once: DN8 and
* UP7 to UP0 after a high MSB (the 512 to 513 transition), UP8 and DN7
* to DN0 after a low one (510 to 511). A bisection on the input finds
* the top-plate difference, read just before the evaluation, at which
* the MSB decision flips, and the same for the second evaluation in
* each state. Each evaluation kicks both top plates, and whatever part
* of the kick the DAC state turns into a difference moves the trip
* point, so the bias of a state is its trip point less the MSB
* decision's. The model takes both shifts for every decision after the
* MSB.

.include ../spice/brasa_core.spice

.param period      = {1 / 1.4e6}
.param edge        = 2n
.param track_from  = 500n
.param track_to    = {track_from + 2 * period}
.param move_at     = {track_to + period}
.param evaluate_at = {track_to + period + period / 2}
.param stop_at     = {evaluate_at + period / 2 - 10n}

* DAC state: 1 after a high MSB, -1 after a low one, 0 for no move (the
* MSB search)
.param state      = 0
.param high_level = {vdd * max(state, 0)}
.param low_level  = {vdd * max(-state, 0)}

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
vcompare    compare_source  0 pulse(0 {vdd} {track_to + period / 2} {edge} {edge} {period / 2 - edge} {period})
rcompare    compare_source  compare  1k

* DN8 with UP7 to UP0, or UP8 with DN7 to DN0
vhigh       high_source     0 pwl(0 0 {move_at} 0 {move_at + edge} {high_level})
rhigh       high_source     high     1k
vlow        low_source      0 pwl(0 0 {move_at} 0 {move_at + edge} {low_level})
rlow        low_source      low      1k
vzero       zero            0 0

* ----------------------------------------------------------------------
* Inputs, behind 5 kOhm
* ----------------------------------------------------------------------

vinput_p    input_p_source  0 0.6
vinput_n    input_n_source  0 0.6
rinput_p    input_p_source  vinp     5k
rinput_n    input_n_source  vinn     5k

* ----------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------

xcore vdd 0 vref vinp vinn track equalize compare
+ low high high high high high high high high
+ high low low low low low low low low
+ zero zero zero zero zero cmp brasa_core

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------

.csparam read_at     = {evaluate_at - 5n}
.csparam decided_at  = {stop_at - 1n}
.csparam first_read  = {evaluate_at - period - 5n}
.csparam first_at    = {evaluate_at - period / 2 - 11n}
.csparam stop_time  = {stop_at}
.csparam first_stop = {evaluate_at - period / 2 - 10n}
.csparam unit       = {2.4 / 1024}

.control
set num_threads=1
save v(xcore.topp) v(xcore.topn) v(cmp) v(vdd)

* Search 0 is the first evaluation, the MSB decision, and its runs stop
* just after it; searches 1 and -1 are the second evaluation in the high
* and low states. Each brackets 0.375 LSB either side of its ideal
* transition and halves the bracket five times, to 0.023 LSB, which gave
* the figures of the earlier 1.5 LSB brackets at tt and ff_hot. A bracket
* that misses stops the run. The search keeps its numbers in variables,
* because vectors live in the plot of the run that made them. Reset puts
* reltol back to its default, at which a step can cross the start of
* regeneration, so it is set again after each. The shifts are a tenth of
* an LSB of top-plate difference, which is 0.2 mV on plates near 0.6 V:
* at reltol 1e-4 they read 0.1 LSB off the figure at 1e-5, and a run at
* 1e-6 is the check of 1e-5 (design note 2.10).
foreach search 0 1 -1
  alterparam state = $search
  reset
  option reltol=1e-5
  let centre = $search * unit
  let finish = stop_time
  if $search = 0
    let finish = first_stop
  end
  let bound = centre - 0.375 * unit
  set low = "$&bound"
  let bound = centre + 0.375 * unit
  set high = "$&bound"
  set finish = "$&finish"
  set low_read = 0
  set high_read = 0
  foreach step 0 1 2 3 4 5 6
    if $step = 0
      let input = $low
    else
      if $step = 1
        let input = $high
      else
        let input = ($low + $high) / 2
      end
    end
    let input_p = 0.6 + input / 2
    let input_n = 0.6 - input / 2
    set input = "$&input"
    alter vinput_p dc = $&input_p
    alter vinput_n dc = $&input_n
    tran 0.5n $finish 0 2n
    let difference = v(xcore.topp) - v(xcore.topn)
    meas tran supply   find v(vdd) at=100n
    if $search = 0
      meas tran read     find difference at=$&first_read
      meas tran decision find v(cmp) at=$&first_at
    else
      meas tran read     find difference at=$&read_at
      meas tran decision find v(cmp) at=$&decided_at
    end
    set read = "$&read"
    let high_decision = decision gt supply / 2
    if $step = 0
      if high_decision
        echo "Error: search $search decides high at the low end of its bracket"
        quit 1
      end
      set low_read = "$read"
    else
      if $step = 1
        if high_decision = 0
          echo "Error: search $search decides low at the high end of its bracket"
          quit 1
        end
        set high_read = "$read"
      else
        if high_decision
          set high = "$input"
          set high_read = "$read"
        else
          set low = "$input"
          set low_read = "$read"
        end
      end
    end
    destroy all
  end
  let trip = ($low_read + $high_read) / 2
  if $search = 0
    set trip_first = "$&trip"
  end
  if $search = 1
    set trip_high = "$&trip"
  end
  if $search = -1
    set trip_low = "$&trip"
  end
  let width = $high_read - $low_read
  echo "bracket_$search = $&width"
end

* The bias of a state is its trip point less the MSB decision's, in
* volts of top-plate difference; the figure is the larger of the two in
* LSB.
let first = $trip_first
let shift_high = $trip_high - first
let shift_low = $trip_low - first
let magnitude_high = abs(shift_high) / unit
let magnitude_low = abs(shift_low) / unit
let bias_lsb = magnitude_high
if magnitude_low gt magnitude_high
  let bias_lsb = magnitude_low
end
echo "trip_first = $&first"
echo "shift_high = $&shift_high"
echo "shift_low = $&shift_low"
echo "bias_lsb = $&bias_lsb"
.endc

.end
