# ----------------------------------------------------------------------
# comparator.py    Behavioural comparator stand-in with set figures
# ----------------------------------------------------------------------

# Subcircuits that replace the comparator and the kit cells of the
# comparator benches. The comparator latches at the rising clock edge
# and holds CMP until the next one. Its trip point is
#   offset + step * sign * magnitude + hysteresis * (CMP high ? -1/2 : 1/2)
# with sign +1 when TRIM[4] is high.

TEMPLATE = """* comparator stand-in
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
bout X 0 v = v(A) > v(VPWR) / 2 ? v(VPWR) : 0
.ends

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 MF=1
cplate c0 c1 {{2f * W * L}}
.ends

.subckt brasa_comparator VDD VSS INP INN CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP
bsign     sign      0  v = v(TRIM4) > v(VDD) / 2 ? {sign} : -{sign}
bsize     size      0  v = (v(TRIM3) > v(VDD) / 2 ? 8 : 0) + (v(TRIM2) > v(VDD) / 2 ? 4 : 0)
+                          + (v(TRIM1) > v(VDD) / 2 ? 2 : 0) + (v(TRIM0) > v(VDD) / 2 ? 1 : 0)
bprevious previous  0  v = v(CMP) > v(VDD) / 2 ? -0.5 : 0.5
btrip     trip      0  v = {offset} + {step} * v(sign) * v(size) + {hysteresis} * v(previous)
bwant     want      0  v = v(INP) - v(INN) > v(trip) ? 1 : 0
aclock    [CLK want] [d_clock d_want] to_digital
.model to_digital adc_bridge(in_low=0.5 in_high=0.5)
alatch    d_want d_clock null null d_cmp d_cmp_n latch
.model latch d_dff(clk_delay={delay} set_delay={delay} reset_delay={delay})
aout      [d_cmp] [cmp_level] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
bcmp      CMP       0  v = {held} v(cmp_level) * v(VDD)
.ends
"""

# A latch that clears CMP while the clock is low, which the hold check
# must refuse.
CLEARING = "v(CLK) < v(VDD) / 2 ? 0 :"


def library(offset=1.3e-3, step=1.6e-3, hysteresis=0.0, delay=20e-9, sign=1, clearing=False):
    """SPICE text of the stand-ins; volts and seconds."""
    return TEMPLATE.format(offset=offset, step=step, hysteresis=hysteresis, delay=delay, sign=sign,
                           held=CLEARING if clearing else "")
