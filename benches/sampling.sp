BRASA front end, full-scale step settling
* ----------------------------------------------------------------------
* sampling.sp    Full-scale step settling within one track phase
* ----------------------------------------------------------------------

.include ../spice/brasa_cdac.spice

* Gear integration and a tight tolerance, because the held error is a
* fraction of an LSB.
.options method=gear reltol=1e-4

* ----------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------
* Track 0 samples the opposite full scale, EQ then brings both top plates
* to the common mode, and the step arrives with the rise of track 1.

.param period = {1 / 1.4e6}
.param cycle  = {14 * period}
.param window = {2 * period}
.param half   = {period / 2}
.param edge   = 2n
.param t0     = 2u
.param t1     = {t0 + cycle}
.param tstop  = {t1 + window + 200n}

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
+ t1 0 {t1 + edge} {vdd} {t1 + window} {vdd} {t1 + window + edge} 0)
rtrack      track_source track_in   1k
xtrack      track_in 0 0 vdd vdd    track     sky130_fd_sc_hd__buf_2

vequalize   equalize_source 0 pwl(
+ 0 0
+ {t0 - half} 0 {t0 - half + edge} {vdd} {t0 - edge} {vdd} t0 0
+ {t1 - half} 0 {t1 - half + edge} {vdd} {t1 - edge} {vdd} t1 0)
requalize   equalize_source equalize_in 1k
xequalize   equalize_in 0 0 vdd vdd equalize  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* Inputs, behind 5 kOhm
* ----------------------------------------------------------------------

vinput_p    inp_source 0 pwl(0 0   t1 0   {t1 + edge} 1.2)
vinput_n    inn_source 0 pwl(0 1.2 t1 1.2 {t1 + edge} 0)
rinput_p    inp_source  vinp        5k
rinput_n    inn_source  vinn        5k

* ----------------------------------------------------------------------
* Front end and both array sides, drivers in their reset state
* ----------------------------------------------------------------------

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

* ----------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------
* The held difference is read 100 ns after TRACK falls, once the switch
* is off and its charge has settled.

.csparam held_time = {t1 + window + 100n}
.csparam step_time = {t1 - half}
.csparam lsb = {2.4 / 1024}

.control
set num_threads=1
save v(topp) v(topn) v(inp_source) v(inn_source)
tran 1n 13.7u 0 20n
let top_difference = v(topp) - v(topn)
let source_difference = v(inp_source) - v(inn_source)
meas tran held find top_difference at=$&held_time
meas tran source find source_difference at=$&held_time
meas tran source_before find source_difference at=$&step_time
let error_lsb = abs(held - source) / lsb

* Print the error only after a full-scale step, so that a source that
* never stepped fails the row instead of reading zero.
if abs(source - source_before) > 2.3
  print error_lsb
end
.endc

.end
