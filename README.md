# Majlo

Majlo is the monitor-photodiode error amplifier of a laser-power control loop, built at transistor level on sky130A. It amplifies v(set) - v(pd) by 64 and presents the result around mid-supply once per 2 us sample:

    out = vdd/2 + 64 (v(set) - v(pd))      valid at the falling edge of phase 2

The gain is two capacitor ratios of 8 in one switched-capacitor stage, in the gain- and offset-compensated two-step form (Lin, Edwards and Shamma, "Area-efficient switched capacitor non-filtering circuits: sum-gain amplifiers", section 5). One folded-cascode OTA with gain-boosted cascodes is used twice per sample. Phase 1 amplifies the input by C1/CB and samples the result on Ca and CA. Phase 2 moves that charge onto CA alone for the second factor of 8. The offset-storage capacitor Co keeps the OTA offset and most of its finite-gain error out of the result. After out has been taken at the clock rise, a reset joins x, d and out in unity gain, which restores the charge on x after an overload. s_j then opens, then s_ug, and after a hold of at least 40 ns s_dx opens last, so x is frozen in the narrow phase-2 loop with its low noise. A production test mode switches ladder taps into the input and judges the output step with an auto-zeroed comparator.

## Block diagram

    set --[shunt 10k]--+                     +---------------- core ----------------+
    pd  --[shunt 10k]--+-- s_set / s_pd -- s1 -- C1 (8) -- j -- Co (8) -- x -- OTA --+-- out
                       |   (test steering)   |   CB (1) j-r, Ca (7) d-r, CA (1) d-out  |
                       |                     |   Cm (3) r-out, OTA output oa joined to out above the core |
    vref --[ladder]----+                     +----------------------------------------+
                 |                    switches s_j, s_r_out, s_r_cm, s_d_cm, s_dx, s_ug
                 +-- window taps --> testcmp (auto-zeroed) <-- out           --> dout
    clk --> clkgen --> p1, p1e, p2, pj, pdx, pug, pcmp and complements
    vcm_gen --> vcm_q (OTA input only), vcm_s (every switch return)

The schematic of each leaf cell is drawn in xschem, and its layout by its own Magic script under layout/. The last column says how the whole circuit's rows simulate the cell.

| Cell | Schematic | Contents | Layout | In the whole circuit |
|---|---|---|---|---|
| ota | drawn | single-ended folded cascode, gain-boosted cascodes, cascode bias from the 10 uA ibias, filtered cascode references | layout/ota.tcl, 92 x 125 um | extracted, as part of the core |
| cap_array | typed (tools/mkcaparray.py) | C1 8, CB 1, Ca 7, CA 1, Co 8 and Cm 3 units of 150 fF cap_mim_m3_1, one instance each, with 28 dummies | layout/cap_array.tcl, common centroid in a ring of dummies, 125 x 90 um | extracted, as part of the core |
| sw_phase, sw_j, sw_d_dummy, sw_ug, sw_ug_dummy, sw_dx, sw_dx_dummy | drawn | low-threshold CMOS transmission gates, one fixed-size cell per size of the amplifier's switches | layout/sw_*.tcl with layout/switch.tcl, 31 to 56 um2 each | extracted |
| shunts | drawn | the matched 10 kohm res_high_po pair, four units each | layout/shunts.tcl, one row abba abba with a dummy at each end, 48 x 37 um | extracted |
| vcm_gen | drawn | vcm_q divider (about 1.15 Mohm) decoupled by 20 pF of MIM to vdd and 20 pF to vss, vcm_s divider (3.8 kohm) with 10 pF of MOS to vss | layout/vcm_gen.tcl, vcm_q inside a vss ring, 152 x 236 um | extracted |
| ladder | typed (tools/mkladder.py) | 200 unit resistances of res_high_po (W=12.5 L=8) from vref; units 82 to 85 around the step each 16 units in four parallel strings (260 instances), enabled in test mode | layout/ladder.tcl, the four large groups on one centroid, 260 x 270 um | extracted |
| clkgen | drawn | cross-coupled NOR non-overlap generator, an RC ramp pair that ends the reset, delay chains for the s_j lead and the hold, and a delayed copy of clk for the reset and phase 1, so that out holds after the clock rise | layout/clkgen.tcl, DRC clean and LVS matched, 187 x 205 um | schematic: the drawing's wiring load misses its timing rows (signoff/pending) |
| testcmp | drawn | three-stage auto-zeroed inverter comparator with its threshold mux and output latch, powered in test mode | layout/testcmp.tcl, DRC clean and LVS matched, 97 x 127 um | schematic: the drawn comparator misses comparator_error at three corners (signoff/pending) |
| core | SPICE | ota and cap_array, placed and wired by layout/core.tcl, 209 x 125 um | | extracted |
| amp | SPICE | core, phase switches and test-mode steering | | |
| sequencer | SystemVerilog | production-test steps and the majority verdict (rtl/majlo_sequencer.sv), placed and routed by the stock OpenROAD flow (flow/) | | RTL in Icarus through d_cosim |
| model | SystemVerilog | real-number model from the charge equations (model/majlo_model.sv), parameters from block runs at the same corner | | |
| majlo | SPICE | the top level | | |

