Stored-bit hysteresis of the first comparator
=============================================

The first atitherm_comp drove a NAND SR latch straight from the two StrongARM output
nodes. A scratch transient of the comparator alone at tt (schematic), with ±0.5 mV
steps on inp against inn through equal 10 kΩ sources and 300 fF, returned bit = 0
after every strobe, and only ±20 mV steps gave the right decisions.

The load on each StrongARM output depended on the stored bit. The NAND whose other
input was high had its lower transistor on, so the gate of its upper transistor saw
the full channel capacitance, while the other NAND's series node floated. The lighter
node discharged first, which favours the stored state by more than 0.5 mV.

Each StrongARM output now drives one inverter of equal size, and the inverters set a
NOR latch. The same run then resolved ±0.5 mV in 1.4 ns at tt, 2.3 ns at ss and
0 °C, and 1.1 ns at ff and 105 °C.
