Start request against the clock gate's delay
============================================

The controller's power deck (``benches/controller_power.sp``) ran the synthesised netlist of
kit cells at transistor level. At ff, 1.89 V and 105 °C the controller never started: the
gated clock rose at the edge that should have been E0, but ``busy`` stayed low. Both flops of
the start synchroniser took the rising edge of ``clk``, while the sequencer takes the same edge
through ``sky130_fd_sc_hd__dlclkp_1``. A one-cycle request on the second synchroniser flop
therefore fell at the very edge at which the sequencer had to capture it, and the clock gate's
delay was longer than the flop's clock-to-output delay. The routed netlist only met this hold
path because the clock tree balances the gated and free-running branches. The netlist of kit
cells that the sleep and power benches simulate has no such tree, and tt and ss_cold passed only
by margin.

The second synchroniser flop now takes the falling edge (``sky130_fd_sc_hd__dfrtn_1``), so the
request changes half a cycle away from every edge of the gated clock. A request reaches E0 one
edge earlier, on the second rising edge after ``start`` rises, and the testbench and the
controller's documents were changed to match.
