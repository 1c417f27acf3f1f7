// =============================================================================
// chain.svh
// Read-out chain of three detectors and its host
// =============================================================================

  // ---------------------------------------------------------------------------
  // Chain
  // ---------------------------------------------------------------------------

  localparam int  FRAME_BITS = 42;
  localparam int  DETECTORS  = 3;
  localparam int  CHAIN_BITS = DETECTORS * FRAME_BITS;
  localparam int  TAIL_BITS  = 8;
  localparam int  LOAD_EDGES = 3;
  localparam int  MAX_EDGES  = 512;
  localparam int  REPORTED   = 5;
  localparam time PERIOD     = 1us;

  logic                  sclk;
  logic                  rst_n;
  logic                  load;
  logic                  tail;
  logic [FRAME_BITS-1:0] frame [DETECTORS];
  wire  [DETECTORS:0]    serial;

  // Detector 0 drives the host, and tail enters the far end.
  assign serial[DETECTORS] = tail;

  for (genvar position = 0; position < DETECTORS; position++) begin : detector
    xy_readout readout (
      .sclk   (sclk),
      .rst_n  (rst_n),
      .load   (load),
      .sdi    (serial[position + 1]),
      .win_x  (frame[position][41:26]),
      .win_y  (frame[position][25:10]),
      .code_x (frame[position][9:6]),
      .code_y (frame[position][5:2]),
      .done_x (frame[position][1]),
      .done_y (frame[position][0]),
      .sdo    (serial[position])
    );
  end

  // ---------------------------------------------------------------------------
  // Random draws
  // ---------------------------------------------------------------------------

  integer seed;

  function automatic int unsigned pick(input int unsigned span);
    return $unsigned($random(seed)) % span;
  endfunction

  function automatic logic [FRAME_BITS-1:0] random_frame();
    logic [63:0] draw;
    draw = {$random(seed), $random(seed)};
    return draw[FRAME_BITS-1:0];
  endfunction

  task automatic wait_ps(input int unsigned span_ps);
    #(pick(span_ps) * 1ps + 1ns);
  endtask

  // ---------------------------------------------------------------------------
  // Frame changes and the capture window
  // ---------------------------------------------------------------------------

  // Every change is counted, and the bits it touches are gathered from the
  // raise of load to the capture edge, so a read can tell whether its frame
  // held still across that window.
  int                    change_count   [DETECTORS];
  logic [FRAME_BITS-1:0] changed_bits   [DETECTORS];
  int                    window_start   [DETECTORS];
  int                    window_changes [DETECTORS];
  logic [FRAME_BITS-1:0] window_bits    [DETECTORS];
  logic [FRAME_BITS-1:0] loaded         [DETECTORS];
  logic [FRAME_BITS-1:0] next_frame     [DETECTORS];
  logic [FRAME_BITS-1:0] last_read      [DETECTORS];

  task automatic set_frame(input int position, input logic [FRAME_BITS-1:0] value);
    changed_bits[position] = changed_bits[position] | (frame[position] ^ value);
    change_count[position]++;
    frame[position] = value;
  endtask

  task automatic open_window();
    for (int position = 0; position < DETECTORS; position++) begin
      loaded[position]       = frame[position];
      window_start[position] = change_count[position];
      changed_bits[position] = '0;
    end
  endtask

  task automatic close_window();
    for (int position = 0; position < DETECTORS; position++) begin
      window_changes[position] = change_count[position] - window_start[position];
      window_bits[position]    = changed_bits[position];
    end
  endtask

  // ---------------------------------------------------------------------------
  // Host
  // ---------------------------------------------------------------------------

  int   edge_count;
  int   capture_edge;
  int   first_capture;
  logic sampled   [MAX_EDGES];
  logic tail_seen [MAX_EDGES];
  logic [CHAIN_BITS-1:0] first_chain;

  // Load is raised in the low phase, first sampled at the next edge and
  // held for three edges. The frame is expected at the last of them.
  task automatic raise_load();
    load         = 1'b1;
    capture_edge = edge_count + LOAD_EDGES;
    open_window();
  endtask

  // The host samples sdo at the rising edge, and tail changes on the
  // falling one as the far detector's neighbour would.
  task automatic clock_cycle();
    #(PERIOD / 2);
    edge_count++;
    sampled[edge_count]   = serial[0];
    tail_seen[edge_count] = tail;
    sclk = 1'b1;
    if (edge_count == capture_edge) close_window();
    #(PERIOD / 2);
    sclk = 1'b0;
    tail = pick(2);
    if (edge_count == capture_edge) load = 1'b0;
  endtask

  // One read of the whole chain and its tail. With RELOAD_EDGE set, load is
  // raised again after that edge, and with CHANGE_EDGE set, the frames take
  // next_frame after that one.
  task automatic read_chain(input int reload_edge, input int change_edge);
    edge_count = 0;
    raise_load();
    first_capture = capture_edge;
    for (int position = 0; position < DETECTORS; position++)
      first_chain[CHAIN_BITS - 1 - position * FRAME_BITS -: FRAME_BITS] = loaded[position];

    do begin
      clock_cycle();
      if (edge_count == change_edge)
        for (int position = 0; position < DETECTORS; position++)
          set_frame(position, next_frame[position]);
      if (edge_count == reload_edge) raise_load();
    end while (edge_count < capture_edge + CHAIN_BITS + TAIL_BITS);
  endtask

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  int failures;
  int checks;
  int reads;

  task automatic check(input bit passed, input string what);
    checks++;
    if (!passed) begin
      failures++;
      if (failures <= REPORTED) $display("* failure: %s", what);
    end
  endtask

  // Frame bit 41 of the detector nearest the host arrives at the edge after
  // the capture, and every detector further out follows 42 edges later.
  function automatic logic [FRAME_BITS-1:0] frame_read(input int position);
    logic [FRAME_BITS-1:0] value;
    for (int bit_index = 0; bit_index < FRAME_BITS; bit_index++)
      value[FRAME_BITS - 1 - bit_index] = sampled[capture_edge + 1 + position * FRAME_BITS + bit_index];
    return value;
  endfunction

  task automatic check_frame(input int position, input logic [FRAME_BITS-1:0] expected,
                             input string test);
    logic [FRAME_BITS-1:0] value;
    value = frame_read(position);
    check(value === expected,
          $sformatf("%s, read %0d, detector %0d: read %h, expected %h, last read %h",
                    test, reads, position, value, expected, last_read[position]));
  endtask

  // Bits entering the far end follow the three frames.
  task automatic check_tail(input string test);
    bit passed;
    passed = 1'b1;
    for (int bit_index = 0; bit_index < TAIL_BITS; bit_index++)
      if (sampled[capture_edge + 1 + CHAIN_BITS + bit_index] !== tail_seen[capture_edge + 1 + bit_index])
        passed = 1'b0;
    check(passed, $sformatf("%s, read %0d: sdi of the far detector not behind the frames", test, reads));
  endtask
