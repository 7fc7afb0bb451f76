Parent netlist kept a slice's old subcircuit
============================================

xschem writes a slice's subcircuit into its parent's netlist as well as into its own, so
build/cells/atitherm_bias.spice holds a copy of atitherm_bias_vcmbuf. The Makefile made each
netlist from its own schematic and the symbols alone. After the vcm buffer's tail was split
into eight fingers, ``make netlists`` rewrote atitherm_bias_vcmbuf.spice but left
atitherm_bias.spice as it was, and a model run at tt still simulated the tail as one 16 µm
finger (its run folder's cells.spice). A clean build, as CI makes, was not affected.

Every netlist now depends on every schematic in cells/, so a changed slice remakes its parent.
