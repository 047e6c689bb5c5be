// ----------------------------------------------------------------------
// tester_tb.sv    Tester procedures against a linear converter
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module tester_tb;

  parameter int    MODE       = 0;
  parameter real   OFFSET_LSB = 0.0;
  parameter real   GAIN       = 1.0;
  parameter real   TRIM_STEP  = 0.7;
  parameter int    FORCED     = 0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        done;
  logic [9:0]  dout;
  logic [4:0]  trim;
  logic [16:0] input_word;
  logic        finished;

  always #357.14 clk = ~clk;

  converter_stub #(.OFFSET_LSB(OFFSET_LSB), .GAIN(GAIN), .TRIM_STEP(TRIM_STEP)) converter (.*);

  brasa_tester tester (
      .clk        (clk),
      .rst_n      (rst_n),
      .done       (done),
      .dout       (dout),
      .mode       (3'(MODE)),
      .argument(5'(FORCED)),
      .trim       (trim),
      .input_word (input_word),
      .finished   (finished)
  );

  initial
    #2000 rst_n = 1'b1;

  initial begin
    fork
      wait (finished);
      #50ms;
    join_any
    $finish;
  end

endmodule
