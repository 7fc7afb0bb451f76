Error-and-noise model
=====================

The model in ``model/`` predicts the code of one conversion at any temperature from 0 to
105 °C, for one part at one corner, from block values that the model bench measures on the
transistors of that corner. It carries the front end's curvature and spread, the converter's
capacitor ratio, the charge error of each packet type, the OTA's finite gain and the sampled
noise. The trimmed-error rows and the two stretch rows of the specification are judged on
its output. The whole circuit is compared with the loop model on the ones count of 200
decisions in the system bench.

Block values
------------

The model bench (``benches/model.py``) runs four decks and the capacitor deck through the
corner's model header and netlist, so the extracted core and any mismatch sample are
included. Each deck is a plain file in ``benches/`` that the script fills with the header,
the netlist and the corner.

.. list-table::
   :header-rows: 1
   :widths: 24 30 46

   * - Value
     - Deck
     - Taken as
   * - VBE_H(T), ΔVBE(T)
     - ``model_frontend.sp``
     - core and bias unloaded, with the OTA's bias diode on iota and its input gate on vcm, ``dc temp 0 105 1``
   * - vn_high, vn_low
     - ``model_frontend.sp``
     - ``.noise`` on each diode node at 0 °C and 105 °C, integrated from 1 kHz to 1 GHz
   * - A
     - ``model_ota.sp``
     - gain of atitherm_ota at 1 Hz on its own bias and vcm, at 0 °C and 105 °C
   * - Cu, αCu, Ct, Cint
     - ``capacitors.sp``
     - every MIM of atitherm_sc at 1 MHz, summed by role, mean of 0 °C and 105 °C
   * - packet errors, first decision, both balances
     - ``model_converter.sp``
     - the macro enabled from the operating point, a transient of 19.1 µs at 0 °C and at 105 °C: rst_int in the second cycle, the classic balance up to 10.3 µs, then the ratio pin high with a second rst_int and the ratio balance

The converter deck counts six packets of each balance after the one that follows each reset,
and the model bench splits the run at 10.3 µs. The macro is enabled from the operating point,
so nothing but the integrator leaves its reset, and the ratio gating settles while Cint is
shorted. The bench prints the standard error of each packet error beside it
(``packet_spread_up_mv`` and ``packet_spread_down_mv``, and the same with ``ratio_``). At the
deck's 2 ns step it is 0.01 to 0.12 mV, most of it the step's own scatter, which the 0.5 ns
step takes down to 0.0002 to 0.06 mV. The step itself moves the packet errors by more than
that (see Time step below), so twelve packets a balance, as before, would not make the model
more accurate. On the
packet bench's runs of 23db72d, the four packets that bench leaves out after its wake had the
steps of the later ones within their scatter (0.1 mV) at every corner. The state is
read on nint before each falling clock edge and the decision at the rising edge before, as
the packet bench does (``measure/packet.py``). The step of each packet, less the leak of the
OTA's finite gain, is averaged by type and compared with the ideal step of the netlist's
capacitors on the macro's own front end, which a ``dc temp`` of the same deck gives. At DC
the converter draws no current, so that is the unloaded operating point of the very devices
that the transient uses, and a mismatch sample's front end stays out of its packet errors.
Between 0 °C and 105 °C both packet errors are taken as straight lines.

A packet that starts or ends more than 0.1 V outside the range of a loop that decides right
is left out of the averages (doc/failures/model_trap_ringing.rst), and the bench prints how
many were. As a check on the OTA's gain, the bench also fits one leak to the kept packets of
both balances at each temperature (packet_leak_ppm, printed again as ratio_packet_leak_ppm),
because both share Cint and the OTA and six packets of one balance can hold a packet type
only once. The fit gives the leak only to a few hundred ppm; with twelve packets a balance
it lay between 200 and 1000 ppm at the nominal corners, against the 405 to 457 ppm of the DC
gain.
A leak of 1000 ppm moves the count by about 0.1.

Equations
---------

For a trim word w, with t = w − 16, the integrator steps are

.. math::

   u_{up}(T) = \frac{\alpha C_u\,\Delta V_{BE}(T)}{C_{int}} + e_{up}(T), \qquad
   u_{down}(T) = \frac{C_u V_{BE,H}(T) + t\,C_t\,\Delta V_{BE}(T)}{C_{int}} + e_{down}(T)

