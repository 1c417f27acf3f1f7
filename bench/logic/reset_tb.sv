// =============================================================================
// reset_tb.sv
// Unknown outputs of wta_cal after reset
// =============================================================================

`timescale 1ns / 1ps

module reset_tb;

  localparam time PERIOD        = 100us;
  localparam int  UNKNOWN_HOLD  = 3;
  localparam int  KNOWN_HOLD    = 3;
  localparam int  CHECK_CYCLES  = 60;

  logic        clk;
  logic        rst_n;
  logic [15:0] win;
  logic [3:0]  code;
  logic        done;
  int          unknown_outputs;
  bit          running;

  wta_cal dut (
    .clk   (clk),
    .rst_n (rst_n),
    .win   (win),
    .code  (code),
    .done  (done)
  );

  // ---------------------------------------------------------------------------
  // Clock, started once the inputs are known
  // ---------------------------------------------------------------------------

  initial clk = 1'bx;

  always begin
    wait (running);
    clk = 1'b0;
    #(PERIOD / 2);
    clk = 1'b1;
    #(PERIOD / 2);
  end

  // ---------------------------------------------------------------------------
  // Unknown outputs at every edge after the release
  // ---------------------------------------------------------------------------

  function automatic int unknown_bits();
    int count = 0;
    for (int bit_index = 0; bit_index < 4; bit_index++)
      if ($isunknown(code[bit_index])) count++;
    if ($isunknown(done)) count++;
    return count;
  endfunction

  initial begin
    unknown_outputs = 0;
    running = 1'b0;
    win = 'x;
    rst_n = 1'b0;
    #(UNKNOWN_HOLD * PERIOD);

    // Three winners throughout, so the search runs its full course.
    win = 16'h01c0;
    running = 1'b1;
    repeat (KNOWN_HOLD) @(posedge clk);

    // Release on the falling edge, away from the sampling edge.
    @(negedge clk);
    rst_n = 1'b1;

    repeat (CHECK_CYCLES) begin
      @(posedge clk);
      #1;
      unknown_outputs += unknown_bits();
    end

    $display("* reset test: code %b, done %b after %0d cycles", code, done, CHECK_CYCLES);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
