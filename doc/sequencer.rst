Sequencer (not built yet)
=========================

The sequencer is the SystemVerilog block that runs the production test. It is not written yet; this page holds the rules it must follow, so that the plan's cases stay with it. Its rows (test_verdict, logic_bench, logic_reset, flow_violations, flow_setup, flow_hold) are pending.

Steps
-----
With test_en high it switches the ladder in, holds set on the middle tap and steps pd from the tap 6 mV below it to the tap 6 mV above it. Before each step the comparator auto-zeroes on the first output with its threshold capacitor on the reference tap. After the step the threshold moves to the low window tap (the step must be larger than 63/64 of 64 times the ladder step) or to the high window tap (it must be smaller than 65/64 of it). Both checks give test_pass; test_done rises when the verdict is valid. The sequencer only selects; the clock generator's phases gate the comparator and the steering switches. az_sel and hi_sel change only in phase 1: the comparator latches them into its threshold mux while pdx is high, so th moves only at a phase-2 start, when the amplifier samples no ladder tap until its unity-gain interval ends (design failure notes, threshold mux moving under the test-mode checks). az_sel falls in the phase 1 after the auto-zero, while the comparator's input floats, so its later stages store the settled first stage.

Repetition and majority
-----------------------
One auto-zeroed sample against one later sample carries about 235 uV rms of the amplifier's own noise at the input, against a window of +-188 uV, so a single comparison would fail about four good dies in ten (second review, case 2). Each check therefore repeats auto-zero, step and comparison N times and decides by majority. N is selectable: one for the transistor-level testmode run, where devices are silent, and about a thousand on silicon. The logic bench adds the noise to the real-number model, so that the verdict's yield on a good die and its rejection of a die at the window edge are measured.
