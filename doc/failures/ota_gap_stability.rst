Loop stability in the non-overlap gap
=====================================

The first atitherm_ota had no load of its own. The ota bench at tt (schematic) gave
78° in phase 1 and 74° in phase 2, but a 100-cycle scratch loop transient at ss and
0 °C rang by ±30 mV on out while the comparator was strobed, and three decisions at
|u| below 5 mV came out against the sign of u. In the gap after phase 2 only the pout
switch is closed and every bottom plate floats, so the feedback factor is close to 1
and out carries only some tens of femtofarads. The same loop-gain probe in that state
(pout high, every other phase low) gave a unity-gain frequency of 68 MHz with 1° of
margin at tt.

A 600 fF MIM from out to vss now sets the gap's unity-gain frequency near 17 MHz. The
added load put a pole on the phase-1 path through the p1e switch, which at ss, 1.71 V
and 0 °C barely conducts at 0.9 V, and phase 1 fell to 48°. The p1e, pout and rst
switches are now 2 µm lvt transmission gates. The bench prints the gap margin beside
the two phases. Scratch runs of the bench deck with the kit's plain ss and ff model
sections then gave 77°, 89° and 56° (phase 1, phase 2, gap) at ss and 0 °C and 84°,
89° and 69° at ff and 105 °C.
