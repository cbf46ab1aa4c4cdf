Crossings and mismatch
======================

The specification's corners (tt, ss_cold, ss_hot, ff_cold) run in CI. The crossings of its ranges and the mismatch of the capacitor ratios, the ladder and the comparator run outside CI, by ``make crossings`` and ``make mismatch`` (tools/sweep.py). Each writes its own configuration under build/sweeps/ from the project's, runs ``signoff sim`` on it and leaves signoff's table there. The figures below were read from those tables; each section names its run.

Crossings
---------

=================  =======  ======  ======  ==========
Corner             Devices  Supply  Temp.   R and C
=================  =======  ======  ======  ==========
ff_hot_low         ff       1.62 V  85 C    typical
sf_hot_low         sf       1.62 V  85 C    typical
fs_hot_low         fs       1.62 V  85 C    typical
sf_cold_high       sf       1.98 V  -40 C   typical
fs_cold_high       fs       1.98 V  -40 C   typical
ss_hot_low_rc      ss       1.62 V  85 C    low
ff_cold_high_rc    ff       1.98 V  -40 C   high
=================  =======  ======  ======  ==========

Blocks
~~~~~~

Run: ``make crossings``, block part (build/sweeps/crossings_blocks), on the schematics of commit 91aceb5's leaf cells (Cm still one unit), every bench of signoff/blocks.toml and the loop bench at the seven crossings. 26 of the 32 block rows that ran held at every crossing (ota_offset, a mismatch row, was left out). The misses:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Crossing
     - Disposition
   * - ota_gain
     - at least 84 dB
     - 76.0 dB
     - ss_hot_low_rc
     - listed. The cascode references zp and yn are resistor drops, so with low R against ss devices the fold sources leave saturation. Triode MOS references in place of rb1 and rb2 were tried once and gave 37 dB at ss_hot, worse. Four more attempts are in OTA gain at the hot crossings, below.
   * - tgate_ron
     - at most 5 kohm
     - 5.35 kohm
     - ss_hot_low_rc
     - listed with the same block row at ss_cold (12.7 kohm), already pending
   * - charge_j
     - within 2 fC
     - 3.45 fC
     - fs_hot_low
     - listed. s_j's charge cancels while x is held (review of the sequence, points found sound), so the offset row carries it; not mended.
   * - leakage_x
     - at most 1 pA
     - 1346 pA
     - fs_hot_low
     - listed with the same block row, already pending. The low-threshold x switches leak 1.3 nA at fs and 85 C, about 0.7 fC over phase 1.
   * - comparator_error
     - within 1.5 mV
     - 1.55 mV
     - ff_hot_low
     - mended, see the rerun below
   * - comparator_off
     - at most 10 nA
     - 55.7 nA
     - ff_hot_low
     - mended, see the rerun below. The standard-threshold headers leaked at ff and 85 C.

The ladder and the comparator were rerun at the seven crossings after their changes (design failure notes, comparator leakage at ff and 85 C, sample switch charge on ab, comparator input on out in normal operation, ladder step and the window spread). Run: the configuration that ``make crossings`` writes for the blocks, cut down to the ladder and testcmp benches, on the schematics of commit 998b7e6. Every row held at every crossing.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Crossing
   * - comparator_error
     - within 1.5 mV
     - 1.03 mV (0.26 mV at ff_hot_low)
     - ff_cold_high_rc
   * - comparator_off
     - at most 10 nA
     - 1.27 nA (0.30 nA at ff_hot_low)
     - sf_hot_low
   * - ladder_source
     - at most 125 kohm
     - 12.2 kohm
     - ff_cold_high_rc
   * - ladder_off
     - at most 10 nA
     - 0.11 nA
     - sf_hot_low
   * - ladder_low_window, ladder_high_window
     - 63 and 65 within 0.25 %
     - 63 and 65
     - every crossing

After the comparator's input and threshold sides grew to six units each (commit 86965c0), the testcmp bench was rerun at ff_hot_low from a copy of the crossing configuration for the blocks, cut down to that bench:

    signoff sim build/sweeps/crossings_testcmp/config.toml testcmp --corner ff_hot_low --samples 0

