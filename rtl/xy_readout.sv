// =============================================================================
// xy_readout.sv
// Serial frame read-out of the two-dimensional detector
// =============================================================================

module xy_readout (
  input  logic        sclk,
  input  logic        rst_n,
  input  logic        load,
  input  logic        sdi,
  input  logic [15:0] win_x,
  input  logic [15:0] win_y,
  input  logic [3:0]  code_x,
  input  logic [3:0]  code_y,
  input  logic        done_x,
  input  logic        done_y,
  output logic        sdo
);

  localparam int FRAME_BITS = 42;

  logic [FRAME_BITS-1:0] frame;

  assign frame = {win_x, win_y, code_x, code_y, done_x, done_y};

  // ---------------------------------------------------------------------------
  // Synchronisers
  // ---------------------------------------------------------------------------

  // The shift register is the second stage of each frame bit's synchroniser.
  // sclk runs only during a read, so after an idle spell the first stage
  // still holds the frame of the last read. It is clocked from the edge after
  // load is first sampled, and the capture waits two edges after load is
  // first sampled, so the shift register takes the present frame.
  logic [FRAME_BITS-1:0] frame_meta;
  logic [2:0]            load_sync;
  logic                  capture;
  logic                  sample_enable;
  logic                  sample_clock;

  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n) load_sync <= '0;
    else        load_sync <= {load_sync[1:0], load};
  end

  assign capture = load_sync[1] & ~load_sync[2];

  // The first stage is clocked on four edges around each capture only,
  // because its 42 registers on every edge of a read cost as much as the
  // shift register itself.
  assign sample_enable = load_sync[0] | load_sync[1];

  clock_gate sample_gate (
    .clock  (sclk),
    .enable (sample_enable),
    .gated  (sample_clock)
  );

  always_ff @(posedge sample_clock or negedge rst_n) begin
    if (!rst_n) frame_meta <= '0;
    else        frame_meta <= frame;
  end

  // ---------------------------------------------------------------------------
  // Shift register
  // ---------------------------------------------------------------------------

  logic [FRAME_BITS-1:0] shift;

  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n)       shift <= '0;
    else if (capture) shift <= frame_meta;
    else              shift <= {shift[FRAME_BITS-2:0], sdi};
  end

  // The next detector of a chain samples sdo on the rising edge, so sdo
  // changes on the falling one to give it half a period of hold.
  always_ff @(negedge sclk or negedge rst_n) begin
    if (!rst_n) sdo <= 1'b0;
    else        sdo <= shift[FRAME_BITS-1];
  end

endmodule
