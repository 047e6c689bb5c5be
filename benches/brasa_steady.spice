* ----------------------------------------------------------------------
* brasa_steady.spice    Steady supplies, clock and inputs for a converter
* ----------------------------------------------------------------------

.include brasa_converter.spice

.param period = {1 / 1.4e6}

* supplies behind their source impedance
vsupply    supply    0    {vdd}
rsupply    supply    vdd  1
vreference reference 0    {vref}
rreference reference vref 500

* clock and reset, behind 1 kOhm
vclock clock_source 0    pulse(0 {vdd} 0 2n 2n {period / 2 - 2n} {period})
rclock clock_source clock_in 1k
vreset reset_source 0    pwl(0 0 2u 0 2.002u {vdd})
rreset reset_source reset_n  1k

* inputs behind 5 kOhm
rinput_p inp_ideal vinp 5k
rinput_n inn_ideal vinn 5k

xconverter vdd vref clock_in reset_n vinp vinn inp_ideal inn_ideal finished
+ brasa_converter mode={bench_mode} forced_trim={bench_trim}
