// ----------------------------------------------------------------------
// brasa_system_tb.sv    Controller closed around the converter model
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

// The macro BRASA_PARAMETERS names the model's parameter file, because
// Icarus binds a string parameter only to a literal. The other settings
// are plusargs, so one build serves every record:
//   +record=FILE      codes, one a line (default codes.txt)
//   +points=N         conversions recorded after the discarded ones
//   +bin=K            sine on bin K of N; 0 gives the DC input +dc_lsb
//   +level_db=L       sine level against full scale
//   +dc_lsb=X         differential DC input in LSB
//   +trim=T           trim code
//   +search           tester trim search at zero input before the record
//   +inputs=FILE      DC inputs in LSB, one a line, each converted once
//                     in place of the record
module brasa_system_tb;

  // The half period is a whole number of picoseconds, so the sine below
  // stays coherent with the sample rate that the clock really gives.
  localparam real HALF_PERIOD   = 357.143;
  localparam int  CYCLES        = 14;
  localparam int  DISCARDED     = 2;
  localparam real VREF          = 1.2;
  localparam real COMMON_MODE   = 0.6;
  localparam real LSB           = 2.0 * VREF / 1024.0;
  localparam real PI            = 3.141592653589793;
  localparam int  MIDSCALE      = 512;

`ifndef BRASA_PARAMETERS
`define BRASA_PARAMETERS ""
`endif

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
  logic [4:0] trim;
  real        vinp;
  real        vinn;

  string record_name;
  int    points;
  int    bin;
  real   level_db;
  real   dc_lsb;
  int    trim_code;
  bit    searching;
  string inputs_name;
  real   amplitude;
  real   frequency_per_ns;

  brasa_sar controller (
      .clk   (clk),
      .rst_n (rst_n),
      .cmp   (cmp),
      .track (track),
      .eq    (eq),
      .cmpclk(cmpclk),
      .up    (up),
      .dn    (dn),
      .dout  (dout),
      .done  (done)
  );

  brasa_model #(.PARAMETERS(`BRASA_PARAMETERS)) core (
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

  // ----------------------------------------------------------------------
  // Clock and input
  // ----------------------------------------------------------------------

  always #(HALF_PERIOD) clk = ~clk;

  // The input is set at every clock edge, before the model samples it at
  // the edge that ends track.
  // $realtime is read into a variable first, because Verilator rounds it
  // to the time unit inside a real expression.
  task automatic set_input();
    real now;
    real difference;
    now = $realtime;
    if (bin > 0 && !searching)
      difference = amplitude * $sin(2.0 * PI * frequency_per_ns * now);
    else if (!searching)
      difference = dc_lsb * LSB;
    else
      difference = 0.0;
    vinp = COMMON_MODE + difference / 2.0;
    vinn = COMMON_MODE - difference / 2.0;
  endtask

  always @(clk)
    set_input();

  // ----------------------------------------------------------------------
  // Tester trim search
  // ----------------------------------------------------------------------

  // The trim is set just after DONE, so the next track phase converts
  // with it, and DOUT is read half a cycle after DONE.
  task automatic convert_zero(output int code);
    @(posedge done);
    @(negedge clk);
    code = int'(dout);
  endtask

  // Zero input, one conversion a step: the sign first, then each magnitude
  // bit from the largest. TRIM[4] = 1 raises the 511 to 512 transition.
  task automatic search_trim();
    int   code;
    logic sign;
    searching = 1;
    set_input();
    trim = 5'd0;
    convert_zero(code);
    sign = code >= MIDSCALE;
    trim = {sign, 4'd0};
    for (int position = 3; position >= 0; position--) begin
      trim[position] = 1'b1;
      convert_zero(code);
      if ((code >= MIDSCALE) != sign)
        trim[position] = 1'b0;
    end
    searching = 0;
    set_input();
    $display("trim_code = %0d", trim);
  endtask

  // ----------------------------------------------------------------------
  // Record
  // ----------------------------------------------------------------------

  initial begin
    int file;
    if (!$value$plusargs("record=%s", record_name)) record_name = "codes.txt";
    if (!$value$plusargs("points=%d", points))      points      = 4096;
    if (!$value$plusargs("bin=%d", bin))            bin         = 409;
    if (!$value$plusargs("level_db=%f", level_db))  level_db    = -1.0;
    if (!$value$plusargs("dc_lsb=%f", dc_lsb))      dc_lsb      = 0.0;
    if (!$value$plusargs("trim=%d", trim_code))     trim_code   = 0;
    amplitude        = 2.0 * VREF * (10.0 ** (level_db / 20.0)) / 2.0;
    frequency_per_ns = bin / (points * CYCLES * 2.0 * HALF_PERIOD);
    trim             = 5'(trim_code);
    set_input();

    file = $fopen(record_name, "w");
    if (file == 0)
      $fatal(1, "brasa_system_tb: cannot write %s", record_name);

    #(5 * HALF_PERIOD) rst_n = 1'b1;
    repeat (DISCARDED) @(posedge done);
    if ($test$plusargs("search"))
      search_trim();
    if ($value$plusargs("inputs=%s", inputs_name))
      convert_list(file);
    else
      record_points(file);
    $fclose(file);
    $finish;
  end

  // ----------------------------------------------------------------------
  // Conversions
  // ----------------------------------------------------------------------

  task automatic record_points(input int file);
    for (int index = 0; index < points; index++) begin
      @(posedge done);
      @(negedge clk);
      if ($isunknown(dout))
        $fatal(1, "brasa_system_tb: unknown code at conversion %0d", index);
      $fdisplay(file, "%0d", dout);
    end
    $display("conversions = %0d", points);
  endtask

  // Each input is set just after DONE, so the next conversion tracks it.
  task automatic convert_list(input int file);
    int    list;
    int    count;
    string line;
    real   value;
    list = $fopen(inputs_name, "r");
    if (list == 0)
      $fatal(1, "brasa_system_tb: cannot open %s", inputs_name);
    bin   = 0;
    count = 0;
    while ($fgets(line, list) > 0) begin
      if ($sscanf(line, "%f", value) != 1)
        $fatal(1, "brasa_system_tb: %s line %0d unreadable: %s", inputs_name, count + 1, line);
      dc_lsb = value;
      set_input();
      @(posedge done);
      @(negedge clk);
      if ($isunknown(dout))
        $fatal(1, "brasa_system_tb: unknown code at input %0d", count);
      $fdisplay(file, "%0d", dout);
      count++;
    end
    $fclose(list);
    $display("conversions = %0d", count);
  endtask

endmodule
