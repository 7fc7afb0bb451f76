System transient at trtol=1 and a 2 ns largest step
====================================================

The system bench took 889 to 937 s of CPU at each corner on the run of 23db72d, about twice
the cost per microsecond of the model bench's converter transient on the same macro. The
first 20 µs of the tt deck took 15 434 time points, against 11 278 with the controller and
its bridges left out. One ``adc_bridge`` on a node that never changes gave the same count on
a small RC test, because ngspice lowers ``trtol`` from 7 to 1 for the whole circuit as soon
as a deck holds an A device, and a ``.option trtol`` in the deck does not override it.

At trtol=1 and a 2 ns largest step the packets are also further from a fine run than at
the default. On the tt converter transient of the model bench, at 0 °C, μ came out 0.33
count in 1024 below a run at trtol=1 with a 0.2 ns largest step, against 0.065 count above
it at trtol=7 and 2 ns. At 105 °C the three runs were within 0.11 count.

The system deck now keeps ngspice's trtol=1 and raises the largest step to 10 ns. On the same
tt transient that setting landed within 0.083 count of the fine run at 0 °C and 0.004 count
at 105 °C, and the first 20 µs of the system deck took 7 711 time points and 45% less CPU,
with the same mean supply current to 0.001%.
In .ci/run on cb9ddf8 the whole transient took 405 to 418 s of CPU per corner, with the
same ones counts as before and the refined count 0.05 count in 200 higher at tt.

The model, packet and trim benches have no A device and keep trtol=7 with 2 ns, which
cost 18% less CPU than trtol=1 with 10 ns on the model bench's transient.
