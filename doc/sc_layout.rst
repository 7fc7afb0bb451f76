Drawn converter
===============

The switched-capacitor converter ``atitherm_sc``, with the five slices of
``atitherm_sc_trimbit`` drawn flat inside it, is drawn by ``layout/atitherm_sc.tcl``, a Magic
script that ``make layout`` runs into ``build/layout/atitherm_sc.gds``. Every device comes
from the PDK's own Magic procedures: the MIM units, the trim units and Cint as
cap_mim_m3_1, and the switches as single-finger nfet_01v8, nfet_01v8_lvt, pfet_01v8 and
pfet_01v8_lvt cells with the kit's guard ring. The script paints the wiring itself. The
block measures 466.6 × 120.9 µm (56 384 µm² by the sign-off area figure).

.. image:: sc_layout.png
   :width: 100%

Floorplan
---------

The sampling array of 5 × 5 units of 9.85 µm lies at the top left, at a pitch of 13 ×
11.75 µm. The trim row of 33 units of 1 × 1 µm lies to its right at a pitch of 4 µm. Both
pitches come from the rule that a MIM must lie 1.34 µm from any metal3 that is not its own
plate (capm.11). Cint (19.85 × 14.85 µm) lies over the right end of the switch row, above
the integrator switches.

The switches stand in one row below, in four segments from left to right: the nfets of the
bottom-plate switches, trim complements, mode select and trim bits, their pfets, the nfets
of the integrator (reset, output and offset switches with their half-size dummies), and
their pfets. The ring of every device is tied to a metal1 rail along the bottom of its
segment, vss for the nfets and vdda for the pfets, and each pfet segment lies in one
n-well. Drains and sources rise on metal2 to horizontal metal3 tracks in the channel above
the row, one track for each net, and gates drop to the tracks of the phases, trim bits and
mode in the channel below it. The bottom plates of the array, the trim units and Cint
drop on metal2 to their tracks left of the row, where no switch stands. The complements
trimb0 to trimb4 reach the gate channel through metal2 jumpers left of the row.

inn is a metal4 net over the capacitors and never enters either channel. It runs in every
row gap of the three inner rows of the array, joins a spine right of the array, and runs
over the trim row to the integrator segments, where the stubs of its switches rise to it,
and to Cint above them. The phase lines stay in the gate channel, below the row.

Centroid orders
---------------

The array, rows from the top, in the order of the schematic's note:

====== ====== ====== ====== ======
dummy  dummy  dummy  dummy  dummy
dummy  CDR0   dummy  CD3    dummy
dummy  dummy  CV     CDR1   dummy
dummy  CD4    CDR2   dummy  dummy
dummy  dummy  dummy  dummy  dummy
====== ====== ====== ====== ======

CDR0 to CDR2, and all five ΔVBE units, share the centroid of CV in both axes. The trim row,
by position from left to right (D is a dummy and each digit the trim bit of its unit), is
symmetric about the unit of bit 0, so every bit shares the same centroid:

``D 4 4 4 4 4 4 4 4 3 3 3 3 2 2 1 0 1 2 2 3 3 3 3 4 4 4 4 4 4 4 4 D``

Matching
--------

The top plates of all units are on inn, so the fringe that extraction adds to them is
common, and the ratio depends on the coupling of inn to each bottom-plate net. Three
layout choices keep that coupling equal per unit:

- Every inner row gap carries an inn strap, so every active unit has inn along its top and
  bottom edges. Each active unit has one stub from the strap above it into its top plate
  and one metal2 line from a tab on its lower edge.
- The kit draws a metal4 tap of the bottom plate on the right of each unit. The active
  units lose it, and the part of their plate that held it, because it faced the next
  unit's top plate across the gap. The dummies keep it, and a metal4 bridge joins their
  top plate to it.
- The integrator segments close the row, so no inn stub crosses a bottom-plate track.
- nint floats in phase 1, so any net that moves and couples to it adds to the integrator's
  state. Its track is the one next to the row, under vss, it reaches only the integrator
  segments and Cint, and its stubs are short. out leaves the integrator switches downwards
  to its own track under the gate channel, and the out terminals of the p1e and pout
  switches face each other and share one stub.

The dummy bottom plates are joined on metal3 across the gaps and reach vss through one
metal2 line. With top and bottom plate on one net, LVS drops them as shorted devices. The
two trim dummies are tied the same way.

Ports
-----

Every port is labelled at the left end of its track, in the schematic's order.
Coordinates are in µm in the cell's own frame, where the rails of the switch row lie on
y = 0.

