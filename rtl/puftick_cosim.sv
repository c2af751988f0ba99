`timescale 1ps/1ps

// d_cosim lists each port most significant bit first, and its Icarus
// interface drops ports wider than 32 bits, so the inputs come in three
module puftick_cosim (
  input  logic [5:0]  control,
  input  logic [31:0] therm_start,
  input  logic [31:0] therm_stop,
  output logic [14:0] dout
);

  puftick_ctrl ctrl (
    .clk         (control[5]),
    .pd          (control[4]),
    .flag_start  (control[3]),
    .flag_stop   (control[2]),
    .lock_a      (control[1]),
    .lock_b      (control[0]),
    .therm_start (therm_start),
    .therm_stop  (therm_stop),
    .rearm_start (dout[14]),
    .rearm_stop  (dout[13]),
    .ready       (dout[12]),
    .valid       (dout[11]),
    .over        (dout[10]),
    .code        (dout[9:0])
  );

endmodule
