Kickback onto a high-impedance vcm
==================================

When the strobe rises, the StrongARM tail node falls from about 0.4 V to ground and the
input-pair drains fall from vdda, so both inputs receive a negative kick. A scratch
transient of the first atitherm_comp alone at tt (schematic), with inp fed through
10 kΩ and 300 fF and inn through 10 kΩ with no capacitance, moved inn by 23 mV and inp
by 2 mV. The difference swamps a ±0.5 mV input, and the comparator then decided by the
kick at every corner.

The kick is common mode and becomes an error only through unequal loads on the two
inputs. The cell now holds a 1 pF MIM (22 × 22 µm) on inn, which is vcm. With inp at
10 kΩ and 900 fF, about what out presents, and inn at 10 kΩ alone, the same run
resolved every ±0.5 mV step at tt, at ss and 0 °C and at ff and 105 °C, within 1.1 to
2.4 ns. With only 300 fF on inp the balance tips the other way and the steps are
still missed, so the figure depends on the load on out.

With the final cells and the atitherm_clkgen netlist, 100-cycle scratch loop transients
(0.5 ns largest step) had one decision against the sign of u at tt (at −2.9 mV), five at
ss and 0 °C (all within 1.4 mV) and none at ff and 105 °C. In a first-order loop such a
decision only moves the integrator state and does not bias the count, so the remaining
imbalance is left open.
