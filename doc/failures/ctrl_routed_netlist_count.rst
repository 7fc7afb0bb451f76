Routed controller netlist stops counting at transistor level
============================================================

The flow's ``6_final.v`` (``clkbuf_2`` tree) was converted with ``tools/ctrl_spice.py`` and run
by hand in ``benches/controller_power.sp`` at tt (5 ns step, no wire parasitics). The ones
counter went from 0 to 11 over the first 22 counting cycles and then held 11 while ``en`` stayed
high, so the measurement stopped with "the controller counted 11 of 15 ones". The same
``6_final.v`` counts to 16 in a zero-delay Icarus run with the kit's functional models, and the
Yosys netlist counts correctly in the same deck. The routed design meets hold by 0.11 ns at the
fast corner with its extracted wires, and the converted netlist has none of them, so a hold race
in the clock tree without its wire loads is the likely cause. It is not fixed. The sleep figure
of the routed netlist, which does not count, is not affected.
