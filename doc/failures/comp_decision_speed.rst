Decision speed of the first StrongARM
=====================================

The first atitherm_comp had a 2 µm clocked tail of minimum length, and the latch
resolved within about 1 ns of the strobe edge. In a 100-cycle scratch loop transient of
atitherm_ota, atitherm_sc, atitherm_comp and the atitherm_clkgen netlist at tt
(schematic, 0.5 ns largest step), ten decisions came out against the sign of u, some at
|u| of 15 to 20 mV. The comparator internals showed the input-pair drains crossing over
within one time step after the tail collapsed. Alone with the same strobe, the
comparator resolved every step down to ±0.5 mV, and a 0.05 ns step made the loop decide
correctly, so the error came from a decision faster than the simulator's step.

The tail is now W/L = 0.42/0.5 µm, and the decision takes 2.1 to 3.8 ns over the corners,
still far inside the 20 to 50 ns strobe. The same loop run then had one decision
against the sign of u, at −2.9 mV, and the runs at ss and 0 °C and at ff and 105 °C
had none beyond 1.4 mV.
