Wrong decision from trapezoidal ringing
=======================================

In the first mismatch run of the model bench at tt (20 samples, schematic with the
extracted core), sample 14 measured a VBE packet 2.15 mV short at 0 °C, where every other
sample stayed within 0.66 mV. Its transient showed one decision against the sign of the
integrator state: at 11.0 µs the state was −230 mV, the latch first settled to 0 and then
flipped to 1 as the strobe fell, 23 ns after the decision. The wrong packet drove the state
to −487 mV, beyond the OTA's output range, and the two packets after it came out clipped.

Strobe, latch nodes and bit rang from one time point to the next in that run, which is the
signature of the trapezoidal rule taking 2 ns steps across a fast edge. The same deck, with
the same header and so the same mismatch draw, decided right when rerun with a 0.1 ns
largest step, with method=gear or with trtol=1. The flip is therefore a simulator artifact
and not an offset of the comparator. The deck has to be run with the .spiceinit that signoff
gives its runs (ngbehavior=hsa) for the draw to repeat, because a plain ngspice run gives
other values.

The artifact is not rare. The nominal ss_cold run at 105 °C decided against states of −139
and −69 mV in 12 packets, and the same transient to 16.2 µs decided every packet right with
method=gear (2 ns) and with a 0.1 ns largest step (457 s of CPU against about 35 s).

The bench keeps the 2 ns trapezoidal transient of the packet bench, since a 0.1 ns step
costs ten times the CPU. It prints the number of decisions against the sign of a state
more than 0.1 V from zero (wrong_decisions_cold, wrong_decisions_hot), and leaves out of
the packet errors every packet that starts or ends more than 0.1 V outside the range of a
loop that decides right, from minus the ideal VBE packet to the ideal ΔVBE packet
(packets_left_out_cold, packets_left_out_hot). The margin is wide because the comparator's
offset under mismatch can be tens of millivolts. Three mismatch samples at tt decided
against states of 28 to 37 mV, which was not traced to the offset or to the artifact. A
decision of that kind keeps the state in the linear range, so every packet still measures
its own step. A constant offset shifts a first-order loop's count by the offset over the
sum of the two packets, about 0.07 count for 30 mV, and the model leaves that out.

The reruns also bound the numerical error of a packet. Over the same four VBE packets the
mean step was 265.28 mV with 2 ns steps, 265.38 mV with 0.1 ns steps, 265.58 mV with gear
and 265.64 mV with trtol=1, while the five ΔVBE packets agreed within 0.04 mV. The packet
errors that the model takes (0.1 to 0.4 mV at the nominal corners) are therefore known to
about 0.4 mV, which is 0.35 count of 1024 before trim. A part of it that is the same at both
ends of the range is trimmed out.

The packet and trim benches measure the same packets with the same 2 ns trapezoidal
transient, so they apply the same filter (measure/packet.py). Each prints
wrong_decisions and packets_left_out beside its steps. The packet bench at ss_cold
(``signoff sim signoff/atitherm.toml packet --corner ss_cold``, schematic with the extracted
core) decided against the state twice at 105 °C and left out four packets, after which
packet_drift read 0.276 count.
The trim bench at tt decided against the state once at word 16 and left out two packets.
Its step spread fell from 12.8 % in the sign-off run of cb9ddf8, where that packet was still
counted, to 2.1 % (``signoff sim signoff/atitherm.toml trim --corner tt``).
