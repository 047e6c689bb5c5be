BRASA front end, full-scale step settling and held-sample droop
* ----------------------------------------------------------------------
* sampling.sp    Step settling and held droop with the core's load
* ----------------------------------------------------------------------

.include ../spice/brasa_cdac.spice

* Gear integration and a tight tolerance, because the held error is a
* fraction of an LSB.
.options method=gear reltol=1e-4

* ----------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------
* Five consecutive conversions. Track 0 samples the opposite full scale
* of track 1, and EQ brings both top plates to the common mode before
* each track. Tracks 1 and 2 step a full scale at the rise of TRACK,
* tracks 3 and 4 hold each input at the ends of its range.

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
+ t4 0 {t4 + edge} {vdd} {t4 + window} {vdd} {t4 + window + edge} 0)
rtrack      track_source track_in   1k
xtrack      track_in 0 0 vdd vdd    track     sky130_fd_sc_hd__buf_2

* EQ is high in the second half of the cycle before each track.
vequalize   equalize_source 0 pwl(
+ 0 0
+ {t0 - half} 0 {t0 - half + edge} {vdd} {t0 - edge} {vdd} t0 0
+ {t1 - half} 0 {t1 - half + edge} {vdd} {t1 - edge} {vdd} t1 0
+ {t2 - half} 0 {t2 - half + edge} {vdd} {t2 - edge} {vdd} t2 0
+ {t3 - half} 0 {t3 - half + edge} {vdd} {t3 - edge} {vdd} t3 0
+ {t4 - half} 0 {t4 - half + edge} {vdd} {t4 - edge} {vdd} t4 0)
requalize   equalize_source equalize_in 1k
xequalize   equalize_in 0 0 vdd vdd equalize  sky130_fd_sc_hd__buf_2

* CMPCLK is high in the second half of cycles 2 to 11 of each
* conversion, one pulse train for each conversion in series.
vclock0     clock_0      0       pulse(0 {vdd} {t0 + 2.5 * period} {edge} {edge} {half - edge} {period} 10)
vclock1     clock_1      clock_0 pulse(0 {vdd} {t1 + 2.5 * period} {edge} {edge} {half - edge} {period} 10)
vclock2     clock_2      clock_1 pulse(0 {vdd} {t2 + 2.5 * period} {edge} {edge} {half - edge} {period} 10)
vclock3     clock_3      clock_2 pulse(0 {vdd} {t3 + 2.5 * period} {edge} {edge} {half - edge} {period} 10)
vclock4     clock_source clock_3 pulse(0 {vdd} {t4 + 2.5 * period} {edge} {edge} {half - edge} {period} 10)
rclock      clock_source clock_in   1k
xclock      clock_in 0 0 vdd vdd    clock     sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* Inputs, behind 5 kOhm
* ----------------------------------------------------------------------
* The input common mode runs from 0.5 to 0.7 V, so each input spans
* -0.1 to 1.3 V. Track 1 is a full scale at 0.7 V common mode, track 2
* the opposite full scale at 0.5 V, and tracks 3 and 4 put each input
* at each end of its range.

vinput_p    inp_source 0 pwl(
+ 0 0.1
+ t1 0.1  {t1 + edge} 1.3
+ t2 1.3  {t2 + edge} -0.1
+ t4 -0.1 {t4 + edge} 1.3)
vinput_n    inn_source 0 pwl(
+ 0 1.3
+ t1 1.3  {t1 + edge} 0.1
+ t2 0.1  {t2 + edge} 1.1
+ t3 1.1  {t3 + edge} 1.3
+ t4 1.3  {t4 + edge} -0.1)
rinput_p    inp_source  vinp        5k
rinput_n    inn_source  vinn        5k

* ----------------------------------------------------------------------
* Front end, both array sides and the comparator
* ----------------------------------------------------------------------
* Every driver input sits in its reset state, so each top plate holds
* its sample until EQ.

vlow        low_source  0           0
rlow        low_source  low_in      1k
xlow        low_in  0 0 vdd vdd     low       sky130_fd_sc_hd__buf_2
vhigh       high_source 0           {vdd}
rhigh       high_source high_in     1k
xhigh       high_in 0 0 vdd vdd     high      sky130_fd_sc_hd__buf_2

