BRASA start-up from 0 V supplies
* ----------------------------------------------------------------------
* startup.sp    First conversion after a supply ramp, twice
* ----------------------------------------------------------------------

.include brasa_converter.spice

.param period = {1 / 1.4e6}

* Supplies ramp from 0 V twice. Reset is held through each ramp, and the
* tester puts the input at code 983 for the first power-up and code 40
* for the second, where neither the first nor the settled code clips.
vsupply    supply    0 pwl(0 0 2u 0 12u {vdd} 80u {vdd} 85u 0 95u 0 105u {vdd})
rsupply    supply    vdd  1
vreference reference 0 pwl(0 0 2u 0 12u {vref} 80u {vref} 85u 0 95u 0 105u {vref})
rreference reference vref 500

* clock and reset, behind 1 kOhm
vclock clock_source 0 pulse(0 {vdd} 0 2n 2n {period / 2 - 2n} {period})
rclock clock_source clock_in 1k
vreset reset_source 0 pwl(0 0 25u 0 25.002u {vdd} 78u {vdd} 78.002u 0 118u 0 118.002u {vdd})
rreset reset_source reset_n 1k

* inputs behind 5 kOhm
rinput_p inp_ideal vinp 5k
rinput_n inn_ideal vinn 5k

xconverter vdd vref clock_in reset_n vinp vinn inp_ideal inn_ideal finished
+ brasa_converter mode=5 forced_trim=0

.control
set num_threads=1
save v(finished)
stop when v(finished) > 0.5
tran 10n 220u
.endc

.end
