atitherm thermal sensor
=======================

atitherm is a duty-cycled temperature sensor hard macro on SKY130 for the hotspots of a processor
die. A pnp pair biased at 1:8 gives VBE and ΔVBE, and a first-order charge-balancing
switched-capacitor converter counts how often VBE must be subtracted to balance 5·ΔVBE over 1024
cycles of a 1 MHz clock. The ones count, read on ``code``, maps to degrees through one fixed
cubic polynomial. After a one-point trim at 65 °C the reading is specified within ±2.5 °C from
0 to 105 °C. A second balance, the ratio mode, moves three ΔVBE units in every cycle and raises
the slope from 1.4 to 2.9 counts per °C at the same energy, so one conversion resolves about
0.1 °C in place of 0.2 °C. The macro wakes from power-down within 10 µs and draws at most 2 µA while it
sleeps, so firmware can poll it every few milliseconds.

Block diagram
-------------

.. code-block:: text

    ibias ──► bias ──► core ──vbeh,vbel──► sc ──► ota ──► comp ──► bit ──► ctrl ──► code, done
               ▲                              ▲              │      ▲           │
               en                        clkgen ◄── clk ─────┴──────┼───────────┤
                                              ▲                     └─ bit      en, boost, rst_int

============== ===================================================================================
Block          Function
============== ===================================================================================
core           3×3 array of pnp_05v5 (QH at the centre at 16 µA, eight QL units in the ring at
               2 µA together), cascoded PMOS mirror in common centroid, 2 pF MIM on each diode
               node, clamps that hold the diode nodes at vss in power-down; drawn in Magic
bias           reference diode for ``ibias``, mirror and cascode sinks with a fivefold boost, OTA
               bias, buffered common-mode voltage, power-down switches
sc             sampling capacitors (Cu = 200 fF, 5·Cu for ΔVBE, 31 trim units of 1 × 1 µm MIM),
               Cint = 600 fF, switches, correlated double sampling, integrator reset; in the
               ratio balance three ΔVBE units move in every cycle and two park on vss
ota            single-ended folded-cascode OTA with an NMOS input pair
comp           StrongARM comparator with an SR latch
clkgen         non-overlapping φ1 and φ2, decision gating, comparator strobe
ctrl           SystemVerilog sequencer, ones counter and mode flop, idle clock gate (kit cell
               dlclkp)
============== ===================================================================================

Pins
----

========== ========= ==================================================================
Pin        Direction Description
========== ========= ==================================================================
vdda       supply    1.71 to 1.89 V, analog blocks and clock generator
vccd       supply    1.71 to 1.89 V, controller
vss        ground    common ground, also the pnp collector (substrate)
ibias      in        1 µA reference current into the pin, kept flowing in power-down
clk        in        1 MHz, 50 % duty, free-running also while the macro sleeps
rst_n      in        asynchronous reset of the controller, active low
start      in        conversion request, synchronised by two flops
trim[4:0]  in        trim word, static during a conversion; 16 is the untrimmed centre
ratio      in        balance of the next conversion, sampled when it starts: 0 classic,
                     1 ratio; tie low where the ratio mode is not used
code[10:0] out       ones count of the last conversion, 0 to 1024
done       out       high for one clock cycle when ``code`` holds a new result
busy       out       high from the start of a conversion until ``done``
mode       out       balance that made ``code``, valid with it from ``done`` until the next
                     conversion starts; 0 after reset
========== ========= ==================================================================

``en``, ``boost``, ``rst_int`` and ``bit`` run between the controller and the analog macro and
are not brought out.

Conversion
----------

A conversion starts on the second rising edge of ``clk`` after ``start`` rises (E0). The
controller then raises ``en`` and ``busy``, holds ``boost`` for two cycles so that the mirror
gates slew quickly, waits ten cycles in all for the front end to settle, shorts the integrator
for one cycle and counts the ones among the next 1024 decisions. At E1035 it powers the macro
down and raises ``done`` for one cycle, so a conversion takes 1036 cycles (1.036 ms at 1 MHz)
from E0. ``code`` is valid from ``done`` until the next request reaches E0, and shows a partial
count while ``busy`` is high. A request while ``busy`` is high is ignored, except one sampled
at E1035 or later, which starts the next conversion right after ``done``.

============================ ================ ==================================
Step                         Edges            Time at 1 MHz
============================ ================ ==================================
request synchronised         1.5 cycles       up to 2 µs after ``start`` rises
wake, ``boost`` for 2 cycles E0 to E10        10 µs
integrator reset             E10 to E11       1 µs
decisions counted            E11 to E1034     1024 µs
``done``                     E1035 to E1036   1 µs
============================ ================ ==================================

Within each cycle every capacitor set samples in φ1 (``clk`` low), and in φ2 (``clk`` high)
the decision moves either the ΔVBE set (a bit of 0 adds 5·Cu·ΔVBE) or the VBE unit with the
trim units (a bit of 1 subtracts Cu·VBE_H + (trim − 16)·Ct·ΔVBE). The comparator is strobed
after φ2 ends, and the controller samples ``bit`` at the next rising edge of ``clk``. The
ones count N1 then gives μ = N1/1024 = 5·ΔVBE/(VBE_H + 5·ΔVBE) to within about one count.
Between conversions the macro is powered down and the controller stops its own clock.

