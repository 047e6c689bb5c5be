// ----------------------------------------------------------------------
// brasa_model_tester_tb.sv    Transistor benches' tester procedures on the model
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

// The tester's input word is 1/64 LSB a count about 65536, as the
// converter benches' input source reads it.
module brasa_model_tester_tb;

  parameter int MODE     = 2;
  parameter int ARGUMENT = 0;

  localparam real HALF_PERIOD = 357.143;
  localparam real LSB         = 2.4 / 1024.0;
  localparam real COMMON_MODE = 0.6;

`ifndef BRASA_PARAMETERS
`define BRASA_PARAMETERS ""
`endif

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        cmp;
  logic        track;
  logic        eq;
  logic        cmpclk;
  logic [8:0]  up;
  logic [8:0]  dn;
  logic [9:0]  dout;
  logic        done;
  logic [4:0]  trim;
  logic [16:0] input_word;
  logic        finished;
  real         vinp;
  real         vinn;

  always #(HALF_PERIOD) clk = ~clk;

  brasa_sar controller (.*);

  brasa_model #(.PARAMETERS(`BRASA_PARAMETERS)) core (.*);

  brasa_tester tester (
      .clk       (clk),
      .rst_n     (rst_n),
      .done      (done),
      .dout      (dout),
      .mode      (3'(MODE)),
      .argument  (5'(ARGUMENT)),
      .trim      (trim),
      .input_word(input_word),
      .finished  (finished)
  );

  always @* begin
    vinp = COMMON_MODE + (real'(input_word) - 65536.0) / 64.0 * LSB / 2.0;
    vinn = COMMON_MODE - (real'(input_word) - 65536.0) / 64.0 * LSB / 2.0;
  end

  initial
    #(5 * HALF_PERIOD) rst_n = 1'b1;

  initial begin
    fork
      wait (finished);
      #50ms;
    join_any
    $finish;
  end

endmodule
