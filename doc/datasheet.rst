Majlo datasheet
===============

Majlo is the monitor-photodiode error amplifier of a laser-power control loop on sky130A. It samples the photodiode and setpoint shunt voltages once per 2 us and presents

    out = vdd/2 + 64 (v(set) - v(pd))

at the falling edge of phase 2. The gain is two capacitor ratios of 8 in one switched-capacitor stage, in the gain- and offset-compensated two-step form (Lin, Edwards and Shamma, "Area-efficient switched capacitor non-filtering circuits: sum-gain amplifiers", section 5). One folded-cascode OTA with gain-boosted cascodes is used in both steps. The offset-storage capacitor Co keeps the OTA's offset and most of its finite-gain error out of the result, and a unity-gain reset at the end of every sample restores the charge on the OTA's input, so the amplifier leaves an overload (laser off, entering or leaving test mode) within one sample. A production test mode switches two ladder taps into the input, and a sequencer judges the output step with an auto-zeroed comparator against a window of 63/64 to 65/64 of the nominal step.

Operation
---------

Phase 1 follows clk high. In phase 1 the input is amplified by C1/CB = 8 and the result is sampled on Ca and CA. In phase 2 that charge moves onto CA alone for the second factor of 8, and out is valid at the clock rise that ends phase 2. The clock generator runs the reset, phase 1 and the start of phase 2 from a copy of clk delayed by three slow inverter stages, and only pcmp, the sampling edge of the test comparator and of the next stage, falls at the clock rise itself. out therefore holds its value for at least 20 ns after the rise. The reset then joins the OTA input x, the sampling node d and out in unity gain while j and r sit on vcm_s. s_j then opens, then s_ug, and after a hold of at least 40 ns s_dx opens, which freezes x in the narrow phase-2 loop. Phase 1 starts 0.38 to 0.61 us after the clock rise and ends 27 to 61 ns after the clock fall, depending on the corner (clkgen bench).

.. list-table:: Capacitors (unit: 150 fF cap_mim_m3_1)
   :header-rows: 1

   * - Capacitor
     - Units
     - Between
   * - C1
     - 8
     - s1 and j
   * - CB
     - 1
     - j and r
   * - Ca
     - 7
     - d and r
   * - CA
     - 1
     - d and out
   * - Co
     - 8
     - j and x
   * - Cm
     - 3
     - r and out

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
     - From or to the sequencer (testmode bench)
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     -
   * - clk
     - input
     - 500 kHz sample clock, 50 % duty; phase 1 follows clk high
     -
   * - ibias
     - input
     - 10 uA bias current into the OTA
     -
   * - pd
     - analog input
     - photodiode node, with its 10 kohm res_high_po shunt to vss inside
     -
   * - set
     - analog input
     - setpoint node, with the matched 10 kohm shunt to vss inside
     -
   * - vref
     - analog input
     - 1.2 V ladder reference, loaded only in test mode
     -
   * - out
     - analog output
     - vdd/2 + 64 (v(set) - v(pd)), valid at the clock rise that ends phase 2
     -
   * - p1
     - output
     - the amplifier's phase 1, high during phase 1. It is the phase switches' own net, unbuffered, so its load must not exceed one sky130_fd_sc_hd__buf_1 input, which is how every whole-circuit bench loads it
     - clk, through that buffer
   * - ten, tenb
     - input
     - switch the ladder in and power the test comparator
     - ladder_en, and its inverse
   * - pdn, pdnb
     - input
     - pd pin on the amplifier input
     - nor of pd_lo and pd_hi, and their or
   * - pdlo, pdlob
     - input
     - pd input on the ladder tap 6 mV below the set tap
     - pd_lo, and its inverse
   * - pdhi, pdhib
     - input
     - pd input on the ladder tap 6 mV above the set tap
     - pd_hi, and its inverse
   * - setn, setnb
     - input
     - set pin on the amplifier input
     - inverse of set_tap, and set_tap
   * - sett, settb
     - input
     - set input on the middle ladder tap
     - set_tap, and its inverse
   * - az_sel
     - input
     - test comparator auto-zero on out, threshold on the reference tap
     - az_sel
   * - hi_sel
     - input
     - test comparator threshold on the high window tap when high, on the low window tap when low
     - hi_sel
   * - dout
     - output
     - the test comparator's latched decision, high when the output step is larger than the window tap asks for
     - dout, through one sky130_fd_sc_hd__buf_1

