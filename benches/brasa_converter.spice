* ----------------------------------------------------------------------
* brasa_converter.spice    Converter with its controller and tester
* ----------------------------------------------------------------------

* The controller and tester run in Icarus behind one input and one
* output vector; the mode pins choose the tester's procedure.

.include ../spice/brasa_core.spice

.subckt brasa_converter VDD VREF CLOCK_IN RESET_IN VINP VINN INP_IDEAL INN_IDEAL FINISHED
+ mode=0 argument=0 common=0.6 offset=0

* clock through a kit clock buffer
xclock_buffer CLOCK_IN 0 0 VDD VDD clock sky130_fd_sc_hd__clkbuf_2

* mode and argument pins
vmode2        mode2        0 {floor(mode/4)}
vmode1        mode1        0 {floor(mode/2)-2*floor(mode/4)}
vmode0        mode0        0 {mode-2*floor(mode/2)}
vargument4   argument4   0 {floor(argument/16)-2*floor(argument/32)}
vargument3   argument3   0 {floor(argument/8)-2*floor(argument/16)}
vargument2   argument2   0 {floor(argument/4)-2*floor(argument/8)}
vargument1   argument1   0 {floor(argument/2)-2*floor(argument/4)}
vargument0   argument0   0 {floor(argument/1)-2*floor(argument/2)}

* controller and tester
abridge_in [clock RESET_IN CMP mode2 mode1 mode0 argument4 argument3 argument2 argument1 argument0]
+ [d_clock d_reset_in d_cmp d_mode2 d_mode1 d_mode0 d_argument4 d_argument3 d_argument2 d_argument1 d_argument0] bridge_in
.model bridge_in adc_bridge(in_low=0.5 in_high=0.5)
acontrol [d_clock d_reset_in d_cmp d_mode2 d_mode1 d_mode0 d_argument4 d_argument3 d_argument2 d_argument1 d_argument0]
+ [d_track d_eq d_cmpclk d_up8 d_up7 d_up6 d_up5 d_up4 d_up3 d_up2 d_up1 d_up0
+ d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_done d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_word16 d_word15 d_word14 d_word13 d_word12 d_word11 d_word10 d_word9 d_word8 d_word7 d_word6 d_word5 d_word4 d_word3 d_word2 d_word1 d_word0 d_finished] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/brasa_bench.vvp"]

* controller outputs at logic levels, into the core's kit buffers
abridge_out [d_track d_eq d_cmpclk d_up8 d_up7 d_up6 d_up5 d_up4 d_up3 d_up2 d_up1 d_up0
+ d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [track eq cmpclk up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 trim4 trim3 trim2 trim1 trim0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* tester's input word and end flag, 0 or 1 V
abridge_word [d_word16 d_word15 d_word14 d_word13 d_word12 d_word11 d_word10 d_word9 d_word8 d_word7 d_word6 d_word5 d_word4 d_word3 d_word2 d_word1 d_word0 d_finished]
+ [word16 word15 word14 word13 word12 word11 word10 word9 word8 word7 word6 word5 word4 word3 word2 word1 word0 FINISHED] bridge_word
.model bridge_word dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)

* ideal input levels, 1/64 LSB a count about the common mode, plus a
* differential offset in volts
bdifference difference 0 v = {2.4/1024/64} * (
+ v(word16)*65536 + v(word15)*32768 + v(word14)*16384 + v(word13)*8192 + v(word12)*4096 +
+ v(word11)*2048 + v(word10)*1024 + v(word9)*512 + v(word8)*256 + v(word7)*128 +
+ v(word6)*64 + v(word5)*32 + v(word4)*16 + v(word3)*8 + v(word2)*4 +
+ v(word1)*2 + v(word0)*1
+ - 65536)
binput_p INP_IDEAL 0 v = {common} + 0.5 * (v(difference) + {offset})
binput_n INN_IDEAL 0 v = {common} - 0.5 * (v(difference) + {offset})

* converter core
xcore VDD 0 VREF VINP VINN track eq cmpclk
+ up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ trim4 trim3 trim2 trim1 trim0 CMP brasa_core

.ends brasa_converter
