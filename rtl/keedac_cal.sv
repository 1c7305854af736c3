// Calibration sequencer that measures the two lower DAC weights against the MSB.
module keedac_cal #(
  parameter int SETTLE = 256,
  parameter int LOG2N  = 14
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               cal_start,
  input  logic               msb,          // middle comparator, therm[3]
  output logic               cal_busy,
  output logic               cal_active,   // DAC word taken from the sequencer
  output logic               cal_count,    // high on the counted cycles of a step
  output logic        [1:0]  low_bits,
  output logic               cal_seg,
  output logic        [2:0]  trim,
  output logic signed [15:0] weight1,
  output logic signed [15:0] weight0
);

  localparam int CYCLES = 1 << LOG2N;
  localparam int COUNT_WIDTH = $clog2(CYCLES + 1);
  localparam int TIMER_WIDTH = $clog2((SETTLE > CYCLES ? SETTLE : CYCLES) + 1);
  localparam int SCALE = 14 - LOG2N;

  localparam logic [2:0] TRIM_NOMINAL = 3'd3;
  localparam logic signed [15:0] WEIGHT1_NOMINAL = 16'sd8192;
  localparam logic signed [15:0] WEIGHT0_NOMINAL = 16'sd4096;

  typedef enum logic [1:0] {IDLE, STEP_A, STEP_B, STEP_C} state_t;

  state_t                 state;
  logic                   counting;       // low while settling
  logic [TIMER_WIDTH-1:0] timer;
  logic [COUNT_WIDTH-1:0] ones, ones_next, count_a, count_b;
  logic                   start_meta, start_sync, start_last, start_edge;
  logic                   step_done;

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

  // STEP TIMING
  assign ones_next = ones + COUNT_WIDTH'(msb);
  assign step_done = counting && (timer == TIMER_WIDTH'(CYCLES - 1));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state    <= IDLE;
      counting <= 1'b0;
      timer    <= '0;
      ones     <= '0;
      count_a  <= '0;
      count_b  <= '0;
      weight1  <= WEIGHT1_NOMINAL;
      weight0  <= WEIGHT0_NOMINAL;
      cal_busy <= 1'b0;
      cal_seg  <= 1'b0;
    end else if (state == IDLE) begin
      counting <= 1'b0;
      timer    <= '0;
      ones     <= '0;
      if (start_edge) begin
        state    <= STEP_A;
        cal_busy <= 1'b1;
        cal_seg  <= 1'b1;
      end
    end else if (!counting) begin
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
          weight1 <= weight_of(count_a, count_b);
          weight0  <= weight_of(count_b, ones_next);
          state    <= IDLE;
          cal_busy <= 1'b0;
          cal_seg  <= 1'b0;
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

  // OUTPUTS
  // Busy and the segment switch come straight from flops to avoid decode
  // glitches on the analog switch drivers.
  assign cal_active = (state != IDLE);
  assign cal_count  = counting;
  assign low_bits   = (state == STEP_A) ? 2'b00 :
                      (state == STEP_B) ? 2'b10 : 2'b11;

  // The C1 trim holds its nominal code until tuning is added.
  assign trim = TRIM_NOMINAL;

endmodule
