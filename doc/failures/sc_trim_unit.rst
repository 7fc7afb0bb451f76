Size of the trim unit
=====================

The kit's cap_mim_m3_1 model grows each drawn edge by 0.15 µm at tt
(sw_cap_mim_dw), so the 1 × 1 µm trim unit of atitherm_sc is 2.65 fF and not 2 fF.
A 12-cycle scratch loop transient at tt (schematic) with vbeh at 0.65 V and vbel at
0.54 V moved the bit-1 step from −209.4 mV at trim word 0 to −224.2 mV at trim word 31,
0.48 mV per unit against 0.37 mV for 2 fF, with the expected sign.

The unit is already the smallest that the kit allows, so the trim step is about 28 %
larger than planned (near 0.42 °C at 65 °C, with a range near ±6 °C). The sampling
units and Cint are drawn at 9.85 µm and 19.85 × 14.85 µm so that they come out at 200 fF
and 600 fF. A model that reads the capacitor values must apply the same edge growth.
