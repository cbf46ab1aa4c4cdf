Sequencer
=========

The sequencer (rtl/majlo_sequencer.sv, module majlo_sequencer) runs the production test. It is clocked by the amplifier's phase 1, switches the ladder into the input, steps pd between the two ladder taps around the set tap, and has the test comparator judge each output step against the low and the high window tap. It only selects. The clock generator's phases gate the comparator and the steering switches.

Ports
-----

=================  =========  ==============================================================
Port               Direction  Description
=================  =========  ==============================================================
clk                input      the amplifier's phase 1 from majlo's pin p1, which rises at the phase-1 start
rst_n              input      asynchronous reset, active low
test_en            input      starts the test while high, returns to normal operation when low
dout               input      the test comparator's latched decision, high when the output step is larger than the window tap asks for
repeats[9:0]       input      comparisons per check, decided by majority (0 is taken as 1)
ladder_en          output     switches the ladder on and gives its taps to the steering switches
set_tap            output     set input on the middle tap, changes at the phase-2 start
pd_lo              output     pd input on the tap 6 mV below the set tap
pd_hi              output     pd input on the tap 6 mV above the set tap
az_sel             output     comparator auto-zero on the output with its threshold on the reference tap
hi_sel             output     threshold on the high window tap when high, on the low window tap when low
test_done          output     the verdict is valid
test_pass          output     both checks passed
=================  =========  ==============================================================

The parameter REPEAT_WIDTH (10) sets the width of repeats. Every output except set_tap is a flop on the rising edge of clk, so the selects change in phase 1 and never glitch. set_tap is a flop on the falling edge, so the set side moves at the start of a phase 2 and the pd side at the next phase 1. test_en is taken on the falling edge of clk. A pin change then has half a period to settle, and the first step still lands on the next phase-1 start.

Steps
-----

The state advances once per sample, on the phase-1 start. The selects in each state are:

==============  ==========  ========================================  ==========================================
State           Samples     Selects                                   Next
==============  ==========  ========================================  ==========================================
IDLE            any         none (normal operation)                   LADDER when test_en is taken high
LADDER          1           ladder_en, set_tap from the phase 2 on    SETTLE_FIRST
SETTLE_FIRST    1           ladder_en, set_tap, pd_lo                 SETTLE_SECOND
SETTLE_SECOND   1           ladder_en, set_tap, pd_lo                 ZERO, loads the repeat count
ZERO            1           pd_lo, az_sel, hi_sel in the high check   STEP
STEP            1           pd_hi, hi_sel in the high check           HOLD, or DONE after the last comparison
HOLD            1           pd_hi, hi_sel as in STEP                  ZERO
DONE            any         pd_hi, hi_sel, test_done, test_pass       IDLE when test_en is taken low
==============  ==========  ========================================  ==========================================

ladder_en and set_tap stay high in every state but IDLE. The comparator auto-zeroes in the phase 2 of the ZERO sample, while out holds the low-tap answer. az_sel falls at the next phase-1 start together with the step to the high tap, while the comparator's input floats, so its later stages store the settled first stage. The comparison is made in the phase 2 of the STEP sample, and the comparator latches it at the end of that sample. The sequencer reads dout at the following phase-1 start, as it leaves STEP. HOLD keeps pd on the high tap for one more sample before the next auto-zero, so the output has settled on both levels in every comparison.

The comparator latches az_sel and hi_sel into its threshold mux only while its phase-2 copy of the clock is high, so the threshold moves at a phase-2 start. hi_sel therefore rises with az_sel at the first auto-zero of the high check, not at the end of the low check.

With repeats = 1 the ladder is switched in at the phase-1 start after the clock rise at 5 us in the testmode bench (test_en raised at 3.5 us), pd moves to the low tap 2 us later, az_sel rises at 11 us, the step follows at 13 us, the second check auto-zeroes from 17 us and steps at 19 us, and test_done rises at the phase-1 start after 21 us. The verdict comes 6 repeats + 2 samples after the ladder.

Majority decision
-----------------

One auto-zeroed sample against one later sample carries about 235 uV rms of the amplifier's own noise at the input, against a window of +-188 uV, so a single comparison fails a good die far too often (second review, case 2). Each check therefore makes repeats comparisons. A signed counter adds one for every comparison that passes and subtracts one for every one that fails. In the low check a comparison passes when dout is high (the step is larger than 63/64 of 64 times the ladder step). In the high check it passes when dout is low (the step is smaller than 65/64 of it). A check passes when the counter ends above zero, so a tie fails. test_pass is the and of the two checks. repeats is 1 in the transistor-level testmode run, where the devices are silent, and should be some hundreds on silicon.

Leaving the test
----------------

A low test_en, taken on the falling edge, returns the sequencer to IDLE at the next phase-1 start and clears every select, the counters and the verdict. set_tap follows at the next phase-2 start. A new test_en starts the whole sequence again from LADDER. rst_n clears every flop at once.

Verification
------------

================  ====================================================================================================
Bench             What it shows
================  ====================================================================================================
logic             around the real-number model in Icarus: a good die passes with one comparison and with 31; dies at 62/64 and 66/64 of the gain fail, without noise and with it; the selects keep the timing rules above; a sequencer with a scripted comparator decides 3 of 5, 2 of 5 and a tie of 2 of 4 right; test_en dropped in the high check returns to normal operation and a new test passes. It prints bench_failures and the pass rates below.
logic (reset)     reset with no clock and unknown inputs, release, and reset inside a sequence leave no output unknown (reset_unknowns)
testmode          the sequencer in Icarus through d_cosim, clocked from majlo's pin p1 through a kit buffer, drives the select pins of the transistor-level circuit through kit buffers and inverters, with repeats = 1, and prints verdict
================  ====================================================================================================

With the model's noise at 166 uV rms per sample, 20 good dies (seeds 100 to 119) passed at a rate of 0.80 with one comparison per check, and 20 (seeds 200 to 219) at 1.00 with a majority of 31. The logic bench needs iverilog and the model; a missing tool, file or compile error makes it fail rather than print zero.

The planted fault windows_swapped swaps the comparator sense of the two checks. The logic bench reports 6 failures with it.
