// ----------------------------------------------------------------------
// controller_bench.sv    Controller around the ideal converter model
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module controller_bench;

  localparam real PERIOD      = 714.2857;
  localparam real LSB         = 2.4 / 1024.0;
  localparam real COMMON_MODE = 0.6;
  localparam int  CYCLES      = 14;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp;
  logic       track;
  logic       eq;
  logic       cmpclk;
  logic [8:0] up;
  logic [8:0] dn;
  logic [9:0] dout;
  logic       done;
  logic [4:0] trim = 5'b00000;
  real        vinp = COMMON_MODE;
  real        vinn = COMMON_MODE;

  int failures = 0;
  int checked  = 0;

  brasa_sar dut (.*);

  brasa_model #(.PARAMETERS("")) model (
      .vinp  (vinp),
      .vinn  (vinn),
      .track (track),
      .eq    (eq),
      .cmpclk(cmpclk),
      .up    (up),
      .dn    (dn),
      .trim  (trim),
      .cmp   (cmp)
  );

  always #(PERIOD / 2) clk = ~clk;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      if (failures <= 40)
        $display("FAIL at %.1f ns: %s", $realtime, what);
    end
  endtask

  // ----------------------------------------------------------------------
  // Expected state
  // ----------------------------------------------------------------------

  // The code of an ideal converter, whose transitions lie at whole LSB
  // with the 511 to 512 transition at zero.
  function automatic int ideal_code(real volts);
    int code = int'($floor(volts / LSB)) + 512;
    return code < 0 ? 0 : code > 1023 ? 1023 : code;
  endfunction

  // UP and DN once the bits from the MSB down to 'lowest' are decided:
  // each decision moves the capacitor one bit below it, DN for a 1.
  function automatic logic [17:0] moves(int code, int lowest);
    logic [8:0] up_moves = '0;
    logic [8:0] dn_moves = '0;
    for (int bit_index = 9; bit_index >= lowest && bit_index >= 1; bit_index--) begin
      up_moves[bit_index - 1] = !code[bit_index];
      dn_moves[bit_index - 1] = code[bit_index];
    end
    return {up_moves, dn_moves};
  endfunction

  // The cycle starts at the rising edge where TRACK rises, and -1 means
  // no conversion since reset.
  int   cycle = -1;
  int   code = 0;
  int   held_code = 0;
  real  applied = 0.0;
  real  rise_time = 0.0;
  real  fall_time = 0.0;

  always @(posedge clk) rise_time = $realtime;
  always @(negedge clk) fall_time = $realtime;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle = -1;
      held_code = 0;
    end else begin
      #1;
      if (cycle == 12)
        held_code = code;
      if (track && (cycle == -1 || cycle == 13)) begin
        cycle = 0;
        code  = ideal_code(applied);
      end else if (cycle >= 0)
        cycle = (cycle + 1) % CYCLES;
    end
  end

  // ----------------------------------------------------------------------
  // Levels in each half cycle
  // ----------------------------------------------------------------------

  task automatic check_levels(input bit second_half);
    logic [17:0] expected_moves;
    string       where;
    where = $sformatf("cycle %0d, %s half, code %0d", cycle, second_half ? "second" : "first", code);
    checked++;
    check(!$isunknown({track, eq, cmpclk, up, dn, dout, done}), {"unknown output, ", where});
    check(track == (cycle <= 1), {"TRACK high in cycles 0 and 1 only, ", where});
    check(done == (cycle == 12), {"DONE high in cycle 12 only, ", where});
    check(cmpclk == (second_half && cycle >= 2 && cycle <= 11), {"CMPCLK high in the second half of cycles 2 to 11 only, ", where});
    check(eq == (second_half && cycle == 13), {"EQ high in the second half of cycle 13 only, ", where});

    if (cycle <= 2 || cycle == 13)
      expected_moves = '0;
    else
      expected_moves = moves(code, 12 - cycle);
    check({up, dn} == expected_moves,
          $sformatf("UP %b DN %b, expected %b %b, %s", up, dn, expected_moves[17:9], expected_moves[8:0], where));

    check(dout == (cycle == 12 ? code : held_code), $sformatf("DOUT %0d, expected %0d, %s", dout, cycle == 12 ? code : held_code, where));
  endtask

  always @(posedge clk) begin
    #(PERIOD / 4);
    if (rst_n === 1'b1 && cycle >= 0)
      check_levels(1'b0);
  end

  always @(negedge clk) begin
    #(PERIOD / 4);
    if (rst_n === 1'b1 && cycle >= 0)
      check_levels(1'b1);
  end

  // ----------------------------------------------------------------------
  // Strobe edges
  // ----------------------------------------------------------------------

  // Each strobe rises at a falling clock edge and falls at a rising one,
  // so a strobe that moves at any other time, or twice, is a glitch.
  int cmpclk_pulses = 0;
  int eq_pulses = 0;
  int expected_eq_pulses = 0;

  always @(posedge cmpclk)
    if (rst_n === 1'b1) begin
      cmpclk_pulses++;
      check($realtime == fall_time && !clk, "CMPCLK rises at a falling clock edge");
    end
  always @(negedge cmpclk)
    if (rst_n === 1'b1)
      check($realtime == rise_time && clk, "CMPCLK falls at a rising clock edge");

  always @(posedge eq)
    if (rst_n === 1'b1) begin
      eq_pulses++;
      check($realtime == fall_time && !clk, "EQ rises at a falling clock edge");
    end
  always @(negedge eq)
    if (rst_n === 1'b1)
      check($realtime == rise_time && clk, "EQ falls at a rising clock edge");

  // Pulses are counted from one DONE to the next. The first conversion
  // after reset has no cycle 13 ahead of it, so no EQ pulse.
  always @(posedge done) begin
    check(cmpclk_pulses == 10, $sformatf("%0d CMPCLK pulses in a conversion, 10 expected", cmpclk_pulses));
    check(eq_pulses == expected_eq_pulses, $sformatf("%0d EQ pulses in a conversion, %0d expected", eq_pulses, expected_eq_pulses));
    cmpclk_pulses = 0;
    eq_pulses = 0;
    expected_eq_pulses = 1;
  end

  always @(negedge rst_n) begin
    cmpclk_pulses = 0;
    eq_pulses = 0;
    expected_eq_pulses = 0;
  end

  // ----------------------------------------------------------------------
  // Conversions
  // ----------------------------------------------------------------------

  int conversions = 0;

  // Apply the input for the next conversion during DONE, when the model
  // holds the last sample, and check the code at the next DONE.
  task automatic convert(real volts);
    set_input(volts);
    @(posedge done);
    #1;
    conversions++;
    check(dout == ideal_code(volts), $sformatf("code %0d for %.6f V, expected %0d", dout, volts, ideal_code(volts)));
  endtask

  task automatic set_input(real volts);
    applied = volts;
    vinp = COMMON_MODE + volts / 2.0;
    vinn = COMMON_MODE - volts / 2.0;
  endtask

  // middle of a code
  function automatic real centre(int code_number);
    return (code_number - 512 + 0.5) * LSB;
  endfunction

  int codes[$] = '{0, 1, 2, 3, 510, 511, 512, 513, 1020, 1021, 1022, 1023, 341, 682, 0, 1023, 512, 511};

  initial begin
    rst_n = 1'b0;
    set_input(centre(300));

    // reset: EQ held high, every other output cleared
    #(PERIOD * 3.3);
    check(eq === 1'b1, "EQ high under reset");
    check({track, cmpclk, up, dn, dout, done} === '0, "outputs cleared under reset");
    @(negedge clk);
    #(PERIOD * 0.05);
    rst_n = 1'b1;

    // first conversion after reset, then the far codes and patterns
    @(posedge track);
    #1;
    @(posedge done);
    #1;
    conversions++;
    check(dout == 300, $sformatf("first code %0d after reset, expected 300", dout));
    foreach (codes[index])
      convert(centre(codes[index]));

    // one bit set and one bit clear
    for (int bit_index = 0; bit_index < 10; bit_index++) begin
      convert(centre(1 << bit_index));
      convert(centre(1023 - (1 << bit_index)));
    end

    // a quarter LSB inside each edge of a few codes
    for (int code_number = 100; code_number < 1000; code_number += 113) begin
      convert((code_number - 512 + 0.25) * LSB);
      convert((code_number - 512 + 0.75) * LSB);
    end

    // beyond full scale
    convert(1.25);
    convert(-1.25);

    // a sweep across the range
    for (int step = 0; step < 24; step++)
      convert(-1.19 + step * 0.1031);

    // reset in mid-conversion: outputs cleared at once, then a clean restart
    @(posedge track);
    #(PERIOD * 6.3);
    rst_n = 1'b0;
    #(PERIOD * 0.1);
    check(eq === 1'b1, "EQ high under a reset in mid-conversion");
    check({track, cmpclk, up, dn, dout, done} === '0, "outputs cleared by a reset in mid-conversion");
    set_input(centre(777));
    #(PERIOD * 2);
    @(negedge clk);
    #(PERIOD * 0.05);
    rst_n = 1'b1;
    @(posedge done);
    #1;
    conversions++;
    check(dout == 777, $sformatf("first code %0d after a reset in mid-conversion, expected 777", dout));
    convert(centre(123));

    if (conversions != 2 + codes.size() + 20 + 16 + 2 + 24 + 1 || checked < 2 * 13 * conversions)
      $fatal(1, "controller bench ran %0d conversions and %0d level checks", conversions, checked);
    $display("conversions %0d, level checks %0d", conversions, checked);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
