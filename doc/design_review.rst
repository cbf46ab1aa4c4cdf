Design review
=============

The plan was reviewed before design by readers who worked concrete cases through it by hand. A second reading of the plan added four more cases. The table keeps each case that held, its severity, the fix or the reason for none, and the bench or run that covers it. The figures that these runs printed are in the results table of the README.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - One shared mid-supply reference for the OTA input and every switch return: the phase-2 kick (about 83 fC) refers to the input about 1:1 and makes the gain 0.5% to 1.3% low, and closes a positive loop.
     - misses gain and function
     - Two dividers. vcm_q feeds only the OTA non-inverting input. vcm_s takes every switch return, so its residue reaches the input with a weight of about 1/8.
     - transfer bench at every corner, which prints the signal-dependent vcm_s residue at the phase-1, phase-2 and unity-gain sampling edges
   * - x is never tied to a driven node, so after an overload (laser off, test-mode entry) the charge on x is wrong and the output stays at the rail.
     - misses function and test mode
     - A unity-gain interval (s_ug, x to out) every sample. It now closes phase 2 rather than opening it (second review, case 1).
     - transfer bench, laser off for five samples, then an overload to the lower rail and back; loop bench includes the unity-gain network
   * - Charge left on x when its last switch opens costs 2.8 mV/fC at the input.
     - misses offset
     - One switch (s_ug) decides the charge on x. It has a half-size dummy, and s_j opens first while the loop still holds x, so the charge of s_j cancels.
     - offset bench, 30 samples at ss_cold, which prints the step of x as s_ug opens; tgate bench (q_x_fc)
   * - Resetting CA through out leaves Cpe times the phase-1 output on x, 0.4% to 1.2% of gain.
     - misses gain, model agreement
     - Ca and CA share the top plate d, switched to vcm_s in phase 1 and to x in phase 2, so d never swings.
     - transfer bench (the model bench is not built yet)
   * - The first function figure allowed only 60 uV of input offset.
     - misses function
     - The figure is the output change against 64 times the input change, from the zero-input sample.
     - transfer bench post-processing (benches/transfer_post.py), with its unit tests
   * - Phase-1 feedback factor 1/K = 0.080 with a start from the previous output needs 8.8 time constants.
     - loses gain margin
     - Transconductance budget of 240 uS. Phase 1 now starts from out at vdd/2, after the unity-gain interval, so the step is at most 48 mV.
     - loop bench (crossover of each network); transfer bench at ss_hot
   * - The noise budget left out the setpoint shunt sampled on C1 and the OTA noise that Co carries into the next sample.
     - loses noise margin
     - Both are in the noise bench. The charge frozen when s_ug opens is referred to the input through its own charge equation, with v(j) dropping out.
     - noise bench at 85 C on every corner
   * - A one-unit 4 mV ladder step cannot hold a test window of 1/64.
     - loses test yield
     - The step is the full 12 mV input span across two of 200 identical units. The window taps are 126 and 130 units above the reference tap.
     - ladder bench (ratios 63 and 65); the ladder mismatch run outside CI is not done yet
   * - The swing terms exceeded the stated 0.45 V.
     - loses gain margin at 1.62 V
     - out must reach vdd/2 +- 0.48 V at 1.62 V with the full DC gain.
     - ota bench at ss_cold (gain over the swing); loop bench at both output extremes
   * - Random MIM mismatch gives 0.3% gain error at 3 sigma.
     - minor
     - Counted in the test window.
     - a mismatch run of the transfer bench outside CI, not done yet

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1. Any overload latches the amplifier at a rail: with the unity-gain interval at the start of phase 2, a clipped output leaves about 0.32 V on x, frozen on Co, and the next phase 1 clips again.
     - misses function
     - The unity-gain interval now closes phase 2: after out is sampled, s_dx opens and s_ug closes with s1 on set and j and r on vcm_s, then s_j opens, then s_ug, before phase 1.
     - transfer bench at every corner: laser off for five samples (output at the upper rail), and later a sample driven to the lower rail; the rows recovery_high and recovery_low hold the error of the next sample to 1 % of 384 mV
   * - 2. Noise makes the production test reject good dies: one auto-zeroed sample against one later sample carries about 235 uV rms against a window of +-188 uV, so a good die passes both checks with a probability near 0.62.
     - loses test yield
     - Not built yet. The sequencer's description (doc/sequencer.rst) carries the rule: each check repeats auto-zero, step and comparison a selectable number of times and decides by majority; the transistor run uses one repetition, and the logic bench adds the noise in the model.
     - pending until the sequencer, its logic bench and the model exist
   * - 3. The stability row leaves out the gain-boosting loops: a booster with 20 degrees of phase margin rings far above the outer crossover, where the loop bench does not look.
     - misses stability
     - Each booster loop is broken on its own (benches/boost_loop.py, Tian's method at the booster's input) with the output low, mid and high, at every corner.
     - block row booster_pm (signoff/blocks.toml, bench boost_loop)
   * - 4. The charge of s_j does not cancel with a 2 ns lead: the phase-2 loop needs about 75 ns to take back the charge s_j puts on j before s_dx freezes x.
     - misses offset
     - s_j opens at least 21 ns before s_ug, the switch that now freezes x, at every corner (the phase-2 loop with the unity-gain network closed is faster than the 75 ns of the case); s_j has its own charge limit.
     - block rows lead_j (clkgen bench) and charge_j (tgate bench); offset bench at ss_cold for the sum

