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
     - listed. The cascode references zp and yn are resistor drops, so with low R against ss devices the fold sources leave saturation. Triode MOS references in place of rb1 and rb2 were tried once and gave 37 dB at ss_hot, worse.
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

The phase margin of the amplifier's networks on the schematic was 74.7 deg or more at every crossing (with Cm at one unit; the extracted figures are below), and the clock generator's rows all held, the reset lasting 272 ns at its shortest (ss_hot_low_rc).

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
     - missed by 0.06 mV, listed

The comparator's spread is now mostly the matching of the two 4-unit capacitor sides (about 0.35 mV sigma at the 756 mV window tap), so a further cut needs more capacitor area on both sides of g1.