It gave comparator_error 0.20 mV and comparator_off 0.30 nA.

After the ladder was rebuilt from one unit geometry and drawn (commit cd5b6f8), the ladder bench was run alone on the extracted ladder at the seven crossings, from the configuration that ``make crossings`` writes for the blocks, built by the script's own functions under build/sweeps/crossings_ladder/:

    signoff sim build/sweeps/crossings_ladder/config.toml ladder --out build/sweeps/crossings_ladder/out --corner ff_hot_low,sf_hot_low,fs_hot_low,sf_cold_high,fs_cold_high,ss_hot_low_rc,ff_cold_high_rc --samples 0 -j 2

ladder_source was 13.07 kohm at most (ff_cold_high_rc), ladder_off 0.11 nA at most (sf_hot_low), and the window ratios were 63 and 65 at every crossing.

The phase margin of the amplifier's networks on the schematic was 74.7 deg or more at every crossing (with Cm at one unit; the extracted figures are below), and the clock generator's rows all held, the reset lasting 272 ns at its shortest (ss_hot_low_rc).

Switches on x and j after the resize
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The x switches and s_j were resized after that run (design failure notes, on-resistance and leakage of the x switches, and charge of s_j at the skewed crossings). The tgate bench was then run alone at the seven crossings, on the schematics of commit 237da7b, from a copy of the crossing configuration that ``tools/sweep.py`` writes, cut down to that bench:

    signoff sim build/sweeps/crossings_tgate/config.toml tgate --corner ff_hot_low,sf_hot_low,fs_hot_low,sf_cold_high,fs_cold_high,ss_hot_low_rc,ff_cold_high_rc --samples 0

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - Worst before
     - Worst at 237da7b
     - Crossing
   * - tgate_ron (5 kohm)
     - 5.35 kohm
     - 1.88 kohm
     - ss_hot_low_rc
   * - charge_x (0.1 fC)
     - held
     - 0.087 fC
     - sf_cold_high
   * - charge_j (2 fC)
     - 3.45 fC
     - -1.56 fC (1.51 fC at fs_hot_low)
     - sf_cold_high
   * - leakage_x (1 pA)
     - 1346 pA
     - **965 pA** (259 pA at ff_hot_low)
     - fs_hot_low

tgate_ron and charge_j now hold at every crossing. leakage_x is still missed at the fast and hot crossings, where the low-threshold pfets of the x switches conduct below threshold with out at the top of its swing, and stays listed.

OTA gain at the hot crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ota bench rerun at the seven crossings on commit 33f8ae6 missed the gain row at three of them, each at out = vdd/2 + 0.48 V: 75.98 dB at ss_hot_low_rc, 78.55 dB at fs_hot_low and 82.94 dB at ff_hot_low. The causes are in the design failure notes (OTA gain at out high in the hot crossings). Each attempt below changes design/ota.sch, and the figure is the lowest gain over the five output levels. Figures marked "by hand" come from the gain part of the ota bench run alone in ngspice on the attempt's netlist, with the corner files and start-up settings that signoff uses (they give 75.98, 78.55 and 82.94 dB for commit 33f8ae6, as signoff does). The others come from ``signoff sim`` of the ota and boost_loop benches on signoff/blocks.toml for the four corners, and on the configuration that ``tools/sweep.py crossings --config blocks`` writes, cut down to those two benches, for the crossings.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Commit
     - ss_hot_low_rc
     - fs_hot_low
     - ff_hot_low
     - Four corners, worst
     - booster_pm, worst
   * - none (rb1 carries 2.5 uA, mbs1 and mbs2 at 3.6/1)
     - 33f8ae6
     - 75.98 dB
     - 78.55 dB
     - 82.94 dB
     - 84.54 dB (ss_hot)
     - 71.8 deg (ff_cold, by hand)
   * - 1. rb1 replaced by mz, a 2/1 low-threshold pfet on vcp stacked under mb4
     - by hand, not committed
     - 84.85 dB
     - 81.05 dB
     - 83.05 dB
     - 85.17 dB (ss_hot, by hand)
     - 71.5 deg (ff_cold, by hand)
   * - 2. mbs1 and mbs2 at 7.2/2
     - 65562c2
     - 85.94 dB, by hand
     - 86.87 dB, by hand
     - 85.82 dB, by hand
     - 86.61 dB (ss_hot)
     - 61.5 deg (ff_cold), 64.0 deg at the crossings
   * - 3. mbs1 and mbs2 at 5.4/1.5
     - by hand, not committed
     - 82.08 dB
     - 86.17 dB
     - 85.62 dB
     - 86.40 dB (ss_hot, by hand)
     - 66.5 deg (ff_cold, by hand)
   * - 4. attempts 1 and 3 together
     - 942f8ae
     - 88.96 dB
     - 86.42 dB
     - 85.53 dB
     - 86.30 dB (ss_hot)
     - 66.55 deg (ff_cold), 68.15 deg at the crossings

