Sequencer flow
==============

The sequencer is placed and routed on sky130hd by the stock OpenROAD flow of the machine ($FLOW_HOME), driven by flow/flow.py with flow/config.mk and flow/majlo_sequencer.sdc. The flow repairs at two corners, slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C), with a hold margin of 0.1 ns. After the route, flow/sta.tcl reads the routed database and its extracted parasitics with both Liberty views and the project's constraints again, because the constraints that the flow writes back lose the clock waveform and the derate.

Constraints
-----------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - clock
     - phase1 on clk, 2000 ns, high for 430 ns (the shortest phase 1)
   * - uncertainty, clock transition
     - 0.5 ns, 2 ns
   * - input and output delay
     - 100 ns, since dout and the selects have a whole phase to settle
   * - derate
     - 0.95 early, 1.05 late

The bench flow prints route_violations (detailed-route DRC errors plus antenna violations), setup_slack_ns and hold_slack_ns (the worst over both corners and every path group).
