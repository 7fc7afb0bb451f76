Impedance of vcm under the switched load
========================================

In the first bias block vcm was the tap of the divider of two lvt PMOS diodes,
about 185 kΩ at ss, 1.71 V and 0 °C, loaded by about 2.6 pF (Cvcm, the comparator's
kickback capacitor, the OTA input and the converter's switches). That is a time
constant of one phase. The converter samples vcm at the end of φ1 and at the end of φ2,
and correlated double sampling cancels only what is equal at both ends, so vcm must
not move between them. Each 10 µV of such a move is worth about 0.05 count of 1024.

vcm is now driven by a unity-gain buffer on the divider tap (vdiv). The buffer is a
five-transistor OTA with an nfet_01v8_lvt input pair of W/L = 8/0.5 µm, a
pfet_01v8_lvt mirror of 8/1 µm and an 8 µA tail mirrored from nb. Cvcm stays on vcm
and sets the dominant pole. A kick on vcm now recovers with a time constant of 22 to
25 ns at all three corners, without overshoot. In power-down nb is at vss, so the tail
is off, MPbufup pulls the mirror gate to vdda, and MNvcmoff holds vcm at vss as before.

Measurement
-----------

A scratch deck of the whole macro (every leaf as transistors, schematic) was run with
en rising at 1 µs, boost high from 1 to 3 µs, rst_int high from 11 to 12 µs, the
1 MHz clock and trim word 16. The move is v(xdut.vcm) 10 ns before the falling edge of
p2d or p2v, minus the same 10 ns before the preceding falling edge of p1, over the 21
cycles after the reset. The 10 ns keep the sample ahead of the early phases and of the
edges' own switch charge, which a buffer can't remove. Sampled exactly at the
crossings, the new circuit still shows a step of −81 µV at tt and −316 µV at ff_hot,
which is charge injection of the opening switches and not the impedance of vcm.

+----------+-----------------------+-----------------------+--------------------------+
| Corner   | Mean move, before     | Mean move, after      | Largest move, before and |
|          | (bit 0 / bit 1), µV   | (bit 0 / bit 1), µV   | after, µV                |
+==========+=======================+=======================+==========================+
| tt       | −147 / −141           | +0.2 / −0.2           | 460 and 0.3              |
+----------+-----------------------+-----------------------+--------------------------+
| ss_cold  | −175 / −487           | −1.4 / −12.0          | 588 and 15.3             |
+----------+-----------------------+-----------------------+--------------------------+
| ff_hot   | +2.5 / −15.0          | +0.3 / −0.1           | 135 and 0.3              |
+----------+-----------------------+-----------------------+--------------------------+

At ss_cold the bit-1 cycles stay near −12 µV, slightly above the 10 µV aimed at. The
residual falls with the buffer's transconductance (a 12 µA tail gave −3.9 µV mean and
10.4 µV at most in the same deck), and a 0.8 pF MIM on vdiv changed nothing, so it comes
from the slow end of the integrator's settling coupled into vcm, not from the divider.

vcm is 0.899 V at tt, 0.854 V at ss_cold and 0.942 V at ff_hot. The macro's supply
current during conversion at tt went from 58.2 µA to 67.5 µA in the same deck.
The sleep bench at ff_hot gave 0.400 µA (0.378 µA before), and the wake bench at tt
gave a vcm error of 0.0003 µV.