## Results

The figures come from `signoff sim` runs of each bench at the four corners, one bench a run, on commit 360b359 for the transfer, offset, testmode and model benches and the comparator's block rows, and on commit 977ee90 for the loop and noise benches, the extracted core's loop and the switch, ladder and loop block rows, whose cells did not change between the two. The OTA, clock generator and vcm_gen rows and the logic and flow figures are from the clean-clone run of .ci/run at commit 33f8ae6, and those cells, the sequencer and the flow have not changed since. In signoff/majlo.toml the core (ota and cap_array with their wiring) is drawn by layout/core.tcl, extracted by Magic with its coupling capacitances, and simulated in place of its schematic in every row. The other cells are simulated from their schematics, which signoff marks as "met on the schematic". The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, -40 C), with high resistance and capacitance at ss and low at ff. Nothing is signed off while an item of signoff/pending fails: signoff/majlo.toml and signoff/blocks.toml have none left, and signoff/majlo_core.toml keeps core_phase_margin, whose reason starts with 'tool:'.

### Specification rows

| Row | Limit | Figure | Bench, corner | Status |
|---|---|---|---|---|
| function_typ | worst error at most 1 % of 384 mV | 0.253 % | transfer, tt | met, extracted core |
| function | the same at every corner | 0.654 % (0.202 to 0.654 %) | transfer, ss_cold worst | met, extracted core; above the design review's aim of 0.6 % |
| gain_error | within +-1 %, extracted core | +0.250 % (-0.176 to +0.250 %) | transfer, ff_cold worst | met, extracted core |
| offset | within +-2 mV, mean +- 3 sigma | -0.85 to +0.52 mV | offset, ss_cold, 30 samples | met, extracted core |
| offset_stretch | within +-1 mV | -0.85 to +0.52 mV | offset, ss_cold, 30 samples | met (stretch) |
| noise | at most 250 uV rms, an estimate | 161 uV (140 to 161 uV) | noise at 85 C, ff_cold worst | met, extracted core; an estimate from .noise |
| phase_margin | at least 60 deg | 67.4 deg (67.4 to 82.9 deg) | loop, ss_cold worst | met, extracted core |
| test_step | within +-2 % | -0.588 % (-0.588 to +0.355 %) | testmode, ss_hot worst | met, extracted core |
| power | at most 0.55 mW at tt | 0.459 mW | transfer, tt | met |
| test_verdict | the sequencer reports pass | pass at the four corners | testmode with the sequencer in Icarus (d_cosim) | met |
| model_agreement | within +-0.5 % | +0.376 % (+0.090 to +0.376 %) | model, ss_hot worst | met |
| logic_bench, logic_reset | 0 | 0 failures of 27 checks, 0 unknown outputs | logic | met |
| flow_violations, flow_setup, flow_hold | 0, 0 ns, 0 ns | 0, 328 ns, 0.10 ns | flow | met |