xfront  vdd 0 vinp vinn topp topn track equalize brasa_frontend

xarray_p    topp vref 0
+       low high low high low high low high low high low high low high low high high
+       brasa_cdac
xarray_n    topn vref 0
+       low high low high low high low high low high low high low high low high high
+       brasa_cdac

* trim code 0 through the core's kit buffers
xtrim4      low_in 0 0 vdd vdd      trim4     sky130_fd_sc_hd__buf_1
xtrim3      low_in 0 0 vdd vdd      trim3     sky130_fd_sc_hd__buf_1
xtrim2      low_in 0 0 vdd vdd      trim2     sky130_fd_sc_hd__buf_1
xtrim1      low_in 0 0 vdd vdd      trim1     sky130_fd_sc_hd__buf_1
xtrim0      low_in 0 0 vdd vdd      trim0     sky130_fd_sc_hd__buf_1

xcomparator vdd 0 topp topn clock trim4 trim3 trim2 trim1 trim0 decision
+       brasa_comparator
xdecision   decision 0 0 vdd vdd    decision_out  sky130_fd_sc_hd__buf_2

* top-plate wiring between the blocks, the core's estimate
ctop_p      topp 0  15f
ctop_n      topn 0  15f

* ----------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------
* The step error is read 100 ns after TRACK falls, once the switch is off
* and its charge has settled. The droop is read 20 ns before CMPCLK rises
* in the first compare cycle and at the same phase eleven cycles later,
* 20 ns before EQ, so that the comparator's kicks cancel.

.csparam lsb    = {2.4 / 1024}
.csparam period = {period}
.csparam half   = {half}
.csparam window = {window}
.csparam t1     = {t1}
.csparam t2     = {t2}
.csparam t3     = {t3}
.csparam t4     = {t4}

.control
set num_threads=1
save v(topp) v(topn) v(inp_source) v(inn_source)
tran 1n 51.7u 0 20n
let top_difference = v(topp) - v(topn)
let source_difference = v(inp_source) - v(inn_source)

* step error at the end of tracks 1 and 2
let error_lsb = 0
let stepped = 1
foreach k 1 2
  let at_held = t{$k} + window + 100n
  let at_before = t{$k} - half
  meas tran held_{$k} find top_difference at=$&at_held
  meas tran source_{$k} find source_difference at=$&at_held
  meas tran before_{$k} find source_difference at=$&at_before
  let error_{$k} = abs(held_{$k} - source_{$k}) / lsb
  let error_lsb = error_lsb + (error_{$k} - error_lsb) * (error_{$k} gt error_lsb)
  let stepped = stepped * (abs(source_{$k} - before_{$k}) gt 2.3)
end
let error_high_lsb = error_1
let error_low_lsb = error_2

* Print the error only after two full-scale steps, so that a source
* that never stepped fails the row instead of reading zero.
if stepped
  print error_high_lsb
  print error_low_lsb
  print error_lsb
end

* droop over the hold of tracks 3 and 4
let droop_lsb = 0
let sampled = 1
foreach k 3 4
  let at_start = t{$k} + 2.5 * period - 20n
  let at_end = t{$k} + 13.5 * period - 20n
  meas tran start_{$k} find top_difference at=$&at_start
  meas tran end_{$k} find top_difference at=$&at_end
  meas tran input_{$k} find source_difference at=$&at_start
  let droop_{$k} = (end_{$k} - start_{$k}) / lsb
  let droop_lsb = droop_lsb + (abs(droop_{$k}) - droop_lsb) * (abs(droop_{$k}) gt droop_lsb)
  let sampled = sampled * (abs(input_{$k}) gt 1.35) * (abs(start_{$k} - input_{$k}) lt 10m)
end
let droop_low_lsb = droop_3
let droop_high_lsb = droop_4

* Print the droop only where both plates took their sample, so that a
* switch that never closed fails the row instead of reading zero.
if sampled
  print droop_low_lsb
  print droop_high_lsb
  print droop_lsb
end
.endc

.end
