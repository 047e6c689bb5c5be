// ----------------------------------------------------------------------
// brasa_model.sv    Real-number model of the BRASA analog core
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

// Not for synthesis. An empty PARAMETERS gives the ideal converter.
module brasa_model #(parameter string PARAMETERS = "") (
    input  real        vinp,
    input  real        vinn,
    input  logic       track,
    input  logic       eq,
    input  logic       cmpclk,
    input  logic [8:0] up,
    input  logic [8:0] dn,
    input  logic [4:0] trim,
    output logic       cmp
);

  // ----------------------------------------------------------------------
  // Parameters of the corner
  // ----------------------------------------------------------------------

  // Capacitances in farads, voltages in volts, times in seconds. The A
  // half of capacitor k starts at VREF and the B half at VSS; the unit
  // capacitor (b0) and the dummy start at VSS.
  real vref;
  real capacitance_a [1:8];
  real capacitance_b [1:8];
  real capacitance_unit;
  real capacitance_dummy;
  real capacitance_parasitic;
  real track_time_constant;
  real comparator_offset;
  real trim_step_raise;
  real trim_step_lower;
  real comparator_noise;
  real decision_shift_high;
  real decision_shift_low;
  int  noise_seed;

  // The ideal total stands until the parameters are read, so a move
  // evaluated at time zero never divides by zero.
  real capacitance_total = 512 * 8.0e-15;

  // ideal converter
  task automatic set_ideal();
    vref = 1.2;
    for (int bit_position = 1; bit_position <= 8; bit_position++) begin
      capacitance_a[bit_position] = 8.0e-15 * (2.0 ** (bit_position - 1));
      capacitance_b[bit_position] = 8.0e-15 * (2.0 ** (bit_position - 1));
    end
    capacitance_unit      = 8.0e-15;
    capacitance_dummy     = 8.0e-15;
    capacitance_parasitic = 0.0;
    track_time_constant   = 0.0;
    comparator_offset     = 0.0;
    trim_step_raise       = 0.0;
    trim_step_lower       = 0.0;
    comparator_noise      = 0.0;
    decision_shift_high   = 0.0;
    decision_shift_low    = 0.0;
    noise_seed            = 1;
  endtask

  // ----------------------------------------------------------------------
  // Parameter file
  // ----------------------------------------------------------------------

  // Lines are "name = value" with '#' comments. A file that is named must
  // give every parameter exactly once, so a short or garbled file stops
  // the run instead of leaving an ideal value in place.
  localparam int PARAMETER_COUNT = 28;

  function automatic string parameter_name(int index);
    if (index < 8)  return $sformatf("capacitance_b%0da", 8 - index);
    if (index < 16) return $sformatf("capacitance_b%0db", 16 - index);
    case (index)
      16: return "vref";
      17: return "capacitance_b0";
      18: return "capacitance_dummy";
      19: return "capacitance_parasitic";
      20: return "track_time_constant";
      21: return "comparator_offset";
      22: return "trim_step_raise";
      23: return "trim_step_lower";
      24: return "comparator_noise";
      25: return "noise_seed";
      26: return "decision_shift_high";
      27: return "decision_shift_low";
      default: return "";
    endcase
  endfunction

  // text before any '#'
  function automatic string without_comment(string text);
    for (int position = 0; position < text.len(); position++)
      if (text[position] == "#")
        return text.substr(0, position - 1);
    return text;
  endfunction

  task automatic read_parameters();
    int    file;
    int    index;
    int    fields;
    int    line_number;
    string line;
    string text;
    string name;
    string equals;
    string extra;
    real   value;
    bit    seen [PARAMETER_COUNT];

    file = $fopen(PARAMETERS, "r");
    if (file == 0)
      $fatal(1, "brasa_model: cannot open parameter file %s", PARAMETERS);
    for (int position = 0; position < PARAMETER_COUNT; position++)
      seen[position] = 0;
    line_number = 0;

    while ($fgets(line, file) > 0) begin
      line_number++;
      text   = without_comment(line);
      fields = $sscanf(text, "%s %s %f %s", name, equals, value, extra);
      if (fields <= 0)
        continue;
      if (fields != 3 || equals != "=")
        $fatal(1, "brasa_model: %s line %0d unreadable: %s", PARAMETERS, line_number, text);

      index = -1;
      for (int position = 0; position < PARAMETER_COUNT; position++)
        if (parameter_name(position) == name)
          index = position;
      if (index < 0)
        $fatal(1, "brasa_model: %s line %0d: unknown parameter %s", PARAMETERS, line_number, name);
      if (seen[index])
        $fatal(1, "brasa_model: %s line %0d: %s given twice", PARAMETERS, line_number, name);
      seen[index] = 1;

      if (index < 8)
        capacitance_a[8 - index] = value;
      else if (index < 16)
        capacitance_b[16 - index] = value;
      else
        case (index)
          16: vref                  = value;
          17: capacitance_unit      = value;
          18: capacitance_dummy     = value;
          19: capacitance_parasitic = value;
          20: track_time_constant   = value;
          21: comparator_offset     = value;
          22: trim_step_raise       = value;
          23: trim_step_lower       = value;
          24: comparator_noise      = value;
          25: noise_seed            = $rtoi(value);
          26: decision_shift_high   = value;
          27: decision_shift_low    = value;
          default: ;
        endcase
    end
    $fclose(file);

    for (int position = 0; position < PARAMETER_COUNT; position++)
      if (!seen[position])
        $fatal(1, "brasa_model: %s has no %s", PARAMETERS, parameter_name(position));
  endtask

  // ----------------------------------------------------------------------
  // Charge redistribution
  // ----------------------------------------------------------------------

  // Top-plate voltage change from the bottom plates' moves since the
  // sample, for the P side. DN pulls the P side's A halves down and UP
  // raises its B halves and its unit. The N side is the same with UP and
  // DN exchanged, so it is move(dn, up).
  function automatic real move(logic [8:0] raising, logic [8:0] lowering);
    real charge;
    charge = 0.0;
    for (int bit_position = 1; bit_position <= 8; bit_position++)
      charge = charge - capacitance_a[bit_position] * vref * lowering[bit_position]
                      + capacitance_b[bit_position] * vref * raising[bit_position];
    charge = charge + capacitance_unit * vref * raising[0];
    return charge / capacitance_total;
  endfunction

  // ----------------------------------------------------------------------
  // Sampling
  // ----------------------------------------------------------------------

  // Held top-plate voltages with the bottom plates at their reset state
  real sampled_p;
  real sampled_n;

  real track_start_time;
  real start_p;
  real start_n;
  real input_start_p;
  real input_start_n;
  real settling;

  initial begin
    set_ideal();
    if (PARAMETERS != "")
      read_parameters();
    capacitance_total = capacitance_unit + capacitance_dummy + capacitance_parasitic;
    for (int bit_position = 1; bit_position <= 8; bit_position++)
      capacitance_total = capacitance_total + capacitance_a[bit_position] + capacitance_b[bit_position];
    sampled_p = 0.0;
    sampled_n = 0.0;
    cmp       = 1'b0;
  end

  // equaliser
  // Shorting the top plates shares their charge equally, since both
  // sides have the same capacitance.
  always @(posedge eq) begin
    real middle;
    middle    = (sampled_p + move(up, dn) + sampled_n + move(dn, up)) / 2.0;
    sampled_p = middle - move(up, dn);
    sampled_n = middle - move(dn, up);
  end

  always @(posedge track) begin
    track_start_time = $realtime;
    start_p          = sampled_p + move(up, dn);
    start_n          = sampled_n + move(dn, up);
    input_start_p    = vinp;
    input_start_n    = vinn;
  end

  // first-order track settling
  // The error left at the end of track is the step from the start value
  // to the input at the start of track, decayed over the track time.
  // $realtime is read into a variable first, because Verilator rounds it
  // to the time unit inside a real expression.
  always @(negedge track) begin
    real now;
    now = $realtime;
    if (track_time_constant > 0.0)
      settling = $exp(-(now - track_start_time) * 1.0e-9 / track_time_constant);
    else
      settling = 0.0;
    sampled_p = vinp + (start_p - input_start_p) * settling;
    sampled_n = vinn + (start_n - input_start_n) * settling;
  end

  // ----------------------------------------------------------------------
  // Comparator
  // ----------------------------------------------------------------------

  // Trip point in top-plate volts: the offset, moved by the trim, where
  // TRIM[4] = 1 raises it.
  function automatic real trip_point(logic [4:0] trim_code);
    if (trim_code[4])
      return comparator_offset + trim_step_raise * trim_code[3:0];
    else
      return comparator_offset - trim_step_lower * trim_code[3:0];
  endfunction

  // Each evaluation kicks both top plates, and the part of the kick that
  // the DAC's state turns into a difference moves the trip point of every
  // decision after the MSB: by decision_shift_high once DN8 has moved (a
  // high MSB) and by decision_shift_low once UP8 has.
  function automatic real decision_shift(logic [8:0] up_now, logic [8:0] dn_now);
    if (dn_now[8])
      return decision_shift_high;
    if (up_now[8])
      return decision_shift_low;
    return 0.0;
  endfunction

  // One draw a decision from the seeded normal sequence, in millionths
  // of a sigma.
  always @(posedge cmpclk) begin
    int  draw;
    real difference;
    real noise;
    draw       = $dist_normal(noise_seed, 0, 1000000);
    noise      = comparator_noise * draw * 1.0e-6;
    difference = (sampled_p + move(up, dn)) - (sampled_n + move(dn, up));
    cmp <= difference + noise > trip_point(trim) + decision_shift(up, dn);
  end

endmodule