======== ====== ==================
Port     Layer  Label at
======== ====== ==================
vdda     metal3 (346.55, 34.8)
vss      metal3 (10.45, 6.8)
vbeh     metal3 (231.86, 38.0)
vbel     metal3 (238.31, 36.4)
inn      metal4 (64.6, 68.9)
out      metal3 (443.0, −21.5)
nint     metal3 (444.3, 6.0)
rst      metal3 (448.38, −1.5)
rstb     metal3 (462.62, −2.3)
p1       metal3 (227.78, −3.1)
p1b      metal3 (350.78, −3.9)
p1e      metal3 (441.82, −4.7)
p1eb     metal3 (439.48, −5.5)
p2d      metal3 (229.93, −6.3)
p2db     metal3 (355.07, −7.1)
p2v      metal3 (232.08, −7.9)
p2vb     metal3 (348.62, −8.7)
pout     metal3 (444.07, −9.5)
poutb    metal3 (446.23, −10.3)
trim0    metal3 (260.02, −11.1)
trim1    metal3 (262.18, −11.9)
trim2    metal3 (264.32, −12.7)
trim3    metal3 (266.48, −13.5)
trim4    metal3 (268.62, −14.3)
ratio    metal3 (249.28, −19.1)
ratiob   metal3 (247.12, −19.9)
======== ====== ==================

Verification
------------

``signoff run signoff/atitherm_sc.toml`` runs DRC in the kit's KLayout deck and in Magic's
full rules, LVS against ``build/cells/atitherm_sc.spice``, extraction (capacitance only)
and the ``sc`` bench. DRC finds no error in either deck, and LVS matches.

The bench (``benches/sc.sp``) drives every phase pin through 1 kΩ with 1 ns edges in the
order of the clock generator, feeds vbeh and vbel through 1.6 kΩ and 13 kΩ with 2 pF, holds
trim at the word 16 and holds inn at 0.9 V through 10 Ω, and integrates the current of that
source from the opening of p1e to the opening of pout. Each packet is taken in the second
of two equal cycles, at two steps of its bottom plates (vbeh of 0.5 and 0.8 V for the VBE
unit, vbeh − vbel of 0.35 and 0.15 V for the ΔVBE units in either balance), and the slope
of charge against step gives each capacitance, so that the charge of the switches
cancels. The row judges the larger of the two errors against the unit count.

===================================== ========= ========= ========= =========
Figure (extracted)                    tt        ss_cold   ff_hot    Limit
===================================== ========= ========= ========= =========
sc.cv_ff (fF)                         209.20    236.46    183.83
sc.five_error_pct (%)                 −0.0092   −0.0073   −0.0070
sc.three_error_pct (%)                −0.0079   −0.0057   −0.0081
sc.ratio_error_pct (%)                0.0092    0.0073    0.0081    ≤ 0.1
===================================== ========= ========= ========= =========

On the schematic the same bench gives 0.0058 % at tt.

The figures come from ``signoff run signoff/atitherm_sc.toml`` on c0f037d's layout, which
ended SIGNOFF PASS. The extraction adds about 9.2 fF from inn to each unit's bottom plate
and 29 fF from inn to nint beside Cint.

The planted fault ``tests/faults/sc_trim_unit_on_neighbour.patch`` takes the bottom plate
of the bit-0 trim unit to bt1. LVS must fail on it, and the ``[[fault]]`` entry of
``signoff/atitherm_sc.toml`` checks that it does.

``tools/plot_layout.py`` renders the layout above from the GDS
(``$PYTHON_EXE tools/plot_layout.py atitherm_sc`` after ``make layout``).

In the macro
------------

``signoff/atitherm.toml`` simulates the drawn converter from its extraction. The packet
bench at tt (``signoff sim signoff/atitherm.toml packet --corner tt``, with the other leaves
on their schematics) gave the figures below on the schematic without its estimated wire
loads and on the extraction of the layout drawn here.

======================================== ================ ================
Figure (packet bench, tt)                schematic        extracted
======================================== ================ ================
mu_error_counts, 0 °C / 105 °C           +0.157 / +0.002  +0.485 / +0.013
mu_drift_counts                          0.155            0.471
ratio_mu_error_counts, 0 °C              +0.272           +0.700
ratio_mu_drift_counts                    0.121            0.513
======================================== ================ ================

The rise comes from the couplings of out to the two plates of Cint, which leak a share of
the integrator state in every cycle, and from the couplings among the bottom plates, the
diode nodes and the switch terminals. The extraction gives 0.29 fF from out to nint and
0.20 fF from out to inn. doc/failures/sc_extracted_packet_drift.rst gives the steps that
brought the drift down from 1.59 and 2.52 counts.
