// ----------------------------------------------------------------------
// brasa_sar_tb.sv    Self-checking controller testbench
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module brasa_sar_tb;

  localparam real PERIOD = 714.2857;
  localparam real LSB    = 2.4 / 1024.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp;
  logic       track;
  logic       eq;
  logic       cmpclk;
  logic [8:0] up;
  logic [8:0] dn;
  logic [9:0] dout;
  logic       done;

  int  failures = 0;
  int  cycle = -1;
  real input_volts;
  real residual;

  brasa_sar dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // ----------------------------------------------------------------------
  // Ideal DAC and comparator
  // ----------------------------------------------------------------------

  // Differential top-plate voltage: the input less every move made so far.
  always @* begin
    residual = input_volts;
    for (int position = 1; position <= 8; position++)
      residual = residual - (real'(dn[position]) - real'(up[position])) * LSB * (2.0 ** position);
    residual = residual - (real'(dn[0]) - real'(up[0])) * LSB;
  end

  // The comparator decides on the rising CMPCLK and holds through reset.
  always @(posedge cmpclk)
    cmp <= residual > 0.0;

  // ----------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL cycle %0d at %0t: %s", cycle, $time, what);
    end
  endtask

  // cycle count from the first rising TRACK
  always @(posedge clk) begin
    #1;
    if (track && cycle == -1)
      cycle = 0;
    else if (cycle >= 0)
      cycle = (cycle + 1) % 14;
  end

  // first half of each cycle
  always @(posedge clk) begin
    #(PERIOD / 4);
    if (rst_n && cycle >= 0) begin
      check(!$isunknown({track, eq, cmpclk, up, dn, dout, done}), "unknown output");
      check(track == (cycle <= 1), "TRACK high in cycles 0 and 1 only");
      check(!cmpclk, "CMPCLK low in the first half");
      check(!eq, "EQ low in the first half");
      check(done == (cycle == 12), "DONE high in cycle 12 only");
      if (cycle <= 2 || cycle == 13)
        check(up == 0 && dn == 0, "bottom plates at reset in cycles 13 to 2");
      check((up & dn) == 0, "UP and DN never together");
    end
  end

  // second half of each cycle
  always @(negedge clk) begin
    #(PERIOD / 4);
    if (rst_n && cycle >= 0) begin
      check(cmpclk == (cycle >= 2 && cycle <= 11), "CMPCLK high in the second half of cycles 2 to 11");
      check(eq == (cycle == 13), "EQ high in the second half of cycle 13");
      check(track == (cycle <= 1), "TRACK high in cycles 0 and 1 only");
    end
  end

  // ----------------------------------------------------------------------
  // Codes
  // ----------------------------------------------------------------------

  function automatic int ideal_code(real volts);
    int code = $floor(volts / LSB) + 512;
    return code < 0 ? 0 : code > 1023 ? 1023 : code;
  endfunction

  task automatic convert_and_check(real volts);
    input_volts = volts;
    @(posedge done);
    #1;
    check(dout == ideal_code(volts), $sformatf("code %0d for %.5f V, expected %0d", dout, volts, ideal_code(volts)));
  endtask

  initial begin
    input_volts = 0.301;
    cmp = 1'b0;

    // reset: cycle 13 with TRACK low
    #(PERIOD * 3.3);
    check(!track && !done && up == 0 && dn == 0, "outputs cleared in reset");
    check(!$isunknown({track, up, dn, dout, done}), "no unknown output in reset");
    @(negedge clk);
    #(PERIOD / 4);
    check(eq, "EQ strobes in reset, which is cycle 13");
    @(negedge clk);
    rst_n = 1'b1;

    // first conversion after reset
    @(posedge track);
    convert_and_check(0.301);
    for (int step = 0; step < 24; step++)
      convert_and_check(-1.25 + step * 0.1093);
    convert_and_check(LSB * 0.5);
    convert_and_check(-LSB * 0.5);
    convert_and_check(1.3);
    convert_and_check(-1.3);

    // reset in mid-conversion
    #(PERIOD * 5.2);
    rst_n = 1'b0;
    #(PERIOD * 0.1);
    check(!track && up == 0 && dn == 0 && !done, "asynchronous reset clears the outputs");
    #(PERIOD * 2);
    rst_n = 1'b1;

    $display("logic failures = %0d", failures);
    $finish;
  end

endmodule
