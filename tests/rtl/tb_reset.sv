`timescale 1ns / 1ps

module tb_reset;

  localparam int PERIOD = 50;

  logic        clk = 0;
  logic        rst_n = 1;
  logic        speed = 1;
  logic        cal_start = 0;
  logic [6:0]  therm = 7'b0000111;

  logic [2:0]  dac, code, trim;
  logic [15:0] word;
  logic        cal_busy, rst_int1, rst_int2, cal_seg, cal_count, bank_n, tune_cap;
  logic [31:0] out_vec;

  int unknown = 0;

  keedac_logic dut (
    .clk (clk), .rst_n (rst_n), .speed (speed), .cal_start (cal_start),
    .therm (therm), .dac (dac), .code (code), .word (word),
    .cal_busy (cal_busy), .trim (trim), .rst_int1 (rst_int1),
    .rst_int2 (rst_int2), .cal_seg (cal_seg), .cal_count (cal_count),
    .bank_n (bank_n), .tune_cap (tune_cap)
  );

  keedac_cosim cosim (
    .in_vec  ({cal_start, speed, rst_n, clk, therm}),
    .out_vec (out_vec)
  );

  function automatic int unknown_bits(input logic [63:0] bits, input int width);
    unknown_bits = 0;
    for (int k = 0; k < width; k++)
      if ($isunknown(bits[k]))
        unknown_bits++;
  endfunction

  // Every output bit of both tops, in one place.
  task automatic count_unknown(input string when);
    int found;
    found = unknown_bits(64'(dac), 3) + unknown_bits(64'(code), 3)
          + unknown_bits(64'(word), 16) + unknown_bits(64'(cal_busy), 1)
          + unknown_bits(64'(trim), 3) + unknown_bits(64'(rst_int1), 1)
          + unknown_bits(64'(rst_int2), 1) + unknown_bits(64'(cal_seg), 1)
          + unknown_bits(64'(cal_count), 1) + unknown_bits(64'(bank_n), 1)
          + unknown_bits(64'(tune_cap), 1)
          + unknown_bits(64'(out_vec), 32);
    if (found != 0)
      $display("%0d unknown output bits %s", found, when);
    unknown += found;
  endtask

  // The clock is held still until reset is asserted, so that every flop is
  // still unknown when reset arrives.
  initial begin
    #10 rst_n = 0;
    #10 count_unknown("in reset before any clock");

    repeat (4) begin
      #(PERIOD / 2) clk = 1;
      #(PERIOD / 2) clk = 0;
    end
    count_unknown("in reset with the clock running");

    rst_n = 1;
    repeat (8) begin
      #(PERIOD / 2) clk = 1;
      #3 therm = {therm[5:0], !therm[6]};
      #(PERIOD / 2 - 3) clk = 0;
    end
    count_unknown("after reset is released");

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
