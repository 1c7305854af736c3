// Top of the modulator logic: encoder, calibration and output registers.
module keedac_logic #(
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
  output logic [2:0]  trim,
  output logic        rst_int1,
  output logic        rst_int2,
  output logic        cal_seg,
  output logic        cal_count,
  output logic        bank_n,
  output logic        tune_cap
);

  logic [2:0]         count;
  logic               cal_active, tune_active, tune_up, tune_banks;
  logic               hold_int1, hold_int2;
  logic [1:0]         low_bits;
  logic signed [15:0] weight1, weight0;

  keedac_encoder encoder (
    .therm (therm),
    .count (count)
  );

  keedac_cal #(
    .SETTLE     (SETTLE),
    .LOG2N      (LOG2N),
    .TRIM_RESET (TRIM_RESET)
  ) cal (
    .clk         (clk),
    .rst_n       (rst_n),
    .speed       (speed),
    .cal_start   (cal_start),
    .count       (count),
    .msb         (therm[3]),
    .cal_busy    (cal_busy),
    .cal_active  (cal_active),
    .cal_count   (cal_count),
    .low_bits    (low_bits),
    .cal_seg     (cal_seg),
    .tune_active (tune_active),
    .tune_up     (tune_up),
    .tune_banks  (tune_banks),
    .hold_int1   (hold_int1),
    .hold_int2   (hold_int2),
    .trim        (trim),
    .weight1     (weight1),
    .weight0     (weight0)
  );

  // DAC WORD
  // Combinational from the comparators, because the retiming latches take it
  // on the falling edge half a clock after the decision. The tuning ramp runs
  // at level +1 (code 4) down and -1 (code 3) up.
  assign dac = tune_active ? (tune_up ? 3'b011 : 3'b100) :
               cal_active  ? {therm[3], low_bits} : count;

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

  // INTEGRATOR CONTROLS
  // bank_n is low for the 3x bank of C1: always at SPEED low, and during tuning
  // and the weight steps at SPEED high. The tuning capacitor is used at SPEED low only.
  assign rst_int1 = !rst_n || hold_int1;
  assign rst_int2 = !rst_n || hold_int2;
  assign bank_n   = speed && !tune_banks;
  assign tune_cap = !speed && tune_banks;

endmodule
