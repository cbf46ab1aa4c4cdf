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
    clk --> clkgen --> p1, p1e, p2, pj, pdx, pug, pcmp and complements; p1 also to the pin p1, the sequencer's clock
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

The figures come from the clean-clone run of .ci/run at commit 49ddf1f, with an empty HOME, in 30.8 minutes on 8 cores. In signoff/majlo.toml every cell of the whole circuit is extracted from its layout except clkgen and testcmp, which are drawn but simulated from their schematics, because their drawn versions miss a block budget (below); signoff marks those rows "met on the schematic". signoff/majlo.toml printed SIGNOFF OPEN (every failing item is a row of the setpoint DAC, listed as not built), signoff/majlo_core.toml printed SIGNOFF PASS, with core_phase_margin judged on the drawn switches, shunts and vcm_gen, and signoff/blocks.toml printed SIGNOFF OPEN: every item that fails is in signoff/pending. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, -40 C), with high resistance and capacitance at ss and low at ff. The datasheet (doc/datasheet.rst) has every row at every corner, written from the run's values.csv by tools/results.py.

### Specification rows

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| function_typ | deviation of the output change from 64 times the input change, taken from the zero-input sample, at most 1 % of 384 mV | 0.276 % | tt | met |
| function | the same at every corner | 0.582 % (0.270 to 0.582 %) | ss_cold | met, and within the design review's aim of 0.6 % |
| gain_error | within +-1 % | -0.465 % (-0.465 to -0.229 %) | ss_hot | met |
| offset | within +-2 mV, mean +- 3 sigma of 30 samples | -0.96 to +0.70 mV | ss_cold | met |
| offset_stretch | within +-1 mV | -0.96 to +0.70 mV | ss_cold | met (stretch) |
| noise | at most 250 uV rms at 85 C, an estimate | 185.4 uV (157.2 to 185.4 uV) | ff_cold | met, with the parasitics of j and x read from the extracted core |
| phase_margin | at least 60 deg | 66.76 deg (66.76 to 82.66 deg) | ss_cold | met, every cell of the loop networks extracted |
| test_step | within +-2 % | -0.872 % (-0.872 to -0.189 %) | ss_hot | met |
| test_verdict | pass | pass at the four corners | | met |
| power | at most 0.55 mW at tt | 0.459 mW | tt | met (0.347 to 0.595 mW over the corners) |
| model_agreement | within +-0.5 % | +0.099 % (-0.035 to +0.099 %) | ss_cold | met |
| logic_bench, logic_reset | 0 | 0 failures of 34 checks, 0 unknown outputs | | met |
| flow_violations, flow_setup, flow_hold | 0, 0 ns, 0 ns | 0, 328.2 ns, 0.10 ns | | met |
| the setpoint DAC's rows | | not built | | pending |

### Project rows

| Row | Limit | Worst | Corner |
|---|---|---|---|
| recovery_high, first sample after the laser-off overload | at most 1 % | 0.458 % | ss_cold |
| recovery_low, first sample after the lower-rail overload | at most 1 % | 0.582 % | ss_cold |
| vcm_q_start | within 1 mV | 0.0 mV | every corner |
| supply_shift, input-referred shift after a 50 mV supply step | within 0.25 mV | -0.043 mV (2.68 mV at tt with the vcm_gen of commit 44e4ff0, `signoff sim` of the supply bench before the reference change) | ff_cold |
| model_gain_error, the model's own gain against 64 | within 1 % | -0.129 % | ff_cold |

The supply bench also prints the rejection of 10 mV supply ripple: 11.0 to 15.8 dB at 125 kHz, -4.7 to -3.7 dB at 375 kHz and 0.4 to 1.4 dB at 875 kHz over the corners, worse above 100 kHz than before the references followed the supply (datasheet, Supply). out is settled 61.4 ns (ss_hot) or more before the clock rise and held 22.4 ns (ff_cold) or more after it, with a 1 pF next stage.

