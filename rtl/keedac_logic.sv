// Top of the modulator logic: encoder, calibration and output registers.
module keedac_logic #(
  parameter int SETTLE = 256,
  parameter int LOG2N  = 14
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
  output logic [2:0]  trim,
  output logic        rst_int1,
  output logic        rst_int2,
  output logic        cal_seg,
  output logic        cal_count
);

  logic [2:0]         count;
  logic               cal_active;
  logic [1:0]         low_bits;
  logic signed [15:0] weight1, weight0;

  keedac_encoder encoder (
    .therm (therm),
    .count (count)
  );

  keedac_cal #(
    .SETTLE (SETTLE),
    .LOG2N  (LOG2N)
  ) cal (
    .clk        (clk),
    .rst_n      (rst_n),
    .cal_start  (cal_start),
    .msb        (therm[3]),
    .cal_busy   (cal_busy),
    .cal_active (cal_active),
    .cal_count  (cal_count),
    .low_bits   (low_bits),
    .cal_seg    (cal_seg),
    .trim       (trim),
    .weight1    (weight1),
    .weight0    (weight0)
  );

  // DAC WORD
  // Combinational from the comparators, because the retiming latches take it
  // on the falling edge half a clock after the decision.
  assign dac = cal_active ? {therm[3], low_bits} : count;

  // RAW CODE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      code <= '0;
    else
      code <= count;

  // CORRECTED WORD
  keedac_correct correct (
    .clk     (clk),
    .rst_n   (rst_n),
    .code    (code),
    .weight1 (weight1),
    .weight0 (weight0),
    .word    (word)
  );

  // INTEGRATOR RESETS
  assign rst_int1 = !rst_n;
  assign rst_int2 = !rst_n;

  // SPEED is not used by the logic yet
  logic unused_speed;
  assign unused_speed = speed;

endmodule
