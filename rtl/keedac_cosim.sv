// Wrapper with one input and one output vector for d_cosim.
module keedac_cosim #(
  parameter int SETTLE     = 256,
  parameter int LOG2N      = 14,
  parameter int TRIM_RESET = 3
) (
  input  logic [10:0] in_vec,
  output logic [31:0] out_vec
);

  keedac_logic #(
    .SETTLE     (SETTLE),
    .LOG2N      (LOG2N),
    .TRIM_RESET (TRIM_RESET)
  ) logic_top (
    .therm     (in_vec[6:0]),
    .clk       (in_vec[7]),
    .rst_n     (in_vec[8]),
    .speed     (in_vec[9]),
    .cal_start (in_vec[10]),
    .dac       (out_vec[2:0]),
    .code      (out_vec[5:3]),
    .word      (out_vec[21:6]),
    .cal_busy  (out_vec[22]),
    .trim      (out_vec[25:23]),
    .rst_int1  (out_vec[26]),
    .rst_int2  (out_vec[27]),
    .cal_seg   (out_vec[28]),
    .cal_count (out_vec[29]),
    .bank_n    (out_vec[30]),
    .tune_cap  (out_vec[31])
  );

endmodule
