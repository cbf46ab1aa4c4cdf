Real-number model
=================

The model (model/majlo_model.sv, module majlo_model) is a real-number SystemVerilog description of the amplifier that Icarus runs (iverilog -g2012). It solves the charge on the floating islands at each switch edge of the clock generator, so the gain, the finite-gain error and the settling follow the capacitor counts and the OTA figures that it is given. The logic bench of the sequencer runs the production test around it.

Ports
-----

============ ========= ==========================================================
Port         Direction Description
============ ========= ==========================================================
clk          input     500 kHz sample clock, phase 1 follows clk high
v_pd, v_set  input     shunt voltages (real, V)
v_ref        input     ladder reference (real, V)
ladder_en    input     ladder on, taps at v_ref times tap/200
set_tap      input     set side on t_set
pd_lo, pd_hi input     pd side on t_pdlo or t_pdhi
az_sel       input     comparator auto-zero
hi_sel       input     high window tap
out          output    output (real, V), valid at the end of phase 2
phase1       output    the amplifier's phase 1, which clocks the sequencer
dout         output    latched comparator decision
============ ========= ==========================================================

Parameters
----------

Every parameter can also be replaced at run time by a plusarg of the same name in lower case (+ota_gain=, +c1=, +cpx_f=, +noise_uv= and so on). The defaults give a good die.

============== ========== ==========================================================
Parameter      Default    Meaning
============== ========== ==========================================================
OTA_GAIN       16800      DC gain of the OTA, V/V
OTA_UGF_HZ     49 MHz     unity-gain frequency into 1.5 pF
OTA_SLEW       14.5 V/us  slew rate
C1, CB         8, 1       first-step input and feedback capacitors, in units
CA_LARGE (Ca)  7          second-step sampling capacitor, in units
CA_SMALL (CA)  1          second-step feedback capacitor, in units
CO, CM         8, 3       offset-storage and deglitch capacitors, in units
UNIT_F         150 fF     unit capacitor
CPX_F, CPJ_F   100, 30 fF parasitic capacitance of x and j to ground
COX_F          0          capacitance from out to x
VDD            1.8 V      supply, vcm_q and vcm_s at VDD/2
NOISE_UV       0          input-referred rms noise added to each sample
SEED           1          seed of $dist_normal
============== ========== ==========================================================

The clock-generator edges are plusargs in ns. The defaults are the clkgen bench figures at tt.

================ ======= ===========================================
Plusarg          Default Edge
================ ======= ===========================================
sample_ns        1       out taken (pcmp falls), after the clk rise
reset_ns         9       s_ug closes, after the clk rise
j_open_ns        327     s_j opens, after the clk rise
freeze_ns        441     s_dx opens, after the clk rise
phase1_start_ns  453     phase 1 starts, after the clk rise
d_open_ns        2       s_d_cm opens, after the clk fall
phase1_end_ns    7       phase 1 ends, after the clk fall
phase2_start_ns  14      phase 2 starts, after the clk fall
================ ======= ===========================================

Equations
---------

