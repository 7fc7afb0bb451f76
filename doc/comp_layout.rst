Drawn comparator
================

The StrongARM comparator ``atitherm_comp`` is drawn by ``layout/atitherm_comp.tcl``, a Magic
script that ``make layout`` runs into ``build/layout/atitherm_comp.gds``. Every MOS device
comes from the PDK's own procedures with the guard ring that they draw, and CK is the kit's
cap_mim_m3_1 cell. The script paints the wiring itself. The block measures about
39 × 46 µm (1 793 µm² by the sign-off area figure).

.. image:: comp_layout.png
   :width: 60%

Floorplan
---------

The devices stand in three rows on a column pitch of 3 µm. The pmos row at the top holds the
precharge devices, the latch pmos, the buffer pmos and the pmos of both NOR gates, in one
n-well. The nmos row below holds the latch nmos, the buffer nmos and the nmos of the NOR
gates. The input pair and the tail sit in a third row, with CK (22 × 22 µm) below them.

Each device's source and drain rise or fall on metal2 to a channel of horizontal metal3
tracks beside its row, and its gate runs on metal1 to the channel on the other side. A pmos
and the nmos below it that share a gate net are joined by one metal1 line. Metal2 links
between the columns join the pieces of one net in different channels. Metal3 rails on vdda
and vss run along the middle of each row and take the ring ties of every device. A supply
source is tied to its ring on local interconnect.

Symmetry
--------

The block is mirror-symmetric about the vertical axis through the tail, x = 0. Devices
pair across it at equal distance:

====== ============================ ==============================
Column Left (outn, xp, setp, bitb)  Right (outp, xn, resetp, bit)
====== ============================ ==============================
±3     MP7, MN1                     MP8, MN2
±6     MP3, MN3                     MP4, MN4
±9     MP5                          MP6
±12    MPI1, MNI1                   MPI2, MNI2
±15    MPA_qb, MNA_qb               MPA_q, MNA_q
±18    MPB_qb, MNB_qb               MPB_q, MNB_q
====== ============================ ==============================

The tail MN0 lies on the axis. Its drain is on ct and its source is strapped to its ring,
which is the only device-level departure from the mirror image. The wiring of xp and xn,
and of outn and outp in the two outer channels, is the mirror image of each other. The cross
connections of the latch need one horizontal track for outn and one for outp, one above the
other. A vdda shield lies above that pair and a vss shield below it, so that both tracks see
the same capacitance to ground and neither runs beside strobe or bit
(doc/failures/comp_layout_coupling.rst). The extracted outn and outp each carry 7.09 fF to
the supplies and 0.34 fF to strobe. The NOR latch is split across the axis in the same way,
NOR_qb on the left behind setp and NOR_q on the right behind resetp.

CK hangs on inn alone, as in the schematic, and is placed on the axis below the input row.
Its bottom plate is on vss through a metal3 strap to the left vss link.

Ports
-----

Coordinates are in µm from the axis at the centre of the pmos row.

====== ====== ==================================================
Port   Layer  Label
====== ====== ==================================================
vdda   metal3 left end of the pmos-row rail, at (−19.2, 0)
vss    metal3 left end of the nmos-row rail, at (−19.2, −10.1)
inp    metal3 pin strap left of MN1, at (−4.8, −17.6)
inn    metal3 pin strap right of MN2, at (4.8, −17.6)
strobe metal3 on the strobe track, at (−1.15, −2.6)
bit    metal3 on the bit track, at (−1.15, −7.1)
bitb   metal3 on the bitb track, at (−1.15, −8.0)
====== ====== ==================================================

Verification
------------

``signoff run signoff/atitherm_comp.toml`` runs DRC in the kit's KLayout deck and in
Magic's full rules, LVS against the schematic, extraction (capacitance only) and the
``comp`` bench. DRC finds no error in either deck, and LVS matches. The extraction adds
133 fF of wiring, most of it on inn from CK's surroundings.

The bench (``benches/comp.sp``) sets inp to vcm − 0.5 mV and vcm + 0.5 mV in turn through a
kit transmission gate from a 1 kΩ source, and opens the gate over 100 ns, so inp then floats
on a cap_mim_m3_1 of the size of Cint. inn is vcm through 10 kΩ. A strobe of 30 ns from two
inverters of the clock generator's driver size then fires, and ``measure.comp`` reads the
bit once the strobe has fallen. Ten decisions alternate in sign, so each follows a decision
of the other sign. The transmission gate's own charge would leave the held input off
±0.5 mV by up to 0.29 mV at the outer corners, so a first run of one cycle at a level of
zero finds that offset (``offset``, in volts), and the source is moved by it for the ten
decisions. The held input that the bench prints is then within 0.5 mV ± 0.008 mV. The
figures below come from ``signoff sim signoff/atitherm_comp.toml comp`` at each corner on
the extracted layout:

============================================ ======== ======== ======== ======
Figure (extracted comparator)              tt       ss_cold  ff_hot   Limit
============================================ ======== ======== ======== ======
comp.wrong_decisions                       0        0        0        0
comp.kickback_mv, step of inp in the window −0.92    −0.68    −1.27
comp.held_input_min_mv                     0.497    0.497    0.495
comp.held_input_max_mv                     0.507    0.506    0.508
============================================ ======== ======== ======== ======

The kick on the floating input stays on it through the decision, and is larger than the
input step. It is common to both signs, and the comparator decided right at every corner.

With the extracted comparator in ``signoff/atitherm.toml``, the vcm buffer bench
(``signoff sim signoff/atitherm.toml vcmbuf --corner tt``) gave a phase margin of 87.48°
at a unity-gain frequency of 6.13 MHz, against 87.43° at 6.24 MHz with the schematic of the
comparator.

``tools/plot_layout.py`` renders the layout above from the GDS
(``$PYTHON_EXE tools/plot_layout.py atitherm_comp --height 900 --width 900`` after
``make layout``).
