Gate pads and MIM spacing in the comparator layout
==================================================

The kit's MOS procedures draw a metal1 pad of 0.29 × 0.23 µm on each gate contact, which is
under the 0.083 µm² area rule (m1.6) where no wire joins it. The first layout of
atitherm_comp left the unused pad of every device bare and had 22 errors in KLayout's deck
and 66 in Magic's. The script now lengthens both pads of every device by 0.1 µm outward.

The same layout put the inp and inn pin straps on metal3 0.45 µm above CK. The kit wants
1.2 µm from the bottom plate's metal3 (capm.2b_a) and Magic 1.34 µm from the MIM (capm.11),
so CK now sits 1.4 µm lower.
