`timescale 1ps/1ps

module tb_reset;

  localparam real PERIOD = 2500.0;
  localparam int  UNITS = 8;

  logic clk_ref = 1'b0;
  logic start = 1'b0;
  logic stop = 1'b0;
  logic [UNITS-1:0] pd = '1;
  int   unknowns = 0;
  int   samples = 0;
  bit   watching = 1'b0;

  always #(PERIOD / 2.0) clk_ref = !clk_ref;

  // one model for each release phase, each from its own power-on state
  for (genvar unit = 0; unit < UNITS; unit++) begin : units
    logic       ready, valid, over;
    logic [9:0] code;

    puftick_model model (
      .clk_ref (clk_ref),
      .pd      (pd[unit]),
      .start   (start),
      .stop    (stop),
      .ready   (ready),
      .valid   (valid),
      .over    (over),
      .code    (code)
    );

    always @(clk_ref or model.clk_logic)
      if (watching) begin
        samples++;
        // Icarus 13's $isunknown reads any concatenation as unknown, so the bits go through a reduction
        if ((^{ready, valid, over, code, model.rearm_start, model.rearm_stop}) === 1'bx) begin
          unknowns++;
          if (unknowns <= 20)
            $display("FAIL unit %0d: ready %b valid %b over %b code %b rearm %b%b at %0t", unit, ready, valid, over,
                     code, model.rearm_start, model.rearm_stop, $realtime);
        end
      end

    // release at its phase, convert once, power down and release at another phase
    initial begin
      repeat (6) @(posedge clk_ref);
      #(unit * PERIOD / UNITS + 3.0);
      pd[unit] = 1'b0;
      repeat (150) @(posedge clk_ref);
      pd[unit] = 1'b1;
      repeat (6) @(posedge clk_ref);
      #(unit * PERIOD / UNITS + PERIOD / 16.0 + 3.0);
      pd[unit] = 1'b0;
    end
  end

  initial begin
    // checked from the fourth reference cycle of power-down on
    repeat (4) @(posedge clk_ref);
    watching = 1'b1;

    repeat (100) @(posedge clk_ref);
    #(411.0);
    start = 1'b1;
    #(1000.0);
    start = 1'b0;
    #(7321.0);
    stop = 1'b1;
    #(1000.0);
    stop = 1'b0;

    repeat (200) @(posedge clk_ref);
    watching = 1'b0;
    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