Attempts 2 and 4 hold the gain row at all seven crossings (attempt 4 from 85.53 to 107.25 dB), and ota_ugf, ota_slew, ota_cin and ota_current stayed met at the four corners and the crossings (attempt 4 draws 111.7 uA at tt). Attempt 4 was drawn into layout/core.tcl, with DRC, LVS and extraction clean (``signoff run signoff/majlo_core.toml --only drc,lvs,pex``, core 210.71 x 123.52 um). Both were then run in the whole circuit with the core extracted, and both slowed the recovery from the lower-rail overload:

.. list-table::
   :header-rows: 1

   * - Transfer run
     - Commit 33f8ae6
     - Attempt 2 (65562c2)
     - Attempt 4 (942f8ae)
   * - ss_hot: function, recovery_low
     - 0.745 %, 0.062 %
     - 1.728 %, 1.728 %
     - 0.715 %, 0.318 %
   * - tt: function_typ, recovery_low
     - 0.318 %, 0.009 %
     - not run
     - 0.341 %, 0.318 %
   * - sf_cold_high: recovery_low
     - 1.613 %
     - not run
     - 3.228 %
   * - x residue before the freeze, worst of the stair
     - 1.2 uV (tt and ss_hot)
     - 10.4 uV (ss_hot)
     - 12.1 uV (tt), 17.3 uV (sf_cold_high)

Attempt 2 missed function at ss_hot. Attempt 4 kept every row of the four corners that ran, but doubled the miss of recovery_low at sf_cold_high, which the whole circuit shows, to mend a block budget whose miss the whole circuit does not show (gain_error stayed within 0.14 % at every crossing). The design stays at commit 33f8ae6's, and ota_gain stays listed with 75.98 dB at ss_hot_low_rc. With attempt 4 the operating point of the transfer deck at sf_cold_high also fell back to a transient op (vcm_q 290 mV low at the start) unless the deck allowed 1000 Newton iterations (itl1); the 3.228 % above was run with that option added to the deck, which was taken out again with attempt 4. The runs were ``signoff sim signoff/majlo.toml transfer --corner ss_hot`` (and tt), and the sf_cold_high crossing on the configuration that ``tools/sweep.py crossings --config majlo`` writes, cut down to the transfer bench. The figures of commit 33f8ae6 at ss_hot and tt come from the same commands on a clean export of that commit.

Whole circuit
~~~~~~~~~~~~~