First-circuit review
--------------------

The landed amplifier was rebuilt from a clean clone and its transfer run at ss_hot and an OTA .noise run were read. The table keeps each finding, the fix that was built and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 11. Noise 312 to 393 uV at 85 C against 250 uV. The OTA gave about 13 kT/C in unity gain into 0.5 pF, and x was frozen as s_ug opened, in the widest loop of the cycle.
     - misses noise
     - Both levers. x is now frozen as s_dx opens, in the phase-2 loop (feedback factor about 0.07). The OTA carries 57 uA in its input pair and 14 uA in each cascode branch, with its fold sources and mirror in strong inversion, and MOS capacitors filter the zp and yn references (about 8 kT/C in the same test, and far less in the narrow loops that matter). The unit grew to 150 fF. The estimate treats the OTA noise as one signal sampled at the freeze, the end of phase 1 and the end of phase 2, so its low-frequency part cancels between the first two.
     - noise bench at 85 C on every corner, which prints each term and the OTA's sampled sum
   * - 11a, 13, 14, 15. The new order of the end of phase 2, its s_dx charge, the comparator's sampling edge and the length of the reset.
     - misses offset, test verdict, settling
     - Built as reviewed below: pcmp keeps the old pdx edge for the comparator, s_ug closes at least 3 ns after it, s_dx has an x-side dummy trimmed on the tgate bench, and the clkgen bench has rows for the hold, the s_dx lead over p2 and the pcmp to pug gap. The reset could not shrink to 200 ns (review of the sequence, case 1), so phase 1 lasts 0.43 to 0.62 us.
     - tgate bench (charge_x), clkgen bench, offset and testmode benches
   * - 12. x still settling as s_ug opened at ss_hot, the tail scaling with the output before it.
     - loses margin on function and gain
     - x is frozen in the phase-2 loop after a hold of at least 40 ns, and the transfer bench prints how far x moves in the last 20 ns before the freeze at every corner. The figure that remained above 0.6 % at ss_hot was traced to phase 1 instead (design failure notes, phase 1 at ss_hot).
     - transfer bench (x_residue_uv, function)
   * - 16. 61.2 deg in the unity-gain network at ss_cold, and an ota bench network that the amplifier does not have.
     - loses margin on phase margin
     - The ota_pm block row now reads the loop bench, whose networks are the amplifier's own, including the reset after s_j opens and the hold.
     - loop bench on the schematic (blocks) and on the extracted core (majlo_core)
   * - 17. vcm_s takes 0.25 mW, more than the OTA.
     - blocks the noise fix
     - No change to vcm_s. The noise fix needed no extra current (the OTA stays under its 120 uA), and the review of the sequence showed that a higher vcm_s impedance misses the gain and recovery rows (case 1 below). A buffer was not tried.
     - transfer bench (power, recovery rows)
   * - 18. Leaf cells typed from device lists, not drawn.
     - misses the drawing requirement
     - ota and tgate are drawn in xschem and were shown equal to the netlists they replace with netgen; cap_array is typed as a regular array by tools/mkcaparray.py, which writes the .sch itself. clkgen, testcmp, vcm_gen, shunts and the ladder are still typed from their device lists.
     - netgen comparison in the design failure notes; LVS of the drawn core against the drawn OTA

