// =============================================================================
// transfer_cosim.sv
// Calibration logic and spot stepper for ngspice d_cosim
// =============================================================================

// ngspice loads one Verilator library per run (a second one crashed it), so
// the transfer bench's stepper shares the library with the calibration
// logic. The first node of each XSPICE vector maps to the most significant
// bit.
module transfer_cosim (
  input  logic [19:0] din,
  output logic [10:0] dout
);

  wta_cal calibration (
    .clk   (din[16]),
    .rst_n (din[17]),
    .win   (din[15:0]),
    .code  (dout[3:0]),
    .done  (dout[4])
  );

  transfer_stepper staircase (
    .clk      (din[18]),
    .run      (din[19]),
    .win      (din[15:0]),
    .step     (dout[9:5]),
    .finished (dout[10])
  );

endmodule
