Trim units parked on vcm
========================

Every unselected trim bit held both of its reference nodes on vcm, so its units swung with vcm
between the end of phase 1 and the end of phase 2. vcm moved by 160 to 440 µV between those
instants, and the trim bench (schematic, tt, 52fde50) read a step of −1.60 counts from word 15 to
16 and +0.17 counts from 16 to 17, against a mean step of −0.48 counts a word, so the sweep was
not monotonic.

An unselected bit now parks both reference nodes on vss through a single nfet each, and vss does
not move between the phases. vcm is also driven by a buffer now (see bias_vcm_impedance.rst), but
the trim array no longer depends on it.
