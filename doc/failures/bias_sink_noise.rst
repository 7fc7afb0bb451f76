Flicker noise of the first bias sinks
=====================================

The first bias block used nfet_01v8 sinks of W/L = 2/2 µm per microampere, chosen for
a small gate load on the bias line at wake. The frontend bench at tt (schematic) gave
46.6 µV rms on vbeh and 44.8 µV on vbel. The noise contributions showed the reference
diode and the vpm sink at 23 µV and 16 µV, mostly 1/f noise below 100 kHz, because
their current noise reaches both diode nodes through the mirror gate.

The reference diode and the non-boost sinks are now W/L = 2/8 µm per microampere
(four times the area and half the gm), and the vpm sink is two repeated units matched
to the diode width. Only the boost sinks stay short, since they are off during a
conversion. The same bench then gave 38.9 µV and 37.6 µV, and the wake figure stayed
far below its limit.