Run: ``python3 tools/sweep.py crossings --config majlo`` (build/sweeps/crossings_majlo), the transfer and loop benches at the seven crossings with the drawn core of commit 3fc3b0c extracted and the other cells as schematics, and with the operating-point hint on vcm_q and vcm_s that the transfer deck gained after the first run (design failure notes, start of the benches at a crossing). The first run, without the hint, gave function 22.8 % at sf_cold_high; the figures below are from the rerun.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ff_hot_low
     - sf_hot_low
     - fs_hot_low
     - sf_cold_high
     - fs_cold_high
     - ss_hot_low_rc
     - ff_cold_high_rc
   * - function (1 %)
     - 0.599
     - 0.331
     - 0.816
     - **1.613**
     - 0.420
     - 0.600
     - 0.238
   * - gain_error (+-1 %)
     - 0.094
     - -0.045
     - 0.112
     - -0.021
     - 0.137
     - -0.103
     - 0.090
   * - recovery_high (1 %)
     - 0.599
     - 0.157
     - 0.816
     - 0.503
     - 0.420
     - 0.564
     - 0.238
   * - recovery_low (1 %)
     - 0.232
     - 0.122
     - 0.109
     - **1.613**
     - 0.099
     - 0.261
     - 0.175
   * - phase_margin (60 deg)
     - 72.2
     - 71.2
     - 70.2
     - 70.3
     - 70.1
     - 66.6
     - 73.9
   * - power (0.55 mW)
     - 0.389
     - 0.385
     - 0.385
     - 0.538
     - 0.535
     - 0.412
     - 0.506

The one miss is the first sample after the lower-rail overload at sf, 1.98 V, -40 C: 6.2 mV at out (1.61 % of 384 mV), where ss_cold, the worst corner of the specification, leaves 0.60 %. It is listed in signoff/pending as crossings:recovery_low and not mended here. In the same rerun vcm_q stood 1.0 to 1.5 mV below vdd/2 at the first input of the stair at sf_hot_low, sf_cold_high, fs_cold_high and ff_cold_high_rc, left by the laser-off overload before it (design failure notes, overload charge on vcm_q), and drifting back with its 40 us time constant.

The recovery miss was run again on commit 33f8ae6 with the transfer bench alone at sf_cold_high (the configuration that ``tools/sweep.py crossings --config majlo`` writes, cut down to that bench and crossing). It gave 1.613 % with the core extracted, as before, and 0.801 % with ``--schematic``, so the drawn core doubles it. Its cause is in the design failure notes (recovery after the lower-rail overload at sf, 1.98 V, -40 C). Three design changes of the ota were run on the same command with the changed core drawn, LVS clean and extracted, and each was also run at ss_hot on signoff/majlo.toml:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Commit
     - recovery_low at sf_cold_high
     - At ss_hot: function, recovery_low
     - booster_pm, worst (by hand)
   * - none
     - 33f8ae6
     - 1.613 %
     - 0.745 %, 0.062 %
     - 71.8 deg (ff_cold)
   * - A. pmos booster at 1.5 times its current (mbt2, mbi3, mbi4, mbs1, mbs2, mbc1, mbc2, mbl3 and mbl4 widened by 1.5)
     - f73d1a6
     - 1.193 %
     - 0.739 %, 0.155 %
     - 63.7 deg (ff_cold)
   * - B. pmos booster at 1.75 times its current, cgp 6.5 x 6.5 um
     - 4fa562e
     - 1.226 %
     - 0.731 %, 0.175 %
     - 61.2 deg (ff_cold)
   * - C. mz in place of rb1 and mbs1 and mbs2 at 5.4/1.5 (attempt 4 of the ota gain, above)
     - 942f8ae
     - 3.228 %
     - 0.715 %, 0.318 %
     - 66.55 deg (ff_cold, signoff)

A faster pmos booster takes the error from 1.61 % to 1.19 %, and more current than 1.5 times gains nothing further while the booster loop loses margin, so the rest does not come from the booster. None meets 1 %, and none was kept: the design stays at commit 33f8ae6's, with recovery_low listed at 1.613 % and 1.193 % as the best of the attempts. Twice the current without a larger cgp left the booster loop at 56.7 deg at ff_cold (by hand), and was not run in the whole circuit.