and μ = u_up / (u_up + u_down). VBE_H and ΔVBE come from cubic splines through the 1 °C
sweep. Every sampling plate sits on the OTA input in φ2, so the feedback factor is
β = Cint / (Cint + Cu + αCu + 31·Ct), and the integrator keeps a share
p = 1 / (1 + (1/β − 1)/(A + 1)) of its state in each transfer (about 430 ppm is lost at tt).

The loop starts from a zero state with the first decision that the converter deck latched at
the end of its reset, taken from the nearer end of the range. In each of 1024 cycles it adds
the packet that the previous decision selects, multiplies the old state by p and adds a
seeded Gaussian sample, and the next decision is the sign of the new state. The code is the
number of VBE packets. All temperatures of a sweep run as one numpy array.

The noise of one cycle is an estimate, because ngspice has no periodic noise analysis and its
devices are silent in a transient. The ΔVBE set takes vbeh in φ1 and vbel or vbeh in φ2, and
the VBE unit takes vbeh in φ2. Each sample carries the node's integrated noise from
``.noise``, and each set adds kT/C when it samples and again when it transfers:

.. math::

   \sigma_u = \frac{\sqrt{(\alpha C_u)^2 (v_{n,high}^2 + v_{n,low}^2) + C_u^2 v_{n,high}^2
   + 2kT(\alpha C_u + C_u)}}{C_{int}}

This is 179 µV at 0 °C and 213 µV at 105 °C at tt, which averages to about 0.01 °C over a
conversion. The OTA's and the comparator's noise, flicker noise below 1 kHz, and the
comparator's offset are left out. An offset v shifts the count by v/(u_up + u_down), about
0.07 count for 30 mV.

Time step
---------

