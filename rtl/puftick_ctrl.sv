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

  // the reset synchroniser and the lock path run only until ready has stood three cycles, and
  // ready falls only through reset
  logic [2:0] lock_count;

  puftick_clock_gate acquire_gate (
    .clk    (clk),
    .enable (!ready || lock_count != 3'd3),
    .gclk   (clk_acquire)
  );

  always_ff @(posedge clk_acquire or posedge pd)
    if (pd) reset_sync <= 2'b00;
    else    reset_sync <= {reset_sync[0], !pd};

  assign rst_n = reset_sync[1];

  // coarse counters, in Gray code
  // One bit changes at a time, so a capture that meets a's change holds its old or its new
  // count and never a mixture, and the captures' inputs switch once a period.
  logic [4:0] count_a, count_b, count_a_binary, count_a_next;

  puftick_gray_increment a_increment (
    .count  (count_a),
    .binary (count_a_binary),
    .next   (count_a_next)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) count_a <= '0;
    else        count_a <= count_a_next;

  // b copies a half a period later, so their relation never depends on the reset phase
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) count_b <= '0;
    else        count_b <= count_a;

  // capture on the event flags
  // Near a's change b still holds a's old count, so b's parity tells whether a was captured
  // before or after its change, and a with b's parity gives b whole.
  logic [4:0] start_a, stop_a;
  logic       start_b_odd, stop_b_odd, count_b_odd;

  assign count_b_odd = ^count_b;

  always_ff @(posedge flag_start or negedge rst_n)
    if (!rst_n) {start_a, start_b_odd} <= '0;
    else        {start_a, start_b_odd} <= {count_a, count_b_odd};

  always_ff @(posedge flag_stop or negedge rst_n)
    if (!rst_n) {stop_a, stop_b_odd} <= '0;
    else        {stop_a, stop_b_odd} <= {count_a, count_b_odd};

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

  always_ff @(posedge clk_acquire or negedge rst_n)
    if (!rst_n) begin
      lock_sync_a <= '0;
      lock_sync_b <= '0;
    end else begin
      lock_sync_a <= {lock_sync_a[0], lock_a};
      lock_sync_b <= {lock_sync_b[0], lock_b};
    end

  // After ready the count starts again from zero and stops at three, the cycles since ready.
  always_ff @(posedge clk_acquire or negedge rst_n)
    if (!rst_n) begin
      lock_count <= '0;
      ready      <= 1'b0;
    end else if (ready) begin
      if (lock_count != 3'd3) lock_count <= lock_count + 3'd1;
    end else if (lock_sync_a[1] && lock_sync_b[1]) begin
      lock_count <= lock_count + 3'd1;
      if (lock_count == 3'd7) ready <= 1'b1;
    end else begin
      lock_count <= '0;
    end

  // ready as it stood when an event's flag was first sampled
  // An event counts only if ready rose before that sample. Seen from the event's own cycle that
  // is two cycles back, and from the cycle after it three, so an event before ready never
  // reaches the stamps, the code or valid, whichever cycle ready rises in.
  logic ready_at_flag, ready_at_flag_late;

  assign ready_at_flag      = ready && lock_count >= 3'd2;
  assign ready_at_flag_late = ready && lock_count == 3'd3;

  // channel clock gates
  // Each channel clock runs only while one of its registers would change. The gate opens on
  // the first synchroniser stage, one cycle ahead of the second stage that it clocks, so a
  // first stage still settling reaches the gate's latch with the time the second stage had.
  logic start_second, start_seen, start_event, start_move;
  logic stop_second, stop_seen, stop_event, stop_difference, start_same, start_early;
  logic clk_start, clk_stop;

  assign start_event = start_second && !start_seen;
  assign stop_event  = stop_second && !stop_seen;

  puftick_clock_gate start_gate (
    .clk    (clk),
    .enable ((start_first ^ start_second) || (start_second ^ start_seen) || rearm_start || start_move),
    .gclk   (clk_start)
  );

  puftick_clock_gate stop_gate (
    .clk    (clk),
    .enable ((stop_first ^ stop_second) || (stop_second ^ stop_seen) || rearm_stop || stop_difference
             || valid),
    .gclk   (clk_stop)
  );

  // second synchroniser stages and edge memory
  always_ff @(posedge clk_start or negedge rst_n)
    if (!rst_n) begin
      start_second <= 1'b0;
      start_seen   <= 1'b0;
      rearm_start  <= 1'b0;
      start_move   <= 1'b0;
    end else begin
      start_second <= start_first;
      start_seen   <= start_second;
      rearm_start  <= start_event;
      start_move   <= rearm_start && ready_at_flag_late;
    end

  // stamps from the row latches, which hold until re-armed
  logic [9:0] start_live, stop_live;

  puftick_stamp #(.PHASE_A(PHASE_A)) start_stamper (
    .therm   (therm_start),
    .count_a (start_a),
    .b_odd   (start_b_odd),
    .stamp   (start_live)
  );

  puftick_stamp #(.PHASE_A(PHASE_A)) stop_stamper (
    .therm   (therm_stop),
    .count_a (stop_a),
    .b_odd   (stop_b_odd),
    .stamp   (stop_live)
  );

  // the start's stamp, then two cycles later the latest valid start
  // Only starts after ready are stamped, and ready falls only through reset. The start time
  // waits two cycles so that a stop of the same cycle still finds the start before it there.
  logic [9:0] start_stamp, start_time;
  logic       start_valid, clk_start_stamp, clk_start_time;

  puftick_clock_gate start_stamp_gate (
    .clk    (clk),
    .enable (start_event && ready_at_flag),
    .gclk   (clk_start_stamp)
  );

  puftick_clock_gate start_time_gate (
    .clk    (clk),
    .enable (start_move),
    .gclk   (clk_start_time)
  );

  always_ff @(posedge clk_start_stamp or negedge rst_n)
    if (!rst_n) start_stamp <= '0;
    else        start_stamp <= start_live;

  always_ff @(posedge clk_start_time or negedge rst_n)
    if (!rst_n) begin
      start_time  <= '0;
      start_valid <= 1'b0;
    end else begin
      start_time  <= start_stamp;
      start_valid <= ready;
    end

  // age of the latest valid start, in steps of 8 periods, for the over flag
  // Steps of 8 periods keep this counter off the full-rate clock. The age is then within
  // 10 periods of the interval, and the over test below needs only 16.
  logic [2:0] age, age_for_stop;
  logic       clk_age, age_tick;

  assign age_tick = count_a_binary[2:0] == 3'd7;

  puftick_clock_gate age_gate (
    .clk    (clk),
    .enable (start_move || (age_tick && age != 3'd7)),
    .gclk   (clk_age)
  );

  always_ff @(posedge clk_age or negedge rst_n)
    if (!rst_n)
      age <= 3'd7;
    else if (start_move)
      age <= 3'd0;
    else
      age <= age + 3'd1;

  // stop channel
  // The code register takes the stop's stamp and, two cycles later, the difference. A start
  // whose stamp was taken a cycle before the stop's is the latest start; one taken in the same
  // cycle is ordered by the stamps, read from the start's stamp register.
  logic [9:0] stop_after_new, stop_after_old, difference;
  logic       use_new_start, clk_code;

  assign stop_after_new = code - start_stamp;
  assign stop_after_old = code - start_time;
  assign use_new_start  = start_early || (start_same && !stop_after_new[9]);
  assign difference     = use_new_start ? stop_after_new : stop_after_old;
  assign age_for_stop   = use_new_start ? 3'd0 : age;

  always_ff @(posedge clk_stop or negedge rst_n)
    if (!rst_n) begin
      stop_second     <= 1'b0;
      stop_seen       <= 1'b0;
      rearm_stop      <= 1'b0;
      start_same      <= 1'b0;
      start_early     <= 1'b0;
      stop_difference <= 1'b0;
      valid           <= 1'b0;
    end else begin
      stop_second     <= stop_first;
      stop_seen       <= stop_second;
      rearm_stop      <= stop_event;
      if (stop_event) begin
        start_same  <= start_event && ready_at_flag;
        start_early <= rearm_start && ready_at_flag_late;
      end
      stop_difference <= rearm_stop && ready_at_flag_late;
      valid           <= stop_difference && (start_valid || use_new_start);
    end

  puftick_clock_gate code_gate (
    .clk    (clk),
    .enable ((stop_event && ready_at_flag) || stop_difference),
    .gclk   (clk_code)
  );

  always_ff @(posedge clk_code or negedge rst_n)
    if (!rst_n) begin
      code <= '0;
      over <= 1'b0;
    end else if (stop_difference) begin
      code <= difference;
      // 256 age > difference + 512, on the difference's top two bits
      over <= (age_for_stop == 3'd7) || (age_for_stop > {1'b0, difference[9:8]} + 3'd2);
    end else begin
      code <= stop_live;
    end

endmodule


module puftick_gray_increment (
  input  logic [4:0] count,
  output logic [4:0] binary,
  output logic [4:0] next
);

  logic [4:0] incremented;

  assign binary = {count[4], ^count[4:3], ^count[4:2], ^count[4:1], ^count};

  assign incremented = binary + 5'd1;
  assign next = incremented ^ (incremented >> 1);

endmodule


module puftick_stamp #(
  parameter int PHASE_A = 3
) (
  input  logic [31:0] therm,
  input  logic [4:0]  count_a,
  input  logic        b_odd,
  output logic [9:0]  stamp
);

  localparam logic [4:0] PHASE_B = 5'(PHASE_A + 16);
  localparam logic [4:0] SELECT_OFFSET = 5'(PHASE_A - 8);
  localparam logic [4:0] B_WRAP = 5'(PHASE_B < 5'(PHASE_A));

  logic [4:0] fine, shifted, coarse, a, b;
  logic       near_a;

  puftick_encoder encoder (
    .therm (therm),
    .fine  (fine)
  );

  // the captured counts in binary, ahead of the fine code, which only selects among them
  assign a = {count_a[4], ^count_a[4:3], ^count_a[4:2], ^count_a[4:1], ^count_a};

  assign b = (a[0] == b_odd) ? a : a - 5'd1;

  // an event within 8 LSB of a's change reads b
  assign shifted = fine - SELECT_OFFSET;
  assign near_a  = !shifted[4];

  always_comb
    if (near_a)
      coarse = (fine < PHASE_B) ? b + B_WRAP + 5'd1 : b + B_WRAP;
    else
      coarse = (fine < 5'(PHASE_A)) ? a + 5'd1 : a;

  assign stamp = {coarse, fine};

endmodule


module puftick_encoder (
  input  logic [31:0] therm,
  output logic [4:0]  fine
);

  // whole-word rotations, because the model runs this once for every latch word in Icarus
  logic [31:0] below, above, smooth, front;
  logic [15:0] upper, lower, nibble;
  logic [3:0]  found, empty4, empty2, odd;
  logic [1:0]  group;

  // majority of three removes single bubbles
  assign below = {therm[30:0], therm[31]};
  assign above = {therm[0], therm[31:1]};
  assign smooth = (below & therm) | (therm & above) | (below & above);

  // the rising front is the step from ones to zeros
  assign front = {smooth[30:0], smooth[31]} & ~smooth;

  // lowest front, within each byte by halves and then the lowest byte; no front gives 0
  assign upper  = {front[31:28], front[23:20], front[15:12], front[7:4]};
  assign lower  = {front[27:24], front[19:16], front[11:8], front[3:0]};
  assign found  = {|front[31:24], |front[23:16], |front[15:8], |front[7:0]};
  assign empty4 = {~|lower[15:12], ~|lower[11:8], ~|lower[7:4], ~|lower[3:0]};
  assign nibble = (upper & {{4{empty4[3]}}, {4{empty4[2]}}, {4{empty4[1]}}, {4{empty4[0]}}})
                | (lower & ~{{4{empty4[3]}}, {4{empty4[2]}}, {4{empty4[1]}}, {4{empty4[0]}}});
  assign empty2 = {~|nibble[13:12], ~|nibble[9:8], ~|nibble[5:4], ~|nibble[1:0]};
  assign odd    = ~(empty2 & {nibble[14], nibble[10], nibble[6], nibble[2]} | ~empty2 & {nibble[12], nibble[8], nibble[4], nibble[0]});
  assign group  = found[0] ? 2'd0 : found[1] ? 2'd1 : found[2] ? 2'd2 : 2'd3;
  assign fine   = (found != '0) ? {group, empty4[group], empty2[group], odd[group]} : '0;

endmodule


module puftick_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gclk
);

`ifdef PUFTICK_KIT_CLOCK_GATE
  // the kit's integrated clock gate, the same latch and AND in one cell: the flow times its
  // enable against the rising clock edge, where a separate latch would borrow time from it
  sg13g2_lgcp_1 kit_gate (.CLK(clk), .GATE(enable), .GCLK(gclk));
`else
  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gclk = clk & enable_latched;
`endif

endmodule
