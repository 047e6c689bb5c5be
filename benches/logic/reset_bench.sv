// ----------------------------------------------------------------------
// reset_bench.sv    Controller reset at every cycle, unknown outputs
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_bench;

  localparam real PERIOD = 714.2857;
  localparam int  CYCLES = 14;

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

  bit  armed = 1'b0;
  int  unknown_outputs = 0;
  int  samples = 0;
  int  resets = 0;
  int  conversions = 0;

  brasa_sar dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // ----------------------------------------------------------------------
  // Comparator stand-in
  // ----------------------------------------------------------------------

  // The decision is unknown until the first strobe, as in a latch that
  // has not been clocked since power-up, so a decision read too early
  // shows as an unknown code. Later decisions come from a fixed LFSR.
  logic [15:0] lfsr = 16'hace1;

  always @(posedge cmpclk) begin
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    cmp  <= lfsr[0];
  end

  // ----------------------------------------------------------------------
  // Unknown outputs
  // ----------------------------------------------------------------------

  task automatic sample(input string event_name);
    samples++;
    if ($isunknown({track, eq, cmpclk, up, dn, dout, done})) begin
      unknown_outputs++;
      if (unknown_outputs <= 20)
        $display("unknown output at %.1f ns (%s, reset %0d): track %b eq %b cmpclk %b up %b dn %b dout %b done %b",
                 $realtime, event_name, resets, track, eq, cmpclk, up, dn, dout, done);
    end
  endtask

  always @(track, eq, cmpclk, up, dn, dout, done)
    if (armed)
      sample("output change");

  // Output changes alone miss an output that never moves, such as a
  // floating one, so every output is also sampled 32 times a cycle.
  always #(PERIOD / 32)
    if (armed)
      sample("periodic");

  always @(posedge done)
    conversions++;

  // ----------------------------------------------------------------------
  // Reset cases
  // ----------------------------------------------------------------------

  // Reset for the given time, released just after a falling clock edge
  // or anywhere in the cycle.
  task automatic pulse_reset(input real hold, input bit release_on_edge);
    rst_n = 1'b0;
    resets++;
    #(hold);
    if (release_on_edge) begin
      @(negedge clk);
      #(PERIOD * 0.05);
    end
    rst_n = 1'b1;
  endtask

  // Reset at a cycle of the conversion and a phase of that cycle, taken
  // from the rising edge that starts TRACK.
  task automatic reset_at(input int cycle, input real phase, input real hold, input bit release_on_edge);
    @(posedge track);
    #(PERIOD * (cycle + phase));
    pulse_reset(hold, release_on_edge);
  endtask

  real phases[4] = '{0.002, 0.3, 0.502, 0.8};

  initial begin
    rst_n = 1'bx;

    // power-up with reset asserted
    #1;
    rst_n = 1'b0;
    #1;
    armed = 1'b1;
    #(PERIOD * 3.3);
    rst_n = 1'b1;

    // every cycle and phase, short and long hold
    for (int cycle = 0; cycle < CYCLES; cycle++)
      for (int index = 0; index < 4; index++) begin
        reset_at(cycle, phases[index], PERIOD * 0.4, 1'b0);
        reset_at(cycle, phases[index], PERIOD * 1.7, 1'b1);
      end

    // between DONE and the read of DOUT
    @(posedge done);
    pulse_reset(PERIOD * 0.4, 1'b0);
    @(posedge done);
    #(PERIOD * 0.99);
    pulse_reset(PERIOD * 1.7, 1'b1);
    @(negedge done);
    pulse_reset(PERIOD * 0.4, 1'b1);

    // one whole conversion after the last reset
    @(posedge done);
    @(posedge done);
    #(PERIOD);

    if (resets != 8 * CYCLES + 3 || conversions < 4 * 2 * 2)
      $fatal(1, "reset bench ran %0d resets and %0d conversions", resets, conversions);
    $display("reset cases %0d, conversions %0d, samples %0d", resets, conversions, samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
