Hold buffers leak at the ss corner
==================================

The first sleep run with the routed controller (``signoff sim signoff/atitherm.toml sleep
--corner ss_cold``, 105 °C, routed netlist with its wires, on d61aaef) drew 3.29 µA from vccd,
and the row missed its 2 µA. The power deck at ss_cold, 0 °C, showed 0.63 µA with every input
static. A run that saved the drain current of each device put all of it in the four
``dlygate4sd3_1`` hold buffers on ``rst_n`` and ``start``, 158 nA in each, through the second
stage's pfet while its gate was at vccd.

That pfet is ``pfet_01v8_hvt`` at W = 0.42 µm and L = 0.5 µm. The kit's ss parameters for that
size fail BSIM4's own parameter check (Dsub and Pclm negative), which ngspice reports as fatal
unless the check is turned off, as it is in the sign-off runs. One device at ss and 1.71 V
with its gate at the source conducts 159 nA at 0 °C and 792 nA at 105 °C. Every other device
size of the kit's hd cells conducts 2 to 7 pA in the same run, and this one conducts 2 pA at
tt and ff. No other hd cell holds that size.

The flow configuration now leaves ``dlygate4sd3_1`` out (``DONT_USE_CELLS`` in
``flow/config.mk``), and the hold repair takes ``clkdlybuf4s50_1`` and ``buf_6`` instead.