The OTA is out = vdd/2 + A (vcm_q - x), and vcm_q = vcm_s = vdd/2. The capacitors are C1, CB, Ca, CA and Co in farads (count times UNIT_F). Cpx and Cpj are the parasitics of x and j to quiet nodes, Cox the capacitance from out to x (the open s_ug and the core's wiring), and Cj = C1 + CB + Co + Cpj.

Reset. x, d and out are joined in unity gain, so out = x = vcm_q + (vdd/2 - vcm_q)/(1 + A). When s_j opens, j keeps

    q_j = C1 (vcm_s - set) + Co (vcm_s - x) + Cpj vcm_s

and when s_dx opens, x keeps q_x = Co (x - j) + Cpx x + Cox (x - out). x is frozen at the reset level, because the phase-2 loop only holds it through the hold.

Phase 1. s1 is on pd and r on out, and j and x float:

    (Co + Cpx + Cox) x - Co j - Cox out = q_x
    Cj j - Co x - CB out = q_j + C1 pd

so out = (M a - q_j - C1 pd - Cj q_x / Co) / (CB + Cj Cox / Co + M / A), with M = Cj (Co + Cpx + Cox)/Co - Co and a = vcm_q + vdd/(2 A). When s_d_cm opens, d keeps q_d = (Ca + CA)(vcm_s - out).

Phase 2. s_dx joins d to x, and r and j return to vcm_s:

    (Co + Cpx + Cox + Ca + CA) x - (CA + Cox) out = q_x + q_d + (Co + Ca) vcm_s

With Cox = 0 the gain is (C1/CB)(Ca + CA)/CA, and its finite-gain error is (K + C_x2/CA)/A, with K = (1 + C1/CB + Cpj/CB)(1 + Cpx/Co) + Cpx/CB and C_x2 = Co + Cpx + Ca + CA. The phase-2 error is not stored on Co, because x is frozen at the reset level. With the default parameters the error is 27.3/A. Cox lowers the gain by about 1.9 % per fF, mostly in phase 1, where it stands beside CB multiplied by Cj/Co.

Settling. Each phase settles from the output level at its start with the time constant 1/(2 pi f_u beta), where beta is 1/K in phase 1 and CA/C_x2 in phase 2. A step larger than the slew rate times that time constant slews first. Phase 1 lasts from its start to the s_d_cm edge, and phase 2 from its start to the next clk rise plus sample_ns.

Noise. NOISE_UV times (C1/CB)(Ca + CA)/CA times a normal draw of $dist_normal is added to each phase-2 output. The noise bench estimates about 150 uV rms at 85 C. The model bench sets it to zero, because the transistor transient it is compared with is silent.

Test mode
---------

With ladder_en high the taps are v_ref times 25 (t_ref), 82 (t_pdlo), 83 (t_set), 84 (t_pdhi), 151 (t_lo) and 155 (t_hi) over 200. With ladder_en low the string floats up to v_ref. set is taken from t_set while set_tap is high, and pd from t_pdlo or t_pdhi while pd_lo or pd_hi is high.

az_sel and hi_sel are latched at the start of phase 2, which also moves the threshold to t_ref (auto-zero), t_lo or t_hi. At the end of a phase 2 with auto-zero, the comparator stores out and the threshold. At the end of any later phase 2 in test mode, dout is set when (out - out_zero) + (threshold - threshold_zero) is negative. The out and threshold capacitors are equal, so the output step is judged against the tap difference one to one, and dout high means that the step is larger than the window tap asks for.

Model bench
-----------

The bench ``model`` (benches/model.py) runs at each corner on the netlists that signoff gives it, with the core extracted in a sign-off run.

===================== ==============================================================================
Figure                Source
===================== ==============================================================================
c1_units to cm_units  mim units of each group in the core netlist, plus the wiring between its two nets, over the unit
unit_ff               a unit cap_mim_m3_1 in an ac run at the corner
cpx_ff                the whole capacitance of x in an ac run of the core with the switches on x (off, dummies on, as in both phases), less Co and cox
cox_ff                the wiring between the two ends of each switch from out to x in its own extracted cell, and the core's wiring from x to oa and out
cpj_ff                the wiring of j to nets that no capacitor group joins it to
ota_gain_db           DC gain of the core's OTA at the phase-1 swing (vdd/2 +- 48 mV) and the phase-2 swing (+-384 mV), weighted by K and C_x2/CA
ota_ugf_mhz           unity-gain frequency of the core's OTA into 1.5 pF
clock_*               the clock-generator edges of the transistor run
model_gain            fitted slope of the model on the transistor run's inputs
transistor_gain       fitted slope of the whole circuit over -6, -2, +2 and +6 mV after one sample at zero input
gain_diff_pct         model_gain against transistor_gain, in % (row model_agreement, within +-0.5 %)
model_gain_error_pct  model_gain against 64, in % (project row model_gain_error, within +-1 %)
===================== ==============================================================================

The transistor run is the transfer bench's circuit with the stair shortened to 11.1 us. The slew rate is left at its default, because no phase of the stair slews.
