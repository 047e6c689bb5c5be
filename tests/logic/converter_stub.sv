// ----------------------------------------------------------------------
// converter_stub.sv    Linear converter model for tester tests
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

// A converter whose transition into code k lies at
// offset + (k - 512) * gain LSB, shifted by the trim. TRIM[4] = 1 raises
// the transitions by trim_step LSB for each magnitude step.
module converter_stub #(
    parameter real OFFSET_LSB = 0.0,
    parameter real GAIN       = 1.0,
    parameter real TRIM_STEP  = 0.7
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  trim,
    input  logic [16:0] input_word,
    output logic        done,
    output logic [9:0]  dout
);

  int  cycle = 13;
  real sampled;

  function automatic int code_of(real input_lsb, logic [4:0] trim_code);
    real shift;
    real position;
    int  code;
    shift    = (trim_code[4] ? 1.0 : -1.0) * trim_code[3:0] * TRIM_STEP;
    position = (input_lsb - OFFSET_LSB - shift) / GAIN;
    code     = $floor(position) + 512;
    return code < 0 ? 0 : code > 1023 ? 1023 : code;
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle <= 13;
      done  <= 1'b0;
    end else begin
      cycle <= (cycle + 1) % 14;
      if (cycle == 1)
        sampled <= (real'(input_word) - 65536.0) / 64.0;
      if (cycle == 11)
        dout <= 10'(code_of(sampled, trim));
      done <= cycle == 11;
    end
  end

endmodule
