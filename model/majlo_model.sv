`timescale 1ns/1ps

module majlo_model #(
  parameter real OTA_GAIN = 16800.0,     // DC gain, V/V (about 84.5 dB)
  parameter real OTA_UGF_HZ = 49.0e6,    // unity-gain frequency into 1.5 pF
  parameter real OTA_SLEW = 14.5e6,      // V/s
  parameter real C1 = 8.0, CB = 1.0, CA_SMALL = 1.0, CA_LARGE = 7.0, CO = 8.0, CM = 3.0,  // unit counts (C_A = CA_SMALL, C_a = CA_LARGE)
  parameter real UNIT_F = 150e-15,
  parameter real CPX_F = 100e-15, CPJ_F = 30e-15,
  parameter real COX_F = 0.0,            // out to x, across the open s_ug
  parameter real VDD = 1.8,
  parameter real NOISE_UV = 0.0,         // input-referred rms noise of the estimate, added per sample
  parameter int  SEED = 1
) (
  input  logic clk,                      // 500 kHz sample clock, phase 1 follows clk high
  input  real  v_pd, v_set, v_ref,       // volts
  input  logic ladder_en, set_tap, pd_lo, pd_hi, az_sel, hi_sel,
  output real  out,                      // volts, valid at the end of phase 2
  output logic phase1,                   // the amplifier's phase 1, which clocks the sequencer
  output logic dout                      // the test comparator's latched decision
);

  localparam real PI = 3.141592653589793;

  // clock generator edges in ns, typical corner; every one can be overridden by a plusarg
  // (+sample_ns=, +reset_ns=, +j_open_ns=, +freeze_ns=, +phase1_start_ns=, after the clk rise, and
  // +d_open_ns=, +phase1_end_ns=, +phase2_start_ns=, after the clk fall)
  real sample_ns = 0.6;
  real reset_ns = 35.0;
  real j_open_ns = 359.0;
  real freeze_ns = 473.0;
  real phase1_start_ns = 484.0;
  real d_open_ns = 41.0;
  real phase1_end_ns = 46.0;
  real phase2_start_ns = 53.0;

  // the remaining parameters may be replaced at run time, so the bench needs no recompile per corner
  real gain = OTA_GAIN, ugf = OTA_UGF_HZ, slew = OTA_SLEW;
  real n_c1 = C1, n_cb = CB, n_ca_small = CA_SMALL, n_ca_large = CA_LARGE, n_co = CO, n_cm = CM;
  real unit = UNIT_F, cpx = CPX_F, cpj = CPJ_F, cox = COX_F, vdd = VDD, noise_uv = NOISE_UV;
  int  seed = SEED;

  // capacitances in farads
  real c_1, c_b, c_a_small, c_a_large, c_o, c_m;

  // reference levels and the ota's balance point
  real vcm_q, vcm_s, v_balance;

  // ladder taps from vref, in units of 200
  real t_ref, t_pdlo, t_set, t_pdhi, t_lo, t_hi;
  real set_in, pd_in;

  // island charges and node voltages
  real q_j, q_x, q_d;
  real v_x, v_j, out_reset, out_start1, out_phase1, out_phase2;

  // feedback factors and time constants
  real beta1, beta2, tau1, tau2;
  real phase1_length, phase2_length;

  // comparator state
  logic az_held, hi_held;
  real out_zero, threshold_zero, threshold;

  initial begin
    void'($value$plusargs("ota_gain=%f", gain));
    void'($value$plusargs("ota_ugf_hz=%f", ugf));
    void'($value$plusargs("ota_slew=%f", slew));
    void'($value$plusargs("c1=%f", n_c1));
    void'($value$plusargs("cb=%f", n_cb));
    void'($value$plusargs("ca_small=%f", n_ca_small));
    void'($value$plusargs("ca_large=%f", n_ca_large));
    void'($value$plusargs("co=%f", n_co));
    void'($value$plusargs("cm=%f", n_cm));
    void'($value$plusargs("unit_f=%f", unit));
    void'($value$plusargs("cpx_f=%f", cpx));
    void'($value$plusargs("cpj_f=%f", cpj));
    void'($value$plusargs("cox_f=%f", cox));
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("noise_uv=%f", noise_uv));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("j_open_ns=%f", j_open_ns));
    void'($value$plusargs("freeze_ns=%f", freeze_ns));
    void'($value$plusargs("phase1_start_ns=%f", phase1_start_ns));
    void'($value$plusargs("d_open_ns=%f", d_open_ns));
    void'($value$plusargs("phase1_end_ns=%f", phase1_end_ns));
    void'($value$plusargs("phase2_start_ns=%f", phase2_start_ns));
    void'($value$plusargs("sample_ns=%f", sample_ns));
    void'($value$plusargs("reset_ns=%f", reset_ns));

    c_1 = n_c1 * unit;
    c_b = n_cb * unit;
    c_a_small = n_ca_small * unit;
    c_a_large = n_ca_large * unit;
    c_o = n_co * unit;
    c_m = n_cm * unit;

    vcm_q = vdd / 2.0;
    vcm_s = vdd / 2.0;
    v_balance = vdd / 2.0;

    // phase 1: out through CB onto j, then through Co onto x (1/K)
    beta1 = c_b * c_o / ((c_1 + c_b + cpj) * (c_o + cpx) + c_o * cpx);
    // phase 2: out through CA onto the joined x and d
    beta2 = c_a_small / (c_a_small + c_a_large + c_o + cpx);
    tau1 = 1e9 / (2.0 * PI * ugf * beta1);
    tau2 = 1e9 / (2.0 * PI * ugf * beta2);
    phase1_length = 1000.0 + d_open_ns - phase1_start_ns;
    phase2_length = 1000.0 + sample_ns - phase2_start_ns;

    out = vcm_q;
    out_phase1 = vcm_q;
    out_phase2 = vcm_q;
    v_x = vcm_q;
    v_j = vcm_s;
    q_j = 0.0;
    q_x = 0.0;
    q_d = 0.0;
    phase1 = 1'b0;
    dout = 1'b0;
    az_held = 1'b0;
    hi_held = 1'b0;
    out_zero = vcm_q;
    threshold_zero = 0.0;
    threshold = 0.0;
  end

  // input steering
  // the string floats up to vref while its foot switch is off
  always @* begin
    t_ref = ladder_en ? v_ref * 25.0 / 200.0 : v_ref;
    t_pdlo = ladder_en ? v_ref * 82.0 / 200.0 : v_ref;
    t_set = ladder_en ? v_ref * 83.0 / 200.0 : v_ref;
    t_pdhi = ladder_en ? v_ref * 84.0 / 200.0 : v_ref;
    t_lo = ladder_en ? v_ref * 151.0 / 200.0 : v_ref;
    t_hi = ladder_en ? v_ref * 155.0 / 200.0 : v_ref;
    set_in = set_tap ? t_set : v_set;
    pd_in = pd_hi ? t_pdhi : (pd_lo ? t_pdlo : v_pd);
  end

  // ota: x settles where the output needs it, out = v_balance + A (vcm_q - x)
  function automatic real x_for(input real level);
    return vcm_q - (level - v_balance) / gain;
  endfunction

  // first-order settling over the phase, slew-limited while the step is larger than slew times tau
  function automatic real settle(input real start, input real final_level, input real length_ns, input real tau_ns);
    real step, linear, slewing_ns, left;
    step = final_level - start;
    linear = slew * tau_ns * 1e-9;
    if (step > linear || step < -linear) begin
      slewing_ns = ((step > 0.0 ? step : -step) - linear) / slew * 1e9;
      if (slewing_ns >= length_ns)
        return start + (step > 0.0 ? 1.0 : -1.0) * slew * length_ns * 1e-9;
      left = (step > 0.0 ? linear : -linear);
      return final_level - left * $exp(-(length_ns - slewing_ns) / tau_ns);
    end
    return final_level - step * $exp(-length_ns / tau_ns);
  endfunction

  function automatic real noise_sample();
    return $itor($dist_normal(seed, 0, 1000000)) * 1e-6 * noise_uv * 1e-6;
  endfunction

  // comparator decision on the output taken at the end of phase 2
  // equal capacitors on out and on the threshold, so the stage-1 gate moves by half their sum;
  // dout rises when the output fell by more than the threshold rose
  task automatic compare(input real level);
    if (az_held) begin
      out_zero = level;
      threshold_zero = threshold;
    end else if (ladder_en) begin
      dout = ((level - out_zero) + (threshold - threshold_zero)) < 0.0;
    end
  endtask

  // end of phase 2, reset and the freeze of x
  always @(posedge clk) begin
    #(sample_ns);
    compare(out);

    #(reset_ns - sample_ns);

    // reset: x, d and out in unity gain, j and r on vcm_s, s1 on set
    out_reset = vcm_q + (v_balance - vcm_q) / (1.0 + gain);
    out = out_reset;
    v_x = out_reset;

    // s_j opens: the charge of j is frozen against set
    #(j_open_ns - reset_ns);
    q_j = c_1 * (vcm_s - set_in) + c_b * (vcm_s - vcm_s) + c_o * (vcm_s - v_x) + cpj * vcm_s;

    // s_ug opens, the phase-2 loop holds x; s_dx opens and freezes x
    #(freeze_ns - j_open_ns);
    v_j = (q_j + c_o * v_x + c_1 * set_in + c_b * vcm_s) / (c_1 + c_b + c_o + cpj);
    q_x = c_o * (v_x - v_j) + cpx * v_x + cox * (v_x - out);

    #(phase1_start_ns - freeze_ns);
    phase1 = 1'b1;
    out_start1 = out;
    phase1_settle();
  end

  // phase 1: s1 on pd, r on out, d on vcm_s; j and x float
  // charge on x: (Co + Cpx + Cox) x - Co j - Cox out = q_x
  // charge on j: (C1 + CB + Co + Cpj) j - Co x - CB out = q_j + C1 pd
  task automatic phase1_settle();
    real c_j, m, a, rhs, final_level;
    c_j = c_1 + c_b + c_o + cpj;
    m = c_j * (c_o + cpx + cox) / c_o - c_o;
    a = vcm_q + v_balance / gain;
    rhs = q_j + c_1 * pd_in + c_j * q_x / c_o;
    final_level = (m * a - rhs) / (c_b + c_j * cox / c_o + m / gain);
    out_phase1 = settle(out_start1, final_level, phase1_length, tau1);
    out = out_phase1;
  endtask

  always @(negedge clk) begin
    // s_d_cm opens first: d keeps the phase-1 output on Ca and CA
    #(d_open_ns);
    if (phase1) begin
      phase1_settle();
      q_d = (c_a_large + c_a_small) * (vcm_s - out_phase1);
    end

    #(phase1_end_ns - d_open_ns);
    phase1 = 1'b0;

    // phase 2: s_dx joins d to x, r and j return to vcm_s, CA alone is the feedback
    // charge on x and d: (Co + Cpx + Cox + Ca + CA) x - (CA + Cox) out = q_x + q_d + (Co + Ca) vcm_s
    #(phase2_start_ns - phase1_end_ns);
    az_held = az_sel;
    hi_held = hi_sel;
    threshold = az_held ? t_ref : (hi_held ? t_hi : t_lo);
    phase2_settle();
  end

  task automatic phase2_settle();
    real c_x, a, rhs, final_level, gain_ideal;
    c_x = c_o + cpx + cox + c_a_large + c_a_small;
    a = vcm_q + v_balance / gain;
    rhs = q_x + q_d + (c_o + c_a_large) * vcm_s;
    final_level = (c_x * a - rhs) / (c_a_small + cox + c_x / gain);
    gain_ideal = (n_c1 / n_cb) * (n_ca_large + n_ca_small) / n_ca_small;
    out_phase2 = settle(out_phase1, final_level, phase2_length, tau2) + gain_ideal * noise_sample();
    out = out_phase2;
  endtask

endmodule