### Drawn core (signoff/majlo_core.toml)

| Check | Result |
|---|---|
| DRC (Magic and KLayout decks of the kit) | no errors |
| LVS against the ota and cap_array schematics (netgen) | match |
| area | 209.39 x 124.72 um (26115 um2) |
| core_phase_margin, extracted core with the surrounding cells as schematics | 67.44 deg worst (ss_cold), met on the item core_phase_margin/schematic; the row stays pending with a reason starting 'tool:', because signoff judges it only once every cell in the networks is drawn, while the specification draws the OTA and the capacitor array alone |
| planted layout fault (CB's top plate on x) | caught by LVS |

### Project rows and printed figures

| Figure | Value | Bench, corner |
|---|---|---|
| recovery after the upper-rail overload (row recovery_high, at most 1 %) | 0.253 % tt, 0.295 % ff_cold worst | transfer |
| recovery after the lower-rail overload (row recovery_low, at most 1 %) | 0.010 % tt, 0.654 % ss_cold worst | transfer |
| vcm_q against vdd/2 at the start of the run (row vcm_q_start, within 1 mV) | 0.0 mV at the four corners | transfer |
| output with the laser off | 1.798 V | transfer, tt |
| residue on x in the last 20 ns before the freeze | 10.2 uV tt, 53.3 uV ff_cold worst (1.2 and 2.1 uV before the x switches were resized) | transfer |
| vcm_s residue at the freeze, the phase-1 and the phase-2 edges | 0.9, 2.2 and 0.3 uV at tt, 4.3, 48.5 and 3.4 uV at ss_hot | transfer |
| charge on x as s_dx opens, mean and sigma | 0.115 fC, 0.056 fC | offset, ss_cold, 30 samples |
| step of x as s_dx opens, mean and sigma | 0.131 mV, 0.064 mV | offset, ss_cold, 30 samples |
| setpoint shunt mismatch at the input, sigma (printed apart from the offset) | 0.73 mV | offset, ss_cold, 30 samples |
| output step in test mode, low and high window checks | -752.4 mV at tt, both checks right at the four corners | testmode |
| noise terms at tt, 85 C: phase 1, phase 2 and freeze (switches and references), the OTA sampled at all three | 30.6, 4.7, 85.2 and 118.2 uV | noise, tt |
| gain error spread over 30 mismatch samples (outside CI, commit 3fc3b0c) | 0.099 % sigma, 0.296 % at 3 sigma against 0.3 % | transfer, tt (doc/corners.rst) |

The crossings of the specification's ranges and the mismatch runs of the ladder and the comparator are recorded in doc/corners.rst. Every whole-circuit row holds at the seven crossings (commit 977ee90); the OTA's gain at out high and the leakage of the x switches miss their block budgets at the fast and hot crossings, and stay listed with their attempts.

### Block budgets (signoff/blocks.toml)

Each leaf cell on its own bench, from its schematic.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| ota_gain, DC gain over vdd/2 +- 0.48 V | at least 84 dB | 84.54 dB | ss_hot | met |
| ota_ugf, into 1.5 pF | at least 30 MHz | 49.0 MHz | ss_hot | met |
| ota_pm, in the amplifier's own networks (loop bench) | at least 60 deg | 79.4 deg | ff_cold | met |
| booster_pm, each booster loop | at least 60 deg | 71.9 deg | ff_cold | met |
| ota_slew | at least 10 V/us | 14.5 V/us | ss_cold | met |
| ota_offset, 30 samples | within +-5 mV | -4.03 to +4.22 mV | ss_cold | met |
| ota_cin | at most 150 fF | 91.3 fF | ss_cold | met |
| ota_current | at most 120 uA | 112.3 uA | tt | met |
| tgate_ron | at most 5 kohm | 4.44 kohm (s_dx) | ss_cold | met |
| charge_x, charge_d, charge_j | 0.1, 0.5, 2 fC | 0.057, -0.102, -1.21 fC | ss_hot, ss_hot, ss_cold | met |
| leakage_x | at most 1 pA | 0.73 pA | ss_hot | met |
| gap_12, gap_21 | 3 to 20 ns | 4.87, 4.88 ns | ff_cold | met |
| lead_p1e, lead_j, lead_dx | at least 2, 21, 2 ns | 3.41, 27.5, 3.27 ns | ff_cold | met |
| unity_interval, hold | at least 230, 40 ns | 270, 46.1 ns | ff_cold | met |
| gap_cmp_ug | at least 3 ns | 4.8 ns | ff_cold | met |
| edges | at most 2 ns | 1.26 ns | ss_hot | met |
| vcms_rth, vcms_cap, vcms_tau | 12 kohm, 10 pF, 120 ns | 3.83 kohm, 10.1 pF, 38.2 ns | ss_hot | met |
| ladder_source, ladder_off | 125 kohm, 10 nA | 12.9 kohm, 0.05 nA | ss_hot | met |
| ladder windows | 63 and 65 within 0.25 % | 63, 65 | tt | met |
| comparator_error, comparator_off | 1.5 mV, 10 nA | 0.85 mV, 1.37 nA | ff_cold, tt | met |

The reasons for what is still missed are in signoff/pending, and the design failures with their causes and fixes in doc/failures.rst.

## Running

The project needs ngspice 45, xschem, Magic, netgen, KLayout, Icarus Verilog, OpenROAD with its stock flow under FLOW_HOME, Python 3, make and the `signoff` command, which runs the benches at every corner of the specification and judges each figure. `signoff` is a tool that the project needs, not part of it; only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is in signoff/pending.

    make sim BENCH=transfer CORNER=tt     # the typical transfer bench, about 3 minutes
    make layout                           # the drawn core, build/layout/core.gds
    make check                            # every check: schematics, layout, unit tests, the three sign-off configurations
    make crossings                        # outside CI, recorded in doc/corners.rst
    make mismatch                         # outside CI, recorded in doc/corners.rst

`make check` is what .ci/run calls. It regenerates and compares the schematics, netlists the leaf cells with xschem, draws the core with Magic, runs the unit tests of the measurement scripts, and runs `signoff run` on signoff/majlo.toml (the specification's rows, whole circuit with the core extracted), signoff/majlo_core.toml (DRC, LVS and the extracted phase margin of the drawn core) and signoff/blocks.toml (the plan's block budgets, each leaf cell on its own bench). The last two run beside the first at the lowest priority, on the cores that its longest benches leave idle, and their reports are printed after its own. In signoff/majlo.toml the bench model runs the real-number model against a short transistor stair, logic runs the sequencer bench and reset test in Icarus, and flow runs the stock OpenROAD flow on the sequencer. The datasheet is doc/datasheet.rst; `make plots` remakes its plots (needs matplotlib).

| Path | Contents |
|---|---|
| design/ | leaf cells and the SPICE levels. ota, tgate, clkgen, testcmp, vcm_gen and shunts are drawn in xschem; cap_array and the ladder are regular arrays typed by tools/mkcaparray.py and tools/mkladder.py |
| benches/ | ngspice decks and their measurement scripts |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | unit tests, test cases and planted faults |
| layout/ | the Magic script that draws the core |
| rtl/, model/, flow/ | the sequencer, the real-number model and the sequencer's flow |
| tools/ | the scripts that type the regular arrays, the schematic checks and the sweeps outside CI |
| doc/ | design review, design failure notes, crossings and mismatch, sequencer rules, the layout plot |
