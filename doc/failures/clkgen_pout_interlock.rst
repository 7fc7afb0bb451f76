Thin margin between pout and p1e
================================

A scratch transient of the macro at ff_hot (schematic, every leaf as transistors, 0.05 ns time
steps) put the rise of p1e only 0.27 ns after pout and poutb had crossed half supply. The first
fix kept the p1e gate on poutb and passed it through two inverters, one of them with a 0.5 µm
channel and a small gate capacitor, which gave 0.52 ns at ff_hot in the same run.

That interlock still sensed the wrong gate. The pout switch is a transmission gate, and pout
reaches its nfet through one inverter after pout_n while poutb reaches the pfet through two, so
the half that opens last depends on the load of each net. Finding 14 of the design review saw
p1e rise 49 ps after pout fell at ff_hot with the real load of the converter. The clock bench of
the old cell, which takes a switch as open only when both of its gates have crossed half supply,
gave these margins at ff_hot, and the other two orderings that close the non-overlap gap were as
thin:

================================  ==========
Ordering at ff_hot (52fde50)      Margin, ns
================================  ==========
p1 fall to pout rise              0.48
strobe fall to pout fall          0.61
pout fall to p1e rise             0.51
================================  ==========

The p1e gate now waits for an ``atitherm_clkgen_open`` slice on pout and poutb. The slice
inverts gb through a long nfet, so that its threshold sits near vdda, and a NOR of g and the
inverted gb rises only once pout is well below half supply and poutb well above it. A starved
inverter (2 µm nfet, 1 × 1 µm gate capacitor) and a restoring inverter follow. The pout gate
waits for a second slice on p1 and p1b in place of p1 alone, and the lock senses the strobe
through a starved inverter with a 2 µm pfet, so that phase 1 is requested only after the strobe
has fallen.

The converter's switches will gain half-size dummy devices on the complementary phases. The
drivers were checked with 5 fF more on each of p1, p1b, p2d, p2db, p2v, p2vb, pout and poutb,
which is more than half of the switch gate capacitance on every one of them. The figures below
are from ``signoff sim signoff/atitherm.toml clock`` (schematic, whole macro on transistors)
and, for the dummy load and the crossings, from the same bench with a scratch configuration.

===============================  ==============  ===========  ============  ==========
Corner                           Load            p1 to pout   pout to p1e   gap_min_ns
===============================  ==============  ===========  ============  ==========
tt                               converter       2.49         2.23          2.09
ss_cold                          converter       3.25         2.88          2.56
ff_hot                           converter       2.06         1.88          1.88
ff_hot                           5 fF dummy      2.13         1.90          1.90
ss, 0 °C, 1.71 V, low R, C       converter       3.25         2.88          2.56
ff, 105 °C, 1.71 V, high R, C    converter       2.40         2.19          2.19
sf, 0 °C, 1.71 V                 converter       3.01         2.69          2.20
sf, 105 °C, 1.71 V               converter       2.99         2.71          2.62
fs, 0 °C, 1.71 V                 converter       2.57         2.29          2.14
fs, 105 °C, 1.71 V               converter       2.75         2.47          2.47
===============================  ==============  ===========  ============  ==========

Every other ordering kept at least 1.9 ns in these runs. The cell alone at ff_hot (scratch deck,
capacitor loads, 0.05 ns steps) draws 1.39 µA on average against 1.21 µA before, and the sleep
bench at ff_hot gives 0.379 µA for the whole macro.
