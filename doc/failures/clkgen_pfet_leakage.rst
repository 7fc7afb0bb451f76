Clock generator leakage at ff_hot
=================================

A scratch transient of ``atitherm_clkgen`` at ff_hot (schematic, en low) drew 472 nA, most of
the 0.8 µA that the macro may take in power-down. Every logic gate had pfets of the minimum
0.15 µm length, and a one-device run at ff and 105 °C showed 7.3 nA of off-state current for a
0.42/0.15 pfet against 0.13 nA at 0.25 µm and 0.03 nA for the nfet. All pfets of the cell now
have a length of 0.25 µm or more, and the same run draws 6.3 nA.
