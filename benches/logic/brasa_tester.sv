// ----------------------------------------------------------------------
// brasa_tester.sv    Tester procedures run beside the converter
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

// Inputs are in 1/64 LSB; input_word is that count plus 65536, so the
// bench's input source covers plus and minus 1024 LSB.
module brasa_tester (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        done,
    input  logic [9:0]  dout,
    input  logic [2:0]  mode,
    input  logic [4:0]  argument,
    output logic [4:0]  trim,
    output logic [16:0] input_word,
    output logic        finished
);

  localparam int UNITS_PER_LSB = 64;
  localparam int WORD_OFFSET   = 65536;
  localparam int MIDSCALE      = 512;

  localparam logic [2:0] TELEMETRY = 3'd0;
  localparam logic [2:0] TRIM      = 3'd1;
  localparam logic [2:0] SEARCH    = 3'd2;
  localparam logic [2:0] OFFSET    = 3'd3;
  localparam logic [2:0] FREE      = 3'd4;
  localparam logic [2:0] STARTUP   = 3'd5;
  localparam logic [2:0] CONVERGE  = 3'd6;
  localparam logic [2:0] WIDTHS    = 3'd7;

  int log_file;
  int conversions;
  int input_units;
  real done_time;

  // ----------------------------------------------------------------------
  // One conversion
  // ----------------------------------------------------------------------

  // The input and trim are set just after DONE, in cycle 12, so the next
  // track phase samples them; DOUT is read half a cycle after DONE.
  task automatic convert(input string phase, input int units, output int code);
    input_units = units;
    input_word  = 17'(units + WORD_OFFSET);
    @(posedge done);
    done_time = $realtime;
    @(negedge clk);
    code = int'(dout);
    if ($isunknown(dout))
      code = -1;
    conversions = conversions + 1;
    $fdisplay(log_file, "phase=%s trim=%0d input=%0d code=%0d time=%.1f", phase, trim, units, code, done_time);
    $fflush(log_file);
  endtask

  // ----------------------------------------------------------------------
  // Tester trim search
  // ----------------------------------------------------------------------

  // Zero input, one conversion a step: the sign first, then each magnitude
  // bit from the largest. TRIM[4] = 1 raises the 511 to 512 transition.
  task automatic search_trim();
    int code;
    logic sign;
    trim = 5'd0;
    convert("trim", 0, code);
    sign = code >= MIDSCALE;
    trim = {sign, 4'd0};
    for (int position = 3; position >= 0; position--) begin
      trim[position] = 1'b1;
      convert("trim", 0, code);
      if ((code >= MIDSCALE) != sign)
        trim[position] = 1'b0;
    end
    $fdisplay(log_file, "trim_code=%0d", trim);
  endtask

  // ----------------------------------------------------------------------
  // Transition into a code, by bisection
  // ----------------------------------------------------------------------

  // Brackets the input at which the code first reaches target, then halves
  // the bracket down to resolution units; the log keeps every step.
  // Next input inside a bracket of the transition into target: where
  // the bracket spans several codes, the point that a straight line
  // through them gives, else its middle, and the middle again wherever
  // the line lands on or outside the bracket.
  function automatic int inside_bracket(input int target, input int low, input int high,
                                        input int code_low, input int code_high);
    int units;
    if (code_high - code_low >= 2)
      units = low + $rtoi((high - low) * (target - code_low - 0.5) / (code_high - code_low));
    else
      units = low + (high - low) / 2;
    if (units <= low || units >= high)
      units = low + (high - low) / 2;
    return units;
  endfunction

  // Next input while the bracket is still open. A code next to the target
  // moves the input by half_step, where the caller expects the transition
  // that close (0 for none). Any other step overshoots by an eighth and
  // half an LSB, so a gain error of a few percent still crosses in one.
  function automatic int next_input(input int units, input int code, input int target, input int half_step);
    int distance;
    if (half_step > 0 && code == target)
      return units - half_step;
    if (half_step > 0 && code == target - 1)
      return units + half_step;
    distance = code >= target ? code - target + 1 : code - target;
    return units - (distance * UNITS_PER_LSB * 9) / 8 - (distance > 0 ? 1 : -1) * UNITS_PER_LSB / 2;
  endfunction

  // A conversion that the caller has already made (known) takes the first
  // pass of the bracketing loop in place of a new one.
  task automatic find_transition(input string phase, input int target, input int guess,
                                 input int resolution, output int low, output int high,
                                 input int half_step = 0, input bit known = 0,
                                 input int known_units = 0, input int known_code = 0);
    int code;
    int units;
    int code_low;
    int code_high;
    bit have_low;
    bit have_high;
    have_low  = 0;
    have_high = 0;
    units     = known ? known_units : guess;
    code      = known_code;
    for (int step = 0; step < 16 + known && !(have_low && have_high); step++) begin
      if (step > 0 || !known)
        convert(phase, units, code);
      if (code >= target) begin
        high      = units;
        code_high = code;
        have_high = 1;
      end else begin
        low      = units;
        code_low = code;
        have_low = 1;
      end
      units = next_input(units, code, target, half_step);
    end
    // interpolate while the bracket spans several codes, then halve
    while (have_low && have_high && high - low > resolution) begin
      units = inside_bracket(target, low, high, code_low, code_high);
      convert(phase, units, code);
      if (code >= target) begin
        high      = units;
        code_high = code;
      end else begin
        low      = units;
        code_low = code;
      end
    end
  endtask

  // ----------------------------------------------------------------------
  // Procedures
  // ----------------------------------------------------------------------

  // The code at zero input puts the transition within about an LSB, so
  // the search starts half an LSB away from it.
  task automatic measure_offset(input string phase);
    int code;
    int low;
    int high;
    convert(phase, 0, code);
    find_transition(phase, MIDSCALE, 0, UNITS_PER_LSB / 16, low, high, UNITS_PER_LSB / 2, 1, 0, code);
  endtask

  task automatic run_telemetry();
    int low[4];
    int high[4];
    int code;
    int target;
    int guess;
    real edge_low;
    real edge_high;
    real centre_low;
    real centre_high;
    real per_code;
    real slope;

    search_trim();
    guess = UNITS_PER_LSB * (40 - MIDSCALE);
    convert("edge", guess, code);
    find_transition("edge", 40, guess, UNITS_PER_LSB / 4, low[0], high[0], 0, 1, guess, code);

    // Input units a code, from the first conversion to the edge into 40.
    // Each next edge is then expected within a few units of one code
    // further, and its search starts an eighth of an LSB above that.
    edge_low = (low[0] + high[0]) / 2.0;
    per_code = (code > 36 && code < 44) ? UNITS_PER_LSB : (edge_low - guess) / (40 - code - 0.5);
    find_transition("edge", 41, $rtoi(edge_low + per_code) + UNITS_PER_LSB / 8, UNITS_PER_LSB / 4,
                    low[1], high[1], UNITS_PER_LSB / 4);

    // The differential transfer is close to odd, so the edge into 983
    // lies near the negated edge into 41, gain error and all.
    find_transition("edge", 983, -(low[1] + high[1]) / 2, UNITS_PER_LSB / 4, low[2], high[2], UNITS_PER_LSB / 2);
    edge_high = (low[2] + high[2]) / 2.0;
    find_transition("edge", 984, $rtoi(edge_high + per_code) + UNITS_PER_LSB / 8, UNITS_PER_LSB / 4,
                    low[3], high[3], UNITS_PER_LSB / 4);

    // inputs on the converter's own code centres
    centre_low  = (low[0] + high[0] + low[1] + high[1]) / 4.0;
    centre_high = (low[2] + high[2] + low[3] + high[3]) / 4.0;
    slope       = (centre_high - centre_low) / (983 - 40);
    for (int index = 0; index < 8; index++) begin
      target = 40 + (index * (983 - 40) + 3) / 7;
      convert("telemetry", $rtoi($floor(centre_low + slope * (target - 40) + 0.5)), code);
    end

    // beyond full scale
    convert("over", UNITS_PER_LSB * 560, code);
    convert("under", -UNITS_PER_LSB * 560, code);
  endtask

  // Ten inputs an eighth of an LSB apart, from -9/16 to +9/16 LSB, span
  // the 511 to 512 transition of an untrimmed converter whose offset is
  // under half an LSB. One of them lies within 1/16 LSB of it, where the
  // first decision is the closest that the converter makes. Argument 0
  // converts all ten; 16 + N converts only inputs N and N + 1, the pair on
  // either side of the code step that a run of all ten found.
  task automatic run_convergence();
    int code;
    int first;
    int last;
    first = argument[4] ? int'(argument[3:0]) : 0;
    last  = argument[4] ? first + 1 : 9;
    for (int index = first; index <= last; index++)
      convert("converge", -9 * UNITS_PER_LSB / 16 + index * UNITS_PER_LSB / 8, code);
  endtask

  // ----------------------------------------------------------------------
  // Code widths
  // ----------------------------------------------------------------------

  // Argument bit 0 chooses the transitions: into 510 to 514 (0) or into
  // 255 to 257 and 767 to 769 (1). Bit 4 narrows the search from 1/16 LSB
  // to one input step (1/64 LSB). Each search starts at its own line of
  // guesses.txt in the run folder, in input units.
  localparam int WIDTH_TARGETS = 6;
  localparam int WIDTH_TRIES   = 24;

  int  width_count;
  int  width_target [WIDTH_TARGETS];
  int  width_guess  [WIDTH_TARGETS];
  int  width_low    [WIDTH_TARGETS];
  int  width_high   [WIDTH_TARGETS];
  int  width_code_low  [WIDTH_TARGETS];
  int  width_code_high [WIDTH_TARGETS];
  bit  width_have_low  [WIDTH_TARGETS];
  bit  width_have_high [WIDTH_TARGETS];

  // Logs the reason both to the record and to the simulator's output, so
  // that neither a reader of the record nor a scan of the log misses it.
  function automatic void stop_with(input string reason);
    $fdisplay(log_file, "error=%s", reason);
    $display("Error: brasa_tester: %s", reason);
  endfunction

  function automatic bit choose_widths();
    if (argument[3:1] != 3'd0) begin
      stop_with($sformatf("no set of code widths for argument %0d", argument));
      return 0;
    end
    if (argument[0]) begin
      width_count = 6;
      width_target[0] = 255; width_target[1] = 256; width_target[2] = 257;
      width_target[3] = 767; width_target[4] = 768; width_target[5] = 769;
    end else begin
      width_count = 5;
      for (int index = 0; index < 5; index++)
        width_target[index] = 510 + index;
    end
    return 1;
  endfunction

  // A whole number with an optional minus sign, or NOT_A_NUMBER for a
  // line that is not one. $fscanf would take x and z digits, so a garbled
  // line could read as a guess.
  localparam int NOT_A_NUMBER = -(1 << 30);

  function automatic int whole_number(input string text);
    int first;
    int last;
    int value;
    first = 0;
    last  = text.len() - 1;
    while (last >= 0 && (text[last] == "\n" || text[last] == "\r" || text[last] == " "))
      last--;
    value = 0;
    if (last >= 0 && text[0] == "-")
      first = 1;
    if (last < first || last - first > 8)
      return NOT_A_NUMBER;
    for (int position = first; position <= last; position++) begin
      if (text[position] < "0" || text[position] > "9")
        return NOT_A_NUMBER;
      value = value * 10 + (text[position] - "0");
    end
    return first == 1 ? -value : value;
  endfunction

  // exactly one guess a line for each transition
  function automatic bit read_guesses();
    int    file;
    int    count;
    int    value;
    string line;
    file = $fopen("guesses.txt", "r");
    if (file == 0) begin
      stop_with("no guesses.txt in the run folder");
      return 0;
    end
    count = 0;
    while ($fgets(line, file) > 0) begin
      value = whole_number(line);
      if (value == NOT_A_NUMBER) begin
        $fclose(file);
        stop_with($sformatf("line %0d of guesses.txt is not a whole number", count + 1));
        return 0;
      end
      if (count == width_count) begin
        $fclose(file);
        stop_with($sformatf("guesses.txt holds more than %0d guesses", width_count));
        return 0;
      end
      width_guess[count] = value;
      count++;
    end
    $fclose(file);
    if (count != width_count) begin
      stop_with($sformatf("guesses.txt holds %0d guesses, not %0d", count, width_count));
      return 0;
    end
    return 1;
  endfunction

  // Every conversion bounds every transition: code c at an input puts it
  // above the transition into each target up to c and below the rest.
  task automatic bound_transitions(input int units, input int code);
    for (int index = 0; index < width_count; index++)
      if (code >= width_target[index]) begin
        if (!width_have_high[index] || units < width_high[index]) begin
          width_high[index]      = units;
          width_code_high[index] = code;
          width_have_high[index] = 1;
        end
      end else if (!width_have_low[index] || units > width_low[index]) begin
        width_low[index]      = units;
        width_code_low[index] = code;
        width_have_low[index] = 1;
      end
  endtask

  // The guess, moved by the miss of the search into the code below, is
  // converted first unless other conversions have already put the
  // transition on one side of it. The model's guesses tend to miss
  // neighbouring transitions alike, so the move saves steps. From the
  // side that the last conversion fell on, the next steps past the codes
  // still to go plus an eighth of an LSB that doubles each time, until
  // the bracket is no wider than twice that step and is halved. A bracket
  // that closes the wrong way round means non-monotonic codes, which the
  // record shows, so the search ends there.
  task automatic find_width_transition(input int index, input int resolution, output bit found);
    int code;
    int units;
    int step;
    int target;
    int guess;
    int side;
    target = width_target[index];
    step   = UNITS_PER_LSB / 8;
    side   = 0;
    found  = 0;
    guess  = width_guess[index];
    if (index > 0 && width_target[index - 1] == target - 1)
      guess = guess + (width_low[index - 1] + width_high[index - 1]) / 2 - width_guess[index - 1];
    if ((!width_have_low[index] || guess > width_low[index])
        && (!width_have_high[index] || guess < width_high[index])) begin
      convert("width", guess, code);
      bound_transitions(guess, code);
      side = code >= target ? 2 : 1;
    end

    for (int tries = 0; tries < WIDTH_TRIES; tries++) begin
      if (width_have_low[index] && width_have_high[index]
          && width_high[index] - width_low[index] <= resolution) begin
        found = 1;
        return;
      end
      if (!width_have_high[index] || (side == 1 && width_have_low[index]
                                       && width_high[index] - width_low[index] > 2 * step)) begin
        units = width_low[index] + (target - width_code_low[index] - 1) * UNITS_PER_LSB + step;
        step  = step * 2;
      end else if (!width_have_low[index] || (side == 2 && width_high[index] - width_low[index] > 2 * step)) begin
        units = width_high[index] - (width_code_high[index] - target) * UNITS_PER_LSB - step;
        step  = step * 2;
      end else begin
        units = inside_bracket(target, width_low[index], width_high[index],
                               width_code_low[index], width_code_high[index]);
      end
      if (width_have_low[index] && width_have_high[index]
          && (units <= width_low[index] || units >= width_high[index]))
        units = width_low[index] + (width_high[index] - width_low[index]) / 2;
      convert("width", units, code);
      bound_transitions(units, code);
      side = code >= target ? 2 : 1;
    end
    found = width_have_low[index] && width_have_high[index] && width_high[index] - width_low[index] <= resolution;
  endtask

  task automatic run_widths();
    bit found;
    int resolution;
    resolution = argument[4] ? 1 : UNITS_PER_LSB / 16;
    for (int index = 0; index < width_count; index++) begin
      width_have_low[index]  = 0;
      width_have_high[index] = 0;
    end
    for (int index = 0; index < width_count; index++) begin
      find_width_transition(index, resolution, found);
      if (!found) begin
        stop_with($sformatf("the transition into code %0d was not found in %0d conversions",
                            width_target[index], WIDTH_TRIES));
        return;
      end
    end
  endtask

  // ----------------------------------------------------------------------
  // Start-up
  // ----------------------------------------------------------------------

  // One power-up with reset held through the supply ramp; the first
  // conversion is compared with the ones that follow. Argument bit 0
  // chooses the input of code 983 (0) or of code 40 (1).
  task automatic run_startup();
    int code;
    string phase;
    phase       = argument[0] ? "startup_low" : "startup_high";
    input_units = argument[0] ? UNITS_PER_LSB * (40 - MIDSCALE) + UNITS_PER_LSB / 2
                              : UNITS_PER_LSB * (983 - MIDSCALE) + UNITS_PER_LSB / 2;
    input_word  = 17'(input_units + WORD_OFFSET);
    repeat (4) convert(phase, input_units, code);
  endtask

  // ----------------------------------------------------------------------
  // Main sequence
  // ----------------------------------------------------------------------

  initial begin
    int code;
    logic [2:0] chosen;
    log_file    = $fopen("conversions.log", "w");
    conversions = 0;
    trim        = 5'd0;
    input_units = 0;
    input_word  = 17'(WORD_OFFSET);
    finished    = 1'b0;

    // The mode pins are read as soon as they are known, so a start-up
    // input is in place through the supply ramp.
    while ($isunknown(mode) || $isunknown(argument))
      @(mode or argument);
    chosen = mode;

    // A width search from zero would cost many conversions, so a run
    // without its guesses stops before the first conversion.
    if (chosen == STARTUP) begin
      run_startup();
    end else if (chosen != WIDTHS || (choose_widths() && read_guesses())) begin
      // The first conversion after reset is discarded.
      if (chosen == OFFSET)
        trim = argument;
      @(posedge rst_n);
      @(posedge done);
      done_time = $realtime;
      @(negedge clk);
      $fdisplay(log_file, "phase=discard trim=%0d input=0 code=%0d time=%.1f", trim, int'(dout), done_time);
      case (chosen)
        TELEMETRY: run_telemetry();
        TRIM: begin
          measure_offset("before");
          search_trim();
          measure_offset("after");
        end
        SEARCH: search_trim();
        OFFSET: measure_offset("after");
        FREE: repeat (6) convert("free", 0, code);
        CONVERGE: run_convergence();
        WIDTHS: run_widths();
        default: $fdisplay(log_file, "error=unknown mode %0d", chosen);
      endcase
    end
    $fdisplay(log_file, "end conversions=%0d", conversions);
    $fclose(log_file);
    log_file = 0;
    finished = 1'b1;
  end

endmodule
