`timescale 1ps/1ps

module tb_ctrl;

  localparam int PERIOD = 2500;
  localparam real LSB = 78.125;
  localparam int PHASE_A = `PHASE_A;

  logic clk = 1'b0;
  logic pd = 1'b1;
  logic flag_start = 1'b0, flag_stop = 1'b0;
  logic lock_a = 1'b0, lock_b = 1'b0;
  logic [31:0] therm_start = '0, therm_stop = '0;
  logic rearm_start, rearm_stop, valid, over, ready;
  logic [9:0] code;

  puftick_ctrl #(.PHASE_A(PHASE_A)) dut (.*);

  // reference and line
  real line_zero;
  real clk_offset = 0.0;

  always begin
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  end

  // tap k has seen the rising edge more recently than the falling one
  function automatic logic [31:0] taps_at(real t);
    logic [31:0] taps;
    real phase;
    for (int k = 0; k < 32; k++) begin
      phase = t - line_zero - (k + 1) * LSB;
      phase = phase - PERIOD * $floor(phase / PERIOD);
      taps[k] = phase < PERIOD / 2.0;
    end
    return taps;
  endfunction

  function automatic int stamp_of(real t);
    return int'($floor((t - line_zero) / LSB));
  endfunction

  // events
  int failures = 0;
  int valids = 0;
  int expected_code;
  logic expect_valid;
  logic expected_over;

  task automatic fire_start(real at);
    check("start in the future", at >= $realtime);
    #(at - $realtime);
    therm_start = taps_at($realtime);
    flag_start = 1'b1;
  endtask

  task automatic fire_stop(real at);
    check("stop in the future", at >= $realtime);
    #(at - $realtime);
    therm_stop = taps_at($realtime);
    flag_stop = 1'b1;
  endtask

  always @(posedge rearm_start) begin
    #150;
    flag_start = 1'b0;
    therm_start = '0;
  end

  always @(posedge rearm_stop) begin
    #150;
    flag_stop = 1'b0;
    therm_stop = '0;
  end

  always @(posedge clk)
    if (valid) valids++;

  task automatic check(string name, logic condition);
    if (!condition) begin
      failures++;
      $display("FAIL %s at %0t", name, $realtime);
    end
  endtask

  task automatic wait_valid();
    for (int cycle = 0; cycle < 16 && valid !== 1'b1; cycle++)
      @(negedge clk);
  endtask

  // one conversion with its expected code
  task automatic convert(real start_at, real stop_at, string name);
    int ideal;
    fire_start(start_at);
    fire_stop(stop_at);
    ideal = stamp_of(stop_at) - stamp_of(start_at);
    wait_valid();
    check({name, " valid"}, valid === 1'b1);
    check({name, " code"}, code === 10'(ideal));
    check({name, " over"}, over === (ideal >= 1024));
    if (code !== 10'(ideal))
      $display("  %s: code %0d, ideal %0d", name, code, ideal % 1024);
    #12000;
  endtask

  task automatic power_up(real release_phase);
    pd = 1'b1;
    lock_a = 1'b0;
    lock_b = 1'b0;
    #(10 * PERIOD);
    @(posedge clk);
    #(release_phase);
    pd = 1'b0;
    #(4 * PERIOD);
    lock_a = 1'b1;
    lock_b = 1'b1;
  endtask

  real base;
  int phase_step;

  initial begin
    // line zero so that counter a changes at tap PHASE_A
    line_zero = PERIOD / 2 - PHASE_A * LSB - 0.4 * LSB;

    // pd released at 16 phases, one conversion near each counter edge
    for (int release_index = 0; release_index < 16; release_index++) begin
      power_up(release_index * PERIOD / 16.0);
      wait (ready === 1'b1);
      check("outputs known after reset", ^{code, valid, over, ready, rearm_start, rearm_stop} !== 1'bx);
      base = $realtime + 5000;
      base = line_zero + PERIOD * $ceil((base - line_zero) / PERIOD);
      convert(base + (PHASE_A - 1 + release_index % 3) * LSB + 20,
              base + 17 * PERIOD + (PHASE_A + 16 - 1 + release_index % 3) * LSB + 30,
              $sformatf("release %0d", release_index));
    end

    // every start and stop phase against both counter edges
    for (phase_step = 0; phase_step < 64; phase_step++) begin
      base = $realtime + 3000;
      base = line_zero + PERIOD * $ceil((base - line_zero) / PERIOD);
      convert(base + phase_step * LSB / 2.0 + 11,
              base + 9 * PERIOD + (63 - phase_step) * LSB / 2.0 + 7,
              $sformatf("phase %0d", phase_step));
    end

    // longest and shortest intervals, and one past the range
    base = line_zero + PERIOD * $ceil(($realtime + 3000 - line_zero) / PERIOD);
    convert(base + 3.3 * LSB, base + 3.3 * LSB + 1014 * LSB, "near full scale");
    base = line_zero + PERIOD * $ceil(($realtime + 3000 - line_zero) / PERIOD);
    convert(base + 5.5 * LSB, base + 14.7 * LSB, "shortest");
    base = line_zero + PERIOD * $ceil(($realtime + 3000 - line_zero) / PERIOD);
    convert(base + 30.5 * LSB, base + 30.5 * LSB + 5000, "tap 31 then 5 ns");

    // a stop just ahead of the next start is coded against the earlier start
    base = line_zero + PERIOD * $ceil(($realtime + 3000 - line_zero) / PERIOD);
    fire_start(base + 2.2 * LSB);
    fire_stop(base + 302.2 * LSB);
    fire_start(base + 302.2 * LSB + 1500);
    wait_valid();
    check("stop before a new start", valid === 1'b1 && code === 10'(stamp_of(base + 302.2 * LSB) - stamp_of(base + 2.2 * LSB)));
    #12000;
    fire_stop(base + 302.2 * LSB + 1500 + 400 * LSB);
    wait_valid();
    check("stop after the new start", valid === 1'b1 && code === 10'(stamp_of(base + 702.2 * LSB + 1500) - stamp_of(base + 302.2 * LSB + 1500)));
    #12000;

    // a stop with no valid start gives no valid pulse
    power_up(0.0);
    wait (ready === 1'b1);
    begin
      int valids_before;
      valids_before = valids;
      fire_stop($realtime + 3000);
      #20000;
      check("stop without start", valids == valids_before);
    end

    // a start before ready is ignored
    pd = 1'b1;
    #(10 * PERIOD);
    pd = 1'b0;
    fire_start($realtime + 3 * PERIOD);
    #(4 * PERIOD);
    lock_a = 1'b1;
    lock_b = 1'b1;
    wait (ready === 1'b1);
    begin
      int valids_before;
      valids_before = valids;
      fire_stop($realtime + 3000);
      #20000;
      check("start before ready", valids == valids_before);
    end

    $display("rtl: %0d passed, %0d failed", failures == 0 ? 1 : 0, failures == 0 ? 0 : 1);
    if (failures != 0) $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #50_000_000;
    $display("FAIL timeout");
    $display("rtl: 0 passed, 1 failed");
    $finish;
  end

endmodule
