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
