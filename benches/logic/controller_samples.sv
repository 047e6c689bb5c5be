// ----------------------------------------------------------------------
// controller_samples.sv    RTL outputs at the transistor bench's instants
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module controller_samples;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp = 1'b0;
  logic       track;
  logic       eq;
  logic       cmpclk;
  logic [8:0] up;
  logic [8:0] dn;
  logic [9:0] dout;
  logic       done;

  brasa_sar dut (.*);

  string pattern;
  int    file;
  real   first_rise, period, release_at, stop;
  int    changes, instants;
  real   change_times[$];
  int    change_values[$];
  real   sample_times[$];

  task automatic read_or_stop(input int got, input int wanted, input string what);
    if (got != wanted)
      $fatal(1, "pattern file: %s unreadable", what);
  endtask

  initial begin
    real time_ns;
    int  value;
    // times are the sources' half-supply crossings in the transistor deck
    if (!$value$plusargs("pattern=%s", pattern))
      $fatal(1, "no +pattern= file");
    file = $fopen(pattern, "r");
    if (file == 0)
      $fatal(1, "pattern file %s cannot be opened", pattern);
    read_or_stop($fscanf(file, "clock %f %f\n", first_rise, period), 2, "clock line");
    read_or_stop($fscanf(file, "release %f\n", release_at), 1, "release line");
    read_or_stop($fscanf(file, "stop %f\n", stop), 1, "stop line");
    read_or_stop($fscanf(file, "cmp %d\n", changes), 1, "cmp count");
    for (int index = 0; index < changes; index++) begin
      read_or_stop($fscanf(file, "%f %d\n", time_ns, value), 2, "cmp change");
      change_times.push_back(time_ns);
      change_values.push_back(value);
    end
    read_or_stop($fscanf(file, "samples %d\n", instants), 1, "sample count");
    for (int index = 0; index < instants; index++) begin
      read_or_stop($fscanf(file, "%f\n", time_ns), 1, "sample instant");
      sample_times.push_back(time_ns);
    end
    $fclose(file);

    fork
      begin
        #(first_rise);
        forever begin
          clk = 1'b1;
          #(period / 2);
          clk = 1'b0;
          #(period / 2);
        end
      end
      begin
        #(release_at);
        rst_n = 1'b1;
      end
      begin
        for (int index = 0; index < changes; index++) begin
          #(change_times[index] - $realtime);
          cmp = change_values[index] != 0;
        end
      end
      begin
        for (int index = 0; index < instants; index++) begin
          #(sample_times[index] - $realtime);
          $display("sample %0d %.3f track=%b eq=%b cmpclk=%b up=%b dn=%b dout=%b done=%b",
                   index, $realtime, track, eq, cmpclk, up, dn, dout, done);
        end
        $display("samples = %0d", instants);
        $finish;
      end
    join
  end

endmodule
