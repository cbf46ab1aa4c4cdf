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
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - clk
     - input
     - 500 kHz sample clock, 50 % duty; phase 1 follows clk high
   * - ibias
     - input
     - 10 uA bias current into the OTA
   * - pd
     - analog input
     - photodiode node, with its 10 kohm res_high_po shunt to vss inside
   * - set
     - analog input
     - setpoint node, with the matched 10 kohm shunt to vss inside
   * - vref
     - analog input
     - 1.2 V ladder reference, loaded only in test mode
   * - out
     - analog output
     - vdd/2 + 64 (v(set) - v(pd)), valid at the clock rise that ends phase 2
   * - test_en
     - input
     - starts the production test (sequencer)
   * - rst_n
     - input
     - sequencer reset, active low
   * - test_done, test_pass
     - output
     - sequencer verdict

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

The figures below are from ``signoff sim`` runs of each bench at the four corners on commit 360b359 (transfer, offset, testmode, model) and on commit 977ee90 (loop, noise), whose cells did not change between the two; the logic and flow figures are from the clean-clone run of .ci/run at commit 33f8ae6, and the sequencer and its flow have not changed since. The core (ota and cap_array with their wiring) is drawn and extracted with its coupling capacitances; the other cells are simulated from their schematics. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, -40 C), with high resistance and capacitance at ss and low at ff. Noise is taken at 85 C on each corner.

.. list-table:: Specification rows
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - From
   * - gain error
     - within +-1 %
     - 0.189 %
     - -0.051 %
     - -0.176 %
     - 0.250 %
     - extracted core
   * - function, worst error over +-6 mV
     - at most 1 % of 384 mV
     - 0.253 %
     - 0.654 %
     - 0.202 %
     - 0.295 %
     - extracted core
   * - offset, mean +- 3 sigma (30 samples)
     - within +-2 mV (stretch +-1 mV)
     -
     - -0.85 to +0.52 mV
     -
     -
     - extracted core, device mismatch of the other cells
   * - input noise, an estimate from .noise
     - at most 250 uV rms
     - 149 uV
     - 140 uV
     - 140 uV
     - 161 uV
     - extracted core
   * - phase margin, worst network
     - at least 60 deg
     - 75.2 deg
     - 67.4 deg
     - 82.9 deg
     - 70.3 deg
     - extracted core
   * - test-mode output step against 64 times the ladder step
     - within +-2 %
     - 0.248 %
     - -0.180 %
     - -0.588 %
     - 0.355 %
     - schematic of the test cells, extracted core, sequencer RTL in Icarus
   * - test verdict of a good die
     - pass
     - pass
     - pass
     - pass
     - pass
     - the same run
   * - power, test mode off
     - at most 0.55 mW
     - 0.459 mW
     -
     -
     -
     - extracted core
   * - model gain against the transistor gain
     - within +-0.5 %
     - +0.095 %
     - +0.208 %
     - +0.376 %
     - +0.090 %
     - model against a short transistor stair with the extracted core

.. list-table:: Other figures
   :header-rows: 1

   * - Figure
     - Value
     - From
   * - recovery after the laser-off overload at the upper rail
     - 0.295 % of 384 mV at ff_cold, the worst corner
     - extracted core
   * - recovery after an overload at the lower rail
     - 0.654 % of 384 mV at ss_cold, the worst corner
     - extracted core
   * - output with the laser off
     - 1.798 V at tt
     - extracted core
   * - setpoint shunt mismatch at the input, sigma
     - 0.73 mV at ss_cold (not amplifier offset)
     - schematic
   * - gain error spread over 30 mismatch samples
     - 0.099 % sigma at tt (commit 3fc3b0c)
     - extracted core, outside CI
   * - good-die pass rate of the test, 166 uV rms noise per sample
     - 0.80 with one comparison, 1.00 with the majority of 31 (20 seeds each)
     - model, logic bench
   * - sequencer after place and route (sky130hd)
     - 0 violations, setup slack 328 ns, hold slack 0.10 ns at the slow and fast corners with 5 % derate
     - stock OpenROAD flow

Curves
------

.. figure:: transfer.png

   Output and its error against the input difference at the four corners, extracted core.

.. figure:: loop_gain.png

   Loop gain of the OTA in each of its feedback networks at ss_cold, the corner of the lowest margin in the run named.

.. figure:: noise_terms.png

   Input-referred noise terms at 85 C on each corner, an estimate from .noise.

.. figure:: core_layout.png

   The drawn core, 209.39 x 124.72 um: the OTA on the left and the capacitor array on the right.

The plots are made by ``make plots`` (doc/plots.py and doc/plot_layout.py) from the last ``signoff run`` of signoff/majlo.toml, outside CI; each names its run in its title. ``doc/plots.py FOLDER RUN testmode`` draws the test-mode plot alone from a ``signoff sim`` folder.

Production test
---------------

With test_en high the sequencer (doc/sequencer.rst) switches the ladder in, holds set on the middle tap and steps pd from 6 mV below it to 6 mV above it, so a good die's output falls by 768 mV. The comparator auto-zeroes on the first output, then compares the step with the low window tap (63/64 of the nominal step) and with the high window tap (65/64). Each check is repeated and decided by majority, and test_pass is valid when test_done rises. The window is ratiometric to vref. The sequencer runs on the amplifier's phase 1.

.. figure:: test_mode.png

   A test-mode sequence at tt with the sequencer in Icarus and its selects through kit cells: entry from normal operation, the ladder switched in, pd on the low tap, the auto-zero, the step to the high tap, the low-window and high-window decisions, and the verdict. The output step between the two marked samples is 64 times the tap step within 0.25 %.

Limits not met
--------------

Every row of the specification is met at its corners. The aim of 0.6 % for function, from the design review, is missed at ss_cold (0.654 %, the first sample after the lower-rail overload). At the crossings of the specification's ranges every whole-circuit row holds, while two block budgets are missed at the fast and hot crossings: the OTA's gain at out high (75.98 dB against 84 dB) and the leakage of the x switches (965 pA against 1 pA). Both are listed in signoff/pending with their attempts and recorded in doc/corners.rst.
