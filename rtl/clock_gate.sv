// =============================================================================
// clock_gate.sv
// Latch-based clock gate
// =============================================================================

// Synthesis takes the library's integrated clock gate, so that the flow
// times the enable against the clock and the clock tree sees one gating
// cell. Simulation uses the same latch and AND as a model.
module clock_gate (
  input  logic clock,
  input  logic enable,
  output logic gated
);

`ifdef SKY130_CLOCK_GATE
  sky130_fd_sc_hd__dlclkp_1 gate (
    .CLK  (clock),
    .GATE (enable),
    .GCLK (gated)
  );
`else
  logic enable_latched;

  always_latch begin
    if (!clock) enable_latched = enable;
  end

  assign gated = clock & enable_latched;
`endif

endmodule
