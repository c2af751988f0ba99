`timescale 1ps/1ps

module puftick_ctrl #(
  // line phase, in LSB after tap 0, at which counter a changes
  parameter int PHASE_A = 3
) (
  input  logic        clk,
  input  logic        pd,
  input  logic        flag_start,
  input  logic        flag_stop,
  input  logic [31:0] therm_start,
  input  logic [31:0] therm_stop,
  input  logic        lock_a,
  input  logic        lock_b,
  output logic        rearm_start,
  output logic        rearm_stop,
  output logic [9:0]  code,
  output logic        valid,
  output logic        over,
  output logic        ready
);

  // reset release
  logic [1:0] reset_sync;
  logic       rst_n;
  logic       clk_acquire;

  // the reset synchroniser and the lock path run only until ready, which falls only through reset
  puftick_clock_gate acquire_gate (
    .clk    (clk),
    .enable (!ready),
    .gclk   (clk_acquire)
  );

  always_ff @(posedge clk_acquire or posedge pd)
    if (pd) reset_sync <= 2'b00;
    else    reset_sync <= {reset_sync[0], 1'b1};

  assign rst_n = reset_sync[1];

  // coarse counters
  logic [4:0] count_a, count_b;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) count_a <= '0;
    else        count_a <= count_a + 5'd1;

  // b copies a half a period later, so their relation never depends on the reset phase
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) count_b <= '0;
    else        count_b <= count_a;

  // capture on the event flags
  logic [4:0] start_a, start_b, stop_a, stop_b;

  always_ff @(posedge flag_start or negedge rst_n)
    if (!rst_n) {start_a, start_b} <= '0;
    else        {start_a, start_b} <= {count_a, count_b};

  always_ff @(posedge flag_stop or negedge rst_n)
    if (!rst_n) {stop_a, stop_b} <= '0;
    else        {stop_a, stop_b} <= {count_a, count_b};

  // first synchroniser stages
  logic start_first, stop_first;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start_first <= 1'b0;
      stop_first  <= 1'b0;
    end else begin
      start_first <= flag_start;
      stop_first  <= flag_stop;
    end

  // lock count
  logic [1:0] lock_sync_a, lock_sync_b;
  logic [3:0] lock_count;

  always_ff @(posedge clk_acquire or negedge rst_n)
    if (!rst_n) begin
      lock_sync_a <= '0;
      lock_sync_b <= '0;
    end else begin
      lock_sync_a <= {lock_sync_a[0], lock_a};
      lock_sync_b <= {lock_sync_b[0], lock_b};
    end

  always_ff @(posedge clk_acquire or negedge rst_n)
    if (!rst_n) begin
      lock_count <= '0;
      ready      <= 1'b0;
    end else begin
      if (lock_sync_a[1] && lock_sync_b[1]) lock_count <= lock_count + 4'd1;
      else                                  lock_count <= '0;
      if (lock_count == 4'd7 && lock_sync_a[1] && lock_sync_b[1]) ready <= 1'b1;
    end

  // channel clock gates
  // Each channel clock runs only while one of its registers would change. The gate opens on
  // the first synchroniser stage, one cycle ahead of the second stage that it clocks, so a
  // first stage still settling reaches the gate's latch with the time the second stage had.
  logic start_second, stop_second, start_seen, stop_seen, start_event, stop_event;
  logic start_busy, stop_busy, stop_pending;
  logic clk_start, clk_stop;

  assign start_event = start_second && !start_seen;
  assign stop_event  = stop_second && !stop_seen;

  puftick_clock_gate start_gate (
    .clk    (clk),
    .enable ((start_first ^ start_second) || (start_second ^ start_seen) || start_busy),
    .gclk   (clk_start)
  );

  puftick_clock_gate stop_gate (
    .clk    (clk),
    .enable ((stop_first ^ stop_second) || (stop_second ^ stop_seen) || stop_busy || stop_pending || valid),
    .gclk   (clk_stop)
  );

  // second synchroniser stages and edge memory
  always_ff @(posedge clk_start or negedge rst_n)
    if (!rst_n) begin
      start_second <= 1'b0;
      start_seen   <= 1'b0;
      start_busy   <= 1'b0;
      rearm_start  <= 1'b0;
    end else begin
      start_second <= start_first;
      start_seen   <= start_second;
      start_busy   <= start_event;
      rearm_start  <= start_event;
    end

  always_ff @(posedge clk_stop or negedge rst_n)
    if (!rst_n) begin
      stop_second <= 1'b0;
      stop_seen   <= 1'b0;
      stop_busy   <= 1'b0;
      rearm_stop  <= 1'b0;
    end else begin
      stop_second <= stop_first;
      stop_seen   <= stop_second;
      stop_busy   <= stop_event;
      rearm_stop  <= stop_event;
    end

  // stage 1: stamps from the thermometer, which the row latches hold until re-armed
  logic [9:0] start_stamp_live, stop_stamp_live, start_stamp, stop_stamp;

  puftick_stamp #(.PHASE_A(PHASE_A)) start_stamper (
    .therm   (therm_start),
    .count_a (start_a),
    .count_b (start_b),
    .stamp   (start_stamp_live)
  );

  puftick_stamp #(.PHASE_A(PHASE_A)) stop_stamper (
    .therm   (therm_stop),
    .count_a (stop_a),
    .count_b (stop_b),
    .stamp   (stop_stamp_live)
  );

  // data clock gates
  // Every gate hangs on clk, so each gated register sits one gate deep in the clock tree and
  // no path between them needs hold buffers or loses setup time to a deeper branch.
  logic clk_start_data, clk_stop_data;

  puftick_clock_gate start_data_gate (
    .clk    (clk),
    .enable (start_event || start_busy),
    .gclk   (clk_start_data)
  );

  puftick_clock_gate stop_data_gate (
    .clk    (clk),
    .enable (stop_event || stop_busy || stop_pending),
    .gclk   (clk_stop_data)
  );

  always_ff @(posedge clk_start_data or negedge rst_n)
    if (!rst_n)           start_stamp <= '0;
    else if (start_event) start_stamp <= start_stamp_live;

  always_ff @(posedge clk_stop_data or negedge rst_n)
    if (!rst_n)          stop_stamp <= '0;
    else if (stop_event) stop_stamp <= stop_stamp_live;

  // stage 2: the differences from the latest two starts
  logic [9:0] start_time, stop_after_new, stop_after_old, difference_new, difference_old;
  logic       start_valid, use_new_start, new_for_stop;
  logic [2:0] age, age_for_stop;
  logic       clk_age, age_tick;

  // age of the latest valid start, in steps of 8 periods, for the over flag
  // Steps of 8 periods keep this counter off the full-rate clock. The age is then within
  // 10 periods of the interval, and the over test below needs only 16.
  assign age_tick = count_a[2:0] == 3'd7;

  puftick_clock_gate age_gate (
    .clk    (clk),
    .enable ((start_busy && ready) || (age_tick && age != 3'd7)),
    .gclk   (clk_age)
  );

  always_ff @(posedge clk_age or negedge rst_n)
    if (!rst_n)
      age <= 3'd7;
    else if (start_busy && ready)
      age <= 3'd0;
    else
      age <= age + 3'd1;

  // a start and a stop in the same cycle are ordered by their stamps
  assign stop_after_new = stop_stamp - start_stamp;
  assign stop_after_old = stop_stamp - start_time;
  assign use_new_start = start_busy && !stop_after_new[9];

  // a start before ready leaves start-valid low
  always_ff @(posedge clk_start_data or negedge rst_n)
    if (!rst_n) begin
      start_time  <= '0;
      start_valid <= 1'b0;
    end else if (start_busy) begin
      start_valid <= ready;
      if (ready) start_time <= start_stamp;
    end

  always_ff @(posedge clk_stop_data or negedge rst_n)
    if (!rst_n) begin
      difference_new <= '0;
      difference_old <= '0;
      new_for_stop   <= 1'b0;
      age_for_stop   <= '0;
    end else if (stop_busy) begin
      difference_new <= stop_after_new;
      difference_old <= stop_after_old;
      new_for_stop   <= use_new_start;
      age_for_stop   <= use_new_start ? 3'd0 : age;
    end

  always_ff @(posedge clk_stop or negedge rst_n)
    if (!rst_n) begin
      stop_pending <= 1'b0;
      valid        <= 1'b0;
    end else begin
      stop_pending <= stop_busy && ready && (start_valid || use_new_start);
      valid        <= stop_pending;
    end

  // stage 3: code
  logic [9:0] difference;

  assign difference = new_for_stop ? difference_new : difference_old;

  always_ff @(posedge clk_stop_data or negedge rst_n)
    if (!rst_n) begin
      code <= '0;
      over <= 1'b0;
    end else if (stop_pending) begin
      code <= difference;
      // 256 age > difference + 512, on the difference's top two bits
      over <= (age_for_stop == 3'd7) || (age_for_stop > {1'b0, difference[9:8]} + 3'd2);
    end

endmodule


module puftick_stamp #(
  parameter int PHASE_A = 3
) (
  input  logic [31:0] therm,
  input  logic [4:0]  count_a,
  input  logic [4:0]  count_b,
  output logic [9:0]  stamp
);

  localparam logic [4:0] PHASE_B = 5'(PHASE_A + 16);
  localparam logic [4:0] SELECT_OFFSET = 5'(PHASE_A - 8);

  logic [4:0] fine, shifted;
  logic       near_a;
  logic [4:0] coarse;

  puftick_encoder encoder (
    .therm (therm),
    .fine  (fine)
  );

  // an event within 8 LSB of a's change reads b
  assign shifted = fine - SELECT_OFFSET;
  assign near_a  = !shifted[4];

  always_comb begin
    if (near_a)
      coarse = count_b + 5'(fine < PHASE_B) + 5'(PHASE_B < 5'(PHASE_A));
    else
      coarse = count_a + 5'(fine < 5'(PHASE_A));
  end

  assign stamp = {coarse, fine};

endmodule


module puftick_encoder (
  input  logic [31:0] therm,
  output logic [4:0]  fine
);

  // whole-word rotations, because the model runs this once for every latch word in Icarus
  logic [31:0] below, above, smooth, smooth_below, smooth_below2, smooth_above;
  logic [31:0] step_wide, step_narrow, front, lowest;

  // majority of three removes single bubbles
  assign below = {therm[30:0], therm[31]};
  assign above = {therm[0], therm[31:1]};
  assign smooth = (below & therm) | (therm & above) | (below & above);

  // the rising front is the step from ones to zeros
  assign smooth_below  = {smooth[30:0], smooth[31]};
  assign smooth_below2 = {smooth[29:0], smooth[31:30]};
  assign smooth_above  = {smooth[0], smooth[31:1]};
  assign step_wide   = smooth_below2 & smooth_below & ~smooth & ~smooth_above;
  assign step_narrow = smooth_below & ~smooth;

  assign front  = (step_wide != '0) ? step_wide : step_narrow;
  assign lowest = front & (~front + 32'd1);

  assign fine[0] = |(lowest & 32'haaaaaaaa);
  assign fine[1] = |(lowest & 32'hcccccccc);
  assign fine[2] = |(lowest & 32'hf0f0f0f0);
  assign fine[3] = |(lowest & 32'hff00ff00);
  assign fine[4] = |(lowest & 32'hffff0000);

endmodule


module puftick_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gclk
);

  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gclk = clk & enable_latched;

endmodule