The whole circuit was run again at the seven crossings on commit 977ee90, with the x switches and s_j resized and the comparator's sample switch held off with test mode off (design failure notes, comparator input on out in normal operation), the core extracted and the other cells as schematics. Run: ``signoff sim`` of the transfer and loop benches on the configuration that ``tools/sweep.py crossings --config majlo`` writes (build/sweeps/xc_majlo), with the whole-circuit benches at chgtol 1e-15. Every row held at every crossing, and recovery_low at sf_cold_high fell from 1.613 % to 0.324 %: most of its error was the comparator's input capacitors, charged from out through the half-on sample switch after the overload.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ff_hot_low
     - sf_hot_low
     - fs_hot_low
     - sf_cold_high
     - fs_cold_high
     - ss_hot_low_rc
     - ff_cold_high_rc
   * - function (1 %)
     - 0.490
     - 0.152
     - 0.480
     - 0.324
     - 0.348
     - 0.294
     - 0.165
   * - gain_error (+-1 %)
     - 0.267
     - 0.126
     - 0.221
     - 0.156
     - 0.219
     - 0.113
     - 0.073
   * - recovery_high (1 %)
     - 0.490
     - 0.152
     - 0.480
     - 0.165
     - 0.348
     - 0.214
     - 0.091
   * - recovery_low (1 %)
     - 0.072
     - 0.138
     - 0.085
     - 0.324
     - 0.085
     - 0.294
     - 0.165
   * - phase_margin (60 deg)
     - 76.2
     - 76.1
     - 78.9
     - 71.9
     - 74.1
     - 76.6
     - 75.6
   * - power (0.55 mW)
     - 0.389
     - 0.385
     - 0.385
     - 0.538
     - 0.535
     - 0.412
     - 0.506

Mismatch
--------

Capacitor ratios
~~~~~~~~~~~~~~~~

Run: ``python3 tools/sweep.py mismatch --config majlo`` (build/sweeps/mismatch_majlo), the transfer bench with 30 fixed-seed mismatch samples at tt, the drawn core of commit 3fc3b0c extracted and every device of the circuit mismatched. The sigma of the gain error was 0.099 %, so 0.296 % at 3 sigma, against the 0.3 % that the test window assumes for the capacitor ratios (row gain_spread, at most 0.1 % sigma, met). The spread holds every mismatch of the run, not the MIM ratios alone, and the margin is small.

Ladder and comparator
~~~~~~~~~~~~~~~~~~~~~

Run: ``make mismatch``, block part (build/sweeps/mismatch_blocks), 30 fixed-seed samples at tt on the schematics of commit 3c2837c.

.. list-table::
   :header-rows: 1

   * - Figure
     - Plan's share at 3 sigma
     - Mean +- 3 sigma
     - Status
   * - low window ratio (63)
     - 0.25 %
     - 62.849 to 63.176 (0.26 %)
     - missed, listed
   * - high window ratio (65)
     - 0.25 %
     - 64.843 to 65.182 (0.28 %)
     - missed, listed
   * - comparator decision error
     - 1.5 mV (0.2 % of 768 mV)
     - -1.39 to 2.17 mV (0.28 %)
     - missed, listed

The three together take about 0.4 % of the test window at 3 sigma against the plan's 0.32 %, which leaves about 1.0 % instead of 1.1 % for the gain of a good die.

After the changes to the ladder and the comparator (design failure notes, ladder step and the window spread, sample switch charge on ab, comparator input on out in normal operation) the mismatch rows were rerun from the configuration that ``make mismatch`` writes for the blocks, one bench at a time, with the same 30 seeds at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Commit
     - Mean +- 3 sigma
     - Status
   * - low window ratio (63)
     - 9dd9fc8
     - 62.935 to 63.074 (0.11 %)
     - met
   * - high window ratio (65)
     - 9dd9fc8
     - 64.931 to 65.077 (0.12 %)
     - met
   * - comparator decision error, four-unit capacitors
     - 0750026
     - -0.93 to 1.48 mV
     - met, but this design lost function at ss_hot and was changed again
   * - comparator decision error, sample switch held off with test mode off
     - 998b7e6
     - -0.98 to 1.56 mV (sigma 0.42 mV)
     - missed by 0.06 mV, superseded by the six-unit design
   * - comparator decision error, six units on each side of g1
     - 86965c0
     - -0.57 to 1.24 mV (sigma 0.30 mV)
     - met

