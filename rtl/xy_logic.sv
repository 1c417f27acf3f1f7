// =============================================================================
// xy_logic.sv
// Calibration and read-out logic of the two-dimensional detector
// =============================================================================

module xy_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] win_x,
  input  logic [15:0] win_y,
  input  logic        sclk,
  input  logic        load,
  input  logic        sdi,
  output logic [3:0]  code_x,
  output logic [3:0]  code_y,
  output logic        done,
  output logic        sdo
);

  logic done_x;
  logic done_y;
  logic clock_x;
  logic clock_y;

  // ---------------------------------------------------------------------------
  // Calibration of both rings from one clock and reset
  // ---------------------------------------------------------------------------

  // Each search's clock stops once its done is set, because the registers of
  // an idle search would otherwise switch at 10 kHz for as long as the
  // detector runs. A reset clears done, which starts the clock again.
  clock_gate gate_x (
    .clock  (clk),
    .enable (~done_x),
    .gated  (clock_x)
  );

  clock_gate gate_y (
    .clock  (clk),
    .enable (~done_y),
    .gated  (clock_y)
  );

  wta_cal calibration_x (
    .clk   (clock_x),
    .rst_n (rst_n),
    .win   (win_x),
    .code  (code_x),
    .done  (done_x)
  );

  wta_cal calibration_y (
    .clk   (clock_y),
    .rst_n (rst_n),
    .win   (win_y),
    .code  (code_y),
    .done  (done_y)
  );

  assign done = done_x & done_y;

  // ---------------------------------------------------------------------------
  // Read-out
  // ---------------------------------------------------------------------------

  xy_readout readout (
    .sclk   (sclk),
    .rst_n  (rst_n),
    .load   (load),
    .sdi    (sdi),
    .win_x  (win_x),
    .win_y  (win_y),
    .code_x (code_x),
    .code_y (code_y),
    .done_x (done_x),
    .done_y (done_y),
    .sdo    (sdo)
  );

endmodule
