// =============================================================================
// xy_chain_cosim.sv
// Detector logic at the end of a read-out chain of three, for d_cosim
// =============================================================================

// The detector under test sits at the far end of the chain, so its frame
// reaches the host last, through both other read-outs. Those two detectors
// are their read-out logic alone, each holding a fixed frame.
// ngspice's Verilator shim sets an input bit with a 32-bit shift, so no
// input port is wider than 32 bits. The build checks the port order that
// vlnggen gives: control, then win_x, then win_y.
module xy_chain_cosim (
  input  logic [3:0]  control,
  input  logic [15:0] win_x,
  input  logic [15:0] win_y,
  output logic [11:0] dout
);

  localparam logic [41:0] NEAR_FRAME   = {16'h01c0, 16'h0380, 4'd8, 4'd7, 1'b1, 1'b1};
  localparam logic [41:0] MIDDLE_FRAME = {16'h0e00, 16'h0070, 4'd5, 4'd9, 1'b1, 1'b0};

  logic        rst_n;
  logic        clk;
  logic        sclk;
  logic        load;
  logic [3:0]  code_x;
  logic [3:0]  code_y;
  logic        done;
  logic        far_sdo;
  logic        middle_sdo;
  logic        near_sdo;

  assign {rst_n, clk, sclk, load} = control;
  // The calibrations' own done bits are read for the frame check.
  assign dout = {done, detector.done_x, detector.done_y, near_sdo, code_x, code_y};

  // ---------------------------------------------------------------------------
  // Detector under test
  // ---------------------------------------------------------------------------

  xy_logic detector (
    .clk    (clk),
    .rst_n  (rst_n),
    .win_x  (win_x),
    .win_y  (win_y),
    .sclk   (sclk),
    .load   (load),
    .sdi    (1'b0),
    .code_x (code_x),
    .code_y (code_y),
    .done   (done),
    .sdo    (far_sdo)
  );

  // ---------------------------------------------------------------------------
  // Two more detectors of the chain
  // ---------------------------------------------------------------------------

  xy_readout middle (
    .sclk   (sclk),
    .rst_n  (rst_n),
    .load   (load),
    .sdi    (far_sdo),
    .win_x  (MIDDLE_FRAME[41:26]),
    .win_y  (MIDDLE_FRAME[25:10]),
    .code_x (MIDDLE_FRAME[9:6]),
    .code_y (MIDDLE_FRAME[5:2]),
    .done_x (MIDDLE_FRAME[1]),
    .done_y (MIDDLE_FRAME[0]),
    .sdo    (middle_sdo)
  );

  xy_readout near (
    .sclk   (sclk),
    .rst_n  (rst_n),
    .load   (load),
    .sdi    (middle_sdo),
    .win_x  (NEAR_FRAME[41:26]),
    .win_y  (NEAR_FRAME[25:10]),
    .code_x (NEAR_FRAME[9:6]),
    .code_y (NEAR_FRAME[5:2]),
    .done_x (NEAR_FRAME[1]),
    .done_y (NEAR_FRAME[0]),
    .sdo    (near_sdo)
  );

endmodule