With four units on each side the spread was mostly the matching of the two capacitor sides (about 0.35 mV sigma at the 756 mV window tap), so both sides of g1 now have six units (design failure notes, comparator capacitor matching). The six-unit run came from the configuration that ``python3 tools/sweep.py mismatch --config blocks`` writes, built by the script's own functions under build/sweeps/mismatch_testcmp/ and run on the testcmp bench alone with the same 30 seeds at tt:

    signoff sim build/sweeps/mismatch_testcmp/config.toml testcmp --out build/sweeps/mismatch_testcmp/out --samples 30 -j 2

The same run gave the nominal decision errors 0.26 mV (tt), -0.03 mV (ss_cold), 0.03 mV (ss_hot) and 0.85 mV (ff_cold), and an off current of 1.37 nA at most (tt).

The ladder was then rebuilt from one unit geometry, W=12.5 L=8, with the step units 83 and 84 and their neighbours 82 and 85 each sixteen units in four parallel strings, and drawn by layout/ladder.tcl, so that the large groups sit only where the step's matching needs them. The spread was rerun with the same 30 seeds at tt before and after the change. The first two runs were ``signoff sim signoff/blocks.toml ladder --corner tt --samples 30``, on the schematic, and the mean and sigma were read from the 30 run logs. The run on the extracted ladder came from the configuration that ``python3 tools/sweep.py mismatch --config blocks`` writes, built by the script's own functions under build/sweeps/mismatch_ladder/ with the two ladder spread rows only, and run on the ladder bench alone:

    signoff sim build/sweeps/mismatch_ladder/config.toml ladder --out build/sweeps/mismatch_ladder/out --samples 30 -j 2

.. list-table::
   :header-rows: 1

   * - Ladder
     - Netlist
     - Low window ratio (63), mean +- 3 sigma
     - High window ratio (65), mean +- 3 sigma
   * - 206 units of W=25 L=16, commit 9fbea72
     - schematic
     - 62.935 to 63.074 (3 sigma 0.110 %)
     - 64.931 to 65.077 (3 sigma 0.112 %)
   * - 260 units of W=12.5 L=8, commit 6997832
     - schematic
     - 62.911 to 63.109 (3 sigma 0.158 %)
     - 64.908 to 65.114 (3 sigma 0.158 %)
   * - the same, drawn, commit 3753169
     - extracted
     - 62.888 to 63.113 (3 sigma 0.178 %)
     - 64.885 to 65.117 (3 sigma 0.179 %)

Both spread rows are met against the ladder's 0.25 %. The extracted netlist orders its devices differently, so the same seeds give other draws, and the two after-runs differ by about what 30 samples resolve. The kit's model gives the W=12.5 L=8 unit 0.27 % sigma, so a group of sixteen has 0.068 % and the two step units 0.048 % in the ratio, and the window span adds 0.024 %. This predicts 0.16 % at 3 sigma.

Offset
~~~~~~

Run: ``signoff sim signoff/majlo.toml offset --corner ss_cold --samples 6``, six fixed-seed mismatch samples on commit 237da7b (x switches and s_j resized) and on commit 33f8ae6 before them, both with the drawn core extracted. The same six seeds were used, so the two columns compare the same draws. Six samples give a rough spread only, and the row itself is judged on 30 in CI.

.. list-table::
   :header-rows: 1

   * - Figure
     - 33f8ae6
     - 237da7b
   * - input offset, mean +- 3 sigma
     - -0.75 to 0.90 mV
     - -0.91 to 0.82 mV
   * - input offset, sigma
     - 0.275 mV
     - 0.289 mV
   * - charge on x as s_dx opens, range
     - -0.048 to 0.027 fC
     - 0.051 to 0.157 fC
   * - charge on x as s_dx opens, sigma
     - 0.025 fC
     - 0.037 fC

Both runs meet the offset row (2 mV) and its stretch (1 mV).
