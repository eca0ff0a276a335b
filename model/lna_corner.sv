// masthead-lna model at one corner

`timescale 1ps/1fs

module lna_corner #(
  parameter real SAMPLE_RATE_HZ = 4.224e9,
  parameter integer SEED = 1
) (
  input logic en,
  input logic [1:0] band,
  input real in_i,
  input real in_q,
  output real out_i,
  output real out_q
);

  // Take the corner's parameters from the file that the model bench writes
  `include "lna_corner.svh"

  lna #(
    .SAMPLE_RATE_HZ(SAMPLE_RATE_HZ),
    .GAIN_DB_1(GAIN_DB_1),
    .GAIN_DB_2(GAIN_DB_2),
    .GAIN_DB_3(GAIN_DB_3),
    .PHASE_DEG_1(PHASE_DEG_1),
    .PHASE_DEG_2(PHASE_DEG_2),
    .PHASE_DEG_3(PHASE_DEG_3),
    .DELAY_PS_1(DELAY_PS_1),
    .DELAY_PS_2(DELAY_PS_2),
    .DELAY_PS_3(DELAY_PS_3),
    .NF_DB_1(NF_DB_1),
    .NF_DB_2(NF_DB_2),
    .NF_DB_3(NF_DB_3),
    .IIP3_DBM(IIP3_DBM),
    .ENABLE_DELAY_NS(ENABLE_DELAY_NS),
    .ENABLE_TAU_NS(ENABLE_TAU_NS),
    .SEED(SEED)
  ) amplifier (
    .en(en),
    .band(band),
    .in_i(in_i),
    .in_q(in_q),
    .out_i(out_i),
    .out_q(out_q)
  );

endmodule
