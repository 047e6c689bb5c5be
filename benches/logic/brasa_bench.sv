// ----------------------------------------------------------------------
// brasa_bench.sv    Controller and tester for the converter benches
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

// ngspice runs one Icarus instance a process, so the controller and the
// tester share this top. The tester has an output port of its own, since
// d_cosim stalls on a port wider than 32 bits.
module brasa_bench (
    input  logic [10:0] in_vector,
    output logic [31:0] out_vector,
    output logic [22:0] tester_vector
);

  logic        clk;
  logic        rst_n;
  logic        cmp;
  logic [2:0]  mode;
  logic [4:0]  argument;
  logic [4:0]  trim;
  logic [16:0] input_word;
  logic        finished;

  assign {clk, rst_n, cmp, mode, argument} = in_vector;

  brasa_sar_cosim controller (
      .in_vector ({clk, rst_n, cmp}),
      .out_vector(out_vector)
  );

  brasa_tester tester (
      .clk        (clk),
      .rst_n      (rst_n),
      .done       (out_vector[0]),
      .dout       (out_vector[10:1]),
      .mode       (mode),
      .argument(argument),
      .trim       (trim),
      .input_word (input_word),
      .finished   (finished)
  );

  assign tester_vector = {trim, input_word, finished};

endmodule
