* ----------------------------------------------------------------------
* controller_strobes.spice    Strobe gates in kit cells, flow-style
* ----------------------------------------------------------------------
* CMPCLK's gate sits behind a port buffer and takes its enable through an
* inverter; EQ's gate has the reset as a side input behind a buffer.

.subckt brasa_sar clk rst_n cmp cmpclk eq VPWR VGND
xclkbuf_0_clk clk VGND VGND VPWR VPWR clknet_0_clk sky130_fd_sc_hd__clkbuf_2
xclkbuf_1_0 clknet_0_clk VGND VGND VPWR VPWR clknet_leaf_0 sky130_fd_sc_hd__clkbuf_2
xclkbuf_1_1 clknet_0_clk VGND VGND VPWR VPWR clknet_leaf_1
+ sky130_fd_sc_hd__clkbuf_2
xload_slew rst_n VGND VGND VPWR VPWR net2 sky130_fd_sc_hd__buf_8
xcompare_window clknet_leaf_0 cmp net2 VGND VGND VPWR VPWR compare_window
+ sky130_fd_sc_hd__dfrtp_1
xreset_window clknet_leaf_1 cmp net2 VGND VGND VPWR VPWR reset_window
+ sky130_fd_sc_hd__dfstp_1
xwindow_inv compare_window VGND VGND VPWR VPWR window_n sky130_fd_sc_hd__inv_1
x_143_ window_n clknet_leaf_0 VGND VGND VPWR VPWR gated sky130_fd_sc_hd__nor2_1
xoutput1 gated VGND VGND VPWR VPWR cmpclk sky130_fd_sc_hd__buf_2
x_144_ clknet_leaf_1 net2 reset_window VGND VGND VPWR VPWR eq
+ sky130_fd_sc_hd__a21boi_0
.ends brasa_sar
