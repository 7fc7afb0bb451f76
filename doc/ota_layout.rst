Drawn OTA
=========

The folded-cascode OTA ``atitherm_ota`` is drawn by ``layout/atitherm_ota.tcl``, a Magic
script that ``make layout`` runs into ``build/layout/atitherm_ota.gds``. Every MOS device,
the MIM capacitors and the series resistor RZ come from the PDK's own Magic procedures, each
in a subcell named ``atitherm_ota_*`` with the guard ring that the kit draws around it. The
script paints the wiring itself. The block measures about 299 × 80 µm (23 915 µm² by the
sign-off area figure).

.. image:: ota_layout.png
   :width: 100%

Floorplan
---------

All transistors and RZ stand in one row, PMOS on the left and NMOS on the right. Gate
contacts are drawn on the top side of every device only, so that the sources and drains can
leave on the bottom side. A gate channel of metal2 tracks runs above the row and a source and
drain channel below it, one track per net, and every terminal reaches its track on a metal3
strap. Sources on vdda or vss are tied on local interconnect to the device's own ring. Five
metal3 links at the left end join the nets that have tracks in both channels (iota, vbn, vcn,
vcp and m1). The vdda rail on metal1 runs above the gate channel and the vss rail below the
other, and each ring is tied to its rail by a metal1 strap.

CBP (16 × 16 µm, vcp to vdda) lies above the vdda rail at the right end. CL (20 × 15 µm) and
CBN (16 × 16 µm) lie below the vss rail, CL next to RZ, so that outz stays short. Top plates
are reached on metal4 and bottom plates on metal3.

Matching
--------

Every device is placed at y = 0, and the table gives the x of its centre in µm.

================= ====== ====== ====== ====== ====== ====== ======
PMOS mirror       MP4    MP3    MP1a   MP2a   MP0    MP2b   MP1b
x                 5.4    15.7   32.4   53.4   68.0   82.5   103.5
================= ====== ====== ====== ====== ====== ====== ======

================= ====== ====== ====== ====== ======
vbn mirror        MN0a   MN3A   MN5    MN3B   MN0b
x                 148.6  159.3  165.5  171.6  182.3
================= ====== ====== ====== ====== ======

The folding sources MP1 and MP2 are split into halves of four 2 µm fingers, placed
symmetrically about the iota diode MP0, so both share its centroid. The tail reference units
MN3A and MN3B lie on either side of MN5, and the tail MN0 is split into two halves of five
1 µm fingers outside them, so reference, MN5 and tail share one centroid. Every device of the
vbn mirror has fingers of 1 µm (doc/failures/ota_mirror_model_bin.rst).

The input pair is one nfet_01v8_lvt of four fingers of W/L = 5/1 µm at x = 211.1 µm, whose
fingers are taken in the order MN1, MN2, MN2, MN1. The diffusion strips carry f1, tail, f2,
tail and f1 from left to right, so the two devices share their centroid and their source
strips. The outer gates join on the inp track and the inner two on the inn track.

The cascodes MP6 and MP7, MN6 and MN7 and the wide-swing mirror MN8 and MN9 stand side by side
in pairs. RZ lies at the right end of the row at x = 240.3 µm, CL below it.

Ports
-----

Labels are at the left end of the block, in µm from the origin of the script.

====== ====== ====================================
Port   Layer  Label
====== ====== ====================================
vdda   metal1 vdda rail, at (−8.5, 18.0)
vss    metal1 vss rail, at (−8.5, −21.0)
en     metal2 gate channel track, at (−7.9, 8.5)
enb    metal2 gate channel track, at (−7.9, 9.5)
iota   metal2 gate channel track, at (−7.9, 7.5)
inp    metal2 gate channel track, at (−7.9, 14.5)
inn    metal2 gate channel track, at (−7.9, 15.5)
out    metal2 drain channel track, at (−7.9, −17.5)
====== ====== ====================================

Verification
------------

``signoff run signoff/atitherm_ota.toml`` runs DRC in the kit's KLayout deck and in Magic's
full rules, LVS against the schematic, extraction (capacitance only) and the ``ota_loop``
bench. DRC finds no error in either deck, LVS matches, and the extraction adds 605 fF of
wiring capacitance in all.

The bench (``benches/ota_loop.sp``) biases the extracted OTA with 1 µA out of iota, feeds inp
from a 0.9 V source through 10 kΩ with 2 pF, and breaks the loop at inn. Its load is made of
cap_mim_m3_1 units of 9.85 × 9.85 µm: the VBE unit, five ΔVBE units and Cint as three units,
with the switches as 1 kΩ resistors to diode nodes of 1.6 kΩ and 13 kΩ with 2 pF. In φ1 the
OTA is in unity feedback with every plate driven, and in φ2 Cint closes the loop (β about
0.33) with either plate set driven. ``measure.ota`` takes the phase margins.

=================================== ======= ======= ======= ======
Figure (extracted OTA)              tt      ss_cold ff_hot  Limit
=================================== ======= ======= ======= ======
ota_loop.pm_phase1_deg              86.7    89.7    83.1
ota_loop.pm_phase2_deg              86.7    90.9    81.2
ota_loop.phase_margin_deg           86.7    89.7    81.2    ≥ 55°
ota_loop.pm_gap_deg                 88.1    94.6    80.1
=================================== ======= ======= ======= ======

``signoff/atitherm.toml`` simulates the same extracted OTA in the macro's benches. Its ota
bench at tt gives a phase margin of 79.2° on the extraction against 84.7° on the schematic,
and 85.4° against 98.1° in the gap before φ2.

``tools/plot_layout.py`` renders the layout above from the GDS with KLayout's Python module
(``$PYTHON_EXE tools/plot_layout.py atitherm_ota`` after ``make layout``).
