// =============================================================================
// stepper.sv
// Bench staircase of the spot, stepped once the winners hold
// =============================================================================

// The transfer bench moves the spot in equal steps and lets each step last
// until its winner vector has held for QUIET_TICKS and for at least a
// quarter of the hold, the condition that the measurement checks. A spot
// near a count transition decides slowly, so a fixed hold would either
// waste time away from the transitions or fail near them.
module transfer_stepper (
  input  logic        clk,
  input  logic        run,
  input  logic [15:0] win,
  output logic [4:0]  step,
  output logic        finished
);

  // ---------------------------------------------------------------------------
  // Ticks of the 2 kHz bench clock
  // ---------------------------------------------------------------------------

  // Under mismatch a side cell dropped out 4.1 ms after its step, so a
  // step is held at least 6 ms.
  localparam int LAST_STEP   = 24;
  localparam int FIRST_TICKS = 40;
  localparam int STEP_TICKS  = 12;
  localparam int QUIET_TICKS = 4;
  localparam int MAX_TICKS   = 60;
  localparam int COUNT_BITS  = 7;

  // ---------------------------------------------------------------------------
  // Run marker and winner history
  // ---------------------------------------------------------------------------

  // The winners are compared unsynchronised, because a bench flop in
  // d_cosim cannot go metastable and every tick of delay would let a late
  // decision slip past the end of its hold.
  logic [1:0]  run_sync;
  logic [15:0] win_last;
  logic        pending;

  always_ff @(posedge clk) begin
    run_sync <= {run_sync[0], run};
    win_last <= win;
  end

  assign pending = (win != win_last);

  // ---------------------------------------------------------------------------
  // Hold timer
  // ---------------------------------------------------------------------------

  logic [COUNT_BITS-1:0] elapsed;
  logic [COUNT_BITS-1:0] changed;
  logic [COUNT_BITS-1:0] minimum;
  logic                  quiet;
  logic                  advance;

  assign minimum = (step == 5'd0) ? COUNT_BITS'(FIRST_TICKS) : COUNT_BITS'(STEP_TICKS);

  // the last change lies before the hold's last quarter
  assign quiet   = (elapsed - changed >= COUNT_BITS'(QUIET_TICKS))
                && (4 * 9'(changed) <= 3 * 9'(elapsed));
  assign advance = (elapsed >= minimum && quiet && !pending) || elapsed >= COUNT_BITS'(MAX_TICKS);

  always_ff @(posedge clk) begin
    if (!run_sync[1]) begin
      step     <= '0;
      finished <= 1'b0;
      elapsed  <= '0;
      changed  <= '0;
    end else if (!finished) begin
      if (advance) begin
        elapsed <= '0;
        changed <= '0;
        if (step == 5'(LAST_STEP)) finished <= 1'b1;
        else                       step     <= step + 5'd1;
      end else begin
        elapsed <= elapsed + COUNT_BITS'(1);
        if (pending) changed <= elapsed + COUNT_BITS'(1);
      end
    end
  end

endmodule
