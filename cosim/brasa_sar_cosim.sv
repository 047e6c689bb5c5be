// ----------------------------------------------------------------------
// brasa_sar_cosim.sv    Controller behind one input and one output vector
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module brasa_sar_cosim (
    input  logic [2:0]  in_vector,
    output logic [31:0] out_vector
);

  logic       track;
  logic       eq;
  logic       cmpclk;
  logic [8:0] up;
  logic [8:0] dn;
  logic [9:0] dout;
  logic       done;

  brasa_sar sar (
      .clk   (in_vector[2]),
      .rst_n (in_vector[1]),
      .cmp   (in_vector[0]),
      .track (track),
      .eq    (eq),
      .cmpclk(cmpclk),
      .up    (up),
      .dn    (dn),
      .dout  (dout),
      .done  (done)
  );

  assign out_vector = {track, eq, cmpclk, up, dn, dout, done};

endmodule
