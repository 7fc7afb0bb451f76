Models configuration over its time on 8 cores
=============================================

With the ratio balance, ``signoff run signoff/atitherm.toml`` in .ci/run on a clean clone of
58c099f took 2127 s for its rows and 277 s for its four planted faults, 40 minutes on 8 cores,
against an aim of 30 minutes. The sign-off run of 1804f24, before the ratio balance, fitted
the whole of .ci/run into 26.5 minutes.

Cause. The run is bound by CPU: the 63 model runs filled the 8 cores for their first 889 s,
and the long runs after them kept about 7 of 8 busy. The wall time of each run folder, which
is close to its CPU time, added up to about 16 000 s, of which the ratio balance brought

- the model bench's second converter deck, about 57 s in each of the 63 runs (3600 s),
- the packet bench's two ratio transients of 53 µs, about 250 s at each corner (770 s),
- the clock bench's ratio transient of 10.6 µs at 0.1 ns, about 220 s at each corner (670 s),
- the ratio system run at tt, 461 s of wall time with its model transient and the
  controller's power deck beside it (about 800 s).

In each converter deck 44 of 58 s of analysis is the loading of the transistor models, at
3.6 Newton iterations per time point and a time point every 2 ns or less
(``rusage`` in model_converter_ratio.log of the tt run).

Attempts, each with the deck of the model bench's tt and ss_cold runs of 58c099f and the same
header and netlists, in scratch folders:

1. The trapezoidal rule at a 4 ns largest step in place of 2 ns. CPU fell from 58 s to 38 s,
   but the packet errors moved: at tt the VBE packet's error went from −0.49 to −0.64 mV at
   0 °C and the μ error from +0.03 and −0.03 to +0.18 count of 1024 at 0 and 105 °C, against a numerical
   uncertainty of about 0.4 mV already known (doc/failures/model_trap_ringing.rst). Rejected.
2. Gear's method at a 4 ns largest step: 52 to 57 s, no faster, and the μ error at tt moved
   to +0.19 and +0.22 count. Rejected.
3. The project's own rows reordered so that the rows of the longest runs (the ratio system
   run, the clock, trim and packet benches) come first, and the ratio system run without the
   controller's power deck, whose figure the classic run already gives. In .ci/run on a clean
   clone of 88c9ca0 the rows took 2260 s and the faults 261 s, 42 minutes. The ratio system
   run started 140 s after the first system run in place of 750 s, but the run as a whole was
   slower: the nominal model runs took 148, 161 and 170 s of CPU at tt, ss_cold and ff_hot
   against 117, 117 and 123 s in the run of 58c099f, with the same figures, and the clock bench's last two runs still formed the tail
   (ss_cold and ff_hot from 1763 and 1814 s to 2258 s).

A later run on a clean clone of fd5b073, with the same benches and figures, took 2006 s for
the rows and 243 s for the faults, 37.5 minutes, the best so far.

4. One converter transient of 19.1 µs for both balances at each temperature, after one
   operating point: the classic reset and six counted packets, then the ratio pin high, a
   second reset and six more. The model bench prints the standard error of each packet
   error (0.01 to 0.12 mV at the 2 ns step), which lies under the step's own error against
   0.5 ns (up to 0.20 mV, doc/model.rst). The nominal model run at tt fell from 124 to 75 s
   of CPU, and its figures moved by less than that uncertainty: trim_error_c 0.470 to
   0.492 °C, ratio_trim_error_c 0.278 to 0.305 °C, the word and reading unchanged (scratch
   runs on the netlists of e6e369d).

Drawing the converter, the OTA and the comparator slowed every macro transient. At the
same corners the packet bench took 720 to 734 s against 525 to 550 s, the clock bench 805 s
at ff_hot against 444 s, the trim bench 602 s against 341 s and the sleep bench 201 s
against 166 s (``signoff sim`` runs of 559d0dd, several side by side on 8 cores, against the sign-off run of 88c9ca0). The
run time of the models configuration with the three extractions is in the README.
