Clock generator delays too short
================================

In the first scratch transient of ``atitherm_clkgen`` at tt (schematic, 40 fF on each phase
output), the strobe lasted 6.2 ns and started 2.0 ns after p2d fell, and p2d rose only 2.3 ns
after p1 fell. The starved inverters had 1 to 6 µm of channel length and gate capacitors of
only 0.25 to 4 µm², so each of them added no more than a few nanoseconds. The channels and
the MOS gate capacitors were lengthened and enlarged until the tt run gave 8.7 ns to the strobe,
a strobe of 25.6 ns and 9.8 ns from p1 to p2d, with 7.2 ns and 9.1 ns left at ff_hot.
