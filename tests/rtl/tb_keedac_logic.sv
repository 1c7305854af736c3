`timescale 1ns / 1ps

// REFERENCE MODEL
// Cycle model of the logic, written from the sequence rather than the RTL.
module keedac_reference #(
  parameter int SETTLE = 256,
  parameter int LOG2N  = 14
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cal_start,
  input  logic [6:0]  therm,
  output logic [2:0]  dac,
  output logic [2:0]  code,
  output logic [15:0] word,
  output logic        cal_busy,
  output int          step,          // 0 to 2 while busy
  output int          weight1,
  output int          weight0
);

  localparam int CYCLES = 1 << LOG2N;
  localparam int STEP_CYCLES = SETTLE + CYCLES;

  int  edges;                        // rising edges since calibration began
  int  counts [3];                   // MSB ones in steps A, B, C
  int  ones;
  bit  seen [3];                     // cal_start at the last three edges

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

  assign step = edges / STEP_CYCLES;

  always @*
    if (!cal_busy)
      dac = 3'(popcount(therm));
    else
      case (step)
        0:       dac = {therm[3], 2'b00};
        1:       dac = {therm[3], 2'b10};
        default: dac = {therm[3], 2'b11};
      endcase

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code     = 0;
      word     = 0;
      cal_busy = 0;
      edges    = 0;
      ones     = 0;
      weight1  = 8192;
      weight0  = 4096;
      seen[0]  = 1;
      seen[1]  = 1;
      seen[2]  = 1;
    end else begin
      word = 16'(corrected(code, weight1, weight0));
      code = 3'(popcount(therm));

      if (cal_busy) begin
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
        end
      end else if (seen[1] && !seen[2]) begin
        cal_busy = 1;
        edges    = 0;
        ones     = 0;
      end

      seen[2] = seen[1];
      seen[1] = seen[0];
      seen[0] = cal_start;
    end

endmodule


module tb_keedac_logic;

  localparam int PERIOD = 50;
  localparam int SHORT_SETTLE = 16;
  localparam int SHORT_LOG2N = 6;

  logic        clk = 0;
  logic        rst_n = 0;
  logic        speed = 1;
  logic        cal_start_short = 0;
  logic        cal_start_full = 0;
  logic [6:0]  therm = 0;

  int failures = 0;
  int cycle = 0;
  int seed = 20261219;

  // DEVICES UNDER TEST
  logic [2:0]  dac_short, code_short, trim_short, dac_full, code_full, trim_full;
  logic [15:0] word_short, word_full;
  logic        busy_short, seg_short, rst1_short, rst2_short;
  logic        busy_full, seg_full, rst1_full, rst2_full;

  keedac_logic #(.SETTLE(SHORT_SETTLE), .LOG2N(SHORT_LOG2N)) short_dut (
    .clk (clk), .rst_n (rst_n), .speed (speed), .cal_start (cal_start_short),
    .therm (therm), .dac (dac_short), .code (code_short), .word (word_short),
    .cal_busy (busy_short), .trim (trim_short), .rst_int1 (rst1_short),
    .rst_int2 (rst2_short), .cal_seg (seg_short), .cal_count ()
  );

  keedac_logic full_dut (
    .clk (clk), .rst_n (rst_n), .speed (speed), .cal_start (cal_start_full),
    .therm (therm), .dac (dac_full), .code (code_full), .word (word_full),
    .cal_busy (busy_full), .trim (trim_full), .rst_int1 (rst1_full),
    .rst_int2 (rst2_full), .cal_seg (seg_full), .cal_count ()
  );

  // MODELS
  logic [2:0]  dac_short_ref, code_short_ref, dac_full_ref, code_full_ref;
  logic [15:0] word_short_ref, word_full_ref;
  logic        busy_short_ref, busy_full_ref;
  int          step_short, step_full;
  int          w1_short, w0_short, w1_full, w0_full;

  keedac_reference #(.SETTLE(SHORT_SETTLE), .LOG2N(SHORT_LOG2N)) short_ref (
    .clk (clk), .rst_n (rst_n), .cal_start (cal_start_short), .therm (therm),
    .dac (dac_short_ref), .code (code_short_ref), .word (word_short_ref),
    .cal_busy (busy_short_ref), .step (step_short), .weight1 (w1_short),
    .weight0 (w0_short)
  );

  keedac_reference full_ref (
    .clk (clk), .rst_n (rst_n), .cal_start (cal_start_full), .therm (therm),
    .dac (dac_full_ref), .code (code_full_ref), .word (word_full_ref),
    .cal_busy (busy_full_ref), .step (step_full), .weight1 (w1_full),
    .weight0 (w0_full)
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
  always @(negedge clk) begin
    check(dac_short === dac_short_ref, $sformatf("short dac %b, expected %b", dac_short, dac_short_ref));
    check(code_short === code_short_ref, $sformatf("short code %0d, expected %0d", code_short, code_short_ref));
    check(word_short === word_short_ref, $sformatf("short word %0d, expected %0d",
                                                   $signed(word_short), $signed(word_short_ref)));
    check(busy_short === busy_short_ref, "short cal_busy");
    check(seg_short === busy_short_ref, "short cal_seg");
    check(trim_short === 3'd3, "short trim");
    check(rst1_short === !rst_n && rst2_short === !rst_n, "short integrator resets");

    check(dac_full === dac_full_ref, $sformatf("full dac %b, expected %b", dac_full, dac_full_ref));
    check(code_full === code_full_ref, "full code");
    check(word_full === word_full_ref, $sformatf("full word %0d, expected %0d",
                                                 $signed(word_full), $signed(word_full_ref)));
    check(busy_full === busy_full_ref, "full cal_busy");
    check(seg_full === busy_full_ref, "full cal_seg");
    check(trim_full === 3'd3, "full trim");
    check(rst1_full === !rst_n && rst2_full === !rst_n, "full integrator resets");
  end

  // STIMULUS
  int duty [3];                      // MSB ones per 16 cycles in steps A, B, C
  bit random_msb = 0;
  bit short_owns_msb = 1;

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
    int active_step;
    bit msb;
    @(posedge clk);
    cycle++;
    #3;
    active_step = short_owns_msb ? step_short : step_full;
    if ((short_owns_msb ? busy_short_ref : busy_full_ref) && active_step < 3) begin
      if (random_msb)
        msb = $urandom_range(1, 0);
      else
        msb = (cycle % 16) < duty[active_step];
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

  task automatic pulse_start(input bit full, input int length);
    if (full)
      cal_start_full = 1;
    else
      cal_start_short = 1;
    run_cycles(length);
    cal_start_full = 0;
    cal_start_short = 0;
  endtask

  task automatic wait_short_calibration();
    int guard = 0;
    while (busy_short_ref && guard < 10000) begin
      next_cycle();
      guard++;
    end
    run_cycles(2);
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
      check(word_short === expected, $sformatf("word for code %0d is %0d, expected %0d",
                                               value, $signed(word_short), $signed(expected)));
    end
  endtask

  task automatic short_calibration(input int a, input int b, input int c,
                                   input int w1, input int w0, input int top);
    set_duty(a, b, c);
    pulse_start(0, 4);
    check(busy_short === 1, "calibration did not start");
    wait_short_calibration();
    check(w1_short == w1 && w0_short == w0,
          $sformatf("model weights %0d %0d, expected %0d %0d", w1_short, w0_short, w1, w0));
    check(short_ref.counts[0] == 4 * a && short_ref.counts[1] == 4 * b && short_ref.counts[2] == 4 * c,
          "model counts do not follow the duty cycles");
    check_words(w1, w0, top);
    run_cycles(50);
  endtask

  // SEQUENCE
  initial begin
    void'($urandom(seed));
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
    pulse_start(0, 3);
    run_cycles(100);
    pulse_start(0, 3);
    run_cycles(SHORT_SETTLE + (1 << SHORT_LOG2N));
    pulse_start(0, 3);
    wait_short_calibration();
    check(w1_short == 4096 && w0_short == 4096, "restarted calibration");
    run_cycles(20);

    // random MSB, counted by the model
    random_msb = 1;
    pulse_start(0, 3);
    wait_short_calibration();
    random_msb = 0;
    run_cycles(100);

    // start pulse during reset, and a level held across its release
    @(posedge clk);
    #3 rst_n = 0;
    run_cycles(3);
    check(word_short === 0 && code_short === 0 && busy_short === 0, "outputs in reset");
    pulse_start(0, 3);
    run_cycles(3);
    cal_start_short = 1;
    run_cycles(2);
    rst_n = 1;
    run_cycles(40);
    cal_start_short = 0;
    run_cycles(10);
    check(busy_short === 0, "calibration started from reset");
    check_words(8192, 4096, 0);

    // reset in the middle of a calibration restores nominal weights
    set_duty(13, 6, 4);
    pulse_start(0, 3);
    run_cycles(SHORT_SETTLE + (1 << SHORT_LOG2N) + 40);
    check(busy_short === 1, "calibration not running before reset");
    rst_n = 0;
    run_cycles(3);
    check(busy_short === 0 && seg_short === 0, "calibration survived reset");
    rst_n = 1;
    run_cycles(10);
    check_words(8192, 4096, 0);

    // full length calibration, with 2^14 ones in step A
    short_owns_msb = 0;
    set_duty(16, 5, 1);
    pulse_start(1, 3);
    check(busy_full === 1, "full calibration did not start");
    for (int guard = 0; busy_full_ref && guard < 60000; guard++)
      next_cycle();
    run_cycles(4);
    check(w1_full == 11264 && w0_full == 4096,
          $sformatf("full model weights %0d %0d", w1_full, w0_full));
    check(full_ref.counts[0] == 16384, "full count in step A");
    run_cycles(200);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
