// =============================================================================
// wta_cal_cosim.sv
// Vector-port wrapper of wta_cal for ngspice d_cosim
// =============================================================================

// One input and one output vector keep the XSPICE node order fixed, because
// vlnggen lists separate ports in its own order. The first node of each
// XSPICE vector maps to the most significant bit.
module wta_cal_cosim (
  input  logic [17:0] din,
  output logic [4:0]  dout
);

  wta_cal calibration (
    .clk   (din[16]),
    .rst_n (din[17]),
    .win   (din[15:0]),
    .code  (dout[3:0]),
    .done  (dout[4])
  );

endmodule
