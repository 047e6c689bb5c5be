* ----------------------------------------------------------------------
* brasa_sources.spice    Supplies, clock, reset and inputs for a converter
* ----------------------------------------------------------------------

.include brasa_converter.spice
.include brasa_supplies.spice

xconverter vdd vref clock_in reset_n vinp vinn inp_ideal inn_ideal finished
+ brasa_converter mode={bench_mode} argument={bench_argument} common={input_common} offset={input_offset}
