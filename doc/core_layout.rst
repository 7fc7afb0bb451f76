Drawn core
==========

The front end ``atitherm_core`` is drawn by ``layout/atitherm_core.tcl``, a Magic script
that ``make layout`` runs into ``build/layout/atitherm_core.gds``. Every device comes from
the PDK: the MOS units and the MIM capacitors from the kit's own Magic procedures, and the
pnp as the kit's cell ``sky130_fd_pr__rf_pnp_05v5_W3p40L3p40``. The script paints the wiring
itself. The block measures about 267 × 73 µm (19 476 µm² by the sign-off area figure).

.. image:: core_layout.png
   :width: 100%

Floorplan
---------

The mirror row runs along the top with twelve pfet_01v8 units of W/L = 11/20 µm, ten
active and a dummy at each end. Each unit keeps the n-tap ring that the kit's procedure draws
around it. The units sit at a pitch of 21.43 µm, so that neighbouring rings coincide and the
row forms one well. The cascode row lies below, with twelve pfet_01v8_lvt units of
W/L = 4/2 µm. Each cascode is placed so that its source lies directly under the drain of its
mirror unit, and the pair is joined by a straight metal3 strap.

Below the cascodes lie Cout for QH (CH), the pnp array and Cout for QL (CL), in that order
from left to right. Both capacitors are the same 32 × 32 µm cap_mim_m3_1 cell. A p+ substrate
ring, 0.6 µm wide, surrounds the whole block.

Metal2 carries the horizontal buses: vdda over the mirror sources, vpm over the mirror
gates, vdda over the cascode rings, vcasp over the cascode gates and vbeh below the cascode
row. Metal3 carries the vertical straps, and metal4 reaches the top plates of the MIMs.

Centroid orders
---------------

The mirror and cascode rows share one order, by position from left to right:

======== ====== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ======
Position 0      1     2     3     4     5     6     7     8     9     10    11
======== ====== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ======
Mirror   dummy  MPh1  MPh2  MPh3  MPh4  MPl   MPh5  MPh6  MPh7  MPh8  MPr   dummy
Cascode  dummy  MCh1  MCh2  MCh3  MCh4  MCl   MCh5  MCh6  MCh7  MCh8  MCr   dummy
======== ====== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ======

The pnp array is a 3 × 3 grid at a pitch of 6.44 µm, with QH in the centre and the eight QL
units around it:

=== === ===
QL  QL  QL
QL  QH  QL
QL  QL  QL
=== === ===

Matching
--------

MPl, which feeds QL, sits at position 5, and the eight units that feed QH lie four on each
side of it, so both groups share their centroid at that position and a linear gradient along
the row leaves the 1:8 ratio unchanged. The reference MPr takes position 10. It only sets vpm,
so its offset from the centroid moves the common current and not the ratio. The dummies give
the outer units the same neighbours as the inner ones. In the array, QH and the ring of QL
units share a centroid at the centre of the grid. The two Cout capacitors are not matched to each other, since each
only sets the pole and the noise of its own node.

The drain of MCl drops on metal3 to a rail at y = −20 µm, above both capacitors, which runs
to the top plate of CL. A second metal3 strap rises to that rail from the top row of the ring
emitters, at the left column of the array.

Two nfet_01v8 clamps of W/L = 1/0.5 µm lie right of CL, at x = 190 and 200 µm. They hold
vbeh and vbel at vss while enb is high, so that the diode nodes have a defined state in
power-down (doc/failures/wake_operating_point.rst). Each source is tied on local
interconnect to the guard ring that the kit draws around the device, and a metal1 strap
joins that ring to the substrate ring. The drain of the vbeh clamp rises on metal2 to the
vbeh bus, and the drain of the vbel clamp reaches the metal3 rail through a via stack. A
metal1 strap joins the two gates.

Guard rings and ties
--------------------

Every MOS unit keeps the n-tap ring that the kit draws around it, and that ring is the well
tie. In the mirror row the neighbouring rings coincide, and local interconnect joins each
source to its ring, so the well, the sources and the vdda bus are one net. Each cascode ring
is tied to the cascode vdda bus by a contact and via at the top of the ring, and that bus
joins the mirror vdda bus at the left end.

The collector rings of the pnp cells abut, so the array has one p+ tap ring around each unit
and between neighbours. In each pnp the base ring is strapped to the collector ring on local
interconnect on both sides, because base and collector are both on vss. A local-interconnect
strap joins the array to the substrate ring, and metal3 straps with via stacks join the
bottom plates of CH and CL to it.

The dummies have drain, gate and source on vdda, so LVS drops them as shorted devices.

Ports
-----

Coordinates are in µm from the centre of the left dummy mirror unit.

====== ====== ====================================================
Port   Layer  Label
====== ====== ====================================================
vdda   metal2 left end of the mirror vdda bus, at (−14.8, 3.0)
vss    metal1 left side of the substrate ring, at (−17.75, −19.5)
vpm    metal2 left end of the mirror gate bus, at (11.9, 5.8)
vcasp  metal2 left end of the cascode gate bus, at (9.7, −14.3)
vbeh   metal2 left end of the vbeh bus, at (9.1, −18.0)
vbel   metal3 on the strap to CL, at (148.5, −20.0)
enb    metal1 on the strap between the clamp gates, at (194.5, −39.2)
====== ====== ====================================================

Verification
------------

``signoff run signoff/atitherm_core.toml`` runs DRC in the kit's KLayout deck and in Magic's
full rules, LVS against the schematic, extraction (capacitance only) and the ``core`` bench.
That bench (``benches/core.sp``) biases the core from a 1 µA reference through kit NMOS
mirrors, a 2 µA sink on vpm and a 1 µA sink into a diode-connected pfet_01v8 of W/L =
5.5/20 µm on vcasp, as in the bias cell. It integrates the noise on vbeh from 1 kHz to
1 GHz through ``measure.frontend``. The main configuration ``signoff/atitherm.toml``
simulates the same extracted core, with the schematic of the bias cell, in its wake,
frontend and match benches. DRC finds no error in either deck, and LVS matches.

================================= ================ ============ ============ =========
Figure (extracted core)           tt               ss_cold      ff_hot       Limit
================================= ================ ============ ============ =========
core.vn_high_uv                   38.0             34.1         46.5         ≤ 60 µV
wake.dvbe_error_uv                0.030            0.047        0.086        ≤ 20 µV
frontend.vn_high_uv               38.0             34.1         46.4         ≤ 60 µV
frontend.vn_low_uv                36.8             33.1         44.5         ≤ 60 µV
frontend.peaking_db               0                0            0            ≤ 1 dB
match.ratio_error_pct, 3σ span    −0.85 to +0.72                             ±1 %
================================= ================ ============ ============ =========

The match figure comes from 30 mismatch samples at tt. The extracted wiring adds 126 fF to
vbeh, 111 fF to vbel, 160 fF to vpm and 35 fF to vcasp.

The planted fault ``tests/faults/core_ring_pnp_open.patch`` leaves out the bottom emitter
strap of the array, so one ring pnp floats. LVS must fail on it, and the ``[[fault]]``
entry of ``signoff/atitherm_core.toml`` checks that it does.

``tools/plot_layout.py`` renders the layout above from the GDS with KLayout's
Python module (``$PYTHON_EXE tools/plot_layout.py atitherm_core`` after ``make layout``).
