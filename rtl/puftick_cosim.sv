`timescale 1ps/1ps

// d_cosim lists its nodes most significant bit first
module puftick_cosim (
  input  logic [69:0] din,
  output logic [14:0] dout
);

  puftick_ctrl #(.PHASE_A(`PUFTICK_PHASE_A)) ctrl (
    .clk         (din[69]),
    .pd          (din[68]),
    .flag_start  (din[67]),
    .flag_stop   (din[66]),
    .lock_a      (din[65]),
    .lock_b      (din[64]),
    .therm_start (din[63:32]),
    .therm_stop  (din[31:0]),
    .rearm_start (dout[14]),
    .rearm_stop  (dout[13]),
    .ready       (dout[12]),
    .valid       (dout[11]),
    .over        (dout[10]),
    .code        (dout[9:0])
  );

endmodule
