BRASA power at 100 kS/s with the synthesised controller
* ----------------------------------------------------------------------
* power.sp    Supply and reference power over whole conversions
* ----------------------------------------------------------------------

* fixed input (volts, differential), trim code and integration factor
.param input_difference = 0.3 trim_code = 0 tightening = 1
.csparam tightening = {tightening}

.include brasa_supplies.spice
.include ../spice/brasa_core.spice
.include ../build/power/brasa_sar.spice

* ----------------------------------------------------------------------
* Inputs and trim code
* ----------------------------------------------------------------------

vinput_p inp_ideal 0 {input_common + 0.5 * input_difference}
vinput_n inn_ideal 0 {input_common - 0.5 * input_difference}

vtrim4 trim4 0 {vdd * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
vtrim3 trim3 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vtrim2 trim2 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vtrim1 trim1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtrim0 trim0 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}

* ----------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------

* clock through a kit clock buffer
xclock_buffer clock_in 0 0 vdd vdd clock sky130_fd_sc_hd__clkbuf_2

* controller from the flow's final netlist, in the port order that
* OpenROAD writes
xcontroller clock cmp cmpclk
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 done
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
+ eq reset_n track
+ up0 up1 up2 up3 up4 up5 up6 up7 up8
+ 0 vdd brasa_sar

xcore vdd 0 vref vinp vinn track eq cmpclk
+ up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ trim4 trim3 trim2 trim1 trim0 cmp brasa_core

* output pins into the gates of the next stage, estimate
cdout9 dout9 0 5f
cdout8 dout8 0 5f
cdout7 dout7 0 5f
cdout6 dout6 0 5f
cdout5 dout5 0 5f
cdout4 dout4 0 5f
cdout3 dout3 0 5f
cdout2 dout2 0 5f
cdout1 dout1 0 5f
cdout0 dout0 0 5f
cdone  done  0 5f

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------

* Reset ends at 2 us and DONE rises 13 cycles later, so 22.2 us hold two
* DONE pulses and one whole conversion between their rising edges. Idle
* current is taken from the transient, not an operating point, because a
* failed operating point leaves the latch metastable.
.control
set num_threads=1
let tolerance = 1e-4 / tightening
let step_limit = 10n / tightening
option reltol=$&tolerance
echo integration: reltol $&tolerance, maximum step $&step_limit
save v(vdd) i(vsupply) v(vref) i(vreference) v(done)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
tran 10n 22.2u 0 $&step_limit
let supply_current = -i(vsupply)
let reference_current = -i(vreference)
wrdata power.dat v(vdd) supply_current v(vref) reference_current v(done)
linearize v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
wrdata codes.dat v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc

.end
