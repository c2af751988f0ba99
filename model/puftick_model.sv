`timescale 1ps/1ps

module puftick_model (
  input  logic       clk_ref,
  input  logic       pd,
  input  logic       start,
  input  logic       stop,
  output logic       ready,
  output logic       valid,
  output logic       over,
  output logic [9:0] code
);

  localparam int TAPS = 32;
  localparam int NAMES = 14;

  // block figures, read from the file named by +params
  real    period_ps;
  real    tap_start_ps [TAPS];
  real    tap_stop_ps [TAPS];
  real    arrival_start_ps, arrival_stop_ps;
  real    clock_offset_ps;
  real    phase_error_ps;
  real    loop_gain;
  real    hold_cycles;
  real    preset_delay_ps;
  real    window_early_ps, window_late_ps;
  real    jitter_ps;
  integer seed;
  real    locked_delay;

  bit     given [NAMES];
  string  words [TAPS + 2];
  integer word_count;
  string  path, line;
  integer line_number;

  task automatic split(input string text);
    integer first;
    byte    character;
    word_count = 0;
    first = -1;
    for (int i = 0; i <= text.len(); i++) begin
      // space, tab, line feed or carriage return; Icarus reads "\r" in a literal as a plain r
      character = (i < text.len()) ? text[i] : 8'd32;
      if (character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13) begin
        if (first >= 0) begin
          if (word_count == TAPS + 2)
            $fatal(1, "model: %s line %0d has too many words", path, line_number);
          words[word_count] = text.substr(first, i - 1);
          word_count++;
          first = -1;
        end
      end else if (first < 0)
        first = i;
    end
  endtask

  function automatic real number(input int index);
    real    value;
    string  word, rest;
    integer count;
    word = words[index];
    count = $sscanf(word, "%f%s", value, rest);
    if (count != 1 || value != value || value > 1e30 || value < -1e30)
      $fatal(1, "model: %s line %0d: '%s' is not a number", path, line_number, words[index]);
    return value;
  endfunction

  // Icarus 13 miscompiles a case on a string here, so the names go through an if chain
  function automatic int name_index(input string name);
    if (name == "period_ps") return 0;
    else if (name == "tap_start_ps") return 1;
    else if (name == "tap_stop_ps") return 2;
    else if (name == "arrival_start_ps") return 3;
    else if (name == "arrival_stop_ps") return 4;
    else if (name == "clock_offset_ps") return 5;
    else if (name == "phase_error_ps") return 6;
    else if (name == "loop_gain") return 7;
    else if (name == "preset_delay_ps") return 8;
    else if (name == "window_early_ps") return 9;
    else if (name == "window_late_ps") return 10;
    else if (name == "jitter_ps") return 11;
    else if (name == "seed") return 12;
    else if (name == "hold_cycles") return 13;
    else return -1;
  endfunction

  function automatic string name_of(input int index);
    if (index == 0) return "period_ps";
    else if (index == 1) return "tap_start_ps";
    else if (index == 2) return "tap_stop_ps";
    else if (index == 3) return "arrival_start_ps";
    else if (index == 4) return "arrival_stop_ps";
    else if (index == 5) return "clock_offset_ps";
    else if (index == 6) return "phase_error_ps";
    else if (index == 7) return "loop_gain";
    else if (index == 8) return "preset_delay_ps";
    else if (index == 9) return "window_early_ps";
    else if (index == 10) return "window_late_ps";
    else if (index == 11) return "jitter_ps";
    else if (index == 12) return "seed";
    else if (index == 13) return "hold_cycles";
    else return "?";
  endfunction

  task automatic expect_values(input integer count);
    if (word_count != count + 1)
      $fatal(1, "model: %s line %0d takes %0d values, not %0d", path, line_number, count, word_count - 1);
  endtask

  task automatic read_parameters;
    integer file, found;
    real    value;
    string  name;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "model: no parameter file, give +params=PATH");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "model: cannot open the parameter file %s", path);
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      split(line);
      if (word_count == 0)
        continue;
      name = words[0];
      if (name[0] == 8'd35)
        continue;
      found = name_index(name);
      if (found < 0)
        $fatal(1, "model: %s line %0d: unknown name '%s'", path, line_number, name);
      if (given[found])
        $fatal(1, "model: %s line %0d: %s given twice", path, line_number, name);
      given[found] = 1;
      if (found == 1 || found == 2) begin
        expect_values(TAPS);
        for (int k = 0; k < TAPS; k++) begin
          value = number(k + 1);
          if (value <= 0.0)
            $fatal(1, "model: %s line %0d: tap %0d delay %f is not positive", path, line_number, k, value);
          if (found == 1) tap_start_ps[k] = value;
          else            tap_stop_ps[k] = value;
        end
      end else begin
        expect_values(1);
        value = number(1);
        case (found)
          0:  period_ps = value;
          3:  arrival_start_ps = value;
          4:  arrival_stop_ps = value;
          5:  clock_offset_ps = value;
          6:  phase_error_ps = value;
          7:  loop_gain = value;
          8:  preset_delay_ps = value;
          9:  window_early_ps = value;
          10: window_late_ps = value;
          11: jitter_ps = value;
          12: begin
            if (value != $floor(value) || value < 1.0 || value > 2.0e9)
              $fatal(1, "model: %s line %0d: seed %s is not a positive integer", path, line_number, words[1]);
            seed = $rtoi(value);
          end
          13: hold_cycles = value;
        endcase
      end
    end
    $fclose(file);
    for (int n = 0; n < NAMES; n++)
      if (!given[n]) $fatal(1, "model: %s has no %s", path, name_of(n));

    if (period_ps <= 0.0)
      $fatal(1, "model: period_ps %f is not positive", period_ps);
    if (loop_gain <= 0.0 || loop_gain >= 2.0)
      $fatal(1, "model: loop_gain %f lies outside (0, 2), where a first-order loop settles", loop_gain);
    if (hold_cycles < 0.0)
      $fatal(1, "model: hold_cycles %f is negative", hold_cycles);
    if (preset_delay_ps <= 0.0 || window_early_ps <= 0.0 || window_late_ps <= 0.0 || jitter_ps < 0.0)
      $fatal(1, "model: preset delay and lock windows must be positive, jitter not negative");
    if (arrival_start_ps < 0.0 || arrival_stop_ps < 0.0)
      $fatal(1, "model: a row clock cannot arrive before its event");
  endtask

  // each row's code edges after a reference pin edge, at lock, as its row clock sees them
  real edge_start [TAPS], edge_stop [TAPS];

  real clock_delay;
  integer jitter_seed;

  initial begin
    read_parameters();
    edge_start[0] = tap_start_ps[0];
    edge_stop[0] = tap_stop_ps[0];
    for (int k = 1; k < TAPS; k++) begin
      edge_start[k] = edge_start[k - 1] + tap_start_ps[k];
      edge_stop[k] = edge_stop[k - 1] + tap_stop_ps[k];
    end
    clock_delay = tap_start_ps[0] + clock_offset_ps;
    while (clock_delay < 0.0)
      clock_delay = clock_delay + period_ps;
    jitter_seed = seed;
    locked_delay = period_ps + phase_error_ps;
    build_table(1'b0);
    build_table(1'b1);
    $display("model: jitter from .noise is an estimate, %.3f ps rms for each element", jitter_ps);
  end

  // first-order loop, from the preset shortest delay
  // The line's delay, line input to tap 31, stays at its preset for hold_cycles reference cycles
  // after release (the slow start of a line whose delay hardly follows its control there), then
  // moves by loop_gain of its error each cycle toward one period plus the static phase error.
  // Elements past tap 0 scale with it. Within a femtosecond it is taken as settled, which spares
  // the settled loop any work.
  real  line_delay, last_rise, now;
  real  awake;
  real  latest_rise, latest_scale;
  logic lock_a, lock_b;

  initial begin
    line_delay = 0.0;
    awake = 0.0;
    last_rise = -1.0;
    latest_rise = -1.0;
    latest_scale = 1.0;
    lock_a = 1'b0;
    lock_b = 1'b0;
  end

  always @(posedge clk_ref) begin
    now = $realtime;
    if (last_rise >= 0.0 && (now - last_rise > period_ps + 1.0 || now - last_rise < period_ps - 1.0))
      $fatal(1, "model: reference period %f ps, the parameters are for %f ps", now - last_rise, period_ps);
    last_rise = now;
    latest_rise = now;

    if (pd) begin
      line_delay = preset_delay_ps;
      awake = 0.0;
      latest_scale = line_delay / locked_delay;
      lock_a <= 1'b0;
      lock_b <= 1'b0;
    end else begin
      if (awake < hold_cycles)
        awake = awake + 1.0;
      else if (line_delay != locked_delay) begin
        line_delay = line_delay + loop_gain * (locked_delay - line_delay);
        if (line_delay - locked_delay < 1e-3 && locked_delay - line_delay < 1e-3)
          line_delay = locked_delay;
        latest_scale = line_delay / locked_delay;
      end

      // lock samplers, in window on either side of the settled error
      lock_a <= line_delay - locked_delay < window_late_ps;
      lock_b <= locked_delay - line_delay < window_early_ps;
    end
  end

  // logic clock, clock_offset_ps after tap 0's code edge of the start row
  logic clk_logic = 1'b0;

  always @(clk_ref)
    clk_logic <= #(clock_delay) clk_ref;

  // tap states at a latch clock
  // Each tap is high for half a period after its rising edge. Only an edge within reach of
  // the sample time can change a decision, and each such edge draws its jitter once for the
  // sample, accumulated along the line: taken in time order, the first tap of a propagating
  // edge draws the sum of all elements up to it, and a later tap of the same edge adds only
  // the elements between the two. A tap no deeper than the one before starts a new edge.
  integer walk_depth [2];
  real    walk_value [2];

  function real jitter(input integer walk, input integer depth);
    integer sigma_fs;
    if (depth <= walk_depth[walk]) begin
      walk_depth[walk] = 0;
      walk_value[walk] = 0.0;
    end
    sigma_fs = $rtoi(1000.0 * jitter_ps * $sqrt(depth - walk_depth[walk]) + 0.5);
    walk_value[walk] = walk_value[walk] + $dist_normal(jitter_seed, 0, sigma_fs) / 1000.0;
    walk_depth[walk] = depth;
    return walk_value[walk];
  endfunction

  function void start_walks();
    for (int walk = 0; walk < 2; walk++) begin
      walk_depth[walk] = 0;
      walk_value[walk] = 0.0;
    end
  endfunction

  function real row_edge(input bit stop_row, input integer k);
    return stop_row ? edge_stop[k] : edge_start[k];
  endfunction

  // while the loop acquires, every tap from its scaled edge
  function logic [TAPS-1:0] acquiring(input bit stop_row, input real when);
    logic [TAPS-1:0] levels;
    real base, lag;
    base = row_edge(stop_row, 0);
    for (int k = 0; k < TAPS; k++) begin
      lag = when - latest_rise - base - latest_scale * (row_edge(stop_row, k) - base);
      while (lag < 0.0) lag = lag + period_ps;
      while (lag >= period_ps) lag = lag - period_ps;
      levels[k] = lag < period_ps / 2.0;
    end
    return levels;
  endfunction

  // once locked, from a table of the 64 edges' phases in the period and the word after each
  // Icarus takes about a microsecond a statement, so a search of the table costs a sample
  // about six steps where a pass over the taps costs a hundred.
  localparam int CHANGES = 2 * TAPS;
  real             change_phase [2][CHANGES];
  integer          change_tap [2][CHANGES];
  bit              change_rising [2][CHANGES];
  logic [TAPS-1:0] change_word [2][CHANGES];

  function void build_table(input bit stop_row);
    real    phase [CHANGES];
    integer order [CHANGES];
    integer held;
    real    middle, next, lag;
    for (int k = 0; k < TAPS; k++) begin
      phase[k] = row_edge(stop_row, k);
      phase[k + TAPS] = row_edge(stop_row, k) + period_ps / 2.0;
      for (int n = k; n < CHANGES; n = n + TAPS) begin
        while (phase[n] >= period_ps) phase[n] = phase[n] - period_ps;
        while (phase[n] < 0.0) phase[n] = phase[n] + period_ps;
      end
    end
    for (int n = 0; n < CHANGES; n++)
      order[n] = n;
    for (int n = 1; n < CHANGES; n++)
      for (int m = n; m > 0 && phase[order[m - 1]] > phase[order[m]]; m--) begin
        held = order[m];
        order[m] = order[m - 1];
        order[m - 1] = held;
      end
    for (int n = 0; n < CHANGES; n++) begin
      change_phase[stop_row][n] = phase[order[n]];
      change_tap[stop_row][n] = order[n] % TAPS;
      change_rising[stop_row][n] = order[n] < TAPS;
    end
    for (int n = 0; n < CHANGES; n++) begin
      next = (n + 1 < CHANGES) ? phase[order[n + 1]] : phase[order[0]] + period_ps;
      middle = (phase[order[n]] + next) / 2.0;
      for (int k = 0; k < TAPS; k++) begin
        lag = middle - row_edge(stop_row, k);
        while (lag < 0.0) lag = lag + period_ps;
        while (lag >= period_ps) lag = lag - period_ps;
        change_word[stop_row][n][k] = lag < period_ps / 2.0;
      end
    end
  endfunction

  // phase of table entry `position` counted on from entry 0 through later and earlier periods
  function real unwrapped(input bit stop_row, input integer position);
    integer n;
    n = (position + 2 * CHANGES) % CHANGES;
    return change_phase[stop_row][n] + period_ps * ((position + 2 * CHANGES) / CHANGES - 2);
  endfunction

  function logic [TAPS-1:0] thermometer(input bit stop_row, input real when);
    logic [TAPS-1:0] levels;
    real    phase, reach, distance;
    integer low, high, middle, index, n, position, tap;
    bit     rising;
    if (latest_rise < 0.0)
      return '0;
    if (latest_scale > 1.0 + 1e-9 || latest_scale < 1.0 - 1e-9)
      return acquiring(stop_row, when);

    phase = when - latest_rise;
    while (phase >= period_ps) phase = phase - period_ps;

    // the last edge at or before the sample
    low = 0;
    high = CHANGES;
    while (low < high) begin
      middle = (low + high) / 2;
      if (change_phase[stop_row][middle] <= phase) low = middle + 1;
      else                                          high = middle;
    end
    index = (low + CHANGES - 1) % CHANGES;
    levels = change_word[stop_row][index];
    reach = 8.0 * jitter_ps * $sqrt(1.0 * TAPS);
    if (reach == 0.0)
      return levels;

    // edges within reach, earliest first: walk 0 for rises, 1 for falls
    start_walks();
    position = low - 1;
    while (position > low - 1 - CHANGES && phase - unwrapped(stop_row, position) < reach)
      position = position - 1;
    for (position = position + 1; position < low + CHANGES; position++) begin
      distance = unwrapped(stop_row, position) - phase;
      if (distance >= reach)
        break;
      n = (position + 2 * CHANGES) % CHANGES;
      tap = change_tap[stop_row][n];
      rising = change_rising[stop_row][n];
      levels[tap] = (distance + jitter(rising ? 0 : 1, tap + 1) <= 0.0) ? rising : !rising;
    end
    return levels;
  endfunction

  // event latches, set by the pin edge while armed and cleared by re-arm or pd
  logic        rearm_start, rearm_stop;
  logic        start_armed, start_fired, stop_armed, stop_fired;
  logic        start_clock, stop_clock, flag_start, flag_stop;
  logic [31:0] therm_start, therm_stop;
  real         start_pin, stop_pin;

  initial begin
    {start_armed, start_fired, start_clock, flag_start, stop_armed, stop_fired, stop_clock, flag_stop} = '0;
    therm_start = '0;
    therm_stop = '0;
  end

  always @(start or rearm_start or pd)
    if (rearm_start || pd) begin
      start_armed = 1'b0;
      start_fired = 1'b0;
      start_clock = 1'b0;
      flag_start = 1'b0;
      therm_start = '0;
    end else if (!start)
      start_armed = 1'b1;

  always @(stop or rearm_stop or pd)
    if (rearm_stop || pd) begin
      stop_armed = 1'b0;
      stop_fired = 1'b0;
      stop_clock = 1'b0;
      flag_stop = 1'b0;
      therm_stop = '0;
    end else if (!stop)
      stop_armed = 1'b1;

  always @(posedge start)
    if (start_armed && !start_fired) begin
      start_fired = 1'b1;
      start_pin = $realtime;
      start_clock <= #(arrival_start_ps) 1'b1;
    end

  always @(posedge stop)
    if (stop_armed && !stop_fired) begin
      stop_fired = 1'b1;
      stop_pin = $realtime;
      stop_clock <= #(arrival_stop_ps) 1'b1;
    end

  // the row clock samples every tap and raises the flag
  always @(posedge start_clock)
    if (start_fired) begin
      therm_start = thermometer(1'b0, start_pin + arrival_start_ps);
      flag_start = 1'b1;
    end

  always @(posedge stop_clock)
    if (stop_fired) begin
      therm_stop = thermometer(1'b1, stop_pin + arrival_stop_ps);
      flag_stop = 1'b1;
    end

  // conversion control
  puftick_ctrl control (
    .clk         (clk_logic),
    .pd          (pd),
    .flag_start  (flag_start),
    .flag_stop   (flag_stop),
    .therm_start (therm_start),
    .therm_stop  (therm_stop),
    .lock_a      (lock_a),
    .lock_b      (lock_b),
    .rearm_start (rearm_start),
    .rearm_stop  (rearm_stop),
    .code        (code),
    .valid       (valid),
    .over        (over),
    .ready       (ready)
  );

endmodule
