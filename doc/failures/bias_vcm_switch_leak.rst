Leakage of the vcm divider switch
=================================

The first bias block switched the vcm divider with a pfet_01v8 of W/L = 2/0.15 µm.
A power-down transient of core and bias at ff, 105 °C and 1.89 V (scratch deck, en held
low, schematic) showed 83 nA through that switch, the upper divider device and the
vcm pull-down, against a macro budget of 0.8 µA at ff_hot.

The minimum-length switch leaks through drain-induced barrier lowering when it is hot.
It is now W/L = 1/1 µm, which still drops only millivolts at the divider's 1 µA. The
same transient then gave 1.196 µA from vdda, of which 1 µA is the bench reference in
the ibias diode and most of the rest is the bench's own pin inverters.