Review of the new sequence
--------------------------

The end of phase 2 as first proposed (reset of about 200 ns, s_j, s_ug, a 40 ns hold, then s_dx) was read by a reviewer with the specification, the plan and the change, who worked it by hand and with ngspice runs driving the amplifier from bench phase sources.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1. The reset moves out from its answer to mid-supply while r and j sit on vcm_s, and kicks vcm_s (about 21 mV after the laser-off overload). With the freeze 261 ns after the clock rise the carry-over was -1.16 % at ss_hot, and the recovery rows reached 10 to 13 %. A vcm_s of higher impedance made it worse.
     - misses gain, function and recovery
     - Confirmed with the real clock generator (an ideal vcm_s removed the error). The kick is held on j when s_j opens, and that charge reaches the phase-2 output through Co with a weight of about Co/CA = 8. s_j therefore opens at the ramp crossing, at least 230 ns after the clock rise at every corner (six vcm_s time constants), and the freeze follows after s_ug and the hold. vcm_s keeps its divider.
     - transfer bench at every corner; clkgen row unity_interval
   * - 2. After the lower-rail overload at ss_cold the OTA had not recovered by a 261 ns freeze (recovery_low 1.9 %).
     - misses recovery_low
     - The freeze now comes 300 to 540 ns after the clock rise.
     - transfer bench, recovery_low
   * - 3. Without the s_ug dummy the s_ug step is still settling on x at the freeze (66 uV of offset).
     - minor
     - The half-size s_ug dummy is kept.
     - offset bench at ss_cold
   * - 4. The noise method counted the charge frozen on j, which cancels in the new order.
     - low, pessimistic estimate
     - The noise bench takes set, r and x at the freeze and has no j term, and the transfer bench reads vcm_s at the pdx fall.
     - noise bench; transfer bench vcm_s residues

Review of the built amplifier
-----------------------------

