Ring ties of the OTA short of metal1
====================================

The first layout of the OTA failed DRC in both decks with 130 errors in Magic's rules
(met1.4) and 104 in KLayout's (m1.4 and m1.5), all at the ring ties. Each tie put an mcon on
the corner of the guard ring that the kit draws on local interconnect and ran a 0.3 µm metal1
strap from the centre of that contact to its rail, so half of the contact stood outside the
metal1.

Each strap is now 0.35 µm wide and runs on 0.2 µm past the centre of its contact, which
gives 0.09 µm of enclosure on the sides and 0.115 µm at the end. RZ's tie got the same
change. Both decks then found no error.
