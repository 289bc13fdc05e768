// Start-up sequencer, band search and tracking of the coarse code.
// After 80 cycles of bias with bias_fast set, a binary search with the loop
// held open (search set) picks the code whose fb edge count over 32 or 64
// cycles matches the reference, then a seventh count checks the final code.
// Tracking then closes the loop and steps the code by one on a window flag
// held for 8 cycles or on a wrong 64-cycle count, waiting 64 cycles after each
// step. Lock, loss of lock and cal_fail are judged in tracking. A window flag
// that drops within 8 cycles is sampled ripple, which neither steps the code
// nor holds off lock.
module lecuro_band (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       manual_code,
    input  logic       recal,
    input  logic [5:0] code_set,
    input  logic [9:0] edges,
    input  logic       fine_hi,
    input  logic       fine_lo,

    output logic       en,
    output logic       bias_fast,
    output logic       search,
    output logic [5:0] code,
    output logic       tracking,
    output logic       searching,
    output logic       lock,
    output logic       lol,
    output logic       cal_fail
);

  localparam int BIAS_CYCLES = 80;
  localparam int SETTLE_CYCLES = 16;
  localparam int TRACK_WINDOW = 64;
  localparam int HOLDOFF_CYCLES = 64;
  localparam int FLAG_STEP_CYCLES = 8;
  localparam int FLAG_END_CYCLES = 64;
  localparam int COUNT_TRIES = 4;

  // fb runs at the reference rate in lock, so the exact count is two edges a cycle
  localparam logic [9:0] EXACT_TRACK = 10'(2 * TRACK_WINDOW);

  typedef enum logic [2:0] {
    OFF,
    BIAS,
    SETTLE,
    COUNT,
    TRACK
  } state_t;

  state_t       state;
  logic   [6:0] timer;
  logic   [2:0] step;
  logic   [9:0] window_start;
  logic   [9:0] window_count;
  logic   [9:0] exact_search;
  logic   [6:0] hi_run, lo_run;
  logic   [6:0] hi_next, lo_next;
  logic         flag_held;
  logic   [2:0] wrong_counts;
  logic         had_lock;
  logic   [5:0] window_timer;
  logic         count_short;
  logic         count_blocked;
  logic         flag_at_top;
  logic         flag_at_bottom;

  assign window_count = edges - window_start;
  assign exact_search = step < 3'd3 ? 10'd64 : 10'd128;
  assign hi_next = fine_hi ? (hi_run == 7'd127 ? hi_run : hi_run + 7'd1) : 7'd0;
  assign lo_next = fine_lo ? (lo_run == 7'd127 ? lo_run : lo_run + 7'd1) : 7'd0;

  assign count_short = window_count < EXACT_TRACK;
  assign count_blocked = count_short ? code == 6'd63 : code == 6'd0;
  assign flag_at_top = hi_next == 7'(FLAG_END_CYCLES) && code == 6'd63;
  assign flag_at_bottom = lo_next == 7'(FLAG_END_CYCLES) && code == 6'd0;

  // Pins into the analog core come from flops, so that no state change glitches them.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en        <= 1'b0;
      bias_fast <= 1'b0;
      search    <= 1'b0;
      searching <= 1'b0;
      tracking  <= 1'b0;
    end else begin
      en        <= state != OFF;
      bias_fast <= state == BIAS;
      search    <= state == BIAS || state == SETTLE || state == COUNT;
      searching <= state == SETTLE || state == COUNT;
      tracking  <= state == TRACK;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= OFF;
      timer        <= '0;
      step         <= '0;
      code         <= 6'd32;
      window_start <= '0;
      window_timer <= '0;
      hi_run       <= '0;
      lo_run       <= '0;
      flag_held    <= 1'b0;
      wrong_counts <= '0;
      had_lock     <= 1'b0;
      lock         <= 1'b0;
      lol          <= 1'b0;
      cal_fail     <= 1'b0;
    end else if (!enable) begin
      state    <= OFF;
      code     <= code_set;
      lock     <= 1'b0;
      lol      <= 1'b0;
      cal_fail <= 1'b0;
    end else if (recal && state != OFF && state != BIAS) begin
      // restart, ratio change or a new manual_code
      lock     <= 1'b0;
      lol      <= 1'b0;
      cal_fail <= 1'b0;
      had_lock <= 1'b0;
      if (manual_code) begin
        state        <= TRACK;
        code         <= code_set;
        timer        <= 7'(HOLDOFF_CYCLES - 1);
        window_start <= edges;
      end else begin
        state <= SETTLE;
        step  <= '0;
        code  <= 6'b100000;
        timer <= 7'(SETTLE_CYCLES - 1);
      end
    end else begin
      case (state)
        OFF: begin
          state <= BIAS;
          code  <= code_set;
          timer <= 7'(BIAS_CYCLES - 1);
        end

        BIAS: begin
          code <= code_set;
          if (timer != 0) begin
            timer <= timer - 7'd1;
          end else if (manual_code) begin
            state        <= TRACK;
            timer        <= 7'(HOLDOFF_CYCLES - 1);
            window_start <= edges;
          end else begin
            state <= SETTLE;
            step  <= '0;
            code  <= 6'b100000;
            timer <= 7'(SETTLE_CYCLES - 1);
          end
        end

        SETTLE: begin
          if (timer != 0) begin
            timer <= timer - 7'd1;
          end else begin
            state        <= COUNT;
            window_start <= edges;
            timer        <= step < 3'd3 ? 7'd31 : 7'd63;
          end
        end

        COUNT: begin
          if (timer != 0) begin
            timer <= timer - 7'd1;
          end else if (step != 3'd6) begin
            // A count above the exact one means the trial code runs fast: drop its bit.
            code[5-step] <= window_count <= exact_search;
            if (step != 3'd5) code[4-step] <= 1'b1;
            step  <= step + 3'd1;
            state <= SETTLE;
            timer <= 7'(SETTLE_CYCLES - 1);
          end else begin
            // The search leaves the largest code at or below the target. Two edges short
            // of 128 puts it at least 1.6 % low, nearer the next code's centre.
            if (window_count <= EXACT_TRACK - 10'd2 && code != 6'd63) code <= code + 6'd1;
            state        <= TRACK;
            timer        <= 7'(HOLDOFF_CYCLES - 1);
            had_lock     <= 1'b0;
            wrong_counts <= '0;
          end
        end

        TRACK: begin
          if (manual_code) code <= code_set;

          if (timer != 0) begin
            // hold-off after a step or the hand-over
            timer        <= timer - 7'd1;
            hi_run       <= '0;
            lo_run       <= '0;
            flag_held    <= 1'b0;
            window_start <= edges;
            window_timer <= 6'(TRACK_WINDOW - 1);
          end else begin
            hi_run       <= hi_next;
            lo_run       <= lo_next;
            flag_held    <= flag_held || hi_next >= 7'(FLAG_STEP_CYCLES) || lo_next >= 7'(FLAG_STEP_CYCLES);
            window_timer <= window_timer - 6'd1;
            if (window_timer == 0) begin
              window_start <= edges;
              flag_held    <= 1'b0;
            end

            if (!manual_code && hi_next == 7'(FLAG_STEP_CYCLES) && code != 6'd63) begin
              code  <= code + 6'd1;
              timer <= 7'(HOLDOFF_CYCLES - 1);
            end else if (!manual_code && lo_next == 7'(FLAG_STEP_CYCLES) && code != 6'd0) begin
              code  <= code - 6'd1;
              timer <= 7'(HOLDOFF_CYCLES - 1);
            end else if (!manual_code && (flag_at_top || flag_at_bottom)) begin
              // The code has run out with the loop closed. After a lock this is drift
              // that a new search may still cure. Before one, the band is missed.
              if (had_lock) begin
                lol   <= 1'b1;
                lock  <= 1'b0;
                state <= SETTLE;
                step  <= '0;
                code  <= 6'b100000;
                timer <= 7'(SETTLE_CYCLES - 1);
              end else begin
                cal_fail <= 1'b1;
              end
            end else if (window_timer == 0) begin
              if (window_count == EXACT_TRACK) begin
                wrong_counts <= '0;
                if (!flag_held && hi_next < 7'(FLAG_STEP_CYCLES) && lo_next < 7'(FLAG_STEP_CYCLES)) begin
                  lock     <= 1'b1;
                  had_lock <= 1'b1;
                end
              end else if (manual_code) begin
                lock <= 1'b0;
              end else if (count_blocked || wrong_counts == 3'(COUNT_TRIES - 1)) begin
                lol   <= 1'b1;
                lock  <= 1'b0;
                state <= SETTLE;
                step  <= '0;
                code  <= 6'b100000;
                timer <= 7'(SETTLE_CYCLES - 1);
              end else begin
                // A short count means fb runs slow, and a higher code runs faster.
                lock         <= 1'b0;
                code         <= count_short ? code + 6'd1 : code - 6'd1;
                timer        <= 7'(HOLDOFF_CYCLES - 1);
                wrong_counts <= wrong_counts + 3'd1;
              end
            end
          end
        end

        default: state <= OFF;
      endcase
    end
  end

endmodule
