# Majlo

Majlo is the monitor-photodiode error amplifier of a laser-power control loop, built at transistor level on sky130A. It amplifies v(set) - v(pd) by 64 and presents the result around mid-supply once per 2 us sample:

    out = vdd/2 + 64 (v(set) - v(pd))      valid at the falling edge of phase 2

The gain is two capacitor ratios of 8 in one switched-capacitor stage, in the gain- and offset-compensated two-step form (Lin, Edwards and Shamma, "Area-efficient switched capacitor non-filtering circuits: sum-gain amplifiers", section 5). One folded-cascode OTA with gain-boosted cascodes is used twice per sample. Phase 1 amplifies the input by C1/CB and samples the result on Ca and CA. Phase 2 moves that charge onto CA alone for the second factor of 8. The offset-storage capacitor Co keeps the OTA offset and most of its finite-gain error out of the result, and a unity-gain interval at the end of every phase 2 restores the charge on x, so the amplifier leaves an overload within one sample. A production test mode switches ladder taps into the input and judges the output step with an auto-zeroed comparator.

## Block diagram

    set --[shunt 10k]--+                     +---------------- core ----------------+
    pd  --[shunt 10k]--+-- s_set / s_pd -- s1 -- C1 (8) -- j -- Co (8) -- x -- OTA --+-- out
                       |   (test steering)   |   CB (1) j-r, Ca (7) d-r, CA (1) d-out  |
    vref --[ladder]----+                     +----------------------------------------+
                 |                    switches s_j, s_r_out, s_r_cm, s_d_cm, s_dx, s_ug
                 +-- window taps --> testcmp (auto-zeroed) <-- out           --> dout
    clk --> clkgen --> p1, p1e, p2, pj, pdx, pug and complements
    vcm_gen --> vcm_q (OTA input only), vcm_s (every switch return)

| Cell | Kind | Contents |
|---|---|---|
| ota | xschem leaf | single-ended folded cascode, gain-boosted cascodes, cascode bias from the 10 uA ibias |
| tgate | xschem leaf | low-threshold CMOS transmission gate, sized per instance |
| cap_array | xschem leaf | C1, CB, Ca, CA, Co and Cm as 102 fF cap_mim_m3_1 units, one instance each, with dummies (typed out by tools/mkcaparray.py) |
| clkgen | xschem leaf | cross-coupled NOR non-overlap generator with delay chains |
| vcm_gen | xschem leaf | vcm_q and vcm_s dividers, vcm_s decoupled by 10 pF |
| shunts | xschem leaf | the matched 10 kohm res_high_po pair |
| ladder | xschem leaf | 200 identical res_high_po units from vref, enabled in test mode (typed out by tools/mkladder.py) |
| testcmp | xschem leaf | three-stage auto-zeroed inverter comparator with its threshold mux and output latch, powered in test mode |
| core | SPICE | ota and cap_array with estimated wire capacitance on j, x, d and out |
| amp | SPICE | core, phase switches and test-mode steering |
| majlo | SPICE | the top level |

## Results

RESULTS

## Running

The project needs ngspice 45, xschem, Python 3, make and the `signoff` command, which runs the benches at every corner of the specification and judges each figure. `signoff` is a tool that the project needs, not part of it; only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is in signoff/pending.

    make sim BENCH=transfer CORNER=tt     # the typical transfer bench, about 3 minutes
    make check                            # every check: schematics, unit tests, both sign-off configurations

`make check` is what .ci/run calls. It regenerates and compares the schematics, netlists the leaf cells with xschem, runs the unit tests of the measurement scripts, and runs `signoff run` on signoff/majlo.toml (the specification's rows, whole circuit) and signoff/blocks.toml (the plan's block budgets, each leaf cell on its own bench). A whole run takes about MINUTES minutes on 8 cores.

| Path | Contents |
|---|---|
| design/ | leaf cells (.cell device lists, .sch and .sym made from them by tools/mkschem.py) and the SPICE levels |
| benches/ | ngspice decks and their measurement scripts |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | unit tests, test cases and planted faults |
| doc/ | design review, design failure notes, sequencer rules |
