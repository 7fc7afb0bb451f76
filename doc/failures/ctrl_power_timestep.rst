Controller power deck at a coarse time step
===========================================

The first run of ``benches/controller_power.sp`` at a 20 ns print step (``tran 20n``, kit cells
at tt, trapezoidal integration) showed a second pulse on ``rst_int`` at 41.5 µs, 0.7 ns wide and
up to 1.94 V on a 1.8 V supply, so the measurement saw two integrator resets and stopped. No
flop output can rise above its rail. The simulator had taken 0.24 ns steps across a 1 ns clock
edge and the trapezoidal rule rang on the lightly loaded outputs. The same deck with a 5 ns
step, or with Gear integration, showed one reset and a clean count.

The deck now runs at a step that was checked against a 1 ns run (see doc/controller.rst), and
the measurement checks that the controller counted exactly the ones that the bench fed it.

After the second synchroniser flop moved to the falling edge, the same deck at a 5 ns step
counted 13 of 15 ones at tt with the trapezoidal rule. The deck now integrates with Gear's
method, which counted right at tt, ss_cold and ff_hot.