The converter deck steps at 2 ns at most. A scratch copy of the model bench with the same
deck at 0.5 ns was run once at each corner on the same netlists (schematic leaves and the
extracted core of e6e369d's model run, nominal devices), and once on ss_cold sample 20. The
table gives the 0.5 ns packet errors less the 2 ns ones, the largest of each balance over
both temperatures and both packet types, and what they move. They are the uncertainty of the
packet errors that the model takes from the 2 ns deck.

============== ============== ============== ================= ===============
Run            classic, mV    ratio, mV      trim_error_c      ratio_trim_error_c
============== ============== ============== ================= ===============
tt             0.20           0.14           0.492 / 0.490     0.305 / 0.434
ss_cold        0.08           0.02           0.680 / 0.645     0.558 / 0.541
ff_hot         0.08           0.11           0.520 / 0.581     0.383 / 0.392
ss_cold, 20    0.02           0.02           1.075 / 1.048     0.869 / 0.866
============== ============== ============== ================= ===============

The trimmed errors are given as 2 ns / 0.5 ns. In counts of 1024 the μ error of a packet
pair moved by up to 0.39 (classic) and 0.47 (ratio) at tt and 105 °C, and by up to 0.12
elsewhere. The 0.5 ns deck takes 2.4 times the CPU of the 2 ns one (about 190 s against
80 s), which the models configuration can't carry in its 63 runs, so the deck stays at 2 ns.

Ratio balance
-------------

With the ratio pin high the converter moves its three ratio units (αr = 3, c_ratio in the
model, role ``cr`` of ``measure/capacitors.py``) in every cycle, and a bit of 1 also moves the
VBE packet with its trim units. The steps are

.. math::

   u_{up}(T) = \frac{\alpha_r C_u\,\Delta V_{BE}(T)}{C_{int}} + e_{up,r}(T), \qquad
   u_{down}(T) = \frac{C_u V_{BE,H}(T) + t\,C_t\,\Delta V_{BE}(T) - \alpha_r C_u\,\Delta V_{BE}(T)}{C_{int}} + e_{down,r}(T)

so that μr = u_up / (u_up + u_down) = αr·ΔVBE/VBE_H′ for error-free packets, with
VBE_H′ = VBE_H + t·Ct·ΔVBE/Cu. The two packet types of this balance (ΔVBE alone, and ΔVBE with
VBE) get their errors e_up,r and e_down,r from the second half of ``model_converter.sp``,
with the ratio pin high, at 0 °C and 105 °C, and the first decision after its reset from the
same run. The two parked units stay on the OTA input in φ2 as unselected trim units do, so
the pole p is the same in both balances. In the noise estimate the three units sample in every
cycle and the VBE unit on a bit of 1, so its share of the variance is weighted by μr.

``sensor.read_temperature(code, mode)`` maps a ratio code through the classic cubic. With
X = μr/αr = ΔVBE/VBE_H′, μ = α·X/(1 + α·X) is the classic μ of an ideal loop, and 1024·μ goes
into the cubic, so only the ratio α/αr = 5/3 of unit counts enters. The cubic also holds the
classic balance's centring and typical packet errors, which the ratio balance does not share.
On the block values of a model bench run at tt on 52b46ad (``signoff sim``, schematic netlists
and the extracted core), μr of an error-free ratio loop at word 16, unquantised, reads
−0.24 °C at 0 °C, −0.10 °C at 65 °C and −0.05 °C at 105 °C, and with the ratio deck's packet
errors −0.16, −0.03 and +0.01 °C. A mode other than
0 or 1 raises ``ValueError``; tests/test_firmware_map.py holds a known answer, a swapped mode
and garbled modes.

A part is trimmed once, in the classic balance, and the model bench converts the ratio sweep
with that word (word 16 for a rejected part, as in the classic figures). ``pick_word`` takes
the reading and its mode and raises ``TrimReadingError`` for a reading made in the ratio mode.
The bench prints ratio_trim_error_c, ratio_resolution_c, ratio_mu_cold and ratio_mu_hot at the
word found, ratio_counts_per_c (1024·Δμr over 105 °C) and the ratio deck's packet figures with
the prefix ratio\_, and writes the sweep to ``model_sweep_ratio.txt``.

Firmware map
------------

Firmware maps the code N to degrees with one fixed cubic, T = polyval(COEFFICIENTS, N).
``model/fit_map.py`` fits it by least squares to the integer codes of the noiseless loop at
word 16 over 0 to 105 °C in 0.01 °C steps, on the block values of a run of the model bench
at tt, and writes ``model/firmware_map.py``. A least-squares fit on integer codes centres the
map by half a count. The committed map was fitted to the tt run in
``tests/cases/model_parameters_tt.json`` and reads its own loop within 0.37 °C.

============================ ========== =====================================================
Constant                     Value      Meaning
============================ ========== =====================================================
CODE_AT_65                   484.83     code at which the map reads 65 °C
TRIM_STEP_COUNTS             0.607      fall of the code at 65 °C per trim word, nominal tt
============================ ========== =====================================================

Trim procedure
--------------

``model/trim.py`` trims a part from one conversion at 65 °C at word 16. The code of the part
at word w is predicted as N65 − 0.607·(w − 16), since a higher word lowers μ, and the word
whose predicted code is nearest 484.83 is chosen (0 to 31). A reading is rejected with
``TrimReadingError`` when it is not an integer, lies outside 0 to 1024, is stuck at 0 or
1024, or lies more than 30 counts from 484.83. A part without bias returns a stuck code.
The 32 words reach only about −9.7 to +9.1 counts, so a reading is also rejected when the
chosen word still leaves its predicted code more than half a step (0.30 count) from 484.83.
Such a part would otherwise get an end word and keep several degrees of error without any
sign of it.

In the model bench a rejected reading makes the part a reject. The bench then prints its
untrimmed error as trim_error_c together with rejected = 1, so that the row fails with a
figure.

Figures
-------

The bench sweeps 0 to 105 °C in 0.05 °C steps. trim_error_c is the largest
\|T_read − T\| after the trim and resolution_c is the rms of the single conversions' error
about a least-squares cubic spline with knots every 15 °C, both with quantisation and seeded
noise. Because repeated conversions at one temperature return the same code, resolution is
taken across temperature.

The figures below are from the sign-off run of .ci/run on a clean clone of cb9ddf8, which ran
the three corners and 20 mismatch samples at each, on the model, with block values from the
schematic netlists and the extracted core.

================================ ============== ============== ==============
Figure                           tt             ss_cold        ff_hot
================================ ============== ============== ==============
reading_65 (count)               485            483            487
trim_word                        16             13             20
untrimmed_error_c (°C)           0.40           1.88           1.95
trim_error_c (°C)                0.39           0.67           0.57
resolution_c (°C rms)            0.207          0.207          0.207
packet μ error, 0 / 105 °C       +0.17 / +0.06  +0.12 / −0.10  +0.09 / +0.08
gain, 0 / 105 °C                 5021 / 4844    4825 / 4759    5177 / 4807
vn_high, 0 / 105 °C (µV rms)     35.8 / 44.1    34.0 / 42.0    37.6 / 46.3
trim_error_c, 20 samples (°C)    0.42 to 0.85   0.43 to 1.64   0.42 to 0.99
trim_word, 20 samples            15 to 16       13 to 15       18 to 20
cpu_s, every run (s)             51 to 58       49 to 55       52 to 57
================================ ============== ============== ==============

The trimmed error meets the specification's ±2.5 °C at every corner and on every one of the 60
mismatch samples, and the nominal corners also meet the ±1.0 °C stretch row. Resolution misses
the 0.2 °C stretch row at 0.207 °C, which is the quantisation of a first-order loop of 1024
cycles (0.72 °C / √12 = 0.21 °C). Before trim the corners read within 2 counts of the typical
part at 65 °C, and their error is mostly the spread of VBE, which the trim removes. The largest
sample error of that run, 1.64 °C, was ss_cold sample 14. Its VBE packet came out 4.1 mV short
at 0 °C, because the OTA's folded branch carried 0.39 µA in place of 3 µA and out was still
slewing at the end of φ2 (doc/failures/ota_mirror_model_bin.rst). The table predates the repair
of the OTA's mirrors, which brought the gain on the nominal corners down to 1720 to 2410. After
it, the bench at ss_cold with 20 samples read 0.45 to 1.30 °C, with sample 14 at 0.82 °C, and
the nominal tt and ff_hot read 0.43 and 0.54 °C. The largest, sample 5, comes from the trim
reading's quantisation and not from its packets. In the sign-off run of 1804f24, which also
holds the OTA's zero resistor, the 60 samples read 0.45 to 1.004 °C after trim (the worst is
ss_cold sample 20) and the nominal corners 0.46, 0.68 and 0.54 °C.

