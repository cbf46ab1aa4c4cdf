Majlo datasheet
===============

Majlo is the monitor-photodiode error amplifier of a laser-power control loop on sky130A. It samples the photodiode and setpoint shunt voltages once per 2 us and presents

    out = vdd/2 + 64 (v(set) - v(pd))

at the falling edge of phase 2. The gain is two capacitor ratios of 8 in one switched-capacitor stage, in the gain- and offset-compensated two-step form (Lin, Edwards and Shamma, "Area-efficient switched capacitor non-filtering circuits: sum-gain amplifiers", section 5). One folded-cascode OTA with gain-boosted cascodes is used in both steps. The offset-storage capacitor Co keeps the OTA's offset and most of its finite-gain error out of the result, and a unity-gain reset at the end of every sample restores the charge on the OTA's input, so the amplifier leaves an overload (laser off, entering or leaving test mode) within one sample. A production test mode switches two ladder taps into the input, and a sequencer judges the output step with an auto-zeroed comparator against a window of 63/64 to 65/64 of the nominal step.

Operation
---------

Phase 1 follows clk high. In phase 1 the input is amplified by C1/CB = 8 and the result is sampled on Ca and CA. In phase 2 that charge moves onto CA alone for the second factor of 8, and out is valid at the clock rise that ends phase 2. After that edge a reset joins the OTA input x, the sampling node d and out in unity gain while j and r sit on vcm_s. s_j then opens, then s_ug, and after a hold of at least 40 ns s_dx opens, which freezes x in the narrow phase-2 loop. Phase 1 starts after the reset, 0.43 to 0.62 us after the clock rise depending on the corner, and ends at the clock fall.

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
