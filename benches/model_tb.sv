`timescale 1ns/1ps

module model_tb;

  logic clk = 1'b0;
  real v_pd = 0.5, v_set = 0.5, v_ref = 1.2;
  real out;
  logic phase1, dout;
  logic ladder_en = 1'b0, set_tap = 1'b0, pd_lo = 1'b0, pd_hi = 1'b0, az_sel = 1'b0, hi_sel = 1'b0;

  majlo_model dut (.*);

  // the transistor bench's clock: first rise at 1 us, 2 us period
  initial begin
    #1000;
    forever begin
      clk = 1'b1;
      #1000;
      clk = 1'b0;
      #1000;
    end
  end

  // sample k takes its inputs at 0.5 + 2k us, as the current steps of the transistor bench,
  // and its output is read 2 ns after the clk rise at 3 + 2k us, before the reset
  string stimulus;
  int file, count, rows;
  int samples [$];
  real set_values [$], pd_values [$];
  int sample;
  real set_value, pd_value;

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus)) begin
      $display("error: no +stimulus file");
      $fatal(1);
    end
    file = $fopen(stimulus, "r");
    if (file == 0) begin
      $display("error: cannot open %s", stimulus);
      $fatal(1);
    end
    while (!$feof(file)) begin
      count = $fscanf(file, "input %d %f %f\n", sample, set_value, pd_value);
      if (count != 3 || (samples.size() > 0 && sample <= samples[$])) begin
        $display("error: %s is not a list of 'input k set pd' rows in rising k", stimulus);
        $fatal(1);
      end
      samples.push_back(sample);
      set_values.push_back(set_value);
      pd_values.push_back(pd_value);
    end
    rows = samples.size();
    if (rows == 0) begin
      $display("error: %s holds no inputs", stimulus);
      $fatal(1);
    end

    fork
      for (int k = 0; k < rows; k++) begin
        #(500.0 + 2000.0 * samples[k] - $realtime);
        v_set = set_values[k];
        v_pd = pd_values[k];
      end
      for (int k = 0; k < rows; k++) begin
        #(3002.0 + 2000.0 * samples[k] - $realtime);
        $display("sample %0d %.9f %.9f %.9f", samples[k], set_values[k], pd_values[k], out);
      end
    join
    $finish;
  end

endmodule
