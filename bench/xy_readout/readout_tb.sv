// =============================================================================
// readout_tb.sv
// Self-checking bench of xy_readout in a chain of three
// =============================================================================

`timescale 1ns / 1ps

module readout_tb;

  `include "chain.svh"

  localparam integer SEED           = 20261;
  localparam int     IDLE_READS     = 200;
  localparam int     RELOAD_READS   = 100;
  localparam int     ASYNC_READS    = 300;
  localparam int     LAST_RELOAD    = CHAIN_BITS - LOAD_EDGES;
  localparam int     IDLE_SPAN_PS   = 20_000_000;
  localparam int     CHANGE_SPAN_PS = 80_000_000;
  localparam time    WATCHDOG       = 1s;

  bit changing;
  int stable_frames;
  int mixed_frames;
  int shifts_checked;
  int earlier_failures;

  // ---------------------------------------------------------------------------
  // Asynchronous frame changes, one source per detector
  // ---------------------------------------------------------------------------

  for (genvar position = 0; position < DETECTORS; position++) begin : source
    always begin
      wait (changing);
      #(pick(CHANGE_SPAN_PS) * 1ps + 1ps);
      if (changing) set_frame(position, random_frame());
    end
  end

  // ---------------------------------------------------------------------------
  // Frames that differ from the last read
  // ---------------------------------------------------------------------------

  function automatic logic [FRAME_BITS-1:0] fresh_frame(input logic [FRAME_BITS-1:0] last);
    logic [FRAME_BITS-1:0] value;
    value = random_frame();
    if (value === last) value = ~value;
    return value;
  endfunction

  task automatic remember_reads();
    for (int position = 0; position < DETECTORS; position++)
      last_read[position] = loaded[position];
    reads++;
  endtask

  // ---------------------------------------------------------------------------
  // Reads after a frame change with sclk idle
  // ---------------------------------------------------------------------------

  task automatic idle_reads();
    for (int index = 0; index < IDLE_READS; index++) begin
      wait_ps(IDLE_SPAN_PS);
      for (int position = 0; position < DETECTORS; position++)
        set_frame(position, fresh_frame(last_read[position]));
      wait_ps(IDLE_SPAN_PS);

      read_chain(0, 0);
      for (int position = 0; position < DETECTORS; position++)
        check_frame(position, frame[position], "read after idle");
      check_tail("read after idle");
      remember_reads();
    end
  endtask

  // ---------------------------------------------------------------------------
  // Load raised again during a shift
  // ---------------------------------------------------------------------------

  // The new frames are set a few edges into the shift, and load is raised
  // again after 1 to 123 bits have been read, so the new capture still falls
  // inside the old chain. The old shift must go on up to the new capture
  // edge, and the new frames must follow it.
  task automatic reload_reads();
    int read_bits;
    int change_edge;
    bit passed;

    for (int index = 0; index < RELOAD_READS; index++) begin
      wait_ps(IDLE_SPAN_PS);
      for (int position = 0; position < DETECTORS; position++) begin
        set_frame(position, fresh_frame(last_read[position]));
        next_frame[position] = fresh_frame(frame[position]);
      end
      wait_ps(IDLE_SPAN_PS);

      read_bits   = 1 + pick(LAST_RELOAD);
      change_edge = LOAD_EDGES + pick(read_bits);
      read_chain(LOAD_EDGES + read_bits, change_edge);

      passed = 1'b1;
      for (int edge_index = first_capture + 1; edge_index <= capture_edge; edge_index++)
        if (sampled[edge_index] !== first_chain[CHAIN_BITS - edge_index + first_capture])
          passed = 1'b0;
      shifts_checked += capture_edge - first_capture;
      check(passed, $sformatf("reload, read %0d: the shift before the new capture broke", reads));

      for (int position = 0; position < DETECTORS; position++)
        check_frame(position, next_frame[position], "reload");
      check_tail("reload");
      remember_reads();
    end
  endtask

  // ---------------------------------------------------------------------------
  // Frames changing at random times against a 1 MHz sclk
  // ---------------------------------------------------------------------------

  // A frame that held still from the raise of load to the capture edge must
  // be read whole. One that changed in that window is not counted, but each
  // of its bits must hold a value that the bit took in the window.
  task automatic async_reads();
    logic [FRAME_BITS-1:0] value;

    changing = 1'b1;
    for (int index = 0; index < ASYNC_READS; index++) begin
      wait_ps(IDLE_SPAN_PS);
      read_chain(0, 0);
      for (int position = 0; position < DETECTORS; position++) begin
        if (window_changes[position] == 0) begin
          check_frame(position, loaded[position], "asynchronous");
          stable_frames++;
        end else begin
          value = frame_read(position);
          check(((value ^ loaded[position]) & ~window_bits[position]) === '0,
                $sformatf("asynchronous, read %0d, detector %0d: read %h holds bits from outside the window",
                          reads, position, value));
          mixed_frames++;
        end
      end
      check_tail("asynchronous");
      remember_reads();
    end
    changing = 1'b0;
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
    seed         = SEED;
    failures     = 0;
    checks       = 0;
    reads        = 0;
    changing     = 1'b0;
    edge_count   = 0;
    capture_edge = -1;
    sclk         = 1'b0;
    load         = 1'b0;
    tail         = 1'b0;
    rst_n        = 1'b0;
    for (int position = 0; position < DETECTORS; position++) begin
      frame[position]        = random_frame();
      last_read[position]    = '0;
      change_count[position] = 0;
      changed_bits[position] = '0;
    end
    #(PERIOD);
    rst_n = 1'b1;
    #(PERIOD);

    earlier_failures = failures;
    idle_reads();
    $display("* idle: %0d reads of %0d frames, each changed with sclk idle, %0d failures",
             IDLE_READS, IDLE_READS * DETECTORS, failures - earlier_failures);

    earlier_failures = failures;
    reload_reads();
    $display("* reload: %0d reads with load raised again, %0d bits of the old shift before it, %0d failures",
             RELOAD_READS, shifts_checked, failures - earlier_failures);

    earlier_failures = failures;
    async_reads();
    $display("* asynchronous: %0d reads, %0d frames stable and compared, %0d changed in the window, %0d failures",
             ASYNC_READS, stable_frames, mixed_frames, failures - earlier_failures);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("reads = %0d", reads);
    $finish(0);
  end

endmodule
