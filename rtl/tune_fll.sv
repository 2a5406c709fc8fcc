// ----------------------------------------------------------------------------
// tune_fll.sv  frequency-locked loop of the tune DAC code
// ----------------------------------------------------------------------------

module tune_fll #(
  parameter int TARGET = 230
) (
  input  logic       refclk,
  input  logic       mclk,
  input  logic       rstn,
  input  logic       tune_auto,
  output logic [8:0] code,
  output logic       locked
);

  // ==========================================================================
  // Constants
  // ==========================================================================
  localparam int LONG_CYCLES  = 256;
  localparam int SHORT_CYCLES = 32;
  localparam int SCALE        = LONG_CYCLES / SHORT_CYCLES;
  localparam int SHORT_BITS   = 6;     // bits 8 to 3 start on short windows
  localparam int BAND         = 1;
  localparam int LOSE         = 4;
  localparam int SETTLE       = 8;
  localparam int TIMEOUT      = 16;
  localparam int WATCHDOG     = 63;
  localparam int MAX_COUNT    = 1023;

  localparam logic [12:0] SHORT_FAST_AT = 13'(TARGET + SCALE);
  localparam logic [12:0] SHORT_SLOW_AT = 13'(TARGET - SCALE);
  localparam logic [9:0]  LONG_ABOVE    = 10'(TARGET + BAND);
  localparam logic [9:0]  LONG_BELOW    = 10'(TARGET - BAND);
  localparam logic [9:0]  LOST_ABOVE    = 10'(TARGET + LOSE);
  localparam logic [9:0]  LOST_BELOW    = 10'(TARGET - LOSE);
  localparam logic [3:0]  FIRST_LONG    = 4'(8 - SHORT_BITS);
  localparam logic [8:0]  SHORT_LAST    = 9'(SHORT_CYCLES - 1);
  localparam logic [8:0]  LONG_LAST     = 9'(LONG_CYCLES - 1);
  localparam logic [8:0]  SETTLE_LAST   = 9'(SETTLE - 1);
  localparam logic [8:0]  TIMEOUT_LAST  = 9'(TIMEOUT - 1);

  localparam logic [1:0] S_SETTLE = 2'd0,
                         S_OPEN   = 2'd1,
                         S_WAIT   = 2'd2,
                         S_DECIDE = 2'd3;

  // ==========================================================================
  // Reset synchronisers
  // ==========================================================================
  // Reset is asserted at once from either pin and released two clock edges
  // later in each domain, so tune_auto falling holds the logic in reset and
  // its rise starts a fresh search.
  logic       reset_n;
  logic [1:0] ref_reset_pipe;
  logic [1:0] mclk_reset_pipe;
  logic       ref_reset_n;
  logic       mclk_reset_n;

  assign reset_n = rstn & tune_auto;

  always_ff @(posedge refclk or negedge reset_n)
    if (!reset_n) ref_reset_pipe <= 2'b00;
    else          ref_reset_pipe <= {ref_reset_pipe[0], 1'b1};

  always_ff @(posedge mclk or negedge reset_n)
    if (!reset_n) mclk_reset_pipe <= 2'b00;
    else          mclk_reset_pipe <= {mclk_reset_pipe[0], 1'b1};

  assign ref_reset_n  = ref_reset_pipe[1];
  assign mclk_reset_n = mclk_reset_pipe[1];

  // ==========================================================================
  // mclk domain
  // ==========================================================================
  logic       gate;
  logic       heartbeat;
  logic [2:0] gate_sync;
  logic       mclk_done;
  logic [9:0] mclk_count;
  logic [2:0] beat_sync;
  logic [5:0] watchdog_timer;
  logic       mclk_alive;

  // window counter
  always_ff @(posedge mclk or negedge mclk_reset_n)
    if (!mclk_reset_n) gate_sync <= 3'b000;
    else               gate_sync <= {gate_sync[1:0], gate};

  always_ff @(posedge mclk or negedge mclk_reset_n)
    if (!mclk_reset_n) begin
      mclk_count <= '0;
      mclk_done  <= 1'b0;
    end else if (gate_sync[1] && !gate_sync[2]) begin
      mclk_count <= 10'd1;
      mclk_done  <= 1'b0;
    end else if (gate_sync[1]) begin
      if (mclk_count != MAX_COUNT[9:0]) mclk_count <= mclk_count + 10'd1;
    end else if (gate_sync[2]) begin
      mclk_done <= 1'b1;
    end

  // refclk watchdog
  always_ff @(posedge mclk or negedge mclk_reset_n)
    if (!mclk_reset_n) beat_sync <= 3'b000;
    else               beat_sync <= {beat_sync[1:0], heartbeat};

  always_ff @(posedge mclk or negedge mclk_reset_n)
    if (!mclk_reset_n) begin
      watchdog_timer <= '0;
      mclk_alive     <= 1'b0;
    end else if (beat_sync[1] != beat_sync[2]) begin
      watchdog_timer <= '0;
      mclk_alive     <= 1'b1;
    end else if (watchdog_timer == WATCHDOG[5:0]) begin
      mclk_alive     <= 1'b0;
    end else begin
      watchdog_timer <= watchdog_timer + 6'd1;
    end

  // ==========================================================================
  // refclk domain
  // ==========================================================================
  logic [2:0]  beat_divider;
  logic [1:0]  done_sync;
  logic [1:0]  alive_sync;
  logic [1:0]  state;
  logic [8:0]  timer;
  logic        done_seen_low;
  logic [9:0]  count;
  logic        searching;
  logic        long_window;
  logic [3:0]  search_bit;
  logic [1:0]  in_band_windows;
  logic        locked_ref;

  always_ff @(posedge refclk or negedge ref_reset_n)
    if (!ref_reset_n) beat_divider <= '0;
    else              beat_divider <= beat_divider + 3'd1;

  assign heartbeat = beat_divider[2];

  always_ff @(posedge refclk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      done_sync  <= 2'b00;
      alive_sync <= 2'b00;
    end else begin
      done_sync  <= {done_sync[0], mclk_done};
      alive_sync <= {alive_sync[0], mclk_alive};
    end

  // count compares
  logic [12:0] short_scaled;
  logic        short_fast;
  logic        short_slow;
  logic        long_fast;
  logic        long_slow;
  logic        long_in_band;
  logic        long_lost;

  assign short_scaled = {count, 3'b000};
  assign short_fast   = short_scaled >= SHORT_FAST_AT;
  assign short_slow   = short_scaled <= SHORT_SLOW_AT;
  assign long_fast    = count > LONG_ABOVE;
  assign long_slow    = count < LONG_BELOW;
  assign long_in_band = !long_fast && !long_slow;
  assign long_lost    = count > LOST_ABOVE || count < LOST_BELOW;

  // window sequencer, search and tracking
  always_ff @(posedge refclk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      state           <= S_SETTLE;
      timer           <= '0;
      gate            <= 1'b0;
      done_seen_low   <= 1'b0;
      count           <= '0;
      code            <= 9'h100;
      searching       <= 1'b1;
      long_window     <= 1'b0;
      search_bit      <= 4'd8;
      in_band_windows <= '0;
      locked_ref      <= 1'b0;
    end else begin
      case (state)
        S_SETTLE: begin
          timer <= timer + 9'd1;
          if (timer == SETTLE_LAST) begin
            timer         <= '0;
            gate          <= 1'b1;
            done_seen_low <= 1'b0;
            state         <= S_OPEN;
          end
        end

        S_OPEN: begin
          timer <= timer + 9'd1;
          if (!done_sync[1]) done_seen_low <= 1'b1;
          if (timer == (long_window ? LONG_LAST : SHORT_LAST)) begin
            timer <= '0;
            gate  <= 1'b0;
            state <= S_WAIT;
          end
        end

        // A silent mclk never returns the count, so the wait ends on a
        // time-out and reads zero.
        S_WAIT: begin
          timer <= timer + 9'd1;
          if (!done_sync[1]) done_seen_low <= 1'b1;
          if (done_sync[1] && done_seen_low) begin
            count <= mclk_count;
            state <= S_DECIDE;
          end else if (timer == TIMEOUT_LAST) begin
            count <= '0;
            state <= S_DECIDE;
          end
        end

        // A short count within one count of the scaled target cannot settle
        // its bit, so that bit is measured again over a long window. A long
        // count inside the dead band ends the search at the code under test.
        S_DECIDE: begin
          timer <= '0;
          state <= S_SETTLE;

          if (searching && !long_window) begin
            if (short_fast || short_slow) begin
              if (short_fast) code[search_bit] <= 1'b0;
              if (search_bit == 4'd0) begin
                searching   <= 1'b0;
                long_window <= 1'b1;
              end else begin
                code[search_bit - 4'd1] <= 1'b1;
                search_bit  <= search_bit - 4'd1;
                long_window <= search_bit <= FIRST_LONG + 4'd1;
              end
            end else begin
              long_window <= 1'b1;
            end

          end else if (searching) begin
            if (long_in_band) begin
              searching       <= 1'b0;
              in_band_windows <= 2'd1;
            end else begin
              if (long_fast) code[search_bit] <= 1'b0;
              if (search_bit == 4'd0) begin
                searching <= 1'b0;
              end else begin
                code[search_bit - 4'd1] <= 1'b1;
                search_bit  <= search_bit - 4'd1;
                long_window <= search_bit <= FIRST_LONG + 4'd1;
              end
            end

          end else begin
            if (long_fast && code != 9'd0)   code <= code - 9'd1;
            if (long_slow && code != 9'd511) code <= code + 9'd1;

            if (long_in_band) begin
              if (in_band_windows == 2'd1) locked_ref <= 1'b1;
              if (in_band_windows != 2'd2) in_band_windows <= in_band_windows + 2'd1;
            end else begin
              in_band_windows <= '0;
              if (long_lost) locked_ref <= 1'b0;
            end
          end
        end
      endcase

      if (!alive_sync[1]) begin
        locked_ref      <= 1'b0;
        in_band_windows <= '0;
      end
    end

  // The watchdog clears locked at the output because a stopped refclk
  // freezes the register behind it.
  assign locked = locked_ref & mclk_alive;

endmodule
