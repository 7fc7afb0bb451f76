Crossings
=========

The corners of the sign-off run pair slow devices with low supply and cold, and fast devices
with high supply and heat. The crossings below pair the extremes the other way, as the
specification's ranges allow, and each block's shortest bench is run there once. The
configuration is crossings/crossings.toml, and ``make crossings`` runs it. CI does not run it.

The figures below come from ``make crossings`` on commit 37ac2b8, which ended
``SIGNOFF PASS crossings`` with all 9 rows met at all six crossings in 497 s on 8 cores. The core
is the extracted layout (capacitance only), and bias, OTA, converter, comparator and clock
generator are schematic netlists. The ota and vcmbuf rows come from runs of those two benches
alone (``signoff sim crossings/crossings.toml ota`` and ``vcmbuf``) on commit c6b82b7, which
holds the OTA's zero resistor, its mirrors in fingers of their references' width and the vcm
buffer bench. The other rows were not run again.

========================= ======= ====== ======== ============= ==============
Crossing                  Process Supply Temp     Resistors     Capacitors
========================= ======= ====== ======== ============= ==============
ss_cold_rc_low            ss      1.71 V 0 °C     low           low
ff_hot_low_supply         ff      1.71 V 105 °C   high          high
sf_cold                   sf      1.71 V 0 °C     typical       typical
sf_hot                    sf      1.71 V 105 °C   typical       typical
fs_cold                   fs      1.71 V 0 °C     typical       typical
fs_hot                    fs      1.71 V 105 °C   typical       typical
========================= ======= ====== ======== ============= ==============

Results
-------

============================================ ========= ========= ========= ========= ========= ========= ==========
Figure                                       ss_cold   ff_hot    sf_cold   sf_hot    fs_cold   fs_hot    Limit
                                             _rc_low   _low
                                                       _supply
============================================ ========= ========= ========= ========= ========= ========= ==========
wake.dvbe_error_uv, with boost (µV)          0.009     0.175     0.019     0.096     0.011     0.027     at most 20
wake.dvbe_error_uv, boost held low (µV)      0.139     1.280     0.384     0.846     0.155     0.226     at most 20
wake.vbe_high_error_uv, with boost (µV)      4.9       21.4      4.5       23.2      4.7       21.8      printed
wake.vbe_high_error_uv, boost held low (µV)  81.1      148.7     87.2      183.5     62.8      142.5     printed
frontend.vn_high_uv (µV rms)                 37.2      42.2      36.1      44.2      35.5      43.9      at most 60
frontend.vn_low_uv (µV rms)                  36.2      40.5      35.6      42.6      34.7      42.0      at most 60
frontend.peaking_db (dB)                     0         0         0         0         0         0         at most 1
match, mean − 3σ of 10 samples (%)           −0.757    −0.649    −0.757    −0.643    −0.761    −0.649    at least −1
match, mean + 3σ of 10 samples (%)           +0.637    +0.549    +0.637    +0.546    +0.639    +0.550    at most 1
ota.phase_margin_deg, worse of φ1 and φ2     76.2      85.0      81.8      82.6      81.0      82.2      at least 55
ota.pm_gap_deg, gap before φ2                87.3      100.0     96.7      94.4      94.6      93.1      at least 55
vcmbuf.phase_margin_deg, worst state         86.8      88.1      87.0      87.6      87.3      87.7      at least 55
sleep.idd_ua at 105 °C (µA)                  0.046     0.300     0.049     0.049     0.257     0.257     at most 2
packet.mu_error_counts at 0 °C               +0.218    +0.101    +0.165    +0.165    +0.203    +0.203    printed
packet.mu_error_counts at 105 °C             +0.170    −0.258    −0.038    −0.038    −0.092    −0.092    printed
packet.mu_drift_counts                       0.048     0.359     0.204     0.204     0.295     0.295     at most 0.5
clock.gap_min_ns                             2.94      2.00      2.74      2.58      2.31      2.25      at least 0.5
============================================ ========= ========= ========= ========= ========= ========= ==========

Every block works at every crossing. The packet bench sets 0 °C and 105 °C itself and the sleep
row runs at 105 °C, so the cold and hot crossings of one process give the same packet and sleep
figures. The least clock margin is the time from the opening of pout to the release of the
phase-2 plates, except at ss_cold_rc_low and sf_cold, where it is the time from pout to p1e.

Boost
-----

With boost held low, ΔVBE still settles within 1.3 µV at 10 µs, but VBE_H is 63 to 184 µV away
from its final value, against 4.5 to 23 µV with boost. Boost is what brings the common current,
and so VBE_H, to its final value within the wake, and ΔVBE alone does not show it.

Margin in the gap before phase 2
--------------------------------

The ota bench also prints the loop gain's margin in the gap at the start of phase 2, when pout
has closed and the plates are still floating. That state lasts from pout closing to p2d or p2v
closing, 7 to 9 ns in the clock bench. With the 600 fF load alone its margin was 52.6° at
ss_cold_rc_low and 52.4° at fs_cold. A resistor in series with that load now adds a zero near
38 MHz (doc/failures/ota_gap_margin_crossings.rst), and the row ota_gap_margin holds the gap to
55° at every crossing.

vcm buffer
----------

The vcmbuf bench breaks the buffer's loop at its inverting input, which atitherm_bias_vcmbuf
brings out on a pin of its own, and loads vcm as the macro does: Cvcm, the comparator with its
kickback capacitor, the OTA's input and the converter behind it, and the 10 fF wire between the
leaves. nb comes from a diode of the reference's size fed with 1 µA, as in the bias cell. The
loop is run in phase 1, phase 2 with either bit and the gap, with the strobe low. The margin
stays within 0.3° across these states at every crossing, because Cvcm and the comparator's
1 pF capacitor carry most of the load. The unity-gain frequency is 4.6 MHz at
ff_hot_low_supply and 7.5 MHz at ss_cold_rc_low.

Notes
-----

signoff noted that the wake bench's operating point converged only by ngspice's transient
fallback. The bench starts in power-down, and its figures come from the transient after en
rises. The same note appears on the corners of the sign-off run.
