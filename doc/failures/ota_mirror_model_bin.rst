Folded branch of the OTA starved at ss_cold
===========================================

In the sign-off run of cb9ddf8 the model bench read 1.64 °C after trim on ss_cold mismatch
sample 14, where the other samples stayed within 1.0 °C. A rerun of the bench at ss_cold with
15 samples (signoff sim, block values from the extracted core and the schematic rest) gave the
same 1.64 °C, and samples 6 and 9 followed it at 1.33 and 1.05 °C. Their VBE packets at 0 °C
came out 4.09, 2.46 and 1.57 mV short, against 0.07 to 0.88 mV on the other samples.

The model bench's converter deck was rerun by hand with the header of sample 14 and more nodes
saved. Every packet during which out had to fall came out short, by more the further it fell.
A VBE packet from +35 to −227 mV was 6.7 mV short and one from +135 to −131 mV 2.3 mV short,
and a ΔVBE packet that started at −227 mV lost 2.8 mV, because out first falls from vcm to the
state when pout closes. Packets that only raised out came out within 0.05 mV of their value
after the repair. Out fell at 0.66 V/µs for most of φ2, and 5 ns before the end of the phase
inn still stood 2.8 mV above its settled value. The OTA was slewing. It was not short of swing
(out stayed 0.40 V above the cascode source s2), the comparator decided every packet of that
transient right, and vcm moved by at most 9.1 µV from the end of φ1 to the end of φ2.

The sink current at out is the current of the folded branch. It was designed as 8·iota in the
folding sources less 5·iota in each input device, 3 µA. At ss_cold it was 0.60 µA on the
nominal devices and 0.39 µA on sample 14, and the most the branch could sink while slewing was
about 0.8 µA into about 1.1 pF at out. The folding sources MP1 and MP2 (W = 16 µm) and MP3 (4 µm)
fall into another width bin of the kit's pfet_01v8 than the iota diode MP0 (2 µm), with a
threshold 44 mV higher at ss and 0 °C, and MN0 (10 µm) sits in another nfet_01v8 bin than its
reference MN3 (2 µm). The folding sources gave 5.7 times iota instead of 8, and the tail came
to 10.1 µA only because its two errors nearly cancel. The branch current is the small
difference of two large ones, so mismatch of the input pair and the sources moves it by a
large share.

ngspice picks the bin from the finger width W/nf. In a scratch deck at ss, 0 °C and 1.71 V,
with 1 µA into a 2/4 µm pfet diode, a 16/4 µm mirror device gave 5.74 µA with one finger and
7.97 µA with eight. A 4/4 µm device gave 1.67 µA and 2.00 µA with two fingers, and a 10/2 µm
nfet from a 2/2 µm diode at 2 µA gave 12.1 µA and 9.8 µA with five fingers.

Repair
------

MP1 and MP2 are now eight fingers of 2 µm, MP3 two and MN0 five, each with the finger width
of its reference and the junction areas of the fingers. W and L are unchanged. The OTA draws
20.7 µA in place of 15.9 µA at tt on the ota bench, which gives these margins at the three
corners (schematic).

========== =============== =============== =============== ===============
Corner     φ1, before      φ1, after       gap, before     gap, after
========== =============== =============== =============== ===============
tt         75.9°           80.1°           64.5°           74.0°
ss_cold    67.8°           74.1°           57.8°           72.2°
ff_hot     79.0°           81.0°           68.2°           72.7°
========== =============== =============== =============== ===============

The low-frequency loop gain in φ1 fell from 73.4 to 74.1 dB to 64.5 to 67.7 dB, because the
output branch now carries its designed current. The model bench's DC gain fell from about 4800
to 1940 to 2930 over the 20 ss_cold samples and to 1720 to 2170 at the nominal tt and ff_hot,
which the model takes as the integrator's leak. The clock bench still gives a gap of at least
1.68 ns at the three corners, and the sleep bench 0.474 µA at ff_hot.

Results
-------

