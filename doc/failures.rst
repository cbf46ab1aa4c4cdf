Design failure notes
====================

Each entry gives what failed, its cause and the fix. Runs are named by bench and corner.

Transmission gates at mid-supply
--------------------------------
A standard-threshold CMOS transmission gate (nfet_01v8 with pfet_01v8) stopped conducting around vdd/2 at ss, -40 C, 1.62 V: 0.4 to 0.8 Mohm for any width, because the two thresholds with body effect add up to more than the supply (tgate bench, ss_cold). Every switch at vcm (s_j, s_ug, s_dx, s_d_cm, s_r_cm) would have settled too slowly. The gate now uses nfet_01v8_lvt and pfet_01v8_lvt (L = 0.35 um, the shortest low-threshold PMOS with a model bin).

Unity-gain interval before the charge transfer
----------------------------------------------
With the unity-gain interval at the start of phase 2, as first planned, an output clipped in phase 2 leaves an error on x that the opening of s_j and s_dx freezes on Co, and the next phase 1 clips again, so an overload can latch. The interval now closes phase 2, after the output has been taken: s_dx opens, s_ug joins x to out, s_j opens while the unity-gain loop still holds x, then s_ug opens. The transfer bench drives the output into both rails (laser off, then pd at 0.7 V) and checks the next sample.

Loop bench copies sharing a reference
-------------------------------------
The first loop bench gave a loop gain below 1 at 1 kHz in every network (loop bench, tt). The voltage-injection and current-injection copies of the network shared one vcm_gen, so the injected signal of one copy reached the other through vcm_s. Each copy now has its own vcm_gen.

Solver ringing read as gain error
---------------------------------
The first whole-circuit transfer runs gave a gain error near -2.7 % at tt, and the charge put on x as s_ug opened changed from sample to sample. The cause was the solver, not the circuit: trapezoidal integration rang at every time step (a period of two maximum steps) on out, x and j, and with reltol 1e-3 the floating x and j islands kept a few hundred uV of error. The whole-circuit benches (transfer, offset, testmode) now integrate with gear at reltol 1e-4, vntol 1e-8, abstol 1e-14 and chgtol 1e-17. A transfer run at reltol 1e-5 gave the same figures within 0.02 mV, and the gain error at tt fell to -0.51 % (transfer bench, tt, before the vcm_s change below).

