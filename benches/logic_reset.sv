`timescale 1ns / 1ps

module logic_reset;

  logic clk, rst_n, test_en, dout;
  logic [9:0] repeats = 10'd2;
  logic ladder_en, set_tap, pd_lo, pd_hi, az_sel, hi_sel, test_done, test_pass;
  logic [7:0] outputs;
  int unknowns = 0;

  majlo_sequencer sequencer (.*);

  assign outputs = {ladder_en, set_tap, pd_lo, pd_hi, az_sel, hi_sel, test_done, test_pass};

  task automatic count(input string when);
    for (int i = 0; i < 8; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknowns++;
    $display("%s: outputs %b", when, outputs);
  endtask

  task automatic cycle(input int samples);
    repeat (samples) begin
      #1000 clk = 1'b1;
      #1000 clk = 1'b0;
    end
  endtask

  initial begin
    // reset with no clock edge and every other input unknown
    #100 rst_n = 1'b0;
    #100 count("reset, no clock");

    // released with test_en low: the outputs stay known while dout is unknown
    test_en = 1'b0;
    clk = 1'b0;
    #100 rst_n = 1'b1;
    cycle(3);
    count("released, test_en low");

    // reset inside a sequence acts at once
    dout = 1'b1;
    test_en = 1'b1;
    cycle(9);
    count("inside a sequence");
    #300 rst_n = 1'b0;
    #10 count("reset inside a sequence");
    rst_n = 1'b1;
    test_en = 1'b0;
    cycle(2);
    count("released after the sequence");

    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
