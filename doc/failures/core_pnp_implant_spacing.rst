Implant spacing in the pnp array
================================

The first layout placed the kit's pnp cells at a pitch of 7.0 µm, which left 0.3 µm
between the collector rings of neighbouring units. The p+ implant of each cell covers its
whole 6.7 µm outline, so the implants were 0.3 µm apart. The KLayout deck of
``signoff run signoff/atitherm_core.toml`` reported eight psdm.1 violations (0.38 µm
minimum) along the gaps of the array.

The array now uses a pitch of 6.44 µm. The collector rings of neighbours abut and their
implants overlap, so both merge, and the n-wells of the bases stay exactly 1.27 µm apart,
which is the n-well spacing rule. Both decks are clean at this pitch.
