// =============================================================================
// reset_tb.sv
// Unknown outputs and flops of xy_readout after reset
// =============================================================================

`timescale 1ns / 1ps

module reset_tb;

  `include "chain.svh"

  localparam integer SEED         = 7041;
  localparam int     UNKNOWN_HOLD = 3;
  localparam int     KNOWN_HOLD   = 3;
  localparam int     RESETS       = 2;
  localparam int     READS        = 5;
  localparam int     IDLE_SPAN_PS = 20_000_000;
  localparam time    WATCHDOG     = 1s;

  int                   unknown_outputs;
  bit                   counting;
  logic [DETECTORS-1:0] unknown_flops;

  // ---------------------------------------------------------------------------
  // Flops of every detector
  // ---------------------------------------------------------------------------

  for (genvar position = 0; position < DETECTORS; position++) begin : flops
    assign unknown_flops[position] = $isunknown({detector[position].readout.frame_meta,
                                                 detector[position].readout.load_sync,
                                                 detector[position].readout.shift,
                                                 detector[position].readout.sdo});
  end

  task automatic check_flops(input string when);
    check(unknown_flops === '0, $sformatf("flops unknown %b %s", unknown_flops, when));
  endtask

  // ---------------------------------------------------------------------------
  // Every sampled edge after the release
  // ---------------------------------------------------------------------------

  always @(posedge sclk) begin
    if (counting) begin
      for (int position = 0; position < DETECTORS; position++)
        if ($isunknown(serial[position])) unknown_outputs++;
      check_flops($sformatf("before edge %0d of read %0d", edge_count, reads));
    end
  end

  // ---------------------------------------------------------------------------
  // Reset with unknown inputs, then reads
  // ---------------------------------------------------------------------------

  // Every input is unknown when the reset is asserted and known a few
  // periods before its release. sclk settles low before the assertion,
  // because its step from unknown clocks sdo as a falling edge would and
  // could hide a missing reset.
  task automatic reset_detectors();
    counting = 1'b0;
    load     = 1'bx;
    tail     = 1'bx;
    for (int position = 0; position < DETECTORS; position++)
      frame[position] = 'x;
    #(UNKNOWN_HOLD * PERIOD);
    sclk = 1'b0;
    #(PERIOD);
    rst_n = 1'b0;
    #(PERIOD);
    check_flops("in reset with unknown inputs");

    load = 1'b0;
    tail = 1'b0;
    for (int position = 0; position < DETECTORS; position++)
      frame[position] = random_frame();
    #(KNOWN_HOLD * PERIOD);
    rst_n = 1'b1;
    #(PERIOD);
    check_flops("after the release");
    for (int position = 0; position < DETECTORS; position++)
      if ($isunknown(serial[position])) unknown_outputs++;
    counting = 1'b1;
  endtask

  task automatic read_frames();
    for (int index = 0; index < READS; index++) begin
      wait_ps(IDLE_SPAN_PS);
      for (int position = 0; position < DETECTORS; position++)
        frame[position] = random_frame();
      wait_ps(IDLE_SPAN_PS);

      read_chain(0, 0);
      for (int position = 0; position < DETECTORS; position++)
        check_frame(position, frame[position], "after reset");
      check_tail("after reset");
      for (int position = 0; position < DETECTORS; position++)
        last_read[position] = frame[position];
      reads++;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    #(WATCHDOG);
    $display("* watchdog: the bench did not finish by %0t", $time);
    $fatal(1);
  end

  initial begin
    seed            = SEED;
    failures        = 0;
    checks          = 0;
    reads           = 0;
    unknown_outputs = 0;
    edge_count      = 0;
    capture_edge    = -1;
    sclk            = 1'bx;
    rst_n           = 1'bx;
    for (int position = 0; position < DETECTORS; position++) begin
      last_read[position]    = '0;
      change_count[position] = 0;
      changed_bits[position] = '0;
    end

    repeat (RESETS) begin
      reset_detectors();
      read_frames();
    end
    check_flops("after the last read");

    $display("* reset test: %0d resets with unknown inputs, %0d reads after each", RESETS, READS);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("reads = %0d", reads);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