### Block budgets (signoff/blocks.toml, every leaf extracted)

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| ota_gain, ota_ugf, ota_slew, ota_cin, ota_current | 84 dB, 30 MHz, 10 V/us, 150 fF, 120 uA | 84.93 dB, 44.74 MHz, 16.82 V/us, 108.9 fF, 112.4 uA | ss_hot, ss_hot, ss_cold, ss_cold, tt | met |
| ota_pm | at least 60 deg | 66.57 deg | ss_cold | met |
| booster_pm | at least 60 deg | 53.97 deg (71.85 deg on the schematic) | ff_cold | missed, pending |
| ota_offset, 30 samples | within +-5 mV | -4.42 to +5.33 mV (-4.03 to +4.22 mV on the schematic) | ss_cold | missed, pending |
| tgate_ron | at most 5 kohm | 4.72 kohm | ss_cold | met |
| charge_x, charge_d, charge_j | 0.1, 0.5, 2 fC | -0.037, 0.130, -1.08 fC | ff_cold, ff_cold, ss_cold | met |
| leakage_x | at most 1 pA | 0.731 pA | ss_hot | met |
| gap_12, gap_21 | 3 to 20 ns | 6.44 to 15.29 ns | | met |
| lead_p1e, lead_j, lead_dx | at least 2, 21, 2 ns | 4.28, 32.31, 5.52 ns | ff_cold | met |
| unity_interval, hold | at least 230, 40 ns | 281.9, 56.5 ns | ff_cold | met |
| gap_cmp_ug, out_hold | at least 3, 20 ns | 25.32, 25.84 ns | ff_cold | met |
| phase1_window | at least 440 ns | 398.2 ns (453.6 ns on the schematic) | ss_hot | missed, pending |
| edges | at most 2 ns | 1.57 ns | ss_hot | met |
| vcms_rth, vcms_cap, vcms_tau | 4.5 kohm, 10 pF, 45 ns | 3.82 kohm, 10.19 pF, 38.4 ns | ss_hot | met |
| ladder_source, ladder_off | 125 kohm, 10 nA | 13.79 kohm, 0.05 nA | ss_hot | met |
| ladder windows | 63 and 65 within 0.25 % | 63, 65 | every corner | met |
| comparator_error | at most 1.5 mV | 26.2 mV (0.26 mV at tt on the schematic) | ss_hot | missed, pending |
| comparator_off | at most 10 nA | 1.87 nA | ss_cold | met |

### Drawn cells

DRC is clean in Magic's full rules and in the kit's KLayout deck and LVS matches for every drawn cell (signoff/blocks.toml and signoff/majlo_core.toml in the run above). The planted layout faults are caught: cb_top_on_x and c1_unit_as_dummy by the core's LVS, shunt_unit_on_set by the shunts' LVS. The areas are in the cell table above and in the datasheet; the ladder fell from about 161,700 um2 (estimate for the earlier all-large string) to 70,445 um2. doc/layout.png shows every drawn cell.

The reasons for what is still missed are in signoff/pending, and the design failures with their causes and fixes in doc/failures.rst.

## Running

The project needs ngspice 45, xschem, Magic, netgen, KLayout, Icarus Verilog, OpenROAD with its stock flow under FLOW_HOME, Python 3, make and the `signoff` command, which runs the benches at every corner of the specification and judges each figure. `signoff` is a tool that the project needs, not part of it; only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is in signoff/pending.

    make sim BENCH=transfer CORNER=tt     # the typical transfer bench, about 3 minutes
    make layout                           # every drawn cell, build/layout/CELL.gds
    make check                            # every check: schematics, layout, unit tests, the three sign-off configurations
    make crossings                        # outside CI, recorded in doc/corners.rst
    make mismatch                         # outside CI, recorded in doc/corners.rst

`make check` is what .ci/run calls. It regenerates and compares the schematics, netlists the leaf cells with xschem, draws every drawn cell with Magic, runs the unit tests of the measurement scripts, and runs `signoff run` on signoff/majlo.toml (the specification's rows, the whole circuit with its drawn cells extracted), signoff/majlo_core.toml (DRC, LVS and the extracted phase margin of the drawn core) and signoff/blocks.toml (the plan's block budgets, each leaf cell on its own bench, with DRC and LVS of every leaf). The last two run beside the first at the lowest priority, on the cores that its longest benches leave idle, and their reports are printed after its own. In signoff/majlo.toml the bench model runs the real-number model against a short transistor stair, logic runs the sequencer bench and reset test in Icarus, and flow runs the stock OpenROAD flow on the sequencer. The datasheet is doc/datasheet.rst; `make plots` remakes its plots (needs matplotlib).

| Path | Contents |
|---|---|
| design/ | leaf cells and the SPICE levels. ota, the seven switch cells, clkgen, testcmp, vcm_gen and shunts are drawn in xschem; cap_array and the ladder are regular arrays typed by tools/mkcaparray.py and tools/mkladder.py |
| benches/ | ngspice decks and their measurement scripts |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | unit tests, test cases and planted faults |
| layout/ | one Magic script a drawn cell, with the geometry helpers (geometry.tcl) and the switch cells' shared body (switch.tcl) |
| rtl/, model/, flow/ | the sequencer, the real-number model and the sequencer's flow |
| tools/ | the scripts that type the regular arrays, the schematic checks, the sweeps outside CI and the datasheet's tables (results.py) |
| doc/ | design review, design failure notes, crossings and mismatch, sequencer rules, the layout plot |
