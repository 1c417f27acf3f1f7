// =============================================================================
// wta_cal.sv
// Successive-approximation calibration of the lateral conductance code
// =============================================================================

module wta_cal (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] win,
  output logic [3:0]  code,
  output logic        done
);

  // ---------------------------------------------------------------------------
  // Timing and search constants
  // ---------------------------------------------------------------------------

  // After power-up the dark-current copies charge every photodiode node up,
  // and the reference beam's pixels need about 1.2 ms to come back. With six
  // cycles the first trial read one winner at every corner, eight was right,
  // and ten keep a margin within the 40-cycle budget (32 used).
  localparam int SETTLE_CYCLES = 10;
  localparam int TRIAL_CYCLES  = 5;
  localparam int FINAL_CYCLES  = 5;
  localparam int WAIT_BITS     = 4;

  // A trial keeps its bit while at least two cells win. A reference spot
  // between two pixels gives 4 or 2 winners and never 3, and under mismatch
  // one side cell of a centred spot can drop out early, so a rule of three
  // ended one code from the window's lower edge or below it.
  localparam int MIN_WINNERS   = 2;

  // ---------------------------------------------------------------------------
  // Final code placement
  // ---------------------------------------------------------------------------

  // The search sets bits 3 to 1 and ends on the last even code that kept two
  // winners. The applied code is the middle between that code and code 2,
  // where the 2-to-4 range begins at the latest, so bit 0 is never tried.
  // Coming down from a one-winner trial the ring keeps its lone winner about
  // one code lower than on the way up, and half the found code put the
  // applied code on the lower edge in three of 178 mismatch samples.
  localparam logic [3:0] LAST_TRIAL_BIT = 4'b0010;
  localparam int         LOWER_EDGE     = 2;

  function automatic logic [3:0] final_code(input logic [3:0] last_pass);
    return 4'((5'(last_pass) + 5'(LOWER_EDGE)) >> 1);
  endfunction

  // ---------------------------------------------------------------------------
  // Reset synchroniser
  // ---------------------------------------------------------------------------

  logic [1:0] reset_sync;
  logic       core_rst_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign core_rst_n = reset_sync[1];

  // ---------------------------------------------------------------------------
  // Winner synchroniser
  // ---------------------------------------------------------------------------

  logic [15:0] win_meta;
  logic [15:0] win_sync;

  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      win_meta <= '0;
      win_sync <= '0;
    end else begin
      win_meta <= win;
      win_sync <= win_meta;
    end
  end

  // ---------------------------------------------------------------------------
  // Trial decision
  // ---------------------------------------------------------------------------

  logic [4:0] winners;
  logic [3:0] trial_bit;
  logic [3:0] found;

  always_comb begin
    winners = '0;
    for (int pixel = 0; pixel < 16; pixel++)
      winners = winners + 5'(win_sync[pixel]);
  end

  assign found = (winners < 5'(MIN_WINNERS)) ? (code & ~trial_bit) : code;

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------

  typedef enum logic [1:0] {
    SETTLE,
    TRIAL,
    FINAL,
    IDLE
  } state_t;

  state_t     state;
  logic [WAIT_BITS-1:0] wait_count;

  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      state      <= SETTLE;
      wait_count <= '0;
      trial_bit  <= '0;
      code       <= '0;
      done       <= 1'b0;
    end else begin
      case (state)
        SETTLE: begin
          if (wait_count == WAIT_BITS'(SETTLE_CYCLES - 1)) begin
            state      <= TRIAL;
            wait_count <= '0;
            trial_bit  <= 4'b1000;
            code       <= 4'b1000;
          end else begin
            wait_count <= wait_count + WAIT_BITS'(1);
          end
        end

        TRIAL: begin
          if (wait_count == WAIT_BITS'(TRIAL_CYCLES - 1)) begin
            wait_count <= '0;
            trial_bit  <= trial_bit >> 1;
            if (trial_bit == LAST_TRIAL_BIT) begin
              state <= FINAL;
              code  <= final_code(found);
            end else begin
              code  <= found | (trial_bit >> 1);
            end
          end else begin
            wait_count <= wait_count + WAIT_BITS'(1);
          end
        end

        FINAL: begin
          if (wait_count == WAIT_BITS'(FINAL_CYCLES - 1)) begin
            state <= IDLE;
            done  <= 1'b1;
          end else begin
            wait_count <= wait_count + WAIT_BITS'(1);
          end
        end

        default: ;
      endcase
    end
  end

endmodule
