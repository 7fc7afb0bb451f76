Charge injection of the first phase-2 switches
==============================================

The first atitherm_sc used 2 µm transmission gates for every bottom-plate switch of
the ΔVBE set. In a 20-cycle scratch loop transient of atitherm_ota, atitherm_sc and
atitherm_comp at tt (schematic), the opening of p2d or p2v pulled inn about 5 mV below
the virtual ground, and out was still rising by about 8 mV when the strobe came 5 ns
later. A decision at u = +2.3 mV came out as 0.

The phase-2 switches do not set the settling, because the 13 kΩ and 1.6 kΩ of the
diode nodes dominate the source impedance. They are now 0.5 µm wide, and the phase-1
switches, which open while inn floats and so inject nothing into the integrator,
stay at 1 µm. A 100-cycle run at tt then made no decision against the sign of u.
