`timescale 1ps/1ps

module tb_activity;

  localparam real PERIOD = 2500.0;
  localparam real LSB = PERIOD / 32.0;
  localparam real FLAG_DELAY = 320.0;
  localparam int  PHASE_A = 3;

  logic        clk = 1'b0;
  logic        pd = 1'b0;
  logic        flag_start = 1'b0, flag_stop = 1'b0;
  logic        lock_a = 1'b0, lock_b = 1'b0;
  logic [31:0] therm_start = '0, therm_stop = '0;
  logic        rearm_start, rearm_stop, valid, over, ready;
  logic [9:0]  code;

  puftick_ctrl dut (.*);

  always begin
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  end

  // line zero so that counter a changes at tap PHASE_A
  real line_zero = PERIOD / 2 - PHASE_A * LSB - 0.4 * LSB;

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

  // the row latches decide and the flag rises one row clock after the pin
  task automatic fire_start(real at);
    #(at - $realtime);
    #(FLAG_DELAY);
    therm_start = taps_at(at);
    flag_start = 1'b1;
  endtask

  task automatic fire_stop(real at);
    #(at - $realtime);
    #(FLAG_DELAY);
    therm_stop = taps_at(at);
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

  // the power bench's logic deck: release, lock, then start and stop pairs at 10 MHz, 37.9 ns apart
  real window_begin, window_end;
  string dump;

  initial begin
    if (!$value$plusargs("dump=%s", dump)) dump = "activity.vcd";
    window_begin = 60000.0;
    window_end = 160000.0;
    // a rising edge on pd resets the registers before the release
    #1 pd = 1'b1;
    #999 pd = 1'b0;
    #1000 {lock_a, lock_b} = 2'b11;
    for (int pair = 0; pair < 2; pair++) begin
      fire_start(40130.0 + pair * 100000.0);
      fire_stop(78030.0 + pair * 100000.0);
    end
  end

  initial begin
    string sdf;
    if ($value$plusargs("sdf=%s", sdf)) $sdf_annotate(sdf, dut);
  end

  initial begin
    #(window_begin);
    $dumpfile(dump);
    $dumpvars(0, dut);
    #(window_end - window_begin);
    $dumpoff;
    $display("ready %b valid %b code %0d over %b at %0t", ready, valid, code, over, $realtime);
    $finish;
  end

  always @(posedge clk)
    if (valid === 1'b1) $display("code %0d over %b at %0t", code, over, $realtime);

endmodule
