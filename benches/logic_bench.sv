`timescale 1ns / 1ps

module logic_die #(
  parameter real GAIN_SCALE = 1.0,
  parameter real NOISE_UV = 0.0,
  parameter int  SEED = 1
) (
  input  logic clk, rst_n, test_en,
  input  logic [9:0] repeats,
  output logic test_done, test_pass
);

  logic ladder_en, set_tap, pd_lo, pd_hi, az_sel, hi_sel, phase1, dout;
  real out;

  // the gain is scaled through C1, so that the die keeps the model's own finite-gain error
  majlo_model #(.C1(8.0 * GAIN_SCALE), .NOISE_UV(NOISE_UV), .SEED(SEED)) model (
    .clk, .v_pd(0.5), .v_set(0.5), .v_ref(1.2),
    .ladder_en, .set_tap, .pd_lo, .pd_hi, .az_sel, .hi_sel,
    .out, .phase1, .dout
  );

  majlo_sequencer sequencer (
    .clk(phase1), .rst_n, .test_en, .dout, .repeats,
    .ladder_en, .set_tap, .pd_lo, .pd_hi, .az_sel, .hi_sel,
    .test_done, .test_pass
  );

endmodule

module logic_bench;

  localparam int SEEDS = 20;
  localparam int MAJORITY = 31;
  localparam real NOISE_UV = 166.0;
  localparam real LOW_DIE = 62.0 / 64.0;
  localparam real HIGH_DIE = 66.0 / 64.0;

  logic clk = 1'b0;
  logic rst_n;
  logic test_en = 1'b0;
  logic restart_en = 1'b0;
  int failures = 0;

  always #1000 clk = !clk;

  initial begin
    rst_n = 1'b0;
    #500 rst_n = 1'b1;
  end

  task automatic check(input string name, input logic condition);
    if (condition) $display("pass  %s", name);
    else begin
      $display("FAIL  %s", name);
      failures++;
    end
  endtask

  // dies without noise
  logic good_done, good_pass, good_many_done, good_many_pass;
  logic low_done, low_pass, high_done, high_pass;
  logic_die good (.clk, .rst_n, .test_en, .repeats(10'd1), .test_done(good_done), .test_pass(good_pass));
  logic_die good_many (.clk, .rst_n, .test_en, .repeats(10'(MAJORITY)), .test_done(good_many_done), .test_pass(good_many_pass));
  logic_die #(.GAIN_SCALE(LOW_DIE)) low (.clk, .rst_n, .test_en, .repeats(10'd1), .test_done(low_done), .test_pass(low_pass));
  logic_die #(.GAIN_SCALE(HIGH_DIE)) high (.clk, .rst_n, .test_en, .repeats(10'd1), .test_done(high_done), .test_pass(high_pass));

  // noisy dies, one comparison per check and the repeated majority
  logic [SEEDS-1:0] single_done, single_pass, majority_done, majority_pass;
  logic [4:0] noisy_low_done, noisy_low_pass, noisy_high_done, noisy_high_pass;
  for (genvar i = 0; i < SEEDS; i++) begin : noisy
    logic_die #(.NOISE_UV(NOISE_UV), .SEED(100 + i)) single (.clk, .rst_n, .test_en, .repeats(10'd1),
      .test_done(single_done[i]), .test_pass(single_pass[i]));
    logic_die #(.NOISE_UV(NOISE_UV), .SEED(200 + i)) majority (.clk, .rst_n, .test_en, .repeats(10'(MAJORITY)),
      .test_done(majority_done[i]), .test_pass(majority_pass[i]));
  end
  for (genvar i = 0; i < 5; i++) begin : edge_dies
    logic_die #(.GAIN_SCALE(LOW_DIE), .NOISE_UV(NOISE_UV), .SEED(300 + i)) low (.clk, .rst_n, .test_en,
      .repeats(10'(MAJORITY)), .test_done(noisy_low_done[i]), .test_pass(noisy_low_pass[i]));
    logic_die #(.GAIN_SCALE(HIGH_DIE), .NOISE_UV(NOISE_UV), .SEED(400 + i)) high (.clk, .rst_n, .test_en,
      .repeats(10'(MAJORITY)), .test_done(noisy_high_done[i]), .test_pass(noisy_high_pass[i]));
  end

  // good die whose test_en is dropped inside the high check and raised again
  logic restart_done, restart_pass;
  logic_die restart (.clk, .rst_n, .test_en(restart_en), .repeats(10'd3), .test_done(restart_done), .test_pass(restart_pass));

  // sequencer with a scripted comparator, for the majority rule itself
  logic scripted_clk = 1'b0, scripted_en = 1'b0, scripted_dout = 1'b0;
  logic [9:0] scripted_repeats = 10'd5;
  logic [9:0] scripted_pattern;
  logic scripted_ladder, scripted_set, scripted_lo, scripted_hi, scripted_az, scripted_hi_sel;
  logic scripted_done, scripted_pass;
  int comparison = 0;
  majlo_sequencer scripted (
    .clk(scripted_clk), .rst_n, .test_en(scripted_en), .dout(scripted_dout), .repeats(scripted_repeats),
    .ladder_en(scripted_ladder), .set_tap(scripted_set), .pd_lo(scripted_lo), .pd_hi(scripted_hi),
    .az_sel(scripted_az), .hi_sel(scripted_hi_sel), .test_done(scripted_done), .test_pass(scripted_pass)
  );
  always #1000 scripted_clk = !scripted_clk;
  always @(posedge scripted_hi) begin
    scripted_dout = scripted_pattern[comparison];
    comparison++;
  end

  // timing rules, watched on the good die
  int edges_to_done = 0, zeroes = 0, rule_breaks = 0;
  always @(posedge good.phase1) begin
    if (good.ladder_en && !good_done) edges_to_done++;
    if (good.pd_lo && good.pd_hi) rule_breaks++;
  end
  always @(posedge good.az_sel) zeroes++;
  always @(good.az_sel or good.pd_lo or good.pd_hi or good.ladder_en or good.hi_sel)
    if (rst_n && !good.phase1) rule_breaks++;
  always @(good.set_tap)
    if (rst_n && good.phase1) rule_breaks++;

  task automatic wait_samples(input int samples);
    repeat (samples) @(posedge clk);
  endtask

  task automatic scripted_run(input string name, input logic [9:0] pattern, input logic expected);
    scripted_pattern = pattern;
    comparison = 0;
    scripted_en = 1'b1;
    fork
      @(posedge scripted_done);
      wait_samples(6 * scripted_repeats + 20);
    join_any
    disable fork;
    check({name, ", verdict given"}, scripted_done === 1'b1);
    check({name, ", verdict"}, scripted_pass === expected);
    check({name, ", two comparisons a repeat"}, comparison == 2 * scripted_repeats);
    scripted_en = 1'b0;
    wait_samples(3);
    check({name, ", returns to normal operation"},
      {scripted_ladder, scripted_set, scripted_lo, scripted_hi, scripted_az, scripted_hi_sel, scripted_done, scripted_pass} === 8'b0);
  endtask

  int single_passes, majority_passes;
  real single_rate, majority_rate;

  initial begin
    #3500 test_en = 1'b1;
    restart_en = 1'b1;

    fork
      wait (&majority_done && &single_done && good_done && good_many_done && low_done && high_done
            && &noisy_low_done && &noisy_high_done);
      wait_samples(6 * MAJORITY + 40);
    join_any
    disable fork;

    check("good die passes", good_done === 1'b1 && good_pass === 1'b1);
    check("good die passes with the repeated majority", good_many_done === 1'b1 && good_many_pass === 1'b1);
    check("die at 62/64 of the gain fails", low_done === 1'b1 && low_pass === 1'b0);
    check("die at 66/64 of the gain fails", high_done === 1'b1 && high_pass === 1'b0);
    check("noisy dies at 62/64 fail", &noisy_low_done === 1'b1 && |noisy_low_pass === 1'b0);
    check("noisy dies at 66/64 fail", &noisy_high_done === 1'b1 && |noisy_high_pass === 1'b0);
    check("every noisy die gives a verdict", &single_done === 1'b1 && &majority_done === 1'b1);
    check("verdict eight phase-1 edges after the ladder", edges_to_done == 8);
    check("two auto-zero cycles", zeroes == 2);
    check("selects move in phase 1, set_tap at the phase-2 start, one pd tap at a time", rule_breaks == 0);

    single_passes = $countones(single_pass);
    majority_passes = $countones(majority_pass);
    single_rate = single_passes / real'(SEEDS);
    majority_rate = majority_passes / real'(SEEDS);
    $display("noise_uv = %0.1f", NOISE_UV);
    $display("single_pass_rate = %0.3f", single_rate);
    $display("majority_pass_rate = %0.3f", majority_rate);
    check("majority holds at least 0.9 of good dies", majority_rate >= 0.9);
    check("majority passes more good dies than one comparison", majority_rate > single_rate);

    // majority rule: low check sees dout high for a pass, the high check dout low
    scripted_run("3 of 5 low and 3 of 5 high", 10'b00101_10101, 1'b1);
    scripted_run("3 of 5 low and 2 of 5 high", 10'b10101_10101, 1'b0);
    scripted_run("2 of 5 low and 5 of 5 high", 10'b00000_00101, 1'b0);
    scripted_repeats = 10'd4;
    scripted_run("2 of 4 low, a tie, and 4 of 4 high", 10'b00_0000_0011, 1'b0);
    scripted_run("4 of 4 low and 2 of 4 high, a tie", 10'b00_0011_1111, 1'b0);

    $display("failures = %0d", failures);
    $finish;
  end

  // restart: drop test_en in the second auto-zero, then raise it again
  initial begin
    wait (restart.sequencer.hi_sel === 1'b1);
    @(posedge restart.phase1);
    restart_en = 1'b0;
    wait_samples(2);
    check("test_en dropped returns to normal operation",
      {restart.ladder_en, restart.set_tap, restart.pd_lo, restart.pd_hi, restart.az_sel, restart.hi_sel,
       restart_done, restart_pass} === 8'b0);
    restart_en = 1'b1;
    fork
      @(posedge restart_done);
      wait_samples(6 * 3 + 20);
    join_any
    disable fork;
    check("restarted test passes", restart_done === 1'b1 && restart_pass === 1'b1);
  end

endmodule
