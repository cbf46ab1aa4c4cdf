`timescale 1ns/1ps

module majlo_model #(
  parameter real OTA_GAIN = 16800.0,
  parameter real OTA_UGF_HZ = 49.0e6,
  parameter real OTA_SLEW = 14.5e6,
  parameter real C1 = 8.0, CB = 1.0, CA_SMALL = 1.0, CA_LARGE = 7.0, CO = 8.0, CM = 3.0,
  parameter real UNIT_F = 150e-15,
  parameter real CPX_F = 100e-15, CPJ_F = 30e-15,
  parameter real VDD = 1.8,
  parameter real NOISE_UV = 0.0,
  parameter int  SEED = 1
) (
  input  logic clk,
  input  real  v_pd, v_set, v_ref,
  input  logic ladder_en, set_tap, pd_lo, pd_hi, az_sel, hi_sel,
  output real  out,
  output logic phase1,
  output logic dout
);

  // ideal placeholder until the charge equations are in
  initial begin
    out = VDD / 2.0;
    phase1 = 1'b0;
    dout = 1'b0;
  end

  always @(clk) phase1 = clk;

  always @(negedge clk) out = VDD / 2.0 + 64.0 * (v_set - v_pd);

endmodule