Each select pin closes its switch when high, and its complement pin must be its inverse. The testmode bench drives the selects from the sequencer outputs through sky130_fd_sc_hd buffers, inverters and the nor2 and or2 cells named above. With the sequencer idle every one of its outputs is low, so pdn and setn are high and the pd and set pins reach the amplifier. The sequencer's own pins (clk, rst_n, test_en, dout, repeats, test_done and test_pass) are in its Ports table (Sequencer).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply
     - 1.62 to 1.98 V
   * - temperature
     - -40 to 85 C
   * - input difference v(set) - v(pd)
     - +-6 mV around 0.5 V (50 uA in each shunt)
   * - sample rate
     - 500 kS/s
   * - bias current
     - 10 uA
   * - start-up
     - vcm_q settles with a 40 us time constant, so about 300 us after power-up to within 1 mV

Characteristics
---------------

The figures are from the clean-clone run of .ci/run at commit 49ddf1f (``signoff run`` of signoff/majlo.toml, signoff/blocks.toml and signoff/majlo_core.toml). The tables below are written from that run's values.csv by tools/results.py. In the whole-circuit rows every cell is extracted from its layout except clkgen and testcmp, which are drawn but simulated from their schematics (Limits not met), so signoff labels those rows as met with a cell from its schematic. The block budgets of signoff/blocks.toml run on each extracted leaf. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, -40 C), with high resistance and capacitance at ss and low at ff. Noise is taken at 85 C on each corner and is an estimate from .noise.

.. include:: results.rst

.. list-table:: Output timing, with a 1 pF next stage on out
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - out settled within 0.384 mV (0.1 % of 384 mV) before the clock rise
     - 188.1 ns
     - 73.9 ns
     - 61.4 ns
     - 356.2 ns
   * - out held after the clock rise, until the reset moves it
     - 35.1 ns
     - 47.4 ns
     - 52.8 ns
     - 22.4 ns

The next stage of the transfer and loop benches is a 1 pF cap_mim_m3_1 to vss through the phase switch cell (sw_phase) on pcmp, closed through phase 2 and opened at the clock rise. Its own switch kicks out by about -2 and +5.5 mV as it opens, after it has sampled, so a second stage on the same edge sees out for 0.3 to 0.9 ns within 0.384 mV and should sample on the same pcmp edge or take the hold to the reset as its window. The sample at the clock rise is the one to take. The worst settling is the first sample after the laser-off overload.

.. list-table:: Supply
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - input-referred shift of out - vdd/2 after a 50 mV supply step, every sample after the step's own (row supply_shift, within 0.25 mV)
     - 0.028 mV
     - 0.031 mV
     - 0.029 mV
     - -0.043 mV
   * - rejection of 10 mV supply ripple at 125 kHz, input-referred
     - 13.1 dB
     - 15.2 dB
     - 15.8 dB
     - 11.0 dB
   * - the same at 375 kHz
     - -4.7 dB
     - -4.2 dB
     - -3.7 dB
     - -4.3 dB
   * - the same at 875 kHz
     - 1.4 dB
     - 0.7 dB
     - 1.1 dB
     - 0.4 dB
   * - supply power, test mode off
     - 0.459 mW
     - 0.347 mW
     - 0.359 mW
     - 0.595 mW

The ripple rejection is the ripple amplitude over the largest input-referred shift in the samples that the ripple covers. vcm_q and vcm_s both follow vdd/2 (vcm_q through its MIM decoupling split between vdd and vss), while set and pd are taken against vss, so a supply that moves between the phase-1 and phase-2 sampling edges is sampled as input. Supply ripple from about 200 kHz to 1 MHz must therefore be filtered ahead of the IP. The power row of the specification is set at tt. The vcm_s divider draws about 0.14 mA of it at tt and could not be cut (design review, finding 26).