Modes
-----

The controller samples ``ratio`` into a flop at E0. Reset clears the flop, so the classic
balance is the default. The flop drives the converter for the whole conversion, and a change of
``ratio`` while ``busy`` is high takes effect at the next conversion. The flop is brought out as
``mode``, so firmware always reads a code together with the balance that made it: the codes of
the two balances overlap and a code alone can't tell them apart. ``ratio`` has no synchroniser,
so it must be set no later than ``start`` rises and held until ``busy`` rises
(doc/controller.rst).

In the ratio balance three of the five ΔVBE units move in every φ2, adding 3·Cu·ΔVBE, and the
other two stay parked on vss as unused trim units do. A bit of 1 also subtracts
Cu·VBE_H + (trim − 16)·Ct·ΔVBE in the same φ2. The loop balances N1·VBE_H′ against
N·3·ΔVBE, with VBE_H′ = VBE_H + (trim − 16)·Ct·ΔVBE/Cu, so

    μr = N1/1024 = 3·ΔVBE/VBE_H′

The three units are CDR0 to CDR2 of ``atitherm_sc``, chosen so that their centroid is that of
the five in the array that is drawn next. The trim units stay with the VBE packet, so the word
found in the classic balance corrects the same VBE_H′ in both. The table below compares the
balances with the figures of the sign-off run of 88c9ca0, which simulated the converter, OTA and
comparator from their schematics; every locked row of the specification is judged in the classic
balance, and the ratio balance has rows of the project's own with the specification's limits.

.. include:: datasheet_modes.rst

Trim and conversion to degrees
------------------------------

Firmware maps a code to degrees with the cubic of ``model/firmware_map.py``:

    T = c3·N1³ + c2·N1² + c1·N1 + c0

with the coefficients given there, fitted once to the model of the typical corner and centred
on the integer codes. One count is about 0.72 °C. ``read_temperature(code, mode)`` in
``model/sensor.py`` applies it in either balance. A ratio code first gives X = μr/3 = ΔVBE/VBE_H′
and the classic μ of an ideal loop, μ = 5·X/(1 + 5·X), whose code 1024·μ goes through the same
cubic, so only the capacitor ratio of five units to three enters and no second map is fitted. A
mode other than 0 or 1 is an error.

Every part is trimmed once at 65 °C by ``model/trim.py``:

1. Hold the part at 65 °C with trim word 16 and run one conversion.
2. Pass the code to ``pick_word``. It predicts the code of the part at each trim word from the
   nominal step at 65 °C (``TRIM_STEP_COUNTS``, about 0.61 count per word, a higher word
   giving a lower code) and returns the word whose predicted code lies nearest the nominal
   code at 65 °C (``CODE_AT_65``).
3. Store the word and drive it on ``trim[4:0]`` for every later conversion.

The trim is made in the classic balance only, and the same word serves the ratio balance.
``pick_word`` takes the code and its mode, and rejects a reading made in the ratio mode.
A reading that can't come from a working part is rejected with ``TrimReadingError``. This
covers a value that is not an integer, one outside 0 to 1024, a stuck code of 0 or 1024 (a part
with no bias current reads so), a code more than 30 counts from the nominal code at 65 °C,
and a code that no word can bring within half a step of the nominal code (about −9.7 to
+9.1 counts from it at the nominal step).
The trim step is a share of ΔVBE, about 0.6 count or 0.43 °C at 65 °C, and the 32 words
cover about −6.9 to +6.5 °C around the untrimmed reading.

Electrical characteristics
--------------------------

The macro works from 1.71 to 1.89 V and from 0 to 105 °C. It is characterised at three
corners, and a row holds at each of them unless its Where column names fewer.

========= ======= ====== ====== ===================
Corner    Process Supply Temp   Resistors and MIM
========= ======= ====== ====== ===================
tt        tt      1.80 V 27 °C  typical
ss_cold   ss      1.71 V 0 °C   high
ff_hot    ff      1.89 V 105 °C low
========= ======= ====== ====== ===================

The table below is spec/table.md of the sign-off run of .ci/run on a clean clone of commit
e0c6b10 on 2026-12-24, which ended SIGNOFF FAIL; its two mismatch trimmed-error rows were not
measured. Worst is the figure furthest towards the
limit over the corners, or over the mismatch samples where Where says so. The resolution row
is a stretch goal and is missed in the classic balance, by the quantisation of a first-order
loop of 1024 cycles; the ratio balance meets the same limit in a row of its own. The rows after
the stretch rows are of the project's own: the five rows of the ratio balance, which take the
specification's limits, and design checks.

.. include:: datasheet_characteristics.rst

Curves
------

.. include:: datasheet_curves.rst
