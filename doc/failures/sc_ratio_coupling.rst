Capacitor ratio of the first converter layout
=============================================

The first drawn converter missed its own row by an order of magnitude. The sc bench on the
extraction (``signoff run signoff/atitherm_sc.toml``, tt) gave CV = 210.8 fF, a five-unit
error of −1.22 % and a three-unit error of −0.34 %, against 0.006 % on the schematic. The
extraction adds about 10 fF from inn to every unit's bottom plate, which is common and
harmless, so the error came from what differed between the nets. Four causes were found and
removed in turn, with the figures at tt:

- nint sat on the track next to bv, 2.6 fF away. nint floats in phase 1, so the return of
  bv at the start of phase 1 moved nint, and Cint carried that charge into the next packet.
  The bench also measured each packet right after a packet of another kind, so the slope
  held that history. Each packet is now taken in the second of two equal cycles, and nint
  lies between vss and out (−0.31 % and −0.33 %).
- The kit's metal4 tap of the bottom plate, on the right of each unit, faced the top plate
  of the next unit, and CV and CD4 have an active unit on their right. The active units now
  lose the tap and the part of the plate under it, and take their bottom-plate line from a
  tab on the lower edge (−0.28 % and −0.30 %).
- The stubs of the integrator's inn switches crossed every bottom-plate track in the channel.
  That coupling is the same for each net, so it weighed three times as much on CV as on a
  CDR unit. The integrator segments now close the switch row, where no bottom-plate track
  reaches (−0.17 % and −0.18 %).
- The nint track still ran over the stubs of every bottom-plate switch on its way to the
  integrator, 0.5 fF from bv, and again the charge reached inn through Cint. nint now takes
  the top track of the channel, which those stubs never reach (−0.009 % and −0.008 %).

The static couplings from inn to bv, bdr and bdc are now 9.20, 27.56 and 18.37 fF, equal per
unit within 0.02 fF. A bottom-plate net must keep away from nint as well as from inn.