.. list-table:: Other figures
   :header-rows: 1

   * - Figure
     - Value
     - From
   * - output with the laser off
     - 1.798 V at tt
     - transfer bench, earlier run at 360b359
   * - residue on x in the last 20 ns before the freeze
     - 7.8 uV at tt, 48 uV at ff_cold, the worst
     - transfer bench
   * - vcm_s residue at the freeze, the phase-1 and the phase-2 edges
     - 0.8, 2.2 and 3.7 uV at tt, 3.7, 44.8 and 31.9 uV at ss_hot
     - transfer bench
   * - capacitance from out to x (open s_ug and the core's wiring)
     - 0.24 fF, carried in the model
     - model bench
   * - setpoint shunt mismatch at the input, sigma
     - 0.97 mV at ss_cold (not amplifier offset)
     - offset bench with the drawn shunts, run of the switch and shunt drawing
   * - good-die pass rate of the test, 166 uV rms noise per sample
     - 0.80 with one comparison, 1.00 with the majority of 31 (20 seeds each)
     - model, logic bench
   * - sequencer after place and route (sky130hd)
     - 0 violations, setup slack 328 ns, hold slack 0.10 ns at the slow and fast corners with 5 % derate
     - stock OpenROAD flow

.. list-table:: Drawn cells
   :header-rows: 1

   * - Cell
     - Size
     - DRC, LVS
     - Simulated in the whole circuit
   * - core (ota 92 x 125 um and cap_array 125 x 90 um, placed and wired)
     - 209.39 x 124.72 um
     - clean in Magic and KLayout, matched
     - extracted
   * - vcm_gen
     - 151.56 x 236.00 um
     - clean, matched
     - extracted
   * - ladder
     - 260.47 x 270.46 um (161,700 um2 estimated for the earlier all-large string)
     - clean, matched
     - extracted
   * - shunts
     - 48.32 x 37.26 um
     - clean, matched
     - extracted
   * - seven switch cells
     - 30.9 to 55.9 um2 each
     - clean, matched
     - extracted
   * - clkgen
     - 142.39 x 157.86 um
     - clean, matched
     - schematic (phase1_window misses when extracted)
   * - testcmp
     - 97.28 x 126.89 um
     - clean, matched
     - schematic (comparator_error misses when extracted)

Curves
------

.. figure:: transfer.png

   Output and its error against the input difference at the four corners, extracted core.

.. figure:: loop_gain.png

   Loop gain of the OTA in each of its feedback networks at ss_cold, the corner of the lowest margin in the run named.

.. figure:: noise_terms.png

   Input-referred noise terms at 85 C on each corner, an estimate from .noise.

.. figure:: layout.png

   Every drawn cell, from the commit named in the picture: the core (OTA left, capacitor array right), vcm_gen, the ladder, testcmp, clkgen, the shunts and the seven switch cells.

The plots are made by ``make plots`` (doc/plots.py and doc/plot_layout.py) from the last ``signoff run`` of signoff/majlo.toml, outside CI; each names its run in its title. ``doc/plots.py FOLDER RUN testmode`` draws the test-mode plot alone from a ``signoff sim`` folder.

Production test
---------------

With test_en high the sequencer (doc/sequencer.rst) switches the ladder in, holds set on the middle tap and steps pd from 6 mV below it to 6 mV above it, so a good die's output falls by 768 mV. The comparator auto-zeroes on the first output, then compares the step with the low window tap (63/64 of the nominal step) and with the high window tap (65/64). Each check is repeated and decided by majority, and test_pass is valid when test_done rises. The window is ratiometric to vref. The sequencer is clocked from p1 through one kit buffer.

.. figure:: test_mode.png

   A test-mode sequence at tt with the sequencer in Icarus and its selects through kit cells: entry from normal operation, the ladder switched in, pd on the low tap, the auto-zero, the step to the high tap, the low-window and high-window decisions, and the verdict. The output step between the two marked samples is 64 times the tap step within 0.25 %.

Limits not met
--------------

Every row of the specification for the amplifier is met at its corners, in the run named above, and the setpoint DAC and its rows are not built yet. The design review's aim of 0.2 % for gain error is missed (-0.465 % at ss_hot). These block budgets are missed on the drawn leaves and are listed in signoff/pending with their causes: booster_pm of the drawn OTA (53.97 deg at ff_cold against 60, 71.85 deg on the schematic), ota_offset of the drawn OTA (5.33 mV at 3 sigma against 5 mV), phase1_window of the drawn clock generator (398.2 ns at ss_hot against 440 ns) and comparator_error of the drawn comparator (26.2 mV at ss_hot against 1.5 mV). The last two are why clkgen and testcmp are simulated from their schematics in the whole circuit. With both drawn cells in the whole circuit the production test fails a good die at ss_hot (low check). The step is 1.39 % below 64 times the ladder step there, within the 2 % of test_step but only 1.3 mV above the low window tap, and the drawn comparator's error decides the check (testmode bench at ss_hot with both cells extracted, sources of commit 31a65f8). At the crossings of the specification's ranges, run on the schematic cells, the OTA's gain at out high (75.98 dB against 84 dB) and the leakage of the x switches (965 pA against 1 pA) miss their block budgets at the fast and hot crossings (doc/corners.rst); the crossings have not been rerun on the drawn leaves as a whole.
