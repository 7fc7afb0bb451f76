Thin margin between pout and p1e
================================

A scratch transient of the macro at ff_hot (schematic, every leaf as transistors, 0.05 ns time
steps) put the rise of p1e only 0.27 ns after pout and poutb had crossed half supply. The
interlock was right, because p1e waited for poutb, but it held no more than one gate delay at
the light gate load of the converter's switches. Two inverters with one 0.5 µm channel now
delay the poutb sense before the p1e gate, and the bench with 60 fF on pout shows 0.75 ns at
ff_hot and 0.96 ns at tt.
