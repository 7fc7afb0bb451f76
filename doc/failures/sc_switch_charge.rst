Switch charge on Cint
=====================

The first converter let its phase-2 bottom-plate switches open while pout still held Cint in the
integrator's loop, so the charge of each opening switch landed on Cint. The pout switch then
opened onto a floating nint and left its own charge there, in proportion to the integrator
state. The packet bench (schematic, 52fde50) put the μ error at +4.97 counts of 1024 at 0 °C and
+2.81 at 105 °C at ss_cold, a drift of 2.16 counts, and +2.87 and +3.22 at tt.

The gap after phase 2 now runs in a new order. pout opens first, at the falling clock edge, so
Cint is frozen while every plate is still driven. p1e closes right after it, and p2d and p2v
open after pout, so their charge lands on a floating inn and is cleared by the unity-gain loop in
phase 1. The comparator reads nint, which holds the integrator state once pout is open, and the
strobe follows the release of the plates as before. p1 closes after the strobe and cannot open
before p1e at the end of phase 1.

Two more causes showed up once the charge of phase 2 was gone, each on scratch runs of the macro
at ss_cold:

- The 0.5 µm phase-2 transmission gates did not settle vbeh (0.8 V at ss and 0 °C, where both
  halves of a gate are weak) within the phase, which left the VBE packet 0.15 % short. The gates
  that pass vbeh and vbel are now 1 to 2 µm with lvt nfets.
- The p1e switch opens onto inn at the end of phase 1, and the part of its channel charge that
  stays on inn is carried into Cint in phase 2. Its nfet had a third of the pfet's channel area,
  so the charge moved with both thresholds. The switch now has equal channel area in its two
  halves (0.84/0.35 µm each) and half-size dummies on inn. On the packet bench at ss_cold the
  drift was 0.80 counts with the balanced switch alone, 0.61 with both halves at 0.42 µm, and
  0.32 with the balanced switch and its dummies.

The pout switch is 1.26 µm with half-size dummies on nint. At 0.84 µm its resistance in series with Cint cost phase margin in the short gap before phase 2 (55.2° at ss_cold on the ota bench), and 1.26 µm gives 57.8° with no loss on the packet bench. The packet bench now reads the state at
the end of phase 2, while Cint is still in the loop, because the integrator output is no longer
valid at the strobe.
