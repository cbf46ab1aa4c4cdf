`timescale 1ns / 1ps

// d_cosim orders the ports of a module by its own rules, so the sequencer is reached
// through one input vector and one output vector, listed most significant bit first
module testmode_sequencer (
  input  logic [3:0] pins_in,
  output logic [7:0] pins_out
);

  majlo_sequencer #(.REPEAT_WIDTH(10)) sequencer (
    .clk       (pins_in[0]),
    .rst_n     (pins_in[1]),
    .test_en   (pins_in[2]),
    .dout      (pins_in[3]),
    .repeats   (10'd1),
    .ladder_en (pins_out[0]),
    .set_tap   (pins_out[1]),
    .pd_lo     (pins_out[2]),
    .pd_hi     (pins_out[3]),
    .az_sel    (pins_out[4]),
    .hi_sel    (pins_out[5]),
    .test_done (pins_out[6]),
    .test_pass (pins_out[7])
  );

endmodule
