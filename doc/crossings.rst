Crossings
=========

The corners of the sign-off run pair slow devices with low supply and cold, and fast devices
with high supply and heat. The crossings below pair the extremes the other way, as the
specification's ranges allow, and each block's shortest bench is run there once. The
configuration is crossings/crossings.toml, and ``make crossings`` runs it. CI does not run it.

The figures below come from ``signoff run`` of that configuration on commit b298a1a, with the
core, the converter, the OTA and the comparator simulated from their extracted layouts
(capacitance only) and the bias and clock generator from their schematics. The run took
40 minutes on 8 cores shared with other runs and ended SIGNOFF FAIL. Its spec check failed on
the two packet drift rows (below). Its lock check failed because the file was then named
crossings/atitherm.toml, the name of the locked macro configuration; it now carries its own
name.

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
wake.dvbe_error_uv, with boost (µV)          0.009     0.179     0.019     0.100     0.011     0.030     at most 20
wake.dvbe_error_uv, boost held low (µV)      0.130     1.297     0.393     0.870     0.161     0.245     at most 20
wake.vbe_high_error_uv, with boost (µV)      4.9       21.5      4.6       23.3      4.7       21.9      printed
wake.vbe_high_error_uv, boost held low (µV)  80.7      148.3     86.9      183.0     62.5      142.0     printed
frontend.vn_high_uv (µV rms)                 37.1      42.2      36.1      44.2      35.5      43.9      at most 60
frontend.vn_low_uv (µV rms)                  36.2      40.5      35.5      42.5      34.6      41.9      at most 60
frontend.peaking_db (dB)                     0         0         0         0         0         0         at most 1
match, mean − 3σ of 10 samples (%)           −0.269    −0.228    −0.270    −0.228    −0.269    −0.228    at least −1
match, mean + 3σ of 10 samples (%)           +0.549    +0.475    +0.550    +0.472    +0.552    +0.475    at most 1
ota.phase_margin_deg, worse of φ1 and φ2     72.2      80.3      77.1      77.7      76.9      77.8      at least 55
ota.pm_gap_deg, gap before φ2                77.1      85.6      83.6      82.4      81.7      81.6      at least 55
ota.ugf_phase2v_mhz, φ2 loop bandwidth       4.44      3.02      4.04      3.38      3.98      3.30      printed
vcmbuf.phase_margin_deg, worst state         86.7      88.1      86.9      87.6      87.3      87.6      at least 55
sleep.idd_ua at 105 °C, with controller (µA) 0.274     0.600     0.295     0.295     0.516     0.516     at most 2
packet.mu_error_counts at 0 °C               +0.506    +0.398    +0.335    +0.335    +0.814    +0.814    printed
packet.mu_error_counts at 105 °C             +0.291    −0.164    +0.209    +0.209    +0.208    +0.208    printed
packet.mu_drift_counts                       0.216     0.562     0.126     0.126     0.606     0.606     at most 0.5
packet.ratio_mu_error_counts at 0 °C         +0.866    +0.758    +0.487    +0.487    +1.272    +1.272    printed
packet.ratio_mu_error_counts at 105 °C       +0.744    +0.062    +0.586    +0.586    +0.779    +0.779    printed
packet.ratio_mu_drift_counts                 0.123     0.696     0.099     0.099     0.494     0.494     at most 0.5
clock.gap_min_ns                             3.06      2.11      2.80      2.67      2.45      2.44      at least 0.5
============================================ ========= ========= ========= ========= ========= ========= ==========

The packet bench sets 0 °C and 105 °C itself and the sleep row runs at 105 °C, so the cold
and hot crossings of one process give the same packet and sleep figures.

Packet drift
------------

On the drawn converter, OTA and comparator the packet drift fails at three crossings: the
classic drift is 0.562 count at ff_hot_low_supply and 0.606 at fs_cold and fs_hot, and the
ratio drift 0.696 at ff_hot_low_supply, against a limit of 0.5. That is the tightest case of
the run, 0.196 count over the limit, and the tightest row that holds is the ratio drift at
fs_cold and fs_hot, 0.006 count under it. On the schematic leaves (commit 1892080, as the
review of the third landing ran it) the classic drift at ff_hot_low_supply was 0.406 and
the ratio drift 0.285. The extracted converter leaks a share of its state through the
couplings of out to the plates of Cint and loads its diode nodes through the couplings of its
plates and switches (doc/failures/sc_extracted_packet_drift.rst), and the extracted OTA's
lower φ2 bandwidth (3.0 MHz at ff_hot_low_supply) leaves more of the φ2 tail at the end of
the phase. Both rows are open in signoff/pending.

The φ2 tail's time constant of 60 to 68 ns is set by the diode node inside the loop, that is
by Vt/Iu and Cout + αCu. Shortening it within the power budget means a larger Iu in the
front end, which moves VBE, the mirror's sizing, the drawn core and the fitted firmware map,
or a smaller Cout, which the noise rows at ff_hot (46 µV of 60) leave little room for. Neither
was made here.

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
1 pF capacitor carry most of the load. The unity-gain frequency was 4.6 MHz at
ff_hot_low_supply and 7.5 MHz at ss_cold_rc_low in an earlier run of this bench on the
schematic leaves.

Notes
-----

signoff noted that the wake bench's operating point converged only by ngspice's transient
fallback. The bench starts in power-down, and its figures come from the transient after en
rises. The same note appears on the corners of the sign-off run.
