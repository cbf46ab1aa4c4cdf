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
     - listed
   * - comparator_off
     - at most 10 nA
     - 55.7 nA
     - ff_hot_low
     - listed. The gated comparator's off current grows with the leakage of fast devices at 85 C.

The phase margin of the amplifier's networks on the schematic was 74.7 deg or more at every crossing (with Cm at one unit; the extracted figures are below), and the clock generator's rows all held, the reset lasting 272 ns at its shortest (ss_hot_low_rc).

Mismatch
--------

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
