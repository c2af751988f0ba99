`timescale 1ps/1ps

module puftick_ctrl #(
  // line phase, in LSB after tap 0, at which counter a changes
  parameter int PHASE_A = 8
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

  always_ff @(posedge clk or posedge pd)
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

  // flag synchronisers
  logic [1:0] start_sync, stop_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start_sync <= '0;
      stop_sync  <= '0;
    end else begin
      start_sync <= {start_sync[0], flag_start};
      stop_sync  <= {stop_sync[0], flag_stop};
    end

  // lock count
  logic [1:0] lock_sync_a, lock_sync_b;
  logic [3:0] lock_count;
  logic       lock_gate;

  assign lock_gate = !ready;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lock_sync_a <= '0;
      lock_sync_b <= '0;
    end else begin
      lock_sync_a <= {lock_sync_a[0], lock_a};
      lock_sync_b <= {lock_sync_b[0], lock_b};
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lock_count <= '0;
      ready      <= 1'b0;
    end else if (lock_gate) begin
      if (lock_sync_a[1] && lock_sync_b[1]) lock_count <= lock_count + 4'd1;
      else                                  lock_count <= '0;
      if (lock_count == 4'd7 && lock_sync_a[1] && lock_sync_b[1]) ready <= 1'b1;
    end

  // conversion clock gate
  logic start_seen, stop_seen, start_event, stop_event;
  logic start_busy, stop_busy, convert_busy;
  logic [1:0] busy_hold;
  logic clk_convert;

  assign start_event = start_sync[1] && !start_seen;
  assign stop_event  = stop_sync[1] && !stop_seen;
  assign convert_busy = start_sync[1] || stop_sync[1] || start_busy || stop_busy || (busy_hold != '0);

  puftick_clock_gate conversion_gate (
    .clk    (clk),
    .enable (convert_busy),
    .gclk   (clk_convert)
  );

  // edge memory of the synchronised flags
  always_ff @(posedge clk_convert or negedge rst_n)
    if (!rst_n) begin
      start_seen <= 1'b0;
      stop_seen  <= 1'b0;
    end else begin
      start_seen <= start_sync[1];
      stop_seen  <= stop_sync[1];
    end

  // stage 1: hold the thermometer and counters, re-arm the channel
  logic [31:0] start_therm_held, stop_therm_held;
  logic [4:0]  start_a_held, start_b_held, stop_a_held, stop_b_held;

  always_ff @(posedge clk_convert or negedge rst_n)
    if (!rst_n) begin
      start_busy       <= 1'b0;
      stop_busy        <= 1'b0;
      rearm_start      <= 1'b0;
      rearm_stop       <= 1'b0;
      start_therm_held <= '0;
      stop_therm_held  <= '0;
      start_a_held     <= '0;
      start_b_held     <= '0;
      stop_a_held      <= '0;
      stop_b_held      <= '0;
    end else begin
      start_busy  <= start_event;
      stop_busy   <= stop_event;
      rearm_start <= start_event;
      rearm_stop  <= stop_event;
      if (start_event) begin
        start_therm_held <= therm_start;
        start_a_held     <= start_a;
        start_b_held     <= start_b;
      end
      if (stop_event) begin
        stop_therm_held <= therm_stop;
        stop_a_held     <= stop_a;
        stop_b_held     <= stop_b;
      end
    end

  // stage 2: timestamps
  logic [9:0] start_stamp, stop_stamp, stop_stamp_held;
  logic [9:0] start_time, start_for_stop, stop_after_new;
  logic       start_valid, stop_pending, use_new_start;
  logic [5:0] periods, periods_for_stop;

  puftick_stamp #(.PHASE_A(PHASE_A)) start_stamper (
    .therm   (start_therm_held),
    .count_a (start_a_held),
    .count_b (start_b_held),
    .stamp   (start_stamp)
  );

  puftick_stamp #(.PHASE_A(PHASE_A)) stop_stamper (
    .therm   (stop_therm_held),
    .count_a (stop_a_held),
    .count_b (stop_b_held),
    .stamp   (stop_stamp)
  );

  // periods since the latest valid start, for the over flag
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      periods <= '0;
    else if (start_busy && ready)
      periods <= 6'd1;
    else if (periods != '0 && periods != 6'h3f)
      periods <= periods + 6'd1;

  // a start and a stop in the same cycle are ordered by their stamps
  assign stop_after_new = stop_stamp - start_stamp;
  assign use_new_start = start_busy && !stop_after_new[9];

  always_ff @(posedge clk_convert or negedge rst_n)
    if (!rst_n) begin
      start_time       <= '0;
      start_valid      <= 1'b0;
      stop_pending     <= 1'b0;
      stop_stamp_held  <= '0;
      start_for_stop   <= '0;
      periods_for_stop <= '0;
      busy_hold        <= '0;
    end else begin
      busy_hold    <= {busy_hold[0], start_busy || stop_busy};
      stop_pending <= stop_busy && ready && (start_valid || use_new_start);
      if (!ready)
        start_valid <= 1'b0;
      else if (start_busy) begin
        start_time  <= start_stamp;
        start_valid <= 1'b1;
      end
      if (stop_busy) begin
        stop_stamp_held  <= stop_stamp;
        start_for_stop   <= use_new_start ? start_stamp : start_time;
        periods_for_stop <= use_new_start ? 6'd1 : periods;
      end
    end

  // stage 3: code
  logic [9:0]  difference;
  logic [10:0] elapsed;

  assign difference = stop_stamp_held - start_for_stop;
  assign elapsed = {periods_for_stop - 6'd1, 5'd0};

  always_ff @(posedge clk_convert or negedge rst_n)
    if (!rst_n) begin
      code  <= '0;
      over  <= 1'b0;
      valid <= 1'b0;
    end else begin
      valid <= stop_pending;
      if (stop_pending) begin
        code <= difference;
        over <= (periods_for_stop == 6'h3f) || (elapsed > {1'b0, difference} + 11'd512);
      end
    end

endmodule


module puftick_stamp #(
  parameter int PHASE_A = 8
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

  logic [31:0] smooth, step_wide, step_narrow, front;

  // majority of three removes single bubbles
  always_comb
    for (int i = 0; i < 32; i++)
      smooth[i] = (therm[(i + 31) % 32] & therm[i]) |
                  (therm[i] & therm[(i + 1) % 32]) |
                  (therm[(i + 31) % 32] & therm[(i + 1) % 32]);

  // the rising front is the step from ones to zeros
  always_comb
    for (int i = 0; i < 32; i++) begin
      step_wide[i] = smooth[(i + 30) % 32] & smooth[(i + 31) % 32] &
                  !smooth[i] & !smooth[(i + 1) % 32];
      step_narrow[i]   = smooth[(i + 31) % 32] & !smooth[i];
    end

  assign front = (step_wide != '0) ? step_wide : step_narrow;

  always_comb begin
    fine = '0;
    for (int i = 31; i >= 0; i--)
      if (front[i]) fine = 5'(i);
  end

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
