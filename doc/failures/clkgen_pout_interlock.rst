Thin margin between pout and p1e
================================

A scratch transient of the macro at ff_hot (schematic, every leaf as transistors, 0.05 ns time
steps) put the rise of p1e only 0.27 ns after pout and poutb had crossed half supply. The
interlock was right, because p1e waited for poutb, but it held little more than one gate delay
at the light gate load of the converter's switches. The poutb sense now passes two inverters,
one of them with a 0.5 µm channel and a small gate capacitor, before the p1e gate. The same macro
run then gives 0.52 ns at ff_hot, 0.86 ns at ss_cold and 0.63 ns at tt, and the bench with 60 fF
on pout gives 0.80 ns at ff_hot.
