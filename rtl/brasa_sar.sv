// ----------------------------------------------------------------------
// brasa_sar.sv    BRASA successive-approximation controller
// ----------------------------------------------------------------------

module brasa_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       track,
    output logic       eq,
    output logic       cmpclk,
    output logic [8:0] up,
    output logic [8:0] dn,
    output logic [9:0] dout,
    output logic       done
);

  localparam logic [3:0] LAST_CYCLE    = 4'd13;
  localparam logic [3:0] FIRST_COMPARE = 4'd2;
  localparam logic [3:0] LAST_COMPARE  = 4'd11;

  logic [3:0] cycle;
  logic [3:0] next_cycle;
  logic [9:0] decision;
  logic       compare_window;
  logic       reset_window;
  logic [3:0] bit_index;

  assign next_cycle = (cycle == LAST_CYCLE) ? 4'd0 : cycle + 4'd1;
  assign bit_index  = LAST_COMPARE - cycle;

  // cycle counter and phase flags
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle          <= LAST_CYCLE;
      track          <= 1'b0;
      compare_window <= 1'b0;
      reset_window   <= 1'b1;
      done           <= 1'b0;
    end else begin
      cycle          <= next_cycle;
      track          <= next_cycle <= 4'd1;
      compare_window <= next_cycle >= FIRST_COMPARE && next_cycle <= LAST_COMPARE;
      reset_window   <= next_cycle == LAST_CYCLE;
      done           <= next_cycle == 4'd12;
    end
  end

  // decisions and DAC moves
  // The decision of compare cycle N is read at the edge that ends it, and
  // the DAC moves at once, so it settles in the first half of the next cycle.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      decision <= '0;
      up       <= '0;
      dn       <= '0;
      dout     <= '0;
    end else begin
      if (cycle >= FIRST_COMPARE && cycle <= LAST_COMPARE) begin
        decision[bit_index] <= cmp;
        if (bit_index != 4'd0) begin
          up[bit_index - 4'd1] <= !cmp;
          dn[bit_index - 4'd1] <= cmp;
        end
      end
      if (cycle == LAST_COMPARE)
        dout <= {decision[9:1], cmp};
      if (next_cycle == LAST_CYCLE) begin
        up <= '0;
        dn <= '0;
      end
      if (next_cycle == 4'd0)
        decision <= '0;
    end
  end

  // half-cycle strobes
  // Both are high only while the clock is low, in the second half of
  // their cycle. The window flops change on the rising edge, when the
  // clock term is already low, so neither strobe can glitch. Under reset
  // EQ stays high, so the comparator is held equalised and no output
  // switches while the supply ramps.
  assign cmpclk = compare_window & ~clk;
  assign eq     = reset_window & (~clk | ~rst_n);

endmodule
