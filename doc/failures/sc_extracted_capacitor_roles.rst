Capacitor roles in the extracted converter
==========================================

The packet, model and system benches read the converter's MIM values from the netlist that
they simulate, and ``measure/capacitors.py`` sorted the MIMs into Cint, CV, the ΔVBE set,
the ratio units and the trim units by instance name (XCV, XCD3, XCDR0 and so on). Magic
renumbers every device of the extraction (X0, X1 and so on), and the drawn array adds
dummies, so once the models configuration simulates the drawn converter no MIM would have a
known role and each of those benches would stop with an error.

A MIM's role now follows its bottom plate (nint, bv, bdc, bdr or bt0 to bt4), with its top
plate on inn, and a MIM with both plates on one net is a shorted dummy and is left out. The
schematic's netlist and the extraction give the same sets. A MIM on any other pair of nets
still stops the bench. ``tests/test_measure_packet.py`` reads a short extracted netlist from
``tests/cases/sc_extracted_mims.spice``.
