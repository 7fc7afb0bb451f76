Margin in the gap at two crossings
==================================

With the 600 fF load of ota_gap_stability.rst alone, the ota bench (schematic) gave a
gap margin of 52.4° at fs_cold and 52.6° at ss_cold_rc_low, against 64.5°, 57.8° and
68.2° at tt, ss_cold and ff_hot. In the gap the feedback factor is close to 1, and the
unity-gain frequency is 16 to 19 MHz. Beyond the dominant pole the loop phase of every
state falls by about 2.3° per MHz, which two poles near 50 MHz would give, and the gap
is the state whose crossing lies closest to them. One of them is the NMOS mirror node
m1: with MN8 and MN9 at 1/1 µm in place of 2/2 µm the gap margin at fs_cold rose to 60°.

A res_high_po_0p35 of L = 6 µm (RZ, 6.93 kΩ at tt) now sits in series with CL. With
CL (611 fF at tt) its zero lies near 38 MHz, so it returns phase at the gap's crossing,
and phase 1 and phase 2 gain 3 to 5° as well. RZ·CL, about 4 ns, adds to the
closed-loop time constant of phase 2, which is near 37 ns, and phase 2's loop bandwidth
does not change. In every run the loop gain stays below unity above the zero, and
measure/ota.py now fails a loop gain that crosses unity more than once.

Attempts
--------

Each attempt was a scratch copy of the signoff run deck at fs_cold and ss_cold_rc_low
(schematic). The figures are the gap margin at the two crossings.

+----------------------------------------------+----------------+-------------------------------+
| Change                                       | Gap margin     | Outcome                       |
+==============================================+================+===============================+
| CL raised to 20 × 22 µm                      | 61.1° / 61.3°  | phase 2 (bit 1) fell to       |
|                                              |                | 3.44 MHz at fs_cold, not kept |
+----------------------------------------------+----------------+-------------------------------+
| MN8 and MN9 at W/L = 1/1 µm                  | 60.2° / 59.9°  | moves the mirror's headroom,  |
|                                              |                | not kept                      |
+----------------------------------------------+----------------+-------------------------------+
| cascodes MP6 and MP7 at W = 4 µm             | 52.9° / 52.9°  | no effect, not kept           |
+----------------------------------------------+----------------+-------------------------------+
| ideal 3, 6 and 10 kΩ in series with CL       | 60.9° / 61.4°, | kept as RZ                    |
|                                              | 68.5° / 69.0°, |                               |
|                                              | 76.2° / 76.5°  |                               |
+----------------------------------------------+----------------+-------------------------------+

Result
------

``signoff sim signoff/atitherm.toml ota`` and ``signoff sim crossings/atitherm.toml ota``
(schematic) then gave the following.

+---------------------+-----------+-----------+-----------+-------------------------+
| Corner or crossing  | Phase 1   | Phase 2   | Gap       | Phase 2 (bit 1) loop    |
|                     |           |           |           | bandwidth, before/after |
+=====================+===========+===========+===========+=========================+
| tt                  | 79.6°     | 89.3°     | 84.6°     | 4.33 / 4.35 MHz         |
+---------------------+-----------+-----------+-----------+-------------------------+
| ss_cold             | 72.7°     | 86.6°     | 80.0°     | 4.06 / 4.07 MHz         |
+---------------------+-----------+-----------+-----------+-------------------------+
| ff_hot              | 81.8°     | 89.2°     | 84.1°     | 4.16 / 4.17 MHz         |
+---------------------+-----------+-----------+-----------+-------------------------+
| ss_cold_rc_low      | 68.0°     | 83.3°     | 68.2°     | 5.25 / 5.25 MHz         |
+---------------------+-----------+-----------+-----------+-------------------------+
| ff_hot_low_supply   | 83.4°     | 91.3°     | 94.2°     | 3.21 / 3.22 MHz         |
+---------------------+-----------+-----------+-----------+-------------------------+
| sf_cold             | 78.5°     | 89.8°     | 87.5°     | 4.55 / 4.57 MHz         |
+---------------------+-----------+-----------+-----------+-------------------------+
| sf_hot              | 81.1°     | 90.4°     | 89.8°     | 3.76 / 3.77 MHz         |
+---------------------+-----------+-----------+-----------+-------------------------+
| fs_cold             | 71.4°     | 84.5°     | 70.4°     | 4.36 / 4.37 MHz         |
+---------------------+-----------+-----------+-----------+-------------------------+
| fs_hot              | 78.3°     | 88.5°     | 82.6°     | 3.75 / 3.76 MHz         |
+---------------------+-----------+-----------+-----------+-------------------------+

The phase-2 loop bandwidth was already under 4 MHz at ff_hot_low_supply, sf_hot and
fs_hot before RZ. At 3.22 MHz a 480 ns phase still holds 9.7 time constants.
