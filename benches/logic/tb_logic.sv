`timescale 1ps/1ps

module tb_logic;

  localparam real PERIOD = 2500.0;
  localparam real LSB = PERIOD / 32.0;
  localparam real PIN_HIGH = 1000.0;
  localparam int  WAKE_CYCLES = 200;
  localparam real DEAD_TIME = 12000.0;

  // an event this close before ready rises may be taken or ignored
  localparam real READY_WINDOW = 2000.0;
  localparam real PAIR = 2700.0;

  logic       clk_ref = 1'b0;
  logic       pd = 1'b1;
  logic       start = 1'b0;
  logic       stop = 1'b0;
  logic       ready, valid, over;
  logic [9:0] code;

  puftick_model model (.*);

  // reference, rising at PERIOD / 2 and every period after
  always #(PERIOD / 2.0) clk_ref = !clk_ref;

  // ideal quantiser on the pin times
  // zero_ps is the code zero after a reference pin edge, change_ps the pin time after it at
  // which counter a's change is sampled; both follow from the parameter file.
  real zero, change_a;

  function automatic int stamp(input real t);
    return $rtoi($floor((t - zero) / LSB));
  endfunction

  // time of the first edge at least after, on a grid of periods with the given phase
  function automatic real next_at(input real after, input real origin, input real phase_lsb);
    real first;
    first = origin + phase_lsb * LSB;
    return first + PERIOD * $ceil((after - first) / PERIOD);
  endfunction

  // bookkeeping
  int    failures = 0;
  int    checks = 0;
  int    expected_codes [$];
  bit    expected_over [$];
  string expected_names [$];
  int    pushed = 0;
  int    matched = 0;
  int    valids = 0;
  real   start_time;
  bit    start_held = 1'b0;
  real   last_start_pin = -1.0e9;
  real   last_stop_pin = -1.0e9;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s at %0t", what, $realtime);
  endtask

  task automatic check(input string what, input bit condition);
    checks++;
    if (!condition) fail(what);
  endtask

  task automatic wait_until(input real at);
    if (at < $realtime) begin
      fail($sformatf("event at %0.1f ps scheduled in the past", at));
      return;
    end
    #(at - $realtime);
  endtask

  // pins
  always @(posedge start) begin
    #(PIN_HIGH);
    start = 1'b0;
  end

  always @(posedge stop) begin
    #(PIN_HIGH);
    stop = 1'b0;
  end

  task automatic fire_start(input real at);
    wait_until(at);
    check("a start within the channel's dead time", $realtime - last_start_pin > DEAD_TIME);
    last_start_pin = $realtime;
    start = 1'b1;
    if (ready === 1'b1) begin
      start_time = $realtime;
      start_held = 1'b1;
    end
  endtask

  task automatic fire_stop(input real at, input string name);
    int ideal;
    wait_until(at);
    check("a stop within the channel's dead time", $realtime - last_stop_pin > DEAD_TIME);
    last_stop_pin = $realtime;
    stop = 1'b1;
    if (ready === 1'b1 && start_held) begin
      ideal = stamp($realtime) - stamp(start_time);
      expected_codes.push_back(ideal % 1024);
      expected_over.push_back(ideal >= 1024);
      expected_names.push_back(name);
      pushed++;
    end
  endtask

  // pairs across ready's rise keep their own record of valid pulses
  real ready_at = 0.0;
  bit  sweeping = 1'b0;
  int  sweep_codes [$];
  bit  sweep_over [$];
  int  edge_checks = 0;
  int  edge_failures = 0;

  always @(posedge ready) ready_at = $realtime;

  task automatic edge_check(input string what, input bit condition);
    edge_checks++;
    check(what, condition);
    if (!condition) edge_failures++;
  endtask

  // every valid is owned by the oldest stop still waiting
  always @(negedge model.clk_logic) begin
    if (valid === 1'b1 && sweeping) begin
      valids++;
      sweep_codes.push_back(code);
      sweep_over.push_back(over);
    end else if (valid === 1'b1) begin
      valids++;
      if (expected_codes.size() == 0)
        fail($sformatf("valid with code %0d and no stop to own it", code));
      else begin
        int    want;
        bit    want_over;
        string name;
        want = expected_codes.pop_front();
        want_over = expected_over.pop_front();
        name = expected_names.pop_front();
        matched++;
        check($sformatf("%s: code %0d over %b, ideal %0d over %b", name, code, over, want, want_over),
              code === 10'(want) && over === want_over);
      end
    end else if (valid !== 1'b0 && !pd)
      fail("valid unknown");
  end

  // one group of conversions, which must give exactly its own codes
  int group_pushed, group_matched, group_valids;
  string group_name;

  task automatic begin_group(input string name);
    group_name = name;
    group_pushed = pushed;
    group_matched = matched;
    group_valids = valids;
  endtask

  task automatic end_group(input int codes);
    repeat (40) @(posedge clk_ref);
    check($sformatf("%s: %0d stops owned codes, %0d expected", group_name, pushed - group_pushed, codes),
          pushed - group_pushed == codes);
    check($sformatf("%s: %0d of %0d codes came", group_name, matched - group_matched, codes),
          matched - group_matched == codes && expected_codes.size() == 0);
    check($sformatf("%s: %0d valid pulses for %0d codes", group_name, valids - group_valids, codes),
          valids - group_valids == codes);
    while (expected_codes.size() != 0) begin
      fail($sformatf("%s: no code for %s", group_name, expected_names.pop_front()));
      void'(expected_codes.pop_front());
      void'(expected_over.pop_front());
    end
  endtask

  // power-down and release at a phase after a reference rising edge
  task automatic power_up(input real phase);
    pd = 1'b1;
    start_held = 1'b0;
    repeat (8) @(posedge clk_ref);
    #(phase);
    pd = 1'b0;
  endtask

  task automatic wait_ready(input string name);
    int cycles;
    cycles = 0;
    while (ready !== 1'b1 && cycles < WAKE_CYCLES) begin
      @(posedge clk_ref);
      cycles++;
    end
    check($sformatf("%s: ready within %0d cycles of release", name, WAKE_CYCLES), ready === 1'b1);
  endtask

  task automatic convert(input real start_at, input real stop_at, input string name);
    fire_start(start_at);
    fire_stop(stop_at, name);
  endtask

  real base, here, release_at, wake;
  int  count;

  initial begin
    real zero_ps, change_ps;
    if (!$value$plusargs("zero_ps=%f", zero_ps) || !$value$plusargs("change_ps=%f", change_ps))
      $fatal(1, "tb_logic: give +zero_ps and +change_ps");
    zero = PERIOD / 2.0 + zero_ps;
    change_a = PERIOD / 2.0 + change_ps;

    // pd released at 16 phases of a period, then the first codes
    for (int release_index = 0; release_index < 16; release_index++) begin
      begin_group($sformatf("release %0d", release_index));
      power_up(release_index * PERIOD / 16.0 + 7.0);
      wait_ready(group_name);
      base = next_at($realtime + 4000.0, zero, 0.3 + 2 * release_index);
      fire_start(base);
      fire_stop(base + (40.6 + 3 * release_index) * LSB, $sformatf("%s, first", group_name));
      fire_stop(base + 8 * PERIOD + (19.45 + release_index) * LSB, $sformatf("%s, second", group_name));
      end_group(2);
    end

    // a start before ready is ignored, so is the stop after it
    begin_group("start before ready");
    power_up(3 * PERIOD / 16.0);
    fire_start($realtime + 10000.0);
    check("start before ready: ready still low at the start", ready === 1'b0);
    wait_ready(group_name);
    fire_stop(next_at($realtime + 3000.0, zero, 11.5), "stop after an ignored start");
    end_group(0);
    begin_group("start after ready");
    base = next_at($realtime + 3000.0, zero, 4.4);
    convert(base, base + 300.7 * LSB, "after ready");
    end_group(1);

    // stops with no valid start give no valid
    begin_group("stops without a start");
    power_up(11 * PERIOD / 16.0);
    wait_ready(group_name);
    base = next_at($realtime + 3000.0, zero, 7.7);
    fire_stop(base, "lone stop");
    fire_stop(base + 20000.0, "second lone stop");
    end_group(0);

    // several stops per start
    begin_group("several stops per start");
    base = next_at($realtime + 3000.0, zero, 29.6);
    fire_start(base);
    fire_stop(base + 14.3 * LSB, "stop 1");
    fire_stop(base + 15000.0 + 0.25 * LSB, "stop 2");
    fire_stop(base + 33000.0 + 0.5 * LSB, "stop 3");
    fire_stop(base + 57000.0 + 0.75 * LSB, "stop 4");
    fire_stop(base + 1021.4 * LSB, "stop 5");
    end_group(5);

    // events on both sides of each counter's change, a on the rising and b on the falling edge
    begin_group("counter changes");
    count = 0;
    for (int start_side = 0; start_side < 2; start_side++)
      for (int stop_side = 0; stop_side < 2; stop_side++)
        for (int offset = -4; offset < 4; offset++) begin
          base = next_at($realtime + 3000.0, change_a + start_side * PERIOD / 2.0, offset + 0.5);
          here = change_a + stop_side * PERIOD / 2.0 + (-offset - 0.5 + 0.1 * start_side) * LSB;
          convert(base, here + PERIOD * $ceil((base + 9 * PERIOD - here) / PERIOD),
                  $sformatf("start %s %0.1f LSB, stop %s", start_side ? "b" : "a", offset + 0.5, stop_side ? "b" : "a"));
          count++;
        end
    end_group(count);

    // every fine code of start and stop
    begin_group("phase sweep");
    for (int step = 0; step < 64; step++) begin
      base = next_at($realtime + 3000.0, zero, step / 2.0 + 0.2);
      convert(base, base + 9 * PERIOD + (63 - step) * LSB / 2.0 + 0.15 * LSB, $sformatf("phase %0d", step));
    end
    end_group(64);

    // over range: 32 periods or more after the start
    begin_group("over range");
    base = next_at($realtime + 3000.0, zero, 0.3);
    convert(base, base + 1023.5 * LSB, "1023.5 LSB");
    base = next_at($realtime + 3000.0, zero, 0.3);
    convert(base, base + 1024.5 * LSB, "1024.5 LSB");
    base = next_at($realtime + 3000.0, zero, 17.6);
    convert(base, base + 1500.3 * LSB, "1500.3 LSB");
    base = next_at($realtime + 3000.0, zero, 9.1);
    convert(base, base + 2047.6 * LSB, "2047.6 LSB");
    base = next_at($realtime + 3000.0, zero, 25.2);
    convert(base, base + 3000.4 * LSB, "3000.4 LSB");
    end_group(5);

    // a stop and a start in the same logic cycle, in both orders, at four places in the period
    begin_group("stop and start in one cycle");
    for (int place = 0; place < 4; place++) begin
      base = next_at($realtime + DEAD_TIME + 3000.0, change_a, 1.3 + 8 * place);
      fire_start(base);
      here = base + 10 * PERIOD;
      fire_stop(here, $sformatf("place %0d, stop before the new start", place));
      fire_start(here + 5.3 * LSB);
      fire_stop(here + 20000.0 + 0.4 * LSB, $sformatf("place %0d, stop after that start", place));
      here = here + 40000.0;
      fire_start(here);
      fire_stop(here + 4.6 * LSB, $sformatf("place %0d, stop after a start in its cycle", place));
    end
    end_group(12);

    // a start and stop pair across ready's rise, each pair from its own release, its stop from
    // 20 ns before ready to 3 ns after it in 50 ps steps, then one more pair after ready
    power_up(5 * PERIOD / 16.0);
    release_at = $realtime;
    wait_ready("ready's rise");
    wake = ready_at - release_at;
    sweeping = 1'b1;
    for (int step = 0; step <= 460; step++) begin
      real   start_at, stop_at, next_start, next_stop;
      int    ideal, next_ideal, taken;
      bit    start_ignored, start_taken, stop_ignored, stop_taken;
      string name;
      pd = 1'b1;
      sweep_codes.delete();
      sweep_over.delete();
      repeat (8) @(posedge clk_ref);
      release_at = $realtime + 5 * PERIOD / 16.0;
      stop_at = release_at + wake - 20000.0 + 50.0 * step;
      start_at = stop_at - PAIR;
      name = $sformatf("pair with its stop %0.2f ns from ready", (stop_at - release_at - wake) / 1000.0);
      fork
        begin
          wait_until(release_at);
          pd = 1'b0;
        end
        begin
          wait_until(start_at);
          start = 1'b1;
          wait_until(stop_at);
          stop = 1'b1;
        end
      join
      wait_ready(name);
      edge_check($sformatf("%s: ready %0.1f ps after release, %0.1f at the first", name, ready_at - release_at, wake),
                 ready_at - release_at - wake < 2.0 && wake - (ready_at - release_at) < 2.0);

      next_start = next_at((start_at + DEAD_TIME > $realtime ? start_at + DEAD_TIME : $realtime) + 1000.0,
                           zero, 0.35 + (step % 32));
      next_stop = next_start + 100.45 * LSB;
      wait_until(next_start);
      start = 1'b1;
      wait_until(next_stop);
      stop = 1'b1;
      #(20000.0);

      start_ignored = start_at < ready_at - READY_WINDOW;
      start_taken = start_at >= ready_at;
      stop_ignored = stop_at < ready_at - READY_WINDOW;
      stop_taken = stop_at >= ready_at;
      ideal = stamp(stop_at) - stamp(start_at);
      next_ideal = stamp(next_stop) - stamp(next_start);
      taken = sweep_codes.size() - 1;
      edge_check($sformatf("%s: %0d valid pulses, the pair %s", name, sweep_codes.size(),
                           (start_taken && stop_taken) ? "taken" : (start_ignored || stop_ignored) ? "ignored" : "either"),
                 sweep_codes.size() >= 1 && sweep_codes.size() <= 2
                 && !(taken == 1 && (start_ignored || stop_ignored)) && !(taken == 0 && start_taken && stop_taken));
      if (taken == 1)
        edge_check($sformatf("%s: code %0d over %b, ideal %0d", name, sweep_codes[0], sweep_over[0], ideal),
                   sweep_codes[0] - ideal <= 1 && ideal - sweep_codes[0] <= 1 && !sweep_over[0]);
      if (taken >= 0)
        edge_check($sformatf("%s: next code %0d over %b, ideal %0d", name, sweep_codes[taken], sweep_over[taken], next_ideal),
                   sweep_codes[taken] == next_ideal && !sweep_over[taken]);
    end
    sweeping = 1'b0;

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("ready_edge_checks = %0d", edge_checks);
    $display("ready_edge_failures = %0d", edge_failures);
    $finish;
  end

  // a run that hangs prints no checks line, which the bench counts as a failure
  initial begin
    #(1_000_000_000.0);
    fail("the bench did not finish");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
