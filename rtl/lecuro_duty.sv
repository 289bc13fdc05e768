// Duty loop. Each pass first trims the detector's comparator by successive
// approximation with det_zero high, which leaves the comparator its own offset
// to read while the port code holds. It then finds the dcc code at which duty_hi
// flips in each chop phase and walks to the midpoint of the two flips. The live
// code only ever moves one step at a time, SETTLE_CYCLES apart, and the pass
// repeats every REPEAT_CYCLES while the loop is tracking.
module lecuro_duty #(
    parameter int SETTLE_CYCLES = 32,
    parameter int REPEAT_CYCLES = 4096
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       hold,
    input  logic [5:0] dcc_set,
    input  logic       duty_hi,
    output logic [5:0] dcc_code,
    output logic       chop,
    output logic       det_zero,
    output logic [5:0] det_trim
);

  typedef enum logic [2:0] {
    IDLE,
    TRIM,
    FIRST,
    STEP,
    CHECK,
    CENTRE
  } state_t;

  state_t        state;
  logic   [11:0] timer;
  logic   [5:0]  trial;
  logic   [5:0]  tested_trim;
  logic   [5:0]  kept_trim;
  logic          start_level;
  logic   [5:0]  last_code;
  logic   [6:0]  flip_sum;
  logic   [5:0]  target;
  logic          at_limit;

  // A higher dcc code gives a longer high time at the port, so a high duty_hi steps down.
  assign at_limit = start_level ? dcc_code == 6'd0 : dcc_code == 6'd63;

  // Successive approximation from bit 5 down: a high duty_hi keeps the trial
  // bit, because the comparator still reads high and the code can rise.
  assign tested_trim = duty_hi ? det_trim : det_trim & ~trial;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      timer       <= '0;
      dcc_code    <= 6'd32;
      chop        <= 1'b0;
      det_zero    <= 1'b0;
      det_trim    <= 6'd32;
      kept_trim   <= 6'd32;
      trial       <= '0;
      start_level <= 1'b0;
      last_code   <= '0;
      flip_sum    <= '0;
      target      <= '0;
    end else if (hold) begin
      state    <= IDLE;
      timer    <= '0;
      dcc_code <= dcc_set;
      chop     <= 1'b0;
      det_zero <= 1'b0;
      det_trim <= kept_trim;
    end else if (!run) begin
      state    <= IDLE;
      timer    <= '0;
      chop     <= 1'b0;
      det_zero <= 1'b0;
      det_trim <= kept_trim;
    end else begin
      case (state)
        IDLE: begin
          if (timer != 0) begin
            timer <= timer - 12'd1;
          end else begin
            state    <= TRIM;
            chop     <= 1'b0;
            det_zero <= 1'b1;
            det_trim <= 6'b100000;
            trial    <= 6'b100000;
            timer    <= 12'(SETTLE_CYCLES - 1);
          end
        end

        TRIM: begin
          if (timer != 0) begin
            timer <= timer - 12'd1;
          end else begin
            det_trim <= tested_trim | (trial >> 1);
            trial    <= trial >> 1;
            timer    <= 12'(SETTLE_CYCLES - 1);
            if (trial[0]) begin
              kept_trim <= tested_trim;
              det_zero  <= 1'b0;
              state     <= FIRST;
            end
          end
        end

        FIRST: begin
          if (timer != 0) begin
            timer <= timer - 12'd1;
          end else begin
            start_level <= duty_hi;
            state       <= STEP;
          end
        end

        STEP: begin
          if (at_limit) begin
            // no flip inside the range: take the end code itself
            finish_phase({dcc_code, 1'b0});
          end else begin
            last_code <= dcc_code;
            dcc_code  <= start_level ? dcc_code - 6'd1 : dcc_code + 6'd1;
            timer     <= 12'(SETTLE_CYCLES - 1);
            state     <= CHECK;
          end
        end

        CHECK: begin
          if (timer != 0) begin
            timer <= timer - 12'd1;
          end else if (duty_hi != start_level) begin
            finish_phase({1'b0, last_code} + {1'b0, dcc_code});
          end else begin
            state <= STEP;
          end
        end

        CENTRE: begin
          if (timer != 0) begin
            timer <= timer - 12'd1;
          end else if (dcc_code == target) begin
            chop  <= 1'b0;
            timer <= 12'(REPEAT_CYCLES - 1);
            state <= IDLE;
          end else begin
            dcc_code <= dcc_code < target ? dcc_code + 6'd1 : dcc_code - 6'd1;
            timer    <= 12'(SETTLE_CYCLES - 1);
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  // Flip positions are kept as the sum of the two codes around the flip, in half
  // steps, so that both phases round alike whichever way they were approached.
  task automatic finish_phase(input logic [6:0] position);
    if (!chop) begin
      flip_sum <= position;
      chop     <= 1'b1;
      timer    <= 12'(SETTLE_CYCLES - 1);
      state    <= FIRST;
    end else begin
      target <= 6'((({1'b0, flip_sum} + {1'b0, position} + 8'd2) >> 2));
      timer  <= 12'(SETTLE_CYCLES - 1);
      state  <= CENTRE;
    end
  endtask

endmodule
