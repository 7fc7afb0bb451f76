Floating diode nodes in power-down
==================================

The wake bench starts from power-down, where the mirror gate and the cascode gate are
pulled to vdda and nothing but leakage reaches vbeh and vbel. At ss_cold the operating
point of the bench failed with the bench's tight tolerances (reltol 1e-5, abstol 1e-13).
Dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice
found the starting state only by its transient fallback, with vbeh at 0.449 V and vbel at
0.189 V set by femtoampere leakage. At tt the same deck converged at once, so the figures
were right, but the starting state of the diode nodes depended on leakage and on the time
spent asleep. Scratch operating points of the ss_cold deck showed that a 1 GΩ tie on the
two diode nodes alone was enough to converge, and that ties on the divider of the vcm
buffer or on the nodes between mirror and cascode did not help.

The core now holds both diode nodes at vss in power-down with an nfet_01v8 clamp of
W/L = 1/0.5 µm on each, gated by enb. The long channel keeps the clamp's leakage while
converting far below the 2 µA of the ring branch. The clamps are drawn right of CL in
the core layout. The wake bench (``signoff sim signoff/atitherm.toml wake --corner
tt,ss_cold,ff_hot``, schematic with the extracted core) then converged without any
stepping at all three corners and gave dvbe_error_uv of 0.024, 0.036 and 0.063 µV,
against 0.023, 0.036 and 0.066 µV before.
