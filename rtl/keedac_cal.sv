// Calibration sequencer: C1 tuning, then the two lower DAC weights against the MSB.
module keedac_cal #(
  parameter int SETTLE     = 256,
  parameter int LOG2N      = 14,
  parameter int TRIM_RESET = 3
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               speed,
  input  logic               cal_start,
  input  logic        [2:0]  count,        // ones of the thermometer code
  input  logic               msb,          // middle comparator, therm[3]
  output logic               cal_busy,
  output logic               cal_active,   // DAC word taken from the weight steps
  output logic               cal_count,    // high on the counted cycles of a step
  output logic        [1:0]  low_bits,
  output logic               cal_seg,
  output logic               tune_active,  // DAC word taken from the tuning ramp
  output logic               tune_up,      // ramp level -1 (code 3), else +1 (code 4)
  output logic               tune_banks,   // tuning capacitance of integrator 1 connected
  output logic               hold_int1,
  output logic               hold_int2,
  output logic        [2:0]  trim,
  output logic signed [15:0] weight1,
  output logic signed [15:0] weight0
);

  localparam int CYCLES = 1 << LOG2N;
  localparam int COUNT_WIDTH = $clog2(CYCLES + 1);
  localparam int TIMER_WIDTH = $clog2((SETTLE > CYCLES ? SETTLE : CYCLES) + 1);
  localparam int SCALE = 14 - LOG2N;

  localparam logic signed [15:0] WEIGHT1_NOMINAL = 16'sd8192;
  localparam logic signed [15:0] WEIGHT0_NOMINAL = 16'sd4096;

  // TUNING CONSTANTS
  localparam int RAMPS        = 2;      // the second released half a clock later
  localparam int RESET_CYCLES = 4;
  localparam int HOLD_CYCLES  = 5;      // below the ladder before turning up
  localparam int RAMP_LIMIT   = 127;    // last timer value in one direction
  localparam int SUM_WIDTH    = 13;

  typedef enum logic [2:0] {IDLE, TUNE, STEP_A, STEP_B, STEP_C} state_t;
  typedef enum logic [2:0] {RAMP_RESET, RAMP_DOWN, RAMP_HOLD, RAMP_UP, RAMP_FINISH} phase_t;
  typedef logic signed [7*SUM_WIDTH-1:0] limits_t;

  // Crossing sum below which the trim code exceeds code. The nominal sum is RAMPS x 28
  // x 8 / 2.06 cycles, scaled at SPEED low by the tuning capacitance over the operating
  // one at TRIM_RESET. The boundaries between codes are the harmonic means of adjacent
  // capacitances, all in hundredths of nominal.
  function automatic logic [SUM_WIDTH-1:0] sum_limit(input int code, input bit low_speed);
    longint reset_c, below, above, numerator, denominator;
    reset_c = 82 + 6 * TRIM_RESET;
    below = 82 + 6 * code;
    above = below + 6;
    numerator = (low_speed ? (reset_c + 300) * 5600 : reset_c * 22400) * RAMPS * (below + above);
    denominator = 412 * below * above;
    return SUM_WIDTH'((numerator + denominator - 1) / denominator);
  endfunction

  localparam limits_t LIMITS_FAST = {sum_limit(6, 1'b0), sum_limit(5, 1'b0), sum_limit(4, 1'b0),
                                     sum_limit(3, 1'b0), sum_limit(2, 1'b0), sum_limit(1, 1'b0),
                                     sum_limit(0, 1'b0)};
  localparam limits_t LIMITS_SLOW = {sum_limit(6, 1'b1), sum_limit(5, 1'b1), sum_limit(4, 1'b1),
                                     sum_limit(3, 1'b1), sum_limit(2, 1'b1), sum_limit(1, 1'b1),
                                     sum_limit(0, 1'b1)};

  state_t                       state;
  phase_t                       phase;
  logic                         counting;       // low while settling
  logic [TIMER_WIDTH-1:0]       timer;
  logic [COUNT_WIDTH-1:0]       ones, ones_next, count_a, count_b;
  logic                         start_meta, start_sync, start_last, start_edge;
  logic                         step_done;
  logic [6:0]                   ramp_timer;
  logic                         ramp, aborted;
  logic [2:0]                   best;
  logic signed [SUM_WIDTH-1:0]  sum, sum_next;
  logic signed [4:0]            weight_step;
  logic signed [SUM_WIDTH-1:0]  step_wide, timer_wide;
  logic [2:0]                   chosen;
  logic                         hold_early, hold_late;

  // START SYNCHRONISER
  // The flops reset to one, so a level already high when reset is released
  // does not read as a rising edge.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start_meta <= 1'b1;
      start_sync <= 1'b1;
      start_last <= 1'b1;
    end else begin
      start_meta <= cal_start;
      start_sync <= start_meta;
      start_last <= start_sync;
    end

  assign start_edge = start_sync && !start_last;

  // CROSSING SUM
  // Each new threshold k crossed on the way up adds (k - 3) times the cycle count,
  // so the sum is 28 times the least-squares cycles per threshold of the ramp.
  function automatic logic signed [4:0] below_sum(input logic [2:0] level);
    case (level)
      3'd1, 3'd6: return -5'sd3;
      3'd2, 3'd5: return -5'sd5;
      3'd3, 3'd4: return -5'sd6;
      default:    return 5'sd0;
    endcase
  endfunction

  assign weight_step = below_sum(count) - below_sum(best);
  assign step_wide   = {{(SUM_WIDTH - 5){weight_step[4]}}, weight_step};
  assign timer_wide  = {{(SUM_WIDTH - 7){1'b0}}, ramp_timer};
  assign sum_next    = (count > best) ? sum + step_wide * timer_wide : sum;

  always_comb begin
    chosen = '0;
    for (int code = 0; code < 7; code++)
      if (sum_next < $signed(speed ? LIMITS_FAST[code*SUM_WIDTH +: SUM_WIDTH]
                                   : LIMITS_SLOW[code*SUM_WIDTH +: SUM_WIDTH]))
        chosen = chosen + 3'd1;
  end

  // SEQUENCER
  assign ones_next = ones + COUNT_WIDTH'(msb);
  assign step_done = counting && (timer == TIMER_WIDTH'(CYCLES - 1));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      phase       <= RAMP_RESET;
      counting    <= 1'b0;
      timer       <= '0;
      ones        <= '0;
      count_a     <= '0;
      count_b     <= '0;
      weight1     <= WEIGHT1_NOMINAL;
      weight0     <= WEIGHT0_NOMINAL;
      trim        <= 3'(TRIM_RESET);
      cal_busy    <= 1'b0;
      cal_seg     <= 1'b0;
      ramp_timer  <= '0;
      ramp        <= 1'b0;
      aborted     <= 1'b0;
      best        <= '0;
      sum         <= '0;
      tune_up     <= 1'b0;
      tune_banks  <= 1'b0;
      hold_early  <= 1'b0;
      hold_int2   <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          counting <= 1'b0;
          timer    <= '0;
          ones     <= '0;
          if (start_edge) begin
            state      <= TUNE;
            phase      <= RAMP_RESET;
            cal_busy   <= 1'b1;
            cal_seg    <= 1'b1;
            trim       <= 3'(TRIM_RESET);
            ramp_timer <= '0;
            ramp       <= 1'b0;
            aborted    <= 1'b0;
            sum        <= '0;
            tune_up    <= 1'b0;
            tune_banks <= 1'b1;
            hold_early <= 1'b1;
            hold_int2  <= 1'b1;
          end
        end

        TUNE:
          case (phase)
            RAMP_RESET:
              if (ramp_timer == 7'(RESET_CYCLES - 1)) begin
                phase      <= RAMP_DOWN;
                ramp_timer <= '0;
                hold_early <= 1'b0;
              end else
                ramp_timer <= ramp_timer + 1'b1;

            RAMP_DOWN:
              if (count == 3'd0) begin
                phase      <= RAMP_HOLD;
                ramp_timer <= '0;
              end else if (ramp_timer == 7'(RAMP_LIMIT)) begin
                phase      <= RAMP_FINISH;
                ramp_timer <= '0;
                aborted    <= 1'b1;
                tune_banks <= 1'b0;
                hold_early <= 1'b1;
              end else
                ramp_timer <= ramp_timer + 1'b1;

            RAMP_HOLD:
              if (ramp_timer == 7'(HOLD_CYCLES - 1)) begin
                phase      <= RAMP_UP;
                ramp_timer <= '0;
                best       <= '0;
                tune_up    <= 1'b1;
              end else
                ramp_timer <= ramp_timer + 1'b1;

            RAMP_UP: begin
              sum <= sum_next;
              if (count > best)
                best <= count;
              if (count == 3'd7) begin
                ramp_timer <= '0;
                tune_up    <= 1'b0;
                hold_early <= 1'b1;
                if (!ramp) begin
                  phase <= RAMP_RESET;
                  ramp  <= 1'b1;
                end else begin
                  phase <= RAMP_FINISH;
                  trim  <= chosen;
                end
              end else if (ramp_timer == 7'(RAMP_LIMIT)) begin
                phase      <= RAMP_FINISH;
                ramp_timer <= '0;
                aborted    <= 1'b1;
                tune_up    <= 1'b0;
                tune_banks <= 1'b0;
                hold_early <= 1'b1;
              end else
                ramp_timer <= ramp_timer + 1'b1;
            end

            // Integrator 1 is held after the ramp, then both integrators are released into
            // step A, or the sequence ends after a time-out. The tuning capacitance stays
            // connected through the weight steps, where it cuts integrator 1's swing.
            default:
              if (ramp_timer == 7'(RESET_CYCLES - 1)) begin
                hold_early <= 1'b0;
                hold_int2  <= 1'b0;
                if (aborted) begin
                  state    <= IDLE;
                  cal_busy <= 1'b0;
                  cal_seg  <= 1'b0;
                end else
                  state <= STEP_A;
              end else
                ramp_timer <= ramp_timer + 1'b1;
          endcase

        default:
          if (!counting) begin
            if (timer == TIMER_WIDTH'(SETTLE - 1)) begin
              counting <= 1'b1;
              timer    <= '0;
            end else
              timer <= timer + 1'b1;
          end else if (!step_done) begin
            timer <= timer + 1'b1;
            ones  <= ones_next;
          end else begin
            counting <= 1'b0;
            timer    <= '0;
            ones     <= '0;
            case (state)
              STEP_A: begin
                count_a <= ones_next;
                state   <= STEP_B;
              end
              STEP_B: begin
                count_b <= ones_next;
                state   <= STEP_C;
              end
              default: begin
                weight1    <= weight_of(count_a, count_b);
                weight0    <= weight_of(count_b, ones_next);
                state      <= IDLE;
                cal_busy   <= 1'b0;
                cal_seg    <= 1'b0;
                tune_banks <= 1'b0;
              end
            endcase
          end
      endcase
    end

  // Difference of two counts of at most 2^LOG2N, scaled to 1/2^14 of the MSB.
  function automatic logic signed [15:0] weight_of(input logic [COUNT_WIDTH-1:0] high,
                                                   input logic [COUNT_WIDTH-1:0] low);
    logic signed [16:0] difference;
    difference = 17'(high) - 17'(low);
    return 16'(difference <<< SCALE);
  endfunction

  // LATE RELEASE
  // The second ramp leaves reset on the falling edge, so that its crossings fall half
  // a cycle away from those of the first and the two fits share no quantisation.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      hold_late <= 1'b0;
    else
      hold_late <= hold_early && ramp && (state == TUNE) && (phase == RAMP_RESET);

  // OUTPUTS
  // Busy, the segment switch, the bank gates and the integrator holds come from
  // flops to avoid decode glitches on the analog switch drivers.
  assign hold_int1   = hold_early || hold_late;
  assign tune_active = (state == TUNE);
  assign cal_active  = (state == STEP_A) || (state == STEP_B) || (state == STEP_C);
  assign cal_count   = counting;
  assign low_bits    = (state == STEP_A) ? 2'b00 :
                       (state == STEP_B) ? 2'b10 : 2'b11;

endmodule
