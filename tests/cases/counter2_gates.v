// ----------------------------------------------------------------------
// counter2_gates.v    Two-bit counter in kit cells, flow-style netlist
// ----------------------------------------------------------------------

module counter2 (clk,
    rst_n,
    count,
    carry);
 input clk;
 input rst_n;
 output [1:0] count;
 output carry;

 wire _0_;
 wire _3_;
 wire carry_int;
 wire clknet_0_clk;
 wire \count_q[0] ;
 wire \count_q[1] ;

 sky130_fd_sc_hd__clkbuf_4 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__dfrtp_1 \count_reg[0]$_DFF_PN0_  (.CLK(clknet_0_clk),
    .D(_0_),
    .RESET_B(rst_n),
    .Q(\count_q[0] ));
 sky130_fd_sc_hd__dfrbp_1 \count_reg[1]$_DFF_PN0_  (.CLK(clknet_0_clk),
    .D(_3_),
    .RESET_B(rst_n),
    .Q(\count_q[1] ));
 sky130_fd_sc_hd__inv_1 _1_ (.A(\count_q[0] ),
    .Y(_0_));
 sky130_fd_sc_hd__ha_1 _2_ (.A(\count_q[0] ),
    .B(\count_q[1] ),
    .COUT(carry_int),
    .SUM(_3_));
 sky130_fd_sc_hd__buf_1 output1 (.A(\count_q[0] ),
    .X(count[0]));
 sky130_fd_sc_hd__buf_1 output2 (.A(\count_q[1] ),
    .X(count[1]));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();
 sky130_fd_sc_hd__fill_1 FILLER_0_1 ();
 sky130_fd_sc_hd__decap_3 PHY_0 ();
 assign carry = carry_int;
endmodule