The whole specification was read again once it stood with the core drawn, by three readers who rebuilt it from a clean clone and ran short decks of their own on copies of the CI netlists. The table keeps each finding, its fix and the run that covers it. The runs are named in the README's results table. Finding 28 came from a later reading of the top level's pins.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 19. A 50 mV supply step at tt with the input at zero moved out - vdd/2 by -155 mV one sample later (-2.4 mV at the input), decaying over about 37 us, because vcm_s followed the supply in 31 ns and vcm_q in 40 us.
     - misses offset whenever the supply moves
     - vcm_q is decoupled by 16 MIM units to vdd and 16 to vss, so it follows vdd/2 at once. vcm_s keeps its MOS decoupling to vss, because its 38 ns time constant settles within the step's own sample and the split on MIM units slowed it to 52 ns at ss_hot (design failure notes, vcm_s split into MIM units). The supply bench printed 2.68 mV at tt before the change and 0.029 to 0.042 mV at the four corners after it. The rejection of ripple between 125 and 875 kHz fell, because the input is taken against vss while both references now follow vdd/2; those figures are printed and have no row.
     - supply bench at every corner, project row supply_shift (0.25 mV), psrr figures printed
   * - 20. out held its value only 4.8 to 10.7 ns after the clock rise, and no bench loaded out with a next stage.
     - loses margin at the interface
     - The pug rise alone is delayed (longer pcmp_late stages), so out holds at least 20 ns after the rise and phase 1 keeps its length. out is loaded in the transfer and loop benches by a 1 pF MIM capacitor to vss through the phase switch cell on pcmp, closed in phase 2 up to the clock rise. The transfer bench prints the valid window.
     - clkgen bench, rows out_hold and phase1_window; transfer bench (out_settled_before_ns, out_valid_after_ns); loop bench with the load in the phase-2 networks
   * - 21. The pending reason of core_phase_margin started with 'tool:', though signoff judges such a row once every cell of its bench is drawn, as its manual says.
     - a false reason on the pending list
     - The reason was reworded, and the switches, shunts and vcm_gen were drawn, so the row is judged on extracted cells.
     - majlo_core.toml, loop bench
   * - 22. The capacitor array's wiring is unequal across the groups, d is not shielded, and the +0.41 % that (Ca + CA)/CA = 8.018 gives hides a negative term of about -0.4 %.
     - loses margin on gain_error and model_agreement
     - The negative term was found but not removed. Phase 1 settles with a time constant of about 80 ns at ss_hot in its 443 ns window, which leaves -0.31 % at ss_hot and -0.09 % at ss_cold (read by fitting out over the last 90 ns of phase 1, review of the output hold and the references). Shielding d now would remove the +0.41 % and leave function at ss_cold near the 1 % limit, so the array's wiring stays as drawn until phase 1 settles faster. Listed in signoff/pending.
     - transfer bench; model bench
   * - 23. The noise bench assumed 30 fF on j and 110 fF on x, where the extracted core has about 150 and 220 fF.
     - a datasheet figure 16 % low
     - The noise bench reads the wiring of j from the netlist it simulates and the whole capacitance on x from an ac run of the core with the switches on x, as the model bench does, and prints both.
     - noise bench at every corner (cpj_ff, cpx_ff)
   * - 24. The logic bench had a tie only in the low check, so a sequencer that passed a tie in the high check still gave no failure.
     - loses coverage of the majority rule
     - A scripted case with 4 of 4 low and 2 of 4 high must fail. With the verdict changed to margin_vote >= 0 on a copy, the bench gave one failure, on that case.
     - logic bench
   * - 25. The circuit fault meant to move a figure of the model was judged only by function_typ, LVS of the core was not asked to catch it, and the input fault patch applied only with fuzz.
     - leaves a planted fault untested
     - The model bench prints its own gain error, held to 1 % by the project row model_gain_error, which the fault c1_unit_as_dummy_model aims at (64.24 falls to 56.59 at tt). majlo_core.toml plants the same patch for LVS. input_phases_swapped.patch is made against the switch cells of today's amp.spice.
     - faults of majlo.toml and majlo_core.toml
   * - 26. Power at ff_cold is 0.595 mW and the datasheet gave tt alone. The vcm_s divider draws about 0.14 mA.
     - minor
     - Power at every corner is in the datasheet. The vcm_s current was not cut, because a passive divider draws vdd over four times its Thevenin resistance and a divider of 5 to 7.7 kohm missed gain_error and function at ss_hot by 1.3 to 3.3 % (design failure notes, vcm_s divider current; review of the output hold and the references, case 1). A buffer would be a new block and was not tried.
     - transfer bench at every corner (power_mw)
   * - 27. With the IP's own shunts the output zero at equal pin currents spreads about +-2.2 mV at 3 sigma.
     - minor for the amplifier, a setpoint error for the loop
     - The shunts are drawn in one row, abba abba, with a dummy at each end. The trim through the loop that removes the ratio belongs to the setpoint DAC, which is not built.
     - offset bench (shunt mismatch printed apart); setpoint bench, not built
   * - 28. majlo had no phase-1 pin for the sequencer's clock, so the testmode bench took a net inside majlo.
     - blocks the documented use
     - Pin p1, loaded by one kit buffer in every bench.
     - tests/test_benches.py; testmode bench

