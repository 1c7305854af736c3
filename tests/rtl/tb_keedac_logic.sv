`timescale 1ns / 1ps

// REFERENCE MODEL
// Cycle model of the logic, written from the sequence rather than the RTL.
module keedac_reference #(
  parameter int SETTLE     = 256,
  parameter int LOG2N      = 14,
  parameter int TRIM_RESET = 3
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        speed,
  input  logic        cal_start,
  input  logic [6:0]  therm,
  output logic [2:0]  dac,
  output logic [2:0]  code,
  output logic [15:0] word,
  output logic        cal_busy,
  output logic        tuning,
  output int          step,          // 0 to 2 in the weight steps
  output int          weight1,
  output int          weight0,
  output logic [2:0]  trim,
  output logic        rst_int1,
  output logic        rst_int2,
  output logic        bank_n,
  output logic        tune_cap
);

  localparam int CYCLES = 1 << LOG2N;
  localparam int STEP_CYCLES = SETTLE + CYCLES;

  // Tuning sequence: 4 edges in reset, down until no comparator is high, 5 edges more,
  // then up until all seven are high, twice; at most 128 edges down or up.
  localparam int RESET_EDGES = 4;
  localparam int HOLD_EDGES = 5;
  localparam int LIMIT_EDGES = 128;
  localparam int RESET = 0, DOWN = 1, HOLD = 2, UP = 3, FINISH = 4;

  int  edges;                        // rising edges since step A began
  int  counts [3];                   // MSB ones in steps A, B, C
  int  ones;
  bit  seen [3];                     // cal_start at the last three edges

  int  segment, segment_edges, ramp;
  bit  aborted, going_up, banks, hold2;
  bit  hold_first, hold_second;      // integrator 1 held before and after the falling edge
  bit  hold_now;
  int  crossing [2][7];              // up-ramp edge at which threshold k was first above
  int  sum;
  real wanted;

  function automatic int popcount(input logic [6:0] bits);
    popcount = 0;
    for (int k = 0; k < 7; k++)
      popcount += bits[k];
  endfunction

  function automatic int corrected(input logic [2:0] value, input int w1, input int w0);
    corrected = (value[2] ? 16384 : -16384) + (value[1] ? w1 : -w1) + (value[0] ? w0 : -w0);
    if (corrected > 32767)
      corrected = 32767;
    if (corrected < -32768)
      corrected = -32768;
  endfunction

  function automatic real trim_c(input int value);
    trim_c = 0.82 + 0.06 * value;
  endfunction

  // Nearest code, with the boundaries at the harmonic means so that the
  // relative k1 error on either side is equal.
  function automatic int nearest_code(input real c_wanted);
    nearest_code = 0;
    for (int value = 0; value < 7; value++)
      if (c_wanted > 2.0 * trim_c(value) * trim_c(value + 1) / (trim_c(value) + trim_c(value + 1)))
        nearest_code++;
  endfunction

  // Smallest sum at which the code stays at or below value; the RTL holds these as constants.
  function automatic int sum_limit(input int value, input bit low_speed);
    real ratio;
    ratio = low_speed ? (trim_c(TRIM_RESET) + 3.0) / trim_c(TRIM_RESET) : 4.0;
    return $rtoi($ceil(trim_c(TRIM_RESET) * 2 * 56.0 * ratio / 2.06
                       * (trim_c(value) + trim_c(value + 1)) / (2.0 * trim_c(value) * trim_c(value + 1))));
  endfunction

  // k1 from the two fits: each ramp's sum over thresholds of (k - 3) times the
  // crossing edge is 28 cycles per threshold, and a threshold is 2 loop units.
  function automatic int chosen_code();
    real ratio, k1_at_reset;
    ratio = speed ? 4.0 : (trim_c(TRIM_RESET) + 3.0) / trim_c(TRIM_RESET);
    sum = 0;
    for (int r = 0; r < 2; r++)
      for (int k = 0; k < 7; k++)
        sum += (k - 3) * crossing[r][k];
    if (sum <= 0)
      return 7;
    k1_at_reset = 2 * 56.0 * ratio / sum;
    wanted = trim_c(TRIM_RESET) * k1_at_reset / 2.06;
    return nearest_code(wanted);
  endfunction

  task automatic begin_ramp();
    segment = RESET;
    segment_edges = 0;
    hold_first = 1;
    hold_second = 1;
    going_up = 0;
    for (int k = 0; k < 7; k++)
      crossing[ramp][k] = -1;
  endtask

  // After a time-out the tuning capacitance is disconnected at once, otherwise at the end of step C.
  task automatic finish(input bit failed);
    segment = FINISH;
    segment_edges = 0;
    aborted = failed;
    going_up = 0;
    if (failed)
      banks = 0;
    hold_first = 1;
    hold_second = 1;
  endtask

  task automatic tune_edge(input int count);
    hold_first = hold_second;
    case (segment)
      RESET: begin
        segment_edges++;
        if (segment_edges == RESET_EDGES) begin
          segment = DOWN;
          segment_edges = 0;
          hold_first = (ramp == 1);
          hold_second = 0;
        end
      end
      DOWN:
        if (count == 0) begin
          segment = HOLD;
          segment_edges = 0;
        end else if (segment_edges == LIMIT_EDGES - 1)
          finish(1);
        else
          segment_edges++;
      HOLD:
        if (segment_edges == HOLD_EDGES - 1) begin
          segment = UP;
          segment_edges = 0;
          going_up = 1;
        end else
          segment_edges++;
      UP: begin
        for (int k = 0; k < count; k++)
          if (crossing[ramp][k] < 0)
            crossing[ramp][k] = segment_edges;
        if (count == 7) begin
          if (ramp == 0) begin
            ramp = 1;
            begin_ramp();
          end else begin
            finish(0);
            trim = 3'(chosen_code());
          end
        end else if (segment_edges == LIMIT_EDGES - 1)
          finish(1);
        else
          segment_edges++;
      end
      default: begin
        segment_edges++;
        if (segment_edges == RESET_EDGES) begin
          tuning = 0;
          hold_first = 0;
          hold_second = 0;
          hold2 = 0;
          edges = 0;
          ones = 0;
          if (aborted)
            cal_busy = 0;
        end
      end
    endcase
  endtask

  assign step = edges / STEP_CYCLES;
  assign rst_int1 = !rst_n || hold_now;
  assign rst_int2 = !rst_n || hold2;
  assign bank_n = speed && !banks;
  assign tune_cap = !speed && banks;

  always @*
    if (tuning)
      dac = going_up ? 3'd3 : 3'd4;
    else if (!cal_busy)
      dac = 3'(popcount(therm));
    else
      case (step)
        0:       dac = {therm[3], 2'b00};
        1:       dac = {therm[3], 2'b10};
        default: dac = {therm[3], 2'b11};
      endcase

  always @(negedge clk)
    hold_now = hold_second;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code        = 0;
      word        = 0;
      cal_busy    = 0;
      tuning      = 0;
      edges       = 0;
      ones        = 0;
      weight1     = 8192;
      weight0     = 4096;
      trim        = 3'(TRIM_RESET);
      banks       = 0;
      hold2       = 0;
      going_up    = 0;
      hold_first  = 0;
      hold_second = 0;
      hold_now    = 0;
      seen[0]     = 1;
      seen[1]     = 1;
      seen[2]     = 1;
    end else begin
      word = 16'(corrected(code, weight1, weight0));
      code = 3'(popcount(therm));

      if (tuning)
        tune_edge(popcount(therm));
      else if (cal_busy) begin
        edges++;
        if ((edges - 1) % STEP_CYCLES >= SETTLE)
          ones += therm[3];
        if (edges % STEP_CYCLES == 0) begin
          counts[edges / STEP_CYCLES - 1] = ones;
          ones = 0;
        end
        if (edges == 3 * STEP_CYCLES) begin
          weight1  = (counts[0] - counts[1]) * (1 << (14 - LOG2N));
          weight0  = (counts[1] - counts[2]) * (1 << (14 - LOG2N));
          cal_busy = 0;
          banks    = 0;
        end
      end else if (seen[1] && !seen[2]) begin
        cal_busy = 1;
        tuning   = 1;
        aborted  = 0;
        trim     = 3'(TRIM_RESET);
        banks    = 1;
        hold2    = 1;
        ramp     = 0;
        begin_ramp();
      end
      hold_now = hold_first;

      seen[2] = seen[1];
      seen[1] = seen[0];
      seen[0] = cal_start;
    end

endmodule


// RAMP MODEL
// Integrator 1 and the summer in loop units (a threshold every 2 units) for the tuning
// step. ratio is the untrimmed k1 over 2.06; the DAC level changes on the falling edge.
module keedac_ramp (
  input  logic       clk,
  input  logic       speed,
  input  logic [2:0] dac,
  input  logic       rst_int1,
  input  logic       bank_n,
  input  logic       tune_cap,
  input  logic [2:0] trim,
  output logic [6:0] therm
);

  real ratio = 1.0;
  real direct = 1.0;                 // k0
  bit  frozen = 0;                   // integrator that never moves
  bit  top_stuck = 0;                // comparator 6 that never trips
  real x = 0.0;
  real y = 0.0;
  real level = 1.0;
  real slope = 0.0;                  // units a cycle a DAC unit
  bit  held = 1;

  always @(posedge clk or negedge clk) begin
    #1;
    if (held)
      x = 0.0;
    else
      x = x - 0.5 * slope * level;
    if (!clk)
      level = 2.0 * dac - 7.0;
    held = rst_int1;
    if (frozen)
      slope = 0.0;
    else
      slope = 2.06 * ratio * (speed ? 1.0 : 4.0)
            / ((0.82 + 0.06 * trim) * (bank_n ? 1.0 : 4.0) + (tune_cap ? 12.0 : 0.0));
    if (clk) begin
      y = x - direct * level;
      for (int k = 0; k < 7; k++)
        therm[k] = (y > 2.0 * (k - 3)) && !(top_stuck && k == 6);
    end
  end

endmodule


module tb_keedac_logic;

  localparam int PERIOD = 50;
  localparam int SHORT_SETTLE = 16;
  localparam int SHORT_LOG2N = 6;
  localparam int SHORT = 0, FULL = 1, LOW_RESET = 2;

  logic        clk = 0;
  logic        rst_n = 0;
  logic        speed = 1;
  logic        start [3];
  logic [6:0]  therm = 0;

  int failures = 0;
  int cycle = 0;
  int seed = 20261219;

  initial begin
    start[0] = 0;
    start[1] = 0;
    start[2] = 0;
  end

  // DEVICES UNDER TEST
  // The third instance resets its trim to code 0, so its tuning starts from another capacitance.
  logic [2:0]  dac [3], code [3], trim [3];
  logic [15:0] word [3];
  logic        busy [3], seg [3], rst1 [3], rst2 [3], bank_n [3], tune_cap [3];

  keedac_logic #(.SETTLE(SHORT_SETTLE), .LOG2N(SHORT_LOG2N)) short_dut (
    .clk (clk), .rst_n (rst_n), .speed (speed), .cal_start (start[SHORT]),
    .therm (therm), .dac (dac[SHORT]), .code (code[SHORT]), .word (word[SHORT]),
    .cal_busy (busy[SHORT]), .trim (trim[SHORT]), .rst_int1 (rst1[SHORT]),
    .rst_int2 (rst2[SHORT]), .cal_seg (seg[SHORT]), .cal_count (),
    .bank_n (bank_n[SHORT]), .tune_cap (tune_cap[SHORT])
  );

  keedac_logic full_dut (
    .clk (clk), .rst_n (rst_n), .speed (speed), .cal_start (start[FULL]),
    .therm (therm), .dac (dac[FULL]), .code (code[FULL]), .word (word[FULL]),
    .cal_busy (busy[FULL]), .trim (trim[FULL]), .rst_int1 (rst1[FULL]),
    .rst_int2 (rst2[FULL]), .cal_seg (seg[FULL]), .cal_count (),
    .bank_n (bank_n[FULL]), .tune_cap (tune_cap[FULL])
  );

  keedac_logic #(.SETTLE(SHORT_SETTLE), .LOG2N(SHORT_LOG2N), .TRIM_RESET(0)) low_reset_dut (
    .clk (clk), .rst_n (rst_n), .speed (speed), .cal_start (start[LOW_RESET]),
    .therm (therm), .dac (dac[LOW_RESET]), .code (code[LOW_RESET]), .word (word[LOW_RESET]),
    .cal_busy (busy[LOW_RESET]), .trim (trim[LOW_RESET]), .rst_int1 (rst1[LOW_RESET]),
    .rst_int2 (rst2[LOW_RESET]), .cal_seg (seg[LOW_RESET]), .cal_count (),
    .bank_n (bank_n[LOW_RESET]), .tune_cap (tune_cap[LOW_RESET])
  );

  // MODELS
  logic [2:0]  dac_ref [3], code_ref [3], trim_ref [3];
  logic [15:0] word_ref [3];
  logic        busy_ref [3], tuning_ref [3], rst1_ref [3], rst2_ref [3];
  logic        bank_n_ref [3], tune_cap_ref [3];
  int          step_ref [3], w1_ref [3], w0_ref [3];

  keedac_reference #(.SETTLE(SHORT_SETTLE), .LOG2N(SHORT_LOG2N)) short_ref (
    .clk (clk), .rst_n (rst_n), .speed (speed), .cal_start (start[SHORT]), .therm (therm),
    .dac (dac_ref[SHORT]), .code (code_ref[SHORT]), .word (word_ref[SHORT]),
    .cal_busy (busy_ref[SHORT]), .tuning (tuning_ref[SHORT]), .step (step_ref[SHORT]),
    .weight1 (w1_ref[SHORT]), .weight0 (w0_ref[SHORT]), .trim (trim_ref[SHORT]),
    .rst_int1 (rst1_ref[SHORT]), .rst_int2 (rst2_ref[SHORT]), .bank_n (bank_n_ref[SHORT]),
    .tune_cap (tune_cap_ref[SHORT])
  );

  keedac_reference full_ref (
    .clk (clk), .rst_n (rst_n), .speed (speed), .cal_start (start[FULL]), .therm (therm),
    .dac (dac_ref[FULL]), .code (code_ref[FULL]), .word (word_ref[FULL]),
    .cal_busy (busy_ref[FULL]), .tuning (tuning_ref[FULL]), .step (step_ref[FULL]),
    .weight1 (w1_ref[FULL]), .weight0 (w0_ref[FULL]), .trim (trim_ref[FULL]),
    .rst_int1 (rst1_ref[FULL]), .rst_int2 (rst2_ref[FULL]), .bank_n (bank_n_ref[FULL]),
    .tune_cap (tune_cap_ref[FULL])
  );

  keedac_reference #(.SETTLE(SHORT_SETTLE), .LOG2N(SHORT_LOG2N), .TRIM_RESET(0)) low_reset_ref (
    .clk (clk), .rst_n (rst_n), .speed (speed), .cal_start (start[LOW_RESET]), .therm (therm),
    .dac (dac_ref[LOW_RESET]), .code (code_ref[LOW_RESET]), .word (word_ref[LOW_RESET]),
    .cal_busy (busy_ref[LOW_RESET]), .tuning (tuning_ref[LOW_RESET]),
    .step (step_ref[LOW_RESET]), .weight1 (w1_ref[LOW_RESET]), .weight0 (w0_ref[LOW_RESET]),
    .trim (trim_ref[LOW_RESET]), .rst_int1 (rst1_ref[LOW_RESET]),
    .rst_int2 (rst2_ref[LOW_RESET]), .bank_n (bank_n_ref[LOW_RESET]),
    .tune_cap (tune_cap_ref[LOW_RESET])
  );

  // The ramp follows the instance that owns the stimulus.
  int owner = SHORT;
  logic [6:0] ramp_therm;

  keedac_ramp ramp (
    .clk (clk), .speed (speed), .dac (dac[owner]), .rst_int1 (rst1[owner]),
    .bank_n (bank_n[owner]), .tune_cap (tune_cap[owner]), .trim (trim[owner]),
    .therm (ramp_therm)
  );

  always #(PERIOD / 2) clk = !clk;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      if (failures <= 20)
        $display("FAIL cycle %0d: %s", cycle, what);
    end
  endtask

  // OUTPUT COMPARISON
  // Outputs are compared mid-cycle, after the inputs moved 3 ns past the edge.
  always @(negedge clk)
    for (int d = 0; d < 3; d++) begin
      check(dac[d] === dac_ref[d], $sformatf("dut %0d dac %b, expected %b", d, dac[d], dac_ref[d]));
      check(code[d] === code_ref[d], $sformatf("dut %0d code %0d, expected %0d", d, code[d], code_ref[d]));
      check(word[d] === word_ref[d], $sformatf("dut %0d word %0d, expected %0d", d,
                                               $signed(word[d]), $signed(word_ref[d])));
      check(busy[d] === busy_ref[d], $sformatf("dut %0d cal_busy", d));
      check(seg[d] === busy_ref[d], $sformatf("dut %0d cal_seg", d));
      check(trim[d] === trim_ref[d], $sformatf("dut %0d trim %0d, expected %0d", d, trim[d], trim_ref[d]));
      check(bank_n[d] === bank_n_ref[d] && tune_cap[d] === tune_cap_ref[d],
            $sformatf("dut %0d bank_n %b tune_cap %b, expected %b %b", d, bank_n[d], tune_cap[d],
                      bank_n_ref[d], tune_cap_ref[d]));
      check(rst2[d] === rst2_ref[d], $sformatf("dut %0d integrator 2 reset", d));
    end

  // Integrator 1's reset can change on the falling edge, so it is compared after both edges.
  always @(clk) begin
    #10;
    for (int d = 0; d < 3; d++)
      check(rst1[d] === rst1_ref[d], $sformatf("dut %0d integrator 1 reset %b, expected %b",
                                               d, rst1[d], rst1_ref[d]));
  end

  // STIMULUS
  int duty [3];                      // MSB ones per 16 cycles in steps A, B, C
  bit random_msb = 0;

  function automatic logic [6:0] thermometer(input int ones);
    thermometer = 7'((1 << ones) - 1);
  endfunction

  // Random code with a bubble in about a third of the cycles.
  function automatic logic [6:0] random_therm();
    int ones, low, high;
    logic [6:0] bits;
    ones = $urandom_range(7, 0);
    bits = thermometer(ones);
    if (ones > 0 && ones < 7 && $urandom_range(2, 0) == 0) begin
      low = $urandom_range(ones - 1, 0);
      high = $urandom_range(6, ones);
      bits[low] = 0;
      bits[high] = 1;
    end
    return bits;
  endfunction

  function automatic logic [6:0] calibration_therm(input bit msb);
    logic [6:0] bits;
    bits = random_therm();
    bits[3] = msb;
    return bits;
  endfunction

  task automatic next_cycle();
    bit msb;
    @(posedge clk);
    cycle++;
    #3;
    if (tuning_ref[owner])
      therm = ramp_therm;
    else if (busy_ref[owner] && step_ref[owner] < 3) begin
      if (random_msb)
        msb = $urandom_range(1, 0);
      else
        msb = (cycle % 16) < duty[step_ref[owner]];
      therm = calibration_therm(msb);
    end else
      therm = random_therm();
  endtask

  task automatic set_duty(input int a, input int b, input int c);
    duty[0] = a;
    duty[1] = b;
    duty[2] = c;
  endtask

  task automatic run_cycles(input int count);
    repeat (count) next_cycle();
  endtask

  task automatic pulse_start(input int dut, input int length);
    start[dut] = 1;
    run_cycles(length);
    start[dut] = 0;
  endtask

  task automatic wait_calibration(input int dut);
    int guard = 0;
    while (busy_ref[dut] && guard < 60000) begin
      next_cycle();
      guard++;
    end
    run_cycles(2);
  endtask

  task automatic wait_tuning(input int dut);
    int guard = 0;
    while (tuning_ref[dut] && guard < 2000) begin
      next_cycle();
      guard++;
    end
  endtask

  task automatic restart(input bit new_speed);
    @(posedge clk);
    #3 rst_n = 0;
    run_cycles(2);
    speed = new_speed;
    run_cycles(2);
    rst_n = 1;
    run_cycles(4);
  endtask

  // Word for every code from fixed weights, checked against numbers worked by hand.
  task automatic check_words(input int w1, input int w0, input int top);
    logic [15:0] expected;
    for (int value = 0; value < 8; value++) begin
      @(posedge clk);
      #3 therm = thermometer(value);
      run_cycles(2);
      expected = 16'((value[2] ? 16384 : -16384) + (value[1] ? w1 : -w1) + (value[0] ? w0 : -w0));
      if (value == 7 && top != 0)
        expected = 16'(top);
      @(negedge clk);
      check(word[SHORT] === expected, $sformatf("word for code %0d is %0d, expected %0d",
                                                value, $signed(word[SHORT]), $signed(expected)));
    end
  endtask

  task automatic short_calibration(input int a, input int b, input int c,
                                   input int w1, input int w0, input int top);
    set_duty(a, b, c);
    pulse_start(SHORT, 4);
    check(busy[SHORT] === 1, "calibration did not start");
    wait_calibration(SHORT);
    check(w1_ref[SHORT] == w1 && w0_ref[SHORT] == w0,
          $sformatf("model weights %0d %0d, expected %0d %0d", w1_ref[SHORT], w0_ref[SHORT], w1, w0));
    check(short_ref.counts[0] == 4 * a && short_ref.counts[1] == 4 * b && short_ref.counts[2] == 4 * c,
          "model counts do not follow the duty cycles");
    check_words(w1, w0, top);
    run_cycles(50);
  endtask

  // Tuning of a ramp whose untrimmed k1 is ratio x 2.06: the code worked by hand,
  // and k1 after the trim within 5% of nominal. The weight steps follow on the
  // tuning capacitance, which is disconnected after them.
  task automatic tuning_case(input int dut, input real ratio, input int expected);
    real k1_error;
    owner = dut;
    ramp.ratio = ratio;
    set_duty(14, 6, 2);
    pulse_start(dut, 3);
    check(tuning_ref[dut] === 1 && busy[dut] === 1, "tuning did not start");
    wait_tuning(dut);
    run_cycles(1);
    k1_error = ratio / (0.82 + 0.06 * trim[dut]) - 1.0;
    check(trim[dut] === 3'(expected) && busy[dut] === 1,
          $sformatf("dut %0d speed %0d ratio %.2f: code %0d (sum %0d), expected %0d", dut, speed,
                    ratio, trim[dut], dut == SHORT ? short_ref.sum : low_reset_ref.sum, expected));
    check(bank_n[dut] === 0 && tune_cap[dut] === !speed, "tuning capacitance not kept for the weight steps");
    check(k1_error < 0.05 && k1_error > -0.05,
          $sformatf("k1 after tuning off by %.1f%%", 100 * k1_error));
    wait_calibration(dut);
    check(trim[dut] === 3'(expected), "trim changed by the weight steps");
    check(bank_n[dut] === speed && tune_cap[dut] === 0, "tuning capacitance still connected after the weight steps");
    check(w1_ref[dut] == 8192 && w0_ref[dut] == 4096, "weights after tuning");
    run_cycles(20);
  endtask

  // SEQUENCE
  int busy_edges;
  real k1_error, worst_error;

  initial begin
    void'($urandom(seed));

    // the tuning limits against those worked out from the capacitances
    for (int value = 0; value < 7; value++) begin
      check(short_dut.cal.LIMITS_FAST[13*value +: 13] == short_ref.sum_limit(value, 0)
            && short_dut.cal.LIMITS_SLOW[13*value +: 13] == short_ref.sum_limit(value, 1),
            $sformatf("limits for code %0d", value));
      check(low_reset_dut.cal.LIMITS_FAST[13*value +: 13] == low_reset_ref.sum_limit(value, 0)
            && low_reset_dut.cal.LIMITS_SLOW[13*value +: 13] == low_reset_ref.sum_limit(value, 1),
            $sformatf("limits for code %0d from reset code 0", value));
    end

    run_cycles(3);
    rst_n = 1;

    // encoder, code and word with nominal weights
    run_cycles(400);
    check_words(8192, 4096, 0);

    // calibration with nominal weights, then unequal weights in both orders
    short_calibration(14, 6, 2, 8192, 4096, 0);
    short_calibration(13, 6, 4, 7168, 2048, 0);
    short_calibration(12, 9, 2, 3072, 7168, 0);

    // full count in step A, and a word that saturates at code 7
    short_calibration(16, 6, 0, 10240, 6144, 32767);

    // a second start while busy is ignored
    set_duty(11, 7, 3);
    pulse_start(SHORT, 3);
    run_cycles(100);
    pulse_start(SHORT, 3);
    run_cycles(SHORT_SETTLE + (1 << SHORT_LOG2N));
    pulse_start(SHORT, 3);
    wait_calibration(SHORT);
    check(w1_ref[SHORT] == 4096 && w0_ref[SHORT] == 4096, "restarted calibration");
    run_cycles(20);

    // random MSB, counted by the model
    random_msb = 1;
    pulse_start(SHORT, 3);
    wait_calibration(SHORT);
    random_msb = 0;
    run_cycles(100);

    // start pulse during reset, and a level held across its release
    @(posedge clk);
    #3 rst_n = 0;
    run_cycles(3);
    check(word[SHORT] === 0 && code[SHORT] === 0 && busy[SHORT] === 0, "outputs in reset");
    pulse_start(SHORT, 3);
    run_cycles(3);
    start[SHORT] = 1;
    run_cycles(2);
    rst_n = 1;
    run_cycles(40);
    start[SHORT] = 0;
    run_cycles(10);
    check(busy[SHORT] === 0, "calibration started from reset");
    check_words(8192, 4096, 0);

    // reset in the middle of a calibration restores nominal weights
    set_duty(13, 6, 4);
    pulse_start(SHORT, 3);
    wait_tuning(SHORT);
    run_cycles(SHORT_SETTLE + (1 << SHORT_LOG2N) + 40);
    check(busy[SHORT] === 1, "calibration not running before reset");
    rst_n = 0;
    run_cycles(3);
    check(busy[SHORT] === 0 && seg[SHORT] === 0, "calibration survived reset");
    rst_n = 1;
    run_cycles(10);
    check_words(8192, 4096, 0);

    // TUNING AT BOTH SPEEDS
    // Nominal, fast and slow ramps, and two codes between, from reset code 3 and from reset code 0.
    for (int fast = 1; fast >= 0; fast--) begin
      restart(fast);
      tuning_case(SHORT, 1.00, 3);
      tuning_case(SHORT, 1.25, 7);
      tuning_case(SHORT, 0.82, 0);
      tuning_case(SHORT, 0.94, 2);
      tuning_case(SHORT, 1.12, 5);
      tuning_case(LOW_RESET, 1.00, 3);
      tuning_case(LOW_RESET, 1.25, 7);
      tuning_case(LOW_RESET, 0.82, 0);
    end
    // untrimmed k1 from 0.82 to 1.25 of nominal: trimmed within 4.1% (6% steps and the fit)
    for (int fast = 1; fast >= 0; fast--) begin
      restart(fast);
      owner = SHORT;
      worst_error = 0.0;
      for (int index = 0; index <= 86; index++) begin
        ramp.ratio = 0.82 + 0.005 * index;
        pulse_start(SHORT, 3);
        wait_tuning(SHORT);
        run_cycles(1);
        k1_error = ramp.ratio / (0.82 + 0.06 * trim[SHORT]) - 1.0;
        if (k1_error < 0.0)
          k1_error = -k1_error;
        if (k1_error > worst_error)
          worst_error = k1_error;
        @(posedge clk);
        #3 rst_n = 0;
        run_cycles(2);
        rst_n = 1;
        run_cycles(4);
      end
      check(worst_error < 0.041, $sformatf("speed %0d: trimmed k1 off by up to %.2f%%", speed,
                                           100 * worst_error));
    end
    owner = SHORT;
    ramp.ratio = 1.0;
    restart(1);

    // a ramp that never moves: the down ramp times out, the code stays defined and busy falls
    tuning_case(SHORT, 1.12, 5);
    // (busy rises at the third edge of the pulse, then 4 edges in reset, 128 down, 4 to release)
    ramp.frozen = 1;
    pulse_start(SHORT, 3);
    busy_edges = 0;
    while (busy[SHORT] === 1 && busy_edges < 1000) begin
      next_cycle();
      busy_edges++;
    end
    check(busy_edges == 136, $sformatf("frozen ramp held busy for %0d cycles", busy_edges));
    check(trim[SHORT] === 3'd3 && rst1[SHORT] === 0 && rst2[SHORT] === 0 && bank_n[SHORT] === 1,
          "state after a down time-out");
    check(w1_ref[SHORT] == 8192 && w0_ref[SHORT] == 4096, "weights after a down time-out");
    ramp.frozen = 0;
    run_cycles(20);

    // the top comparator never trips: the up ramp times out
    tuning_case(SHORT, 0.88, 1);
    ramp.top_stuck = 1;
    pulse_start(SHORT, 3);
    wait_calibration(SHORT);
    check(trim[SHORT] === 3'd3 && busy[SHORT] === 0, "state after an up time-out");
    ramp.top_stuck = 0;
    run_cycles(20);

    // CAL_START in the middle of tuning is ignored
    restart(0);
    ramp.ratio = 1.12;
    set_duty(14, 6, 2);
    pulse_start(SHORT, 3);
    run_cycles(40);
    check(tuning_ref[SHORT] === 1, "tuning not running at the second start");
    pulse_start(SHORT, 3);
    wait_calibration(SHORT);
    check(trim[SHORT] === 3'd5 && w1_ref[SHORT] == 8192, "tuning with a second start");

    // RST_N in the middle of tuning restores code 3 and opens the banks
    ramp.ratio = 0.82;
    pulse_start(SHORT, 3);
    run_cycles(60);
    check(tuning_ref[SHORT] === 1 && tune_cap[SHORT] === 1, "tuning not running before reset");
    @(posedge clk);
    #3 rst_n = 0;
    #5;
    check(trim[SHORT] === 3'd3 && busy[SHORT] === 0 && tune_cap[SHORT] === 0 && bank_n[SHORT] === 0
          && rst1[SHORT] === 1 && rst2[SHORT] === 1, "outputs in reset during tuning");
    run_cycles(3);
    rst_n = 1;
    run_cycles(10);
    check(trim[SHORT] === 3'd3 && busy[SHORT] === 0 && rst1[SHORT] === 0, "outputs after reset");
    tuning_case(SHORT, 0.82, 0);
    restart(1);

    // full length calibration, with 2^14 ones in step A
    owner = FULL;
    ramp.ratio = 1.0;
    set_duty(16, 5, 1);
    pulse_start(FULL, 3);
    check(busy[FULL] === 1, "full calibration did not start");
    wait_calibration(FULL);
    check(w1_ref[FULL] == 11264 && w0_ref[FULL] == 4096,
          $sformatf("full model weights %0d %0d", w1_ref[FULL], w0_ref[FULL]));
    check(full_ref.counts[0] == 16384, "full count in step A");
    check(trim[FULL] === 3'd3, "full tuning at nominal");
    run_cycles(200);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