Ladder units too slow to settle
-------------------------------
The first ladder drew each unit as a narrow, long res_high_po (W=8 L=50 in the cell's device line); the 200-unit string took microseconds to settle after the test-mode enable, longer than a sample. The units are now W=25 L=16, which settles within a sample (ladder bench, tt).

T-switch for s_ug
-----------------
A T-switch (two series gates with a grounded middle) was tried for s_ug, to cut the leakage onto x. It broke the charge cancellation of the half-size dummy, since the middle node put its own charge on x as the switch opened, and the x step grew (offset bench, ss_cold). It was taken back out; the leakage of the x switch stays an open block row.

On-resistance and leakage of the x switches
-------------------------------------------
The x switches s_ug and s_dx (nfet 1 um, pfet 3 um) had 12.7 kohm at mid-supply at ss_cold against 5 kohm, and leaked 2.66 pA onto x at ss_hot against 1 pA (tgate bench). Widening them alone would have raised the leakage with the width. At 85 C the leakage on x has three parts. The nfet diffusions on x leak out of it, about 0.43 pA per micron of width, and the pfet diffusions leak into it, about 0.05 pA per micron. With out at the top of its swing the pfet of each switch also conducts below threshold, and pfet_01v8_lvt at L = 0.35 um leaks far more per micron in its 3 um bin than in its 5 and 7 um bins (1.9 pA for a 3 um device and 0.38 pA for a 7 um one at ss_hot). The simulator's gmin across each junction adds about 0.8 pA per device, which cancels between the nfet and the pfet of a gate. These parts come from ngspice runs of single devices at ss_hot, outside the benches.

The x switches now get most of their conductance from pfets drawn as two fingers of the 5 or 7 um bin, and the junctions on x are balanced against each other. s_ug (nfet 1.2 um, pfet 14 um in two fingers) has x on its outer diffusions and s_dx (nfet 2 um and pfet 10 um, each in two fingers) has x on its middle ones. The tgate cell takes its finger counts (nfn, nfp) per instance. The s_ug dummy is half-size (0.6 and 7 um). The pfet of the s_dx dummy is one finger of the switch (5 um) and its nfet is trimmed to 1.05 um. The tgate bench measures both x switches and holds all four devices on x in its leakage set, the s_dx dummy included.

The cost is capacitance on x. In the phase-1 state the x switches and their dummies put 58 fF on x instead of 17 fF, mostly the channels of the dummies (ngspice AC run of the four devices alone at ss_hot, outside the benches). At ss_hot function went from 0.745 % to 0.791 %, gain_error from -0.331 % to -0.385 % and model_agreement from 0.428 % to 0.475 %, all still within their limits. The worst phase margin of the extracted core's networks fell from 68.45 deg (ff_cold) to 67.44 deg (ss_cold, where it was 69.34 deg).

Three versions were simulated, each committed. The block rows come from the tgate bench of signoff/blocks.toml at the four corners and, cut down to that bench, at the seven crossings (doc/corners.rst). The whole-circuit figures come from ``signoff sim`` of the transfer, offset, model, testmode, noise and loop benches of signoff/majlo.toml and the loop bench of signoff/majlo_core.toml, one corner a run, each at the corner where its row is tightest.

.. list-table::
   :header-rows: 1

   * - Commit
     - Change
     - Block rows (tgate bench)
     - Whole circuit
   * - fdc501e
     - both x switches nfet 1 um and pfet 14 um in two fingers, x on the middle diffusions, dummies 0.5 and 7 um (s_ug) and 0.59 and 7 um (s_dx)
     - ron 4.05 kohm at ss_cold, leakage 0.86 pA at ss_hot, charge_x -0.052 to 0.062 fC at the four corners but -0.119 to 0.110 fC at the crossings (missed at three), leakage 1043 pA at fs_hot_low
     - function 0.788 % and gain_error -0.379 % at ss_hot, model_agreement 0.471 % at ss_hot, core_phase_margin 68.9 deg at ss_cold and 70.2 deg at ff_cold
   * - af43036
     - s_dx nfet 2 um and pfet 10 um in two fingers with its dummy trimmed (1.05 and 5 um), s_ug nfet 1.2 um with x on its outer diffusions
     - ron 4.44 kohm at ss_cold, leakage 0.73 pA at ss_hot, charge_x -0.070 to 0.087 fC at the four corners and the seven crossings, leakage 965 pA at fs_hot_low
     - function 0.789 % and gain_error -0.381 % at ss_hot, model_agreement 0.475 % at ss_hot, core_phase_margin 67.4 deg at ss_cold
   * - 237da7b
     - s_j nfet 3.25 um and pfet 5 um (charge of s_j at the skewed crossings, below)
     - as af43036, charge_j -1.21 to 0.12 fC at the four corners
     - function 0.791 % and gain_error -0.385 % at ss_hot, function_typ 0.312 % and power 0.459 mW at tt, recovery_low 0.654 % at ss_cold (0.603 % before), recovery_high 0.479 % at ff_cold, model_agreement 0.475 % at ss_hot, test_step -0.606 % at ss_hot (0.240 % at tt, -0.200 % at ss_cold, 0.346 % at ff_cold) with a pass at each, model_agreement 0.116 % at tt, noise 161 uV at ff_cold, phase_margin and core_phase_margin 67.4 deg at ss_cold, offset -0.91 to 0.82 mV at ss_cold (mean and 3 sigma of six mismatch samples, doc/corners.rst)

In the whole circuit s_dx leaves more charge on x than on the tgate bench, whose loads for x and d are plain capacitors: 0.114 fC at ss_cold without mismatch against 0.048 fC on the bench, and -0.003 fC before (offset bench, ss_cold). It costs about 0.1 mV of offset at the input.

The leakage is still missed at the fast and hot crossings (965 pA at fs_hot_low, 259 pA at ff_hot_low), where the low-threshold pfets conduct below threshold with out at the top of its swing. An nfet-heavy version (nfet 5 um and pfet 2 um at L = 0.5 um on both x switches, half-size dummies) cut it to 50.6 pA at fs_hot_low but leaked 8.64 pA at ss_hot, because the nfet diffusions on x then set the leakage, and it was taken back (tgate bench, commit a5dc4af, reverted in b132a18). The two earlier versions above (1043 pA and 965 pA) are the other attempts on that crossing.

The model bench measured the capacitance on x from the core alone, so it left the switches out and read the transistors' gain drop as disagreement. Its capacitance run now also holds the switches on x and their dummies in the state they have in both phases, with the sizes read from the amplifier level: cpx rose from 165 to 221 fF at ss_hot, and model_agreement there was 0.466 % (``signoff sim signoff/majlo.toml model --corner ss_hot``, commit cb75f19), and 0.376 % once the comparator no longer loaded out (commit 360b359).

With the larger switches x settles more slowly in the reset: the residue on x in the last 20 ns before the freeze grew from 1.2 to 10.2 uV at tt and from 2.1 to 53.3 uV at ff_cold (transfer bench, commit 977ee90). No row is missed by it; the figure is printed and recorded in the README.

Charge of s_j at the skewed crossings
-------------------------------------
s_j (nfet 3 um, pfet 8 um) left 3.45 fC on j at fs, 1.62 V, 85 C against 2 fC, and -1.03 fC at sf, 1.98 V, -40 C (tgate bench at the crossings). In these models the low-threshold pfet is the stronger device at fs, so the net charge of a pfet-heavy gate swings with the n and p skew. With nfet 3.25 um and pfet 5 um the charge is -1.56 to 1.51 fC over the four corners and the seven crossings, and the on-resistance is 4.22 kohm at ss_cold (tgate bench, commit 237da7b).

Booster loops without compensation
----------------------------------
The first gain-boosting amplifiers of the OTA cascodes rang: their own loops had little phase margin, which the outer loop bench could not see (second review, case 3). Each booster now has a MIM capacitor from its output to ground (cgn, cgp), and the boost_loop bench breaks each booster loop at every corner with the output low, mid and high.

Threshold mux moving under the test-mode checks
-----------------------------------------------
In the first testmode bench the high-window select rose only after the second auto-zero, so the second check compared against the wrong tap; hi_sel was moved before the auto-zero. The bench then still read a step of 1.235 V in the low-window check, and the high-window check failed a good die (testmode bench, tt: check_high = 1). The comparator's threshold mux moved with the az_sel fall, 0.4 us after the phase-2 end, which is where s_j opens and freezes the set tap on C1. Moving th by 0.74 V with its 0.6 pF pulled every ladder tap about 8 mV low for some hundreds of ns, and the first sample after the step took an input error of about 9 mV, clipped at the lower rail. The comparator now latches its selects while pdx is high, so the mux moves only at a phase-2 start, when the amplifier samples no tap until its unity-gain interval ends 1.4 us later. The selects change in phase 1. Both checks then decide right at the four corners (testmode bench).

Noise of the frozen unity-gain charge
-------------------------------------
The noise estimate was 349 uV rms at the input at 85 C (noise bench, tt), against 250 uV. The OTA noise on x was frozen as s_ug opened, in the unity-gain loop, the widest of the cycle, and reached the input with the first-step gain K over 8 (about 1.36). The OTA gave about 13 kT/C in unity gain into 0.5 pF, most of it from its mirror, input pair and fold sources, which ran near weak inversion. Three changes were made together: x is now frozen as s_dx opens, in the phase-2 loop; the unit grew to 150 fF; and the OTA was resized so that the input pair carries 57 uA and the mirror and fold sources run in strong inversion (about 8 kT/C in the same unity-gain test). The estimate now samples the OTA noise at the freeze, the end of phase 1 and the end of phase 2 as one signal. Its first version took the OTA noise in each network as uncorrelated and left the charge of x out of the phase-2 output; both were corrected before any figure was recorded.

A first resize with only 7 uA in each cascode branch reached 6.7 kT/C but lost 14 dB of gain at out high at ss_hot, where the fold sources left the cascode no headroom, and slewed at 5 V/us because the mirror output could not carry the slewing current at its drain voltage. The fold sources were widened to vov 0.1 V and the branches raised to 14 uA.

Loop and noise networks out of step with the amplifier
------------------------------------------------------
The loop and noise benches share a copy of the core wiring (benches/network.inc). It still held the s_ug T-switch after the T-switch was taken out of the amplifier, so the phase margin of 69.7 deg at ss_cold and the noise estimate were figures of a circuit that no longer existed. The copy now has the amplifier's switches, a unit test compares the two switch lists, and the loop bench also breaks the loop in the last part of the unity-gain interval, after s_j has opened. The worst margin fell to 61.2 deg, in that last network (loop bench, ss_cold).

vcm_s recovery after an overload
--------------------------------
At ss_hot the sample after each overload kept about 7 mV at out (recovery 1.6 % and 1.7 % of 384 mV), and the function row was missed at 1.67 % (transfer bench, ss_hot). After a clipped phase 2, d is left up to 0.43 V away from vcm_s, and s_d_cm dumps about 350 fC into vcm_s at the phase-1 start. The unity-gain interval also kicks vcm_s through Co while j is still on it. With a Thevenin resistance of 6.6 kohm (7.7 kohm at ss_hot) vcm_s still held 0.3 mV at the phase-1 edge and 0.2 mV as s_j opened. The vcm_s divider now has two units per half instead of four, which halves its resistance and its time constant for 68 uA more supply current. The recovery errors at ss_hot fell to 0.18 % and 0.31 %, and the worst error there to 0.88 % (transfer bench, ss_hot). The rest of the ss_hot error is at the upper end of the stair, where x has not quite settled when s_ug opens after a large output; x still settles with a tail of about 110 ns there, which a run by hand with the booster capacitors halved left unchanged; its cause is not found yet.

Stair wider than the input range
--------------------------------
The transfer bench stepped the photodiode current by a fixed 0.2 uA, which gave +-7 mV at the high-resistance corners and +-5 mV at the low one, so ss_hot drove the output 0.45 V from mid-supply, into the compression of the OTA. The bench now reads the shunt resistance at the operating point and sets the current step so that the stair spans +-6 mV at every corner.

vcm_s residue read at the wrong edges
-------------------------------------
The transfer bench counted phase edges from power-up, and the first edges are not whole periods, so the phase-1 residue of the +6 mV end was read in the overload sample that follows it (352 uV at ss_hot). Each edge is now found in a window of its own sample, and the unity-gain figure is read as s_j opens, where j takes its charge, instead of when s_ug opens.

Charge of s_d_cm on d
---------------------
s_d_cm opens first at the end of phase 1, and the charge it left on d went from -0.92 fC at ss_cold to +1.48 fC at ff_cold against 0.5 fC (tgate bench). The net charge of a transmission gate is the difference of its two channels, and the balance moved with the corner. A dummy gate on d, clocked in antiphase, now takes the charge back. With half the switch's nfet and a 3.5 um pfet the residue is -0.07 to -0.11 fC at the four corners (tgate bench); a 4 um pfet left -0.49 fC at ff_cold.

Leaf cells that could not be read as circuits
---------------------------------------------
The leaf schematics were grids of kit symbols joined only by net labels, typed by tools/mkschem.py from device lists, so the circuit could not be read from them (design review, finding 18). ota and tgate were drawn in xschem first, and clkgen, testcmp, vcm_gen and shunts followed. The drawings are the source, and the .cell device lists and tools/mkschem.py are gone. The drawings keep every device name, model, W, L and nf, and the pin order of each .sym. Each bulk sits on its rail and is set by the body attribute of the kit's three-terminal symbols (nfet3, pfet3).

Each cell is laid out by stage, with the supply rail at the top and ground at the bottom. Gates and inverters are wired within themselves and along a chain, and a signal that passes between stages is joined by its net label. The vcm_gen divider strings and decoupling units are drawn too. Only the regular arrays are still typed, each by the script committed beside it: cap_array.sch by tools/mkcaparray.py, and ladder.sch and ladder.sym by tools/mkladder.py. make check-schematics fails when either differs from what its script writes.

Each redrawn cell, and the retyped ladder, was compared once with the netlist that its device list gave before (build/netlist/CELL.spice at the commit in the table, kept as old/CELL.spice). xschem comments out the .subckt and .ends lines of a top-level netlist, so both copies had them restored first:

    netgen -batch lvs "old/CELL.spice CELL" "new/CELL.spice CELL" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl lvs_CELL.out

Netgen merges series resistors and parallel devices before it counts, so the counts are those after the merge. Apart from the names of unlabelled internal nodes (string taps, stack midpoints), the netlist text is unchanged.

.. list-table::
   :header-rows: 1

   * - Cell
     - Old netlist
     - Devices
     - Nets
     - Result
   * - ota
     - 7ee7000
     - 36 and 36
     - 25 and 25
     - Circuits match uniquely.
   * - tgate
     - 7ee7000
     - 2 and 2
     - 6 and 6
     - Circuits match uniquely.
   * - clkgen
     - 997c636
     - 141 and 141
     - 74 and 74
     - Circuits match uniquely.
   * - testcmp
     - 997c636
     - 120 and 120
     - 61 and 61
     - Circuits match uniquely.
   * - vcm_gen
     - 997c636
     - 6 and 6
     - 4 and 4
     - Circuits match uniquely.
   * - shunts
     - 997c636
     - 2 and 2
     - 3 and 3
     - Circuits match uniquely.
   * - ladder
     - 997c636
     - 8 and 8
     - 10 and 10
     - Circuits match uniquely.

testcmp carries two names twice, as its device list did: mhin and mhip are both the hl latch inverter and the t_hi switch of the threshold mux. ngspice accepts this only because each pair uses different kit models, and the kit wraps every model in its own subcircuit, so the flattened device names still differ. Two devices of one model under one name stop ngspice with "device already exists". The names were kept for the netgen comparison, and the mux pair was then renamed mthin and mthip.

The ota and tgate benches printed the same figures from both netlists, and the clkgen, vcm_gen, testcmp and ladder benches printed the same output, figure for figure (signoff/blocks.toml, tt).

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures at tt, before and after
   * - clkgen
     - gap_12 7.1 ns, gap_21 7.1 ns, lead_p1e 5.02 ns, lead_j 42.35 ns, unity_interval 318.04 ns, hold 72.28 ns, lead_dx 5.09 ns, gap_cmp_ug 7.01 ns, edges 1.016 ns
   * - vcm_gen
     - vcms_rth 3.268 kohm, vcms_cap 10.457 pF, vcms_tau 33.674 ns, vcmq_accuracy and vcms_accuracy 1.2e-14 %
   * - testcmp
     - comparator_error 0.4395 mV, comparator_off 0.576 nA
   * - ladder
     - ladder_source 10.98 kohm, ladder_off 0.0021 nA, ladder_low_window 63, ladder_high_window 65

Reset kick held on j
--------------------
With the end of phase 2 reordered as first proposed (a reset of about 200 ns, then s_j, s_ug, a 40 ns hold and s_dx), the gain error reached -0.86 % at tt and -1.19 % at ss_hot, and both recovery rows were missed at 1.4 to 1.8 % (transfer bench, tt and ss_hot). The reset moves out from the last answer to mid-supply while r and j sit on vcm_s, so Cm and, after an overload, the x and d island kick vcm_s (21 mV after the laser-off overload at tt). The review of the sequence pointed at the freeze. The transfer deck rerun by hand with an ideal vcm_s showed the step exact, and the saved waveforms showed vcm_s still 764 uV off when s_j opened. That charge is held on j and reaches the phase-2 output through Co with a weight of Co/CA = 8. s_j now opens at the crossing of the slower ramp, 270 to 360 ns after the clock rise, six or more time constants of vcm_s, and the unity_interval row holds at least 230 ns.

Overload charge on vcm_q
------------------------
After the laser-off start the output steps of the stair were 0.3 to 0.6 % short, and the saved waveforms showed vcm_q 1.7 mV high and drifting back with its 10 us time constant, so x moved between the freeze and the end of phase 2. The resized OTA has more tail current (57 uA) than one fold source (42 uA): in an overload that steers the pair fully, fp1 collapses, and the gate-drain charge of m1 kicks vcm_q by about 4 mV. With an ideal vcm_q the steps were exact. The drift rate goes as the kick over R C squared, so vcm_q now has 40 pF of MOS decoupling instead of 10 pF, which cut the gain error at ss_hot from -0.83 % to -0.55 % (transfer bench, schematic).

Phase 1 at ss_hot
-----------------
function is 0.70 to 0.85 % at ss_hot against the aim of 0.6 % (the row's limit is 1 %). The output steps shrink as the output rises, and the waveforms show out1 still moving 130 uV in the last 50 ns of phase 1, with pd and x settling at about 65 ns. Each phase-1 start draws C1 times the input difference from the photodiode node, whose 2 pF and shunt set that time constant. Three attempts were recorded, all on the schematic at ss_hot: the freeze at 425 to 600 ns after the clock rise gave 0.71 %; a shorter reset (ramp segments of 150 rather than 240 um) gave 0.70 %; a still shorter reset with a shorter hold gave 0.76 %, with the recovery rows worse. Cm at three units (for the extracted phase margin) moved it to 0.77 %. The figure stays above the aim.

Extracted reset loop
--------------------
On the first extracted core the loop bench gave 54.7 deg at ss_cold in the reset after s_j opens, against 76 deg on the schematic (majlo_core, loop). The reset loop crosses over at 40 to 75 MHz, close to the OTA's inner poles, which the extraction lowered. A larger s_ug made it worse (50.3 deg), since the x and d island then loads the OTA less at high frequency. Cm is a load on out in the reset and phase 2 and is shorted in phase 1, so it was grown from one unit to three: 68 deg at ss_cold with the extracted core (two units gave 63 deg, four gave 73.5 deg).

Couplings onto x and j in the drawn core
----------------------------------------
The first drawn core with Cm at three units passed DRC, LVS and the extracted loop bench, but the whole circuit with it extracted missed three rows: function_typ 1.09 % at tt, function 1.47 % and gain_error -1.07 % at ss_hot (signoff run of signoff/majlo.toml at commit 6854003; the schematic gave 0.49 %, 0.77 % and -0.44 %). x and j float in phase 2, so any coupling from them to a node that moves between the freeze and the end of phase 2 takes charge from the answer. Extracted coupling capacitances read from the extracted core netlist, and the transfer deck run by hand at tt with single couplings added to the schematic core, gave r-x 0.20 fF alone 0.28 % of gain, x to out, s1 and d (0.05, 0.10 and 0.11 fF) about 0.15 % together, and j to out and d (0.14 and 4.5 fF) about 0.09 %. The sources were the ends of the x and j wires beside the bottom-plate tracks of the left column, the m4 bottom-plate contacts and m3 plate edges fringing 2 to 5 um onto the j and x tracks, m2 signal tracks under the bus band with an open outer edge, x plates facing the s1 bottom plates of C1 in the row above, and the x gate track under the oa trunk.

The core now has m4 vss walls beside every channel that carries x or j, a vss track leading each top-plate channel, m3 vss covers over the tracks where they pass under the x and j rows of the bus, m4 vss strips in the row gap where x or j plates face another signal's plate, m3 vss blocks over the j tracks at the rows of other signals, and x crossing the oa trunk on m1 under an m2 vss patch. The couplings fell to r-x 0.008 fF, oa-x 0.024 fF, j-d 0.43 fF and j-out 0.002 fF; x-s1, x-d and x-out are no longer extracted. The core grew from 207.14 to 209.39 um wide. With it, function_typ is 0.32 %, function 0.75 % and gain_error -0.33 % at ss_hot (signoff run of signoff/majlo.toml at commit 3fc3b0c).

Start of the benches at a crossing
----------------------------------
The whole-circuit crossings at sf, 1.98 V, -40 C gave function 22.8 % and gain_error 15.6 % (make crossings, majlo part, commit 3fc3b0c). The operating point did not converge there; ngspice fell back to a transient operating point, which stops when the circuit looks still, and vcm_q with its 1 Mohm and 40 pF (40 us) was still 0.3 V low and rising 6 mV/us through the stair. The x freeze then followed a moving vcm_q. An operating point run by hand with a node hint of vdd/2 on vcm_q and vcm_s converged on the divider's value. The transfer, offset and testmode decks now set that hint, and the transfer bench prints vcm_q against vdd/2 at the start of the run, before the first clock edge, which the project's row vcm_q_start holds within 1 mV at every corner. The crossings rerun with the hint converged at all seven crossings (true gmin stepping). Its first version of the figure read vcm_q at the first input of the stair, 10.98 us, where the laser-off overload had already pulled vcm_q 1.5 mV low at the cold, high-supply crossings, so it judged the overload kick rather than the start; it was moved to the start before it gated anything. After power-up vcm_q needs about seven time constants, some 300 us, to come within 1 mV of vdd/2; the specification names no start-up time.

Sequencer clock counted twice
-----------------------------
In the first testmode run with the sequencer in Icarus the test ran at two states per sample: pd went to the low tap together with the ladder, and the verdict was a fail with no output step (testmode bench, tt: step_error_pct = -100, verdict = 0). The bridge from phase 1 into Icarus had separate low and high thresholds (0.4 and 0.6 of vdd), so every rising edge passed through an unknown level, and Icarus counts both 0 to x and x to 1 as rising edges. Every bridge into the sequencer now has one threshold at vdd/2, behind a kit buffer that gives it a clean edge.

Run time of the whole-circuit benches
-------------------------------------

The clean-clone CI run of commit 33f8ae6 took 37 min 54 s on 8 cores, past the 30 minutes that CI aims at. The testmode bench alone took about 1060 s a corner, and the spec group of signoff/majlo.toml waited for it. Most time points of every whole-circuit run fell in the first tens of ns after each phase edge, where chgtol 1e-17 held the steps to tens of ps, and ngspice spent about 70 % of the run evaluating devices. chgtol is now 1e-15, ten times below ngspice's default, with gear, reltol 1e-4, vntol 1e-8 and abstol 1e-14 unchanged. Against 1e-17, the transfer bench at tt and at ss_hot gave the gain error within 0.001 % and the worst error and recovery figures within 0.003 % of 384 mV (about 10 uV at out) with half the time points, an offset sample at ss_cold gave the input offset within 0.1 uV, and the testmode bench at tt gave the step error within 0.001 % and the same verdict in 413 s instead of 865 s (runs by hand of the decks that signoff wrote for commit 33f8ae6 and 714133d, with signoff's ngspice settings). The offset bench now reads the end of the second sample instead of the fourth, which gave the same input offset within 0.2 uV on two mismatch samples at ss_cold (signoff sim signoff/majlo.toml offset --corner ss_cold --samples 2, commit 714133d). The core and block configurations run beside the whole circuit at the lowest priority, on the cores that its last benches leave idle.

OTA gain at out high in the hot crossings
-----------------------------------------
The ota bench at the crossings gave 75.98 dB at ss_hot_low_rc, 78.55 dB at fs_hot_low and 82.94 dB at ff_hot_low against 84 dB, each at out = vdd/2 + 0.48 V (ota bench at the seven crossings, commit 33f8ae6). At 1.62 V that output leaves 0.33 V for mp2 and mpc2. There are two causes. zp is the drop of 2.5 uA across rb1, so at low R it gives mp2 0.16 V against a vdsat of 0.14 V at ss and 85 C, and the gain at out high falls by 8 dB. At the crossings with fast nmos at 85 C, mpc2 is in triode at out high for any zp, and the output resistance then rests on the gain of the pmos booster, whose current sources mbs1 and mbs2 (3.6/1) run at a gm/gds of about 20. Runs by hand with zp held by an ideal source from 0.18 to 0.26 V left fs_hot_low below 81 dB.

A stacked reference (mz, a 2/1 low-threshold pfet on vcp under mb4, in place of rb1) follows the pmos overdrive and puts 0.229 V on the fold sources at ss and 85 C whatever the resistor corner. Longer booster current sources raise the booster's gain. Together (commit 942f8ae, drawn and LVS clean) they hold 85.5 dB or more at every crossing, but the larger current sources slow the booster (booster_pm 66.5 deg at ff_cold against 71.8 deg), and the whole circuit recovers later from the lower-rail overload: recovery_low 3.23 % at sf, 1.98 V, -40 C against 1.61 %, and 0.318 % at tt against 0.009 % (transfer bench, core extracted). With 7.2/2 current sources alone, booster_pm fell to 61.5 deg and function reached 1.73 % at ss_hot. Neither was kept, since the gain miss does not reach the whole circuit (gain_error within 0.14 % at every crossing) and the recovery miss does. The attempts and their runs are in the crossings record. A booster with twice the current would slew faster, but its loop fell to 50.9 deg at ff_cold (by hand). A larger cgp to restore the margin was not simulated, since it would take the speed back.

Recovery after the lower-rail overload at sf, 1.98 V, -40 C
------------------------------------------------------------
The first zero-input sample after the lower-rail overload comes out 6.2 mV high (recovery_low 1.61 %) at sf, 1.98 V, -40 C with the core extracted, and 0.80 % on the schematic (transfer bench at that crossing, commit 33f8ae6). The transfer deck was run by hand at that crossing with out, x, j, d, r, vcm_q, vcm_s, s1 and the inner nets of the extracted ota saved, and sample 13 was compared with sample 8, the zero-input sample of the stair. The inputs agree within 2 uV. The error has two parts.

In the overload the pair's 57 uA exceeds the 42 uA of the fold source, fp2 falls to 0.33 V, and the pmos booster drives gp to the rail. In the reset gp slews back at the booster's 2 uA into the gate of mpc2 and cgp, which takes 150 to 200 ns, so out reaches mid-supply late and the kick of the reset on vcm_s comes late. When s_j opens vcm_s is still 0.14 mV off, and j keeps it (reset kick held on j), which gives about 1.1 mV at out. Then, through phase 1, x - vcm_q starts 45 uV away from sample 8 and decays with a time constant of 150 to 250 ns, to 4 uV at the end of phase 1, while d1 and fp1 settle with it. The phase-1 loop puts that on out1 (0.64 mV at the end of phase 1) and phase 2 multiplies it by 8, about 5 mV. The ota alone, driven into the same overload and released into unity gain, settles within 0.3 uV in 200 ns (by hand), so the tail belongs to the amplifier inside its phase-1 network, and the extracted wiring of the core doubles the error (0.80 % on the schematic).

Part of the error follows the speed of the pmos booster. Attempts on the ota gain with larger booster current sources made it 1.73 % at ss_hot (0.06 % before) and 3.23 % at this crossing (OTA gain at out high in the hot crossings). A pmos booster with 1.5 times its current brought it to 1.19 %, and 1.75 times with a larger cgp to 1.23 % (attempts in the crossings record), so about 1.2 % is left that a faster booster does not reach, and the booster loop's margin falls to 63.7 and 61.2 deg. None of these was kept. Keeping fp2 from collapsing needs fold sources above the tail current, about 30 uA more, which would take the ota to about 142 uA against its 120 uA budget. A later s_j opening shortens phase 1, which already limits function at ss_hot.

The cause that these runs missed was outside the ota. With the comparator's sample switch held off in normal operation (comparator input on out in normal operation, below), recovery_low at this crossing fell to 0.324 %, and every whole-circuit row held at the seven crossings (crossings record, whole circuit, commit 977ee90).

Ladder step and the window spread
---------------------------------
The window ratios spread 0.26 % and 0.28 % at 3 sigma over 30 mismatch samples at tt, against the 0.25 % that the plan gives the ladder (make mismatch, block part, commit 3c2837c). Both ratios divide by the same 2-unit step, so the step's two units set the spread, and the 126 and 130 units above the reference tap add little. The kit's mismatch model gives each W=25 L=16 unit about 0.12 % sigma, from the body term (0.0206 over the root of the area) and the head term (0.063 over the root of the width) in nearly equal parts. Each of the two step units is now four units in two parallel pairs, which keeps its resistance and every tap voltage and halves its sigma, for six more units. The spread fell to 62.935 to 63.074 and 64.931 to 65.077 (0.11 % and 0.12 %), and the ladder rows held at the four corners (mismatch run of the ladder bench alone, 30 samples at tt, commit 9dd9fc8). Growing every unit instead would have needed about 2.5 times the ladder's area for the same spread.

Comparator leakage at ff and 85 C
---------------------------------
At the crossing ff, 1.62 V, 85 C the comparator drew 55.7 nA with test mode off and decided 1.55 mV off (testcmp bench). The off current was the subthreshold leakage of the two standard-threshold headers (12 um of pfet). The decision error came from the first stage's auto-zero switch. When the sample switch closes for the comparison, ab takes the 756 mV step at once while th follows through the tap's source resistance, so g1 dips by about 0.35 V for some hundreds of ns and o1 goes to the rail. The off pfet of the auto-zero switch then has 1.2 V across it and leaked about 0.22 fC onto g1, 0.68 mV at g1 (probe run at the crossing, g1, ab and th read before and after the step). The headers, the auto-zero pfet and its dummy are now high-threshold devices. The crossing then gave 0.38 mV and 0.29 nA (testcmp bench at ff_hot_low, commit a179abf).

Sample switch charge on ab
--------------------------
The comparator's error at the specification's corners was 0.44 mV at tt and 1.44 mV at ff_cold, and its spread over 30 mismatch samples at tt was -1.39 to 2.17 mV at 3 sigma against 1.5 mV. Two causes were found. The sample switch leaves ab 0.39 mV (tt), 1.14 mV (ff_cold) and 0.26 mV (ff, 1.62 V, 85 C) below out when it opens after the first sample, since its half-size dummy does not balance the two channels at the high output level. Stages 2 and 3 store that error, and the next sample restores ab, so the whole of it becomes decision error. The second cause is the matching of the two 2-unit input capacitors. The kit gives a 7 x 7 um MIM unit 0.067 % sigma, so the ratio of the two sides carries about 0.5 mV sigma at the 756 mV window tap, most of the measured 0.59 mV. A probe run that reads g1 before and after the step at the nominal threshold gave the same spread as the bisection, so the probe was used to screen the change.

Both sides now have four units. This halves the sensitivity of ab to the switch charge and cuts the capacitor term by the root of 2. The error at ff_cold fell to 1.08 mV (testcmp bench, ff_cold) and the probe's spread at g1 from -0.66 to 1.02 mV to -0.43 to 0.66 mV (30 samples at tt).

Comparator input on out in normal operation
-------------------------------------------
With the four-unit input capacitors the transfer bench at ss_hot gave function 1.45 % and gain_error -0.79 %, against 0.745 % and -0.33 % before (transfer bench, ss_hot, commit 0750026, with the extracted core). With test mode off the comparator's logic supply vddg sinks to a few hundred mV, so the gate of the sample pfet sat near ground, and the pfet conducted whenever out rose above about 0.9 V. Out then charged the input capacitors through a slow, level-dependent path, which took charge from the upper part of the stair. The high-threshold headers let vddg sink further and the larger capacitors took more charge, which is why the miss appeared with these changes. The inverter that drives smpb now takes its supply from vdd, and a minimum nfet on enb holds smp low, so both sample devices are off with test mode off and out no longer sees the comparator. The bench then gave function 0.151 % and gain_error -0.134 % at ss_hot, both better than before either change (transfer bench, ss_hot, commit 998b7e6). The shrinking of the output steps toward the top of the stair at ss_hot (phase 1 at ss_hot, above) was mostly this load.

The spread of the decision error over the 30 mismatch samples at tt was -0.93 to 1.48 mV with the four-unit capacitors (commit 0750026) and -0.98 to 1.56 mV after the sample switch was held off (commit 998b7e6), against 1.5 mV. A longer nfet in the ab dummy (L of 0.25 and 0.35 um instead of 0.15 um) was also simulated with the probe at tt, ff_cold, ss_cold, ss_hot and ff, 1.62 V, 85 C on the four-unit design. It moved the charge left on ab by at most 0.07 mV and left the 0.73 to 0.79 mV at ff_cold in place, so it was not kept. The row stays listed with the figure of commit 998b7e6.

Comparator capacitor matching
-----------------------------
With the sample switch held off, the spread of the decision error was still -0.98 to 1.56 mV at 3 sigma (commit 998b7e6), and most of it was the ratio of the two four-unit capacitor sides on g1. Both sides now have six 7 x 7 um units (cin1 to cin6 on ab, cth1 to cth6 on th), which cuts the capacitor term by the root of 1.5 and also lowers the share of the sample switch charge that reaches g1. Over the same 30 mismatch samples at tt the spread fell to -0.57 to 1.24 mV (sigma 0.30 mV, commit 86965c0, testcmp bench from the mismatch configuration, doc/corners.rst), and the nominal error at ff_cold was 0.85 mV (same run), against 1.08 mV for the four-unit design of commit 0750026.

The larger threshold side loads the ladder taps more when the mux moves, and ab still faces out through the off sample switch in normal operation, so the whole-circuit benches that hold the comparator were rerun at ss_hot on both designs (``signoff sim signoff/majlo.toml BENCH --corner ss_hot``, extracted core):

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Four units (977ee90)
     - Six units (86965c0)
   * - test_step (testmode)
     - -0.617 %
     - -0.588 %
   * - test_verdict (testmode)
     - pass
     - pass
   * - function (transfer)
     - 0.196 %
     - 0.202 %
   * - gain_error (transfer)
     - -0.171 %
     - -0.176 %
   * - recovery_high, recovery_low (transfer)
     - 0.127 %, 0.102 %
     - 0.130 %, 0.109 %

The testcmp rows at the four corners held (``signoff sim signoff/blocks.toml testcmp --corner tt,ss_cold,ss_hot,ff_cold --samples 0``), with comparator_error 0.85 mV at worst (ff_cold) and comparator_off 1.37 nA at worst (tt).

The model bench at ss_hot gave model_agreement 0.376 % on the six-unit design (``signoff sim signoff/majlo.toml model --corner ss_hot``, commit 86965c0). The offset bench, whose row is judged on 30 mismatch samples at ss_cold, was not rerun.

Coupling from out to x across the drawn s_ug
--------------------------------------------
The first drawing of the switch cells (commit b1b6947) put the gain error at -4.85 % and function_typ at 4.89 % at tt (``signoff sim signoff/majlo.toml transfer --corner tt``, every switch extracted). With only s_ug simulated from its schematic and the other switches and the shunts extracted, the same run gave +0.186 % and 0.261 %, so the cause was s_ug alone. Its extracted netlist held 2.5 fF from a (out) to b (x). That capacitance acts as feedback from out straight onto the ota input in both phases and costs about 2 % of gain per femtofarad against the 150 fF unit. It came from three places: the li and m1 contact columns of the 14 um pfet facing each other across its gates, the source and drain stubs of a and b running side by side down the height of the pfet, and the stub of a crossing the track of b.

The s_ug cell now keeps m1 off its contact columns but for one landing each, draws its pfet with the contacts of a 0.11 um from the gate so that a vdd li shield fits over each gate, levels the diffusion bottoms so the stubs stay short, and routes a up over the gate lines, so no wire of a crosses or runs beside one of b. The diffusions of b (x) keep the size the schematic gives them. The coupling fell in steps, each measured with ``signoff extract signoff/majlo.toml sw_ug``:

.. list-table::
   :header-rows: 1

   * - s_ug drawing
     - out to x
     - gain_error, function at tt
   * - first cut, m1 over the lower 30 % of each contact column
     - 2.53 fF
     - -4.85 %, 4.89 %
   * - m1 landings only, pfet shields, bottoms level, a over b on another layer
     - 0.437 fF
     - -0.705 %, 0.740 % (-0.828 %, 0.829 % at ss_cold)
   * - a routed up over the gate lines
     - 0.216 fF
     - -0.254 %, 0.293 % (commit 8691c50)

The li columns of s_ug now carry the current alone, about 0.5 kohm from end to end on a 7 um finger. Extraction is capacitance only, so the benches do not see it.

Gate contacts of the kit's generator at L = 0.15 um
---------------------------------------------------
The generator places the gate contacts of a multi-finger L = 0.15 um nfet alternately at the top and the bottom, whatever topc and botc say, because the contact is wider than the gate pitch. The bottom pad sat in the way of the source and drain stubs, and the first s_dx shorted a, b and en (``signoff extract signoff/majlo.toml sw_dx``). Each finger is now a one-finger generator cell with no gate contact, placed at the contact pitch so neighbours share a diffusion column, and the gates are joined by a poly bar above the diffusion with one contact.

Gate coupling on x as s_dx opens
--------------------------------
With the switches drawn, charge_x was 0.314 fC at ss_cold against 0.1 fC (``signoff sim signoff/blocks.toml tgate --corner ss_cold``, extracted switches). The schematic sizes of s_dx and its dummy balance their channel charge only. The wiring added 0.17 fF more coupling from x to the rising gate than to the falling one, mostly from the en stub of each nfet, which ran up the height of the pfet beside its nearest contact column. en and enb now end at their gates, en just above the nfet, and the s_dx dummy carries a trim tab of 1.4 um on x under its enb, which falls as x freezes. The net coupling of the pair is under 0.02 fF, and charge_x is 0.025 fC at ss_cold and 0.032 fC at ss_hot (the same bench at both corners, commit 8691c50).

Leakage on x of the extracted switches
--------------------------------------
leakage_x is 1.47 pA at ss_hot on the extracted switches against 1 pA, and 0.73 pA on the schematics (``signoff sim signoff/blocks.toml tgate --corner ss_hot``, with and without ``--schematic``). A first version whose every pfet had the wider contact spacing gave 1.52 pA, and the diffusions on x were put back to the schematic's 0.29 um. The remaining excess is the simulator's gmin across each junction. Extraction splits the two-finger pfet of s_ug into two devices, each with a junction on x, against one nfet junction, so one gmin current of about 0.8 pA is no longer cancelled. At ss_cold, where the schematic leaks nothing, the extracted switches show the same 0.81 pA. A copy of the tgate bench with ``.option gmin=1e-15`` gave 0.731 pA extracted and 0.732 pA on the schematics at ss_hot (copy outside the project). The bench's leakage figure had relied on the gmin currents of an nfet and a pfet junction cancelling, which no drawn switch keeps in general, so the off currents now come from an operating point at a gmin of 1e-15 S after the charge run, whose figures are unchanged. leakage_x is then 0.731 pA extracted and 0.732 pA on the schematics at ss_hot (``signoff sim signoff/blocks.toml tgate --corner ss_hot``, with and without ``--schematic``, commit after 72edaa4).

The extracted devices are also simulated at their finger width. A two-finger nfet_01v8_lvt of 2 um conducts 15 % more in these models than two one-finger devices of 1 um (ngspice operating point at ss, -40 C), so the on-resistance of s_dx rose from 4.47 to 4.72 kohm at ss_cold, still within 5 kohm (tgate bench).

Supply step held on vcm_q
-------------------------
A 50 mV supply step with the input at zero moved out - vdd/2 by -155 mV in the first sample after the step, and the step back down moved it by +171 mV against the sample before it, so shift_mv was 2.68 mV at tt and 2.87 mV at ss_hot against +-0.25 mV (``signoff sim signoff/majlo.toml supply --corner tt`` and ``--corner ss_hot``, supply bench of commit 2912f9d on the vcm_gen of commit 44e4ff0). vcm_q was decoupled to vss alone by 40 pF of MOS gate on its 1 Mohm divider, so it followed the supply with a time constant of about 45 us, while vcm_s followed in about 34 ns, and out moved by about 8 times the lag of vcm_q. vcm_q is now decoupled by 16 MIM units to vdd and 16 to vss (25 x 25 um, 40.6 pF at tt). Its capacitive ratio is then the divider's own at every frequency and corner, because both halves are the same device with the top plate on vcm_q, and it follows a supply step at once. The extracted layout puts 947 fF of wiring from vcm_q to vss and 940 fF to vdd. shift_mv is now 0.029 mV at tt, 0.030 mV at ss_cold and ss_hot and -0.042 mV at ff_cold (same bench, vcm_gen of commit 5d4c853).

vcm_s split into MIM units
--------------------------
vcm_s was first split the same way, into 5 + 5 MIM units of 25 x 25 um and then 4 + 4 of 30 x 25 um. MIM capacitance is 11 % low at ff and 11.5 % high at ss, and vcms_cap must hold 10 pF at ff_cold, so vcm_s carried 13.8 pF at ss_hot against 10.1 pF of MOS gate before, and its time constant there rose from 38.2 to 52.3 ns (vcm_gen bench, ss_hot). The charge of d and r on vcm_s was then further from settled at the sampling edges (vcm_s residue at the phase-1 edge 71.9 uV against 48.5 uV), and at ss_hot gain_error moved from -0.176 % to -0.397 %, function from 0.202 % to 0.427 % and recovery_high from 0.130 % to 0.349 % (transfer bench, ss_hot, extracted core). A supply step does not need the split on vcm_s, because vcm_s follows within its own time constant, long before the next sample. vcm_s keeps its MOS decoupling to vss (14 units of 10 x 9.8 um), and at ss_hot the rows returned to function 0.171 %, gain_error -0.149 %, recovery_high 0.109 % and recovery_low 0.137 % (transfer bench, ss_hot, vcm_gen of commit 5d4c853). At tt function and recovery_high went from 0.253 % to 0.276 % and gain_error from 0.189 % to 0.205 % (transfer bench, tt, before and after).

vcm_s divider current
---------------------
The vcm_s divider draws 138 uA at tt, and a passive divider draws vdd / (4 Rth) whatever its decoupling, so a smaller current needs a larger Thevenin resistance. With 4.17 kohm units (Rth 5.03 kohm and tau 68.7 ns at ss_hot, 80.8 uA there against 106 uA) and the MIM split above, the transfer bench at ss_hot missed gain_error at -1.33 %, function and recovery_high at 1.36 %, with a vcm_s residue of 155 uV at the phase-1 edge. The residue falls as exp(-t / tau) over the time from the kick to the edge, so the gain moves steeply with tau, and the 120 ns of vcms_tau is far beyond what the rows allow. The divider keeps 2 units of 3.2 kohm per half (W = 2.85 um, L = 27.4 um, the nearest kit width to the former 4 um units with the same resistance). Less current needs a smaller kick at the sampling edges or a buffer on vcm_s, which is a new block for a design review.

Supply ripple between the sampling edges
----------------------------------------
With vcm_q following the supply the rejection of fast ripple fell. At tt the printed psrr was 13.1, -3.7 and 1.3 dB at 125, 375 and 875 kHz against 15.7, 10.6 and 10.1 dB before (supply bench, tt, the same runs as above). The input (set and pd) is taken against vss while both references follow vdd/2, so a supply that moves between the phase-1 and phase-2 edges is sampled as input and reaches out with the gain of 64. The vcm_q of commit 44e4ff0 stayed quiet against vss over a sample, which rejected the ripple better but lagged a step for tens of us. No row holds these figures.

vcm_gen layout
--------------
The first drawing took vcm_s up to its m4 strap in the 2.6 um gap between two rows of MIM units, where the via2 pad sat closer to the plates than capm.11 (1.34 um to the capacitor) and capm.2b (1.2 um to the bottom plate) allow. Before that, the divider units had their bodies on an untied substrate, because the cell had no substrate tie. The vcm_s divider now sits beside the array, with a substrate ring around every MOS unit and a tie below the vss end of the vcm_q divider (``signoff run signoff/majlo_core.toml --only drc,lvs``). With the layout extracted, shift_mv was 0.029 mV at tt and 0.031 mV at ss_hot (supply bench), and at ss_hot the vcm_gen bench gave 3.82 kohm, 10.19 pF and 38.4 ns.

Reset delayed by the pug rise alone
-----------------------------------
out held its value only 4.9 ns (ff_cold) to 10.8 ns (ss_cold) after the clock rise before s_ug started to conduct (clkgen bench, hold_after_rise_ns), so a next stage that samples on the same edge had no hold time. The first fix lengthened the two pcmp_late stages of the pug gate from L = 3 to 7 um, which delayed only the pug rise and left the ramp, pj and every later edge in place. out then held 22.6 ns at ff_cold and 49.0 to 50.0 ns at ss, and phase 1 kept its 442.8 ns at ss_hot, but the unity interval lost the same 38 to 40 ns at ss (309.6 ns at ss_cold against 348.8 ns). After the lower-rail overload at ss_cold out takes about 200 ns to come back from the rail in the reset, and the shorter interval left x unsettled when s_j opened, so recovery_low rose from 0.654 % to 1.260 % and missed its 1 % (transfer bench, ss_cold, run without the next-stage load). At ss_hot the same cut moved gain_error from -0.176 % to -0.294 %.

The reset chain, phase 1 and the start of phase 2 now run from a copy of the clock delayed by three L = 6 um inverters (clk_late and clk_lateb), and only the pcmp gate takes the undelayed clock, so the next stage still opens at the rise. Every interval of the clock-high half keeps its length and phase 1 ends later by the same delay, while phase 2 gives up the delay, which it has to spare. With the load, the transfer bench gave recovery_low 0.539 % at ss_cold and gain_error -0.084 % at ss_hot, and the clkgen bench holds out 22.5 ns at ff_cold (``signoff sim signoff/blocks.toml clkgen --corner ff_cold,ss_hot,tt,ss_cold --schematic``).

Next-stage switch kick on out
-----------------------------
With the 1 pF next stage on out, out_valid_after_ns read 0.4 ns at tt and 0.8 ns at ss_hot, although the reset started 34 and 49 ns after the rise (transfer bench). The next stage's own switch (tgate wn=3 wp=8) kicks out by about -2 mV and then +5.5 mV as pcmp falls, and out needs about 23 ns at tt to come back within 0.384 mV. That kick comes after the next stage has taken its sample, so it is not a hold failure of the amplifier. The transfer bench therefore also prints out_reset_after_ns, the time from the rise until the reset has moved out by 0.384 mV from its value as s_ug starts to conduct, and the datasheet's hold entry is that figure.

Via pads beside short gates
---------------------------
The first clkgen layout had 94 KLayout and 418 Magic m1.2 errors (m1 spacing under 0.14 um). On an L = 0.15 um device the source and drain contacts are only 0.44 um apart, and a via1 pad, 0.36 um wide on m1, left 0.13 um to the 0.26 um m1 lead of the other contact. The source and drain leads are now 0.2 um wide.

Clock generator wiring too heavy to extract
-------------------------------------------
The first clkgen layout (layout/clkgen.tcl) passes DRC in Magic and KLayout and matches its schematic, but routes every net from its row to one m3 trunk track on the far side, as the core does. That gives each net 100 to 170 fF of wiring (4709 fF in all), against a few fF of gate load. The extracted cell misses its rows: at ff_cold gap_12 is 29.0 ns against at most 20, phase1_window 394.6 ns against at least 440 and edges 1.99 ns, and at ss_hot phase 1 does not start within the period (``signoff sim signoff/blocks.toml clkgen --corner ff_cold,ss_hot`` with the layout listed). The cell is therefore not listed with its layout in signoff/blocks.toml or signoff/majlo.toml. It must be redrawn with each gate's nmos and pmos side by side and local wiring between neighbouring gates, so that only the outputs and a few long nets reach a trunk.

Model agreement with the drawn switches
---------------------------------------
With the switch cells extracted, model_agreement read 0.538 % at tt against 0.5 % (``signoff sim signoff/majlo.toml model --corner tt``, after the merge of the drawn switches). The transistor gain had fallen by about 0.4 %, from the 0.216 fF that the open s_ug keeps between out and x and 0.024 fF of the core's wiring from oa to x. The model bench counted that capacitance as part of the capacitance on x to ground, because out is an ac ground in its capacitance run, while in the amplifier it feeds back around the OTA in both phases. The bench now reads the coupling from out to x from the extracted cells (cox_ff, 0.240 fF at tt), takes it out of cpx, and the model carries it in its phase-1 and phase-2 charge equations. model_agreement is then 0.041 % at tt (same command).

Ladder layout
-------------
The first drawing of the ladder had 120 Magic errors (met1.2) and 24 KLayout errors (m1.2) in the four group rows. Each tap stub left its bottom joint below the joint's strap, which was 1.6 um tall, and there it ran 0.06 um beside the head m1 of the next bar. The joints between heads are now 2.3 um tall, over the 2.05 um of the heads' m1, so a stub leaves a joint clear of both heads. Both decks then found no errors, and LVS matched 261 devices and 10 ports (``signoff run`` on a copy of signoff/blocks.toml cut down to the ladder, ``--only drc,lvs,pex``).

Comparator array coupling g1 unequally to ab and th
---------------------------------------------------
The first drawn comparator had 38.07 fF of wiring from g1 to ab and 32.97 fF from g1 to th (``signoff extract signoff/blocks.toml testcmp``). The step is judged by the ratio of the two sides, so the 5.1 fF would have moved the trip point by about 0.8 % of 756 mV. Two layout variants, one with the A and T units swapped and one with the two tracks swapped in every gap, showed that the difference followed the order of the tracks in the gaps under the unit rows, not the place of the units. Magic couples m2 tracks 1.2 um apart across a vss track between them. The input and threshold units are now a two-row checkerboard, so every row and every column holds three of each. g1 runs midway between ab and th in every gap, every gap track runs the full width, and every stub runs the full height of its gap, so each top plate crosses both the ab and the th track. g1 is the outermost left trunk, so no ab or th track passes under it. The couplings are 33.55 and 33.68 fF.

Comparator clock nets too slow when drawn
-----------------------------------------
On the first extracted comparator dout never went high, and the search stopped at its limit of 29.97 mV (``signoff sim signoff/blocks.toml testcmp --corner ff_cold``). Each net had one m2 track a channel, run to a trunk right of the rows, and the clock nets carried 35 to 65 fF of wiring where the schematic has none. The delay chains were sized with no wiring, so stage 1 released 2.9 ns after the pcmp fall and the sample switch opened 6.9 ns after it (0.43 and 0.8 ns on the schematic, ngspice run of the bench deck at astep = 0.80). The amplifier output resets 3 ns after the fall, and ab followed it down by 0.28 V before the switch opened. The tracks are now packed to each net's own span, a net in two channels takes a short m3 link near its stubs instead of a trunk, and the n and p halves of each gate sit in short segments side by side. That brought the clock nets to 7 to 22 fF and the sample switch opening to 1.9 ns after the fall, and the figure to 2.14 mV against 1.5 mV (same run).

ab drifting while it holds the sample
-------------------------------------
With the clock nets shortened, the decision error was 2.14 mV at ff_cold against 0.85 mV on the schematic, with both windows moved by the same amount. The extracted netlist was run with groups of its capacitors removed, bench cut to the low window: without every coupling between g1, g2, g3, ab, th and the clock and select nets 1.67 mV, with no wiring on the clock nets 2.08 mV, and without every ab and th capacitor but those to g1 1.03 mV. Stage 2 is released 0.3 us after stage 1 and holds g1 as it is then. In between, ab floats and the amplifier output steps down by 0.38 V at its reset, and 0.97 fF from a to ab moved ab by about 1 mV, which the decision took as error. Most of it came from the a and ab stubs of the sample switch, which ran side by side for 1.5 um 0.44 um apart. The second part was 0.12 fF from g1 and from g2 to wl, whose link crossed the stages and which changes state between the release and the decision. The a stub of the sample switch now leaves its contact sideways, a lands on the free part of the g1 track, the contact columns carry li alone, the first track of a channel lies over the tap strip, and no link passes over the stages. a to ab is 0.39 fF, g1 and g2 to wl are gone, and the figure is 1.38 mV at ff_cold (``signoff sim signoff/blocks.toml testcmp --corner ff_cold``, commit 9356f23).

Comparator release too late at tt and ss_cold
---------------------------------------------
On the same layout the decision error is 2.14 mV at tt, 10.6 mV at ss_cold and 26.2 mV at ss_hot against 1.5 mV, where the schematic gives 0.26 mV at tt and -0.03 mV at ss_cold (``signoff sim signoff/blocks.toml testcmp`` at each corner, with and without ``--schematic``). The testmode bench still decides right at tt (test_step -0.203 %, verdict pass, ``signoff sim signoff/majlo.toml testmode --corner tt``). At ss_cold stage 1 releases 2.6 ns and the sample switch opens 4.0 ns after the pcmp fall, against 0.9 and 1.55 ns on the schematic, while the amplifier output starts to move 2.5 ns after the fall (ngspice run of the bench deck at astep = 0.757). The nets of the release path still carry 6 to 26 fF, about twice the gate load of the long-channel chain. Two placements were tried and not kept. The first put the pcmp inverter and the auto-zero decode in the row of the chains, gave the release nets the tracks nearest the devices and kept their links 2 um apart (2.20 mV at tt). The second put the chains in the top row beside stage 1, which lengthened the tracks back to the switches and made stage 1 release later still (3.05 ns at ss_cold). The release path needs a compact drawing of its own, with the n and p gates of each stage on one poly line and each output joined to the next gate in li, before the row can hold at tt and ss_cold.

Booster loops of the drawn ota
------------------------------
Once the ota was drawn in its own cell (layout/ota.tcl, the same drawing as inside the core), the bench boost_loop could not find the cascodes in the extracted netlist, where mnc2 and mpc2 are one device a finger (``boost_loop: no xmnc2 in the ota subcircuit``). The bench now cuts the gate of every device on the booster net whose channel joins the cascode's two nets, and the schematic still gives 71.85 deg at ff_cold (``signoff sim signoff/blocks.toml boost_loop --corner ff_cold --schematic``).

On the extracted ota the pmos booster loop misses booster_pm at every corner: 53.97 deg at ff_cold, 55.67 deg at tt, 58.42 deg at ss_cold and 58.33 deg at ss_hot against 60 deg, with its unity gain at 11.0 MHz at ff_cold against 20.8 MHz on the schematic (``signoff sim signoff/blocks.toml boost_loop --corner ff_cold,tt,ss_cold,ss_hot`` with the ota's ``layout = ""`` entry removed). The nmos loop keeps 73.7 deg or more. The bench was then run by hand (benches/boost_loop.py on edited copies of the extracted ff_cold netlist). With every wiring capacitance taken out the pmos loop reads 64.7 deg, so the drawn devices cost about 7 deg. With the coupling between signal nets moved to ground it reads 60.5 deg, and with only the couplings among the booster's own nets moved to ground (bf1 to bf2 20.9 fF, bf2 to bo1 17.9 fF, fp2 to gp 8.6 fF) it reads 59.9 deg. These nets lie on neighbouring tracks in the trunk and in the channels, which are sorted by name. The ota therefore stays on its schematic in signoff/blocks.toml. The fix is to shield or separate these tracks and to rework the booster's compensation, which changes the drawn core, so it is left to a change of its own.

Via pads on the clock generator's m2 tracks
-------------------------------------------
The redrawn clkgen first had 56 KLayout m2.2 and 168 Magic met2.2 errors (m2 spacing under 0.14 um). Its m2 tracks were 0.3 um wide, and where a net's via2 to its m3 column landed within 0.5 um of one of its own via1 landings, the two pads, 0.38 um tall, stood out of the track with a notch of 0.09 um between them. The tracks are now 0.4 um wide at the same 0.6 um pitch, so every pad lies inside its track. Both decks then found no errors, and LVS matched (``signoff run`` on a copy of signoff/blocks.toml cut down to clkgen with its layout listed, ``--only drc,lvs,pex``).

Lead jogs of the one-channel clock generator
--------------------------------------------
The clkgen drawing with one channel a strip first had 69 nwell.2a errors in both decks, 149 KLayout m1.2 and 553 Magic met1.2 errors. Each pmos generator cell carries its own nwell, which reached below the strip's nwell past the gate contact, so neighbouring cells left gaps under 1.27 um. The strip's nwell now reaches the lowest cell well. Each source or drain lead leaves its contact column on m1 and rises beside it to the channel. A jog of 0.3 um left 0.085 um between the lead and the column's own m1, and on an L = 6 um pair the nmos and pmos drain leads, 0.45 um apart, put their via pads 0.13 um apart. The leads now jog 0.4 um, or 0.25 um past the gate contact's m1 where that is wider, and the pmos drain lead another 0.5 um, with 1.6 um between gate slots. Both decks then found no errors, and LVS matched (``signoff run`` on the cut-down copy of signoff/blocks.toml, ``--only drc,lvs,pex``).

Clock generator margin at the slow corners
------------------------------------------
With its layout listed, clkgen meets every row at ff_cold and tt but misses phase1_window at ss_cold (425.8 ns) and at ss_hot (398.2 ns) against at least 440 ns (``signoff sim`` of the clkgen bench on a copy of signoff/blocks.toml with clkgen's layout listed, commit 805c7f7). Phase 1 starts only after the clock-high half has run the clock delay, the ramp, the unity-gain end chain and the hold chain, so every delay added before the phase-1 rise comes out of the window. On the schematic the window is 453.6 ns at ss_hot and 482.5 ns at ss_cold, a margin of 13.6 and 42.5 ns (same bench with ``--schematic``). Against the schematic at ss_hot the extracted cell starts phase 1 66 ns later: 9 ns before the reset, 10 ns in the ramp (unity_interval 375.1 ns against 364.9 ns), 12 ns in the unity-gain end chain (lead_j), 25 ns in the hold chain and 11 ns from pdx to the phase-1 rise. The early phase-1 fall comes 10 ns later through the same clock delay, so the window loses 55 ns.

The wiring was cut in steps, each checked at ss_hot:

.. list-table::
   :header-rows: 1

   * - drawing
     - wiring in all
     - other nets than the rails, mean
     - phase1_window at ss_hot
   * - one m3 trunk track a net (commit a47a22c)
     - 4709 fF
     - 100 to 170 fF
     - phase 1 does not start
   * - nmos and pmos rows a strip, each with its own channels and guard ring, one m3 column a net (27a540b)
     - 1173 fF
     - 12.3 fF
     - 359.4 ns
   * - rail sources dropped onto the taps in li, columns a pitch apart (384ca12)
     - 1062 fF
     - 11.2 fF
     - 364.8 ns
   * - ramp capacitors with a 10 % top contact strip (63b2cb3)
     - 992 fF
     - 10.3 fF
     - 369.0 ns
   * - one channel a strip between the nmos and pmos rows, no m3 inside a strip (805c7f7)
     - 565 fF
     - 6.7 fF
     - 398.2 ns

The kit's MIM cell extracts 43 fF from its top plate to its bottom plate with its full m4 top contact and 7 fF with a contact strip of 10 % (the 22 x 22 um cell extracted alone), so the strip takes about 4 % of capacitance that the schematic does not carry off each ramp. What remains on the delay chains includes the gate contacts that the generator draws along the whole gate length (7 um of poly and m1 on each L = 7 um gate) and the leads into the channel, 5 to 10 fF a net, against stage loads of a few tens of fF. A margin of 3 % at ss_hot cannot hold any drawn wiring, so clkgen keeps its ``layout = ""`` entries in signoff/blocks.toml and signoff/majlo.toml, and its rows still run on the schematic.

The whole circuit still meets its rows with the drawn clkgen (transfer bench on a copy of signoff/majlo.toml with clkgen's layout listed, against signoff/majlo.toml itself, commit a75337c):

.. list-table::
   :header-rows: 1

   * - row
     - ss_hot, drawn clkgen
     - ss_hot, schematic
     - ss_cold, drawn clkgen
     - ss_cold, schematic
   * - function
     - 0.508 %
     - 0.480 %
     - 0.445 %
     - 0.582 %
   * - gain_error
     - -0.493 %
     - -0.466 %
     - -0.397 %
     - -0.424 %
   * - recovery_high
     - 0.474 %
     - 0.441 %
     - 0.445 %
     - 0.457 %
   * - recovery_low
     - 0.022 %
     - 0.064 %
     - 0.428 %
     - 0.582 %

The testmode bench at tt gave test_step -0.262 % with the drawn clkgen and -0.232 % with the schematic one, and test_verdict passed with both (the same two configurations, commit 11a6c55).

Sequencer clock taken inside the top level
------------------------------------------
The testmode bench clocked the sequencer from xdut.p1, a net inside majlo, through a kit buffer, because majlo had no phase-1 pin. The sequencer's timing rules rest on phase 1, and clk is no substitute, so a user of the top level could not connect the sequencer as documented. With the bench moved onto majlo's pins alone, ngspice stopped with too many parameters for majlo (``signoff sim`` of the testmode bench at tt, commit 7bf46db). majlo now brings phase 1 out on the pin p1, unbuffered, and every bench that instantiates majlo loads it with one sky130_fd_sc_hd__buf_1 input. tests/test_benches.py holds the testmode bench to majlo's pins and every instance to one such buffer on p1. The model bench then lost its phase-1 edges, because ngspice names a net that is also a port after the parent, so xdut.p1 was gone. It now reads them on the pin.

With the pin (``signoff sim`` of signoff/majlo.toml on the sources of commit 31a65f8), testmode gave test_step -0.2318, -0.5379, -0.8716 and -0.1889 % at tt, ss_cold, ss_hot and ff_cold and passed at all four, the figures of the clean-clone run at 02d0c7c. The transfer bench at tt gave function_typ 0.2763 % against 0.2732 % at a5a8b9f in the same work tree, and gain_error -0.2293 % against -0.2301 %. The two runs differ only in the buffer input on p1, 2.1 fF in the kit's typical Liberty.

Production test with both drawn cells
-------------------------------------
With the drawn clkgen and testcmp both extracted in the whole circuit, the testmode bench at ss_hot gave test_step -1.39 % and a fail, with the low check decided as a step too small (the deck of ``signoff sim`` on a copy of signoff/majlo.toml listing both layouts, sources of commit 31a65f8, run to its end by hand with signoff's ngspice settings after ``signoff sim`` stopped it at the bench's 20 minutes beside six other runs). The drawn clock generator's short phase 1 leaves the step 1.3 mV above the low window tap, and the drawn comparator's error at ss_hot is larger than that. Both cells stay on their schematics in the whole circuit until phase1_window and comparator_error are met (signoff/pending).
