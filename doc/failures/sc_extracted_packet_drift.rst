Packet drift on the extracted converter
=======================================

With the first drawn converter in the macro, the packet bench at tt (``signoff sim
signoff/atitherm.toml packet --corner tt``, bias, OTA, comparator and clock generator on
their schematics) read a μ drift of 1.59 counts in the classic balance and 2.52 in the ratio
balance, against 0.16 and 0.12 on the schematic and a limit of 0.5. The sc bench, which holds
inn at a fixed voltage, found the capacitor ratio within 0.01 %, so the error lay in the
running loop.

Cause. nint floats in phase 1 while out returns to vcm, and in phase 1 p1e shorts out to
inn, so any capacitance from out to nint or to inn takes a share of the integrator state in
every cycle: a leak of C/Cint on top of the OTA's own. The first layout had 2.8 fF from out
to nint and 2.0 fF from out to inn, most of it in the parallel source and drain stubs of the
pout and p1e switches, a leak of about 0.75 %. Scratch runs of the same bench with chosen
capacitances taken out of the extracted netlist (tt, classic / ratio drift in counts):

=============================================================== =============
Extracted netlist                                                drift
=============================================================== =============
first layout                                                     1.59 / 2.52
out to nint and out to inn taken out                             0.51 / 0.27
every coupling of inn, nint and out to a moving net taken out    0.29 / 0.24
=============================================================== =============

What is left after the out couplings comes from couplings among the bottom plates, the
diode nodes and the switches' own terminals, which load the diode nodes in each packet.

Fix, in four steps, each run on the packet bench at tt:

1. out leaves the integrator switches downwards to a track under the gate channel, so no
   out stub runs beside an inn or nint stub: out to nint 0.56 fF, out to inn 0.36 fF;
   drift 0.71 / 0.83.
2. The out terminals of the p1e and pout switches face each other and share one stub, and
   the diode nodes and the plates of the array sit at twice the pitch of the other tracks:
   0.45 and 0.28 fF; drift 0.47 / 0.74.
3. The four switches with a terminal on out keep only local interconnect on their source
   and drain (the kit's viasrc and viadrn at 0), which halves the coupling across their
   channel: 0.29 and 0.20 fF; drift 0.54 / 0.66.
4. vdda, vbel and vbeh take the top of the channel, where no stub of a moving net crosses
   them: drift 0.47 / 0.51.

The bench's own resolution at its 2 ns step is about ±0.07 count (step 3 read higher than
step 2 in the classic balance with less coupling). The layout of step 4 is the one drawn.
The drift of the extracted converter at every corner is in the README's results; where it
is over 0.5, the row stands in signoff/pending with these attempts.