In the sign-off run of 88c9ca0 the ratio balance, with each part's classic trim word, gave
the figures below (model, on block values from the schematic netlists and the extracted core).

====================================== ============== ============== ==============
Figure                                 tt             ss_cold        ff_hot
====================================== ============== ============== ==============
ratio_mu_cold / ratio_mu_hot           0.375 / 0.673  0.376 / 0.674  0.375 / 0.672
ratio_counts_per_c                     2.90           2.91           2.90
ratio_trim_error_c (°C), nominal       0.28           0.53           0.40
ratio_trim_error_c, 20 samples (°C)    0.26 to 0.77   0.36 to 0.87   0.30 to 0.73
ratio_resolution_c (°C rms)            0.104          0.104          0.104
ratio packet μ error, 0 / 105 °C       +0.18 / +0.23  +0.14 / +0.37  +0.12 / +0.28
cpu_s, nominal run (s)                 148            161            170
====================================== ============== ============== ==============

The classic figures of the same run: trim_error_c 0.47, 0.68 and 0.54 °C, 0.39 to 1.04 °C
over the 60 samples, resolution_c 0.207 °C. The ratio balance halves the resolution figure, as
its doubled slope predicts, and its trimmed error is smaller than the classic one at every
corner on nominal devices. Each run of the bench now takes about twice the CPU of a classic
run alone, because the ratio deck is a second converter transient of the same length.

The planted fault ``tests/faults/sc_ratio_unit_parked.patch`` wires CDR2's bottom plate to the
node of the parked units. On a patched copy, ``signoff sim signoff/atitherm.toml model
--corner tt --samples 0`` printed ratio_trim_error_c = 73.7 °C and trim_error_c = 0.47 °C,
since the classic balance still moves all five units.

The planted fault ``tests/faults/sc_delta_unit_missing.patch`` leaves one of the five αCu
units out. On a patched copy, ``signoff sim signoff/atitherm.toml model --corner tt`` read
429 at 65 °C, rejected the part and printed trim_error_c = 40.85 °C.