Review of the output hold and the references
--------------------------------------------

The fixes for findings 19, 20 and 26 and the drawing of the leaves were read before they were built by a reviewer with the specification, the plan and the proposed change, who worked the cases by hand and with ngspice runs on a copy of the design (extracted core, the other cells as schematics).

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1. Halving the vcm_s divider current (7.7 kohm, tau 77 ns at ss_hot) still met the plan's 12 kohm and 120 ns, but gave gain_error -3.30 % and function 3.64 % at ss_hot, with residues of about 300 uV at the freeze. The residue decays as exp(-T/tau) with T about 500 ns, not the plan's 1 us.
     - misses gain_error, function and the recovery rows
     - The vcm_s current is kept, and the block rows vcms_rth and vcms_tau are tightened to 4.5 kohm and 45 ns.
     - vcm_gen bench; transfer bench at ss_hot
   * - 2. vdd-side MOS decoupling does not match vss-side nfets over corner and bias (pfet to nfet capacitance ratio 0.24 to 0.46), so a split by MOS devices leaves up to 0.9 mV at the input after a 50 mV step.
     - misses supply_shift
     - vcm_q is split on MIM units, the same device on both sides.
     - supply bench at every corner
   * - 3. Delaying the whole reset chain shortens phase 1 by 33 to 54 ns at ss, where phase 1 settles with tau about 80 ns and already leaves -0.31 % at ss_hot.
     - loses margin on gain_error and function
     - Only the pug rise is delayed. Phase 1 is held by the row phase1_window (at least 440 ns).
     - clkgen bench; transfer bench at ss_hot
   * - 4. Coupling from clock lines onto x costs 4.5 to 5.5 mV per fF at the input once the leaves are drawn; 0.03 fF fills the stretch margin of the offset.
     - loses margin on offset and charge_x
     - Inside the drawn switch cells the gate lines end at their gates and the s_dx dummy has a trim tab for its gate coupling on x (design failure notes, gate coupling on x as s_dx opens). The coupling between cells waits for the assembly of the macro, which places them; a print of each clock net's coupling to x, j and d comes with it.
     - tgate bench on the extracted switch cells (charge_x); offset bench at ss_cold; the macro assembly, not built

Review of the delayed clock
---------------------------

The delay of the pug rise alone shortened the unity-gain interval at ss by 38 to 40 ns and missed recovery_low at ss_cold (1.26 %), so the clock generator was changed further: the reset chain, phase 1 and the start of phase 2 run from a copy of the clock delayed by three inverter stages, and only pcmp falls at the undelayed clock rise. That change was read after it was built and before it landed, by a reviewer with the specification, the plan and the change, on copies of the design at the schematic level. The testmode bench passed at the four corners on it (test_step -0.196 % at tt, -0.878 % at ss_hot against -1.070 % before the change).

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1. The noise bench sampled the OTA noise at fixed instants (freeze 0.28 us, phase 1 1.0 us after the rise) while the freeze now falls 0.37 to 0.59 us after it. Recombined from the stored ff_cold spectra, the estimate read 188.4 uV against 191.0 uV at the real edges.
     - minor
     - The instants are the delayed clock's tt edges, and a unit test holds them within 10 ns of the model's default edges, which come from the same clock.
     - noise bench at 85 C on every corner; tests/test_noise.py
   * - 2. The datasheet gave the old phase timing and no valid window of out.
     - minor
     - The datasheet gives the phase edges and the valid window from the clkgen and transfer benches.
     - datasheet, figures named by their run