On the packet bench, run by hand with the header of sample 14 at ss_cold, the drift of the μ
error from 0 to 105 °C fell from 1.78 to 0.08 counts, and the largest move of nint − vcm in
the last 50 ns of φ2 from 16.0 mV to 0.05 mV at 0 °C (0.39 mV on the nominal devices before the
repair). Note that the run.sp that signoff writes for a deck sets MC_MM_SWITCH=0 again after
.endc, so a hand run with a sample's header must set it to 1 there too, or it simulates nominal
devices. On the nominal ss_cold devices the packet bench gives a drift of 0.43 counts, against
0.25 before. Its 105 °C run decided 0 on a state of +187 mV, and the clipped packet after it
came out 2.2 mV short. Without the six packets that start or end outside the range of a loop
that decides right, the drift is 0.37 counts.

The model bench at ss_cold with 20 samples then read 0.45 to 1.30 °C after trim, with sample 14
at 0.82 °C. The drift of the packets' μ error from 0 to 105 °C lay between −0.41 and −0.14
counts on every sample, against −2.47 to −0.16 counts on the first 15 samples before. The nominal corners read 0.43 °C
(tt), 0.65 °C (ss_cold) and 0.54 °C (ff_hot).

The stretch limit of 1.0 °C is still missed by sample 5 (1.30 °C) and only just met by
samples 15, 18 and 4 (1.00, 1.00 and 0.99 °C). These errors come from the trim and not from
the packets. Sample 5 reads 482 at 65 °C for a μ of 482.19 counts, and the procedure, which
steps 0.607 count per word as at tt where ss_cold steps about 0.69, picks word 11. Word 12
would leave 0.68 °C. Samples 15 and 18 get word 13 where word 14 would leave 0.68 and 0.65 °C.
A circuit change cannot remove this part of the error, which the one reading at 65 °C
quantises to a count. The repair above is the one change made for this failure, and 1.30 °C
is the best worst sample reached.

Tail reference and MN5
----------------------

The same pattern stood in the vbn mirror. MN5 (W = 1 µm) mirrors the tail reference, which
was one 2 µm finger, and so sits in another width bin of nfet_01v8. A W = 2 µm, nf = 2
reference still leaves MN5 at −3.8 % at ss_cold and +4.6 % at ff_hot. In a scratch deck at ss
and 0 °C a two-finger 2 µm diode at 2 µA gave 0.969 µA in a 1 µm mirror device, and two
separate 1 µm diodes gave 0.998 µA. The kit's corner models shift a device by its whole
width, not by its finger width.

The reference is now two separate 1 µm devices, MN3A and MN3B, and the tail MN0 is ten
fingers of 1 µm, so that all three share the reference's bin. The figures below are MN5's
drain current from an operating point of the ota bench on the schematic
(`signoff sim` with `--schematic`, @m probes), against the intended 1 µA.

========== ============= ============= ============= =============
Corner     MN5, before   MN5, after    MN0, before   MN0, after
========== ============= ============= ============= =============
tt         0.931 µA      1.007 µA      9.69 µA       9.66 µA
ss_cold    0.843 µA      0.990 µA      9.88 µA       10.12 µA
ff_hot     1.058 µA      1.019 µA      9.53 µA       9.27 µA
========== ============= ============= ============= =============

What is left in MN5 follows its drain voltage, which at ff_hot is 1.01 V against 0.63 V on
the reference. The ota bench of signoff/atitherm.toml on the schematic gives phase margins
of 84.7°, 79.8° and 84.6° at tt, ss_cold and ff_hot after the change (84.1° at tt before),
and 98.1°, 100.2° and 91.1° in the gap.

vcm buffer tail
---------------

The vcm buffer's tail MNbuft (W = 16 µm in one finger) mirrors the 2 µm ibias reference and
carried 16 to 20 % more than its 8 µA. It is now eight fingers of 2 µm (nf = 8), the
reference's width. The figures are its drain current from an operating point of the bias
block alone with en high, on the schematic, with the corner headers of the sign-off run
(scratch decks, @m probes).

========== ============= =============
Corner     before        after
========== ============= =============
tt         9.28 µA       7.91 µA
ss_cold    9.64 µA       7.99 µA
ff_hot     8.86 µA       7.83 µA
========== ============= =============

The fingers of one device are close enough here; the tail was not split into separate devices
as the OTA's reference was.
