MIM spacing in the converter array
==================================

The first converter layout placed the 9.85 µm units at a pitch of 12.5 µm and the trim
units at 3.3 µm, with 0.79 µm and 0.44 µm of metal3 spacing between the plates, which meets
met3.2. Magic's full rules then reported 1130 errors of capm.11: a MIM must lie 1.34 µm from
any metal3 that is not its own bottom plate, and the kit's unit has only 0.2 µm of plate
beyond the MIM on its left. The pitches are now 13 µm and 4 µm.

The same rule (with capm.8, 0.1 µm from via2 to a MIM) fixes the bottom-plate tab of the
array units: the via2 centre sits 0.275 µm below the plate's lower MIM edge, and the tab
ends 1.43 µm above the MIM of the unit below.
