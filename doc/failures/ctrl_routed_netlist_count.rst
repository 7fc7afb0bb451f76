Routed controller netlist stops counting at transistor level
============================================================

The flow's ``6_final.v`` of 07e333d (both start synchroniser flops on the rising edge,
``clkbuf_2`` tree, ``dlygate4sd3_1`` hold buffers) was converted with ``tools/ctrl_spice.py``
and run in ``benches/controller_power.sp`` at tt (5 ns step, no wire parasitics). The ones
counter went from 0 to 11 over the first 22 counting cycles and then held 11 while ``en`` stayed
high, so the measurement stopped with "the controller counted 11 of 15 ones". The same
``6_final.v`` counts to 16 in a zero-delay Icarus run with the kit's functional models.

The same netlist was rebuilt from 07e333d and run again with the saved cycle counter. The count
stops where the cycle counter should go from 31 to 32. It reads 1 after that edge, and the ones
counter is held until the cycle counter is back at 10. The trapezoidal rule
and Gear's method at a 5 ns step give the same failure, so it is not the ringing of
doc/failures/ctrl_power_timestep.rst. With the SPEF wire capacitance added and the trapezoidal
rule, that netlist counted twice on some edges instead. In the failing edge every bit of the
counter falls within the simulator's first step of the clock edge, before the leaf of the gated
clock has risen.

The benches now run the routed netlist of the current RTL (second synchroniser flop on the
falling edge, ``dlygate4sd3_1`` left out, doc/failures/ctrl_hold_buffer_ss_leakage.rst) with
its SPEF wire capacitance and Gear's method. Run by hand at tt for 30 counting cycles
(``bit`` toggling, 44.5 µs), it counted 15 of 15 and its cycle counter passed 31 to 32 and on
to 41. The system bench's power deck counted exactly at tt, ss_cold and ff_hot.

Through the carry into bit 5
----------------------------

The power deck with ``bit`` held high and 56.5 µs of transient, a start and 43 counting
cycles, was run by hand on the routed netlist of the current RTL with its SPEF capacitance
(``benches/controller_power.sp`` with those two changes, Gear's method at 5 ns, the kit's
combined models at tt 1.80 V 27 °C, ss 1.71 V 0 °C and ff 1.89 V 105 °C). Read before each
rising clock edge, code went 1, 2, … 31, 32, … 43 at all three corners, so the ones counter
passed its 31 to 32 carry, where every bit from 0 to 5 changes on one edge. The old miscount
belonged to the netlist of 07e333d, with both synchroniser flops on the rising edge and the
hold buffers in the count path, which no build makes any more. Its mechanism was not traced
further.
