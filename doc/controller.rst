Conversion controller
=====================

The controller ``atitherm_ctrl`` (``rtl/atitherm_ctrl.sv``) sequences one conversion of the
macro and counts its decisions. A request on ``start`` wakes the macro with ``en``, raises
``boost`` for the first two cycles of the wake, pulses ``rst_int`` for one cycle after ten
cycles of wake, counts the ones among the next 1024 decisions on ``bit`` and powers the macro
down. The ones counter itself holds the result, so there is no separate result register. The
level of ``ratio`` at the start of a conversion is held in the flop ``mode``, which selects the
macro's balance for that conversion (low for the classic mode, high for the ratio mode).

Between conversions the controller stops its own clock with the kit's clock-gating cell
``sky130_fd_sc_hd__dlclkp_1``. While idle only the two flops of the start synchroniser and the
clock gate see the clock.

Pins
----

======== ========= ===========================================================================
Pin      Direction Description
======== ========= ===========================================================================
clk      in        1 MHz clock, free-running, also in power-down
rst_n    in        asynchronous reset, active low
start    in        conversion request, synchronised by two flops; a request seen while idle
                   starts a conversion, one sampled at E1035 or later starts the next one
ratio    in        balance of the next conversion, low for the classic mode and high for the
                   ratio mode; sampled at E0 without a synchroniser
bit      in        comparator decision from the macro, sampled at the rising edge of ``clk``
en       out       powers the macro up, high from the first cycle of wake to the end of counting
boost    out       high for the first two cycles of wake
rst_int  out       integrator reset, high for the eleventh cycle after ``en`` rises
mode     out       balance of the conversion in progress or of the last one, drives the macro's
                   ``ratio`` pin; low after reset
code     out       ones count of the last conversion (11 bits, ``code[10:0]``); valid only from
                   ``done`` until the next ``start``, and shows a partial count while ``busy``
                   is high
done     out       high for one cycle when ``code`` holds a new result
busy     out       high from the start of a conversion until ``done``
======== ========= ===========================================================================

Every output comes from a flop, so none of them glitches. The port ``bit`` is written as the
escaped identifier ``\bit`` in the source, because ``bit`` is a keyword of SystemVerilog.

``mode`` takes the level of ``ratio`` at E0, the same edge that clears ``code``, and holds it
until the next E0. It drives the macro for the whole conversion and is read together with
``code``, so both are valid from ``done`` until the next start. A change of ``ratio`` while
``busy`` is high takes effect at the next conversion. Reset clears ``mode``, so the classic mode
is used after reset and whenever ``ratio`` is tied low. Because ``ratio`` has no synchroniser, it
must be set no later than ``start`` rises and held until ``busy`` rises. With ``start`` held
high for back-to-back conversions, the next conversion samples ``ratio`` at E1036 of the one
before, so a new level must be set while that one is still busy.

Sequence
--------

The edges below are rising edges of the gated clock, counted from the edge E0 at which ``busy``
rises. A request reaches E0 on the second rising edge of ``clk`` after ``start`` rises. The
synchroniser's first flop takes the rising edge and its second the falling edge, so the
sequencer on the gated clock sees the request half a cycle from any of its edges.

============ ==================================================================================
Edge         Event
============ ==================================================================================
E0           ``busy`` and ``en`` rise, ``boost`` rises, ``code`` is cleared, ``mode`` takes
             ``ratio``
E2           ``boost`` falls
E10          ``rst_int`` rises, ending the wake of ten cycles
E11          ``rst_int`` falls; the decision latched at the end of the reset cycle is sampled
             and counted, and it selects the first packet
E11 to E1034 1024 decisions are sampled and counted
E1035        ``en`` and ``busy`` fall, ``done`` rises; the decision after the last packet is
             not counted
E1036        ``done`` falls and the clock gate closes unless ``start`` is still high
============ ==================================================================================

One 11-bit cycle counter times the wake, the reset cycle and the counting window.

Flops
-----

=================== =====
Register            Flops
=================== =====
start synchroniser  2
busy (also ``en``)  1
cycle counter       11
boost               1
rst_int             1
done                1
ones counter (code) 11
mode                1
total               29
=================== =====

The clock gate adds one latch inside ``sky130_fd_sc_hd__dlclkp_1``.

Building and co-simulation
--------------------------

``make rtl`` compiles the controller with Icarus into ``build/rtl/atitherm_ctrl.vvp``. The clock
gate is taken from the kit's functional Verilog models (``primitives.v`` and
``sky130_fd_sc_hd.v``, compiled with ``-DFUNCTIONAL -DUNIT_DELAY=``), and ``atitherm_ctrl`` is
the root module.

``spice/atitherm_ctrl_cosim.spice`` wraps the compiled model as the subcircuit

.. code-block:: spice

   xctrl vccd vss clk rst_n start ratio bit en boost rst_int mode done busy
   + code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 atitherm_ctrl

for ngspice's ``d_cosim`` on Icarus (``simulation="ivlng"``). The model reads the file name
``atitherm_ctrl.vvp`` relative to the folder in which ngspice runs, so a bench must link or copy
``build/rtl/atitherm_ctrl.vvp`` into its run folder first. Inputs pass through ADC bridges with
their threshold at 0.9 V. Each output leaves through a DAC bridge with 1 ns edges, is scaled to
the level of ``vccd`` and drives its pin through 1 kΩ. The wrapper draws no current from
``vccd``, so the controller's supply current needs its gate-level netlist. The input and output
vectors of ``d_cosim`` follow the declaration order of the ports in the RTL, with ``code`` from
its top bit down, and ``tests/test_ctrl_spice.py`` checks that order and the pins of every
controller instance in the benches. The model sees its inputs only from their first change, so
a bench must hold ``rst_n`` low across at least one edge of ``clk``.

Verification
------------

The controller is verified in Icarus by two testbenches in ``tb/``. Both are compiled with the
kit's functional models of the clock gate, as in ``make rtl``.

The self-checking testbench ``tb/atitherm_ctrl_tb.sv`` closes the loop through a behavioural
model of the macro (``tb/atitherm_macro_model.sv``). The model is a first-order charge-balancing
loop in real arithmetic with a μ of its own for each balance, chosen by the ``mode`` that the
controller drives. The integrator is in units of VBE + α·ΔVBE in the classic balance and of VBE′
in the ratio balance, where μr = αr·ΔVBE/VBE′. At each falling edge of ``clk`` while ``en`` is
high it clears the integrator if ``rst_int`` is high and otherwise adds the μ of the balance
minus the old decision, and then sets ``bit`` high if the integrator lies above a comparator
threshold. An unknown ``mode`` gives an unknown decision. The controller samples that decision
half a cycle later. While ``en`` is low the model holds its integrator and ``bit``. A negative
threshold makes the decision latched in the reset cycle a one, so the threshold chooses the
first decision. Each conversion gives the model the μ under test for the balance that ``ratio``
selects at E0 and 1 − μ for the other, so a conversion in the wrong mode counts the wrong value.
The testbench counts its own edges from the request, takes as reference the ones that the model
presents at E11 to E1034, and adds one to its failure count for every check that fails.

=================== ================================================================================
Check               Cases
=================== ================================================================================
sequence            ``en``, ``busy``, ``boost``, ``rst_int``, ``mode`` and ``done`` after every edge
                    from E0 to E1036 against the sequence table, with E0 on the second rising edge
                    after ``start`` rises, and ``code`` at zero from E0 to E10
result              ``code`` after E1035 against the reference count, which must itself lie within
                    2 of 1024·μ of the mode sampled at E0 and equal the known answer where there is
                    one
μ, classic mode     0 and 1 with either first decision (known answers 0, 1, 1023 and 1024), 0.5 with
                    either first decision (512), 0.001, 0.999, the ends of the sensor's range (0.384
                    and 0.528) and 13 other values from 0.125 to 0.875
μ, ratio mode       0 (known answer 0), 1 and 0.5 with a first decision of one (1024 and 512), the
                    ends of the sensor's range (0.375 and 0.672) and five other values from 0.2 to
                    0.6
code held (R4)      ``code`` unchanged from ``done`` until the next E0, at every edge and on any change
                    of the signal
mode held           ``mode`` unchanged except at E0 and in reset, at every edge and on any change of
                    the signal
idle                every output at rest, ``code`` and ``mode`` held and the gated clock stopped while
                    idle and during the edge of a request, also with ``ratio`` changed while idle
start while busy    a level from the request to E5, pulses at E10, E501 to E502 and E1034, and a
                    level from E21 to E1000, change nothing
reset               ``rst_n`` falls half a cycle after E1, E10, E600 and E1035, when ``boost``,
                    ``rst_int``, a partial ``code`` and ``done`` are high. Every output is at its
                    reset value 1 ns later and through three edges in reset, and the next conversion
                    is checked in full
back to back        ``start`` held high through three conversions, each E0 on the E1036 of the one
                    before, and a pulse sampled only at E1035, which chains the next conversion the
                    same way
ratio while busy    ``ratio`` raised after E5 and E1034 and lowered after E600 changes neither
                    ``mode`` nor the count, and the next conversion takes the new level
ratio after reset   ``ratio`` high through the power-up reset and while idle after it leaves ``mode``
                    low. ``rst_n`` falls after E600 and E1035 of conversions in the ratio mode with
                    ``ratio`` left high, ``mode`` is low 1 ns later and stays low until the next E0,
                    which takes the ratio mode again
ratio back to back  three conversions with ``start`` held high and ``ratio`` changed after E500 of
                    the first and E20 of the second run in the ratio, classic and ratio modes
=================== ================================================================================

The start synchroniser adds one and a half cycles of latency to every request, and ``start``
must be high at one rising edge of ``clk`` to be seen at all. Start sampled high at E0 to E1034
reaches the second flop while ``busy`` is still high and is dropped. Start sampled high at
E1035 starts the next conversion at E1036, right after ``done``.

The reset test ``tb/atitherm_ctrl_reset_tb.sv`` holds 320 copies of the controller, one for
each combination of ``start``, ``bit`` and ``ratio`` at 0, 1, x or z and ``clk`` at 0, 1, x, z or
running. Every copy powers up with ``rst_n`` unknown, is held in reset for three cycles and is
released between clock edges. After release every clock runs, ``start`` is low and ``bit`` and
``ratio`` keep their levels. Each of the 17 output bits of a copy, with every bit of ``code`` on
its own, counts once if it is x or z in reset, at release or five cycles later.

``make logic`` compiles and runs both testbenches in ``build/logic`` and leaves their logs
there, and ``signoff sim signoff/atitherm.toml logic`` runs the same script
(``benches/logic.py``) as the ``logic`` bench. The script prints ``failures`` and
``unknown_outputs`` and exits non-zero if a compile or a run fails or either line is missing,
repeated or not a count. The self-checking testbench stops at a time limit of 80 ms of simulated
time with ``$fatal`` and the reset test at 40 ms. The script's reading of the lines is tested in
``tests/test_bench_logic.py``.

Results
~~~~~~~

The figures below are RTL simulations in Icarus Verilog 13.0 of the controller in this
revision, from ``make logic``.

=================== ================================================================================
Figure              Result
=================== ================================================================================
failures            0 in 294 587 checks over 43 conversions, 6 of them cut short by reset
unknown_outputs     0 of 5440 output bits in 320 cases
=================== ================================================================================

The planted fault ``tests/faults/ctrl_counter_drops_last.patch`` makes the ones counter drop
the decision sampled at E1034. Applied to a copy of the project, it gave ``failures = 213`` and
``unknown_outputs = 0``. Variants of the RTL made by hand in scratch copies were each caught as
follows. The first eleven were run on the revision before the second synchroniser flop moved to
the falling edge and were not run again after it. The six variants of ``mode`` were run on this
revision.

======================================================= ========== ===============
Variant                                                 failures   unknown_outputs
======================================================= ========== ===============
first decision (E11) not counted                        59         0
decision after the last packet (E1035) counted          79         0
``boost`` high for three cycles                         25         0
``rst_int`` one cycle late                              49         0
``start`` seen while busy                               3786       0
``code`` not cleared at E0                              460        0
``done`` held until the next conversion                 310        0
clock gate always open                                  70         0
one synchroniser flop skipped                           386        0
``code`` without reset                                  38         880
``done`` without reset                                  7          80
``mode`` follows ``ratio`` at every edge                3091       0
``mode`` sampled when the request reaches the sequencer 1554       0
``mode`` sampled at done                                5254       0
``mode`` cleared at done                                102        0
``mode`` reset to ``ratio``                             26         160
``mode`` without reset                                  25         320
======================================================= ========== ===============

Physical design
---------------

The controller is placed and routed by the stock OpenROAD flow on sky130hd (``flow/config.mk``,
``flow/constraint.sdc``), run by ``python3 -m flow.run`` into its own work folder (``build/flow``
by hand, the run folder under signoff). The script then reopens the routed database once for
each corner, reads the flow's extracted SPEF, applies a derate of 0.95 early and 1.05 late and
takes the worse of setup and hold slack, recovery and removal on ``rst_n`` included. The
violations are counted from the detailed router's report and must agree with the last router
iteration in its log.

The constraints put a 1 MHz clock on ``clk``. ``bit`` is given 0 to 100 ns after the falling
edge, because the comparator latch changes just after it. ``start``, ``ratio`` and ``rst_n``
arrive up to 200 ns after the rising edge. ``en``, ``boost``, ``rst_int`` and ``mode`` must be
valid 400 ns after the rising edge, 100 ns ahead of the falling edge at which the macro's phases
change, and the outputs to the system 800 ns after it.

The slow corner is ``sky130_fd_sc_hd__ss_n40C_1v60`` and the fast corner is
``sky130_fd_sc_hd__ff_100C_1v95``. The kit has no files at 1.71 V, 1.89 V, 0 °C or 105 °C, so
each corner is the file just outside the range that gives the extreme delay (an inverter is
slower at -40 °C than at 100 °C at 1.60 V, and faster at 100 °C than at -40 °C at 1.95 V).
The clock tree is built from ``clkbuf_2``, because the branch to the clock gate and the start
synchroniser toggles in power-down and the flow's default ``clkbuf_16`` tree drew 1.25 µA there
(routed netlist at ff_hot, below).

The hold repair leaves out ``dlygate4sd3_1``, because the kit's ss model of one of its pfets
leaks (doc/failures/ctrl_hold_buffer_ss_leakage.rst).

Results of ``signoff sim signoff/atitherm.toml flow`` on 9c0cd5d (routed layout, RCX
parasitics):

============================== =========================
Figure                         Value
============================== =========================
cells (without taps and fill)  203
cell area                      1954 µm²
die area                       5498 µm²
slack at the slow corner       0.538 ns (hold, setup 299.8 ns)
slack at the fast corner       0.178 ns (hold, setup 299.7 ns)
routing violations             0
============================== =========================

Before the ``mode`` flop the design had 149 cells, 1673 µm² of cells and slacks of 0.670 and
0.206 ns. The flop and its enable are a few cells, but ABC mapped the whole design afresh, with
156 cells after synthesis against 108 (fewer half adders and more NAND, NOR and OAI gates), and
the hold repair added two more buffers.

The timing script was also run by hand on the first routed design, before that change (``clkbuf_16`` tree) with the
other kit files near the range. Its worst slacks were 0.498 ns with ``ss_100C_1v60``, 0.096 ns
with ``ff_n40C_1v95`` and 0.214 ns with ``tt_025C_1v80``, all of them hold.

Transistor-level netlist
------------------------

``make ctrl`` runs the same flow configuration into ``build/ctrl/flow``, reads the routed
``6_final.v`` into Yosys against the tt Liberty and writes ``build/ctrl/atitherm_ctrl.spice``
with ``tools/ctrl_spice.py``. The subcircuit has the ports of ``spice/atitherm_ctrl_cosim.spice``
in the same order and holds the 203 routed cells, clock tree, hold buffers and pin buffers
included. The kit's SPICE models of the 40 cell types follow it, with VPWR and VPB on ``vccd``
and VGND and VNB on ``vss``. The output of each of the two dummy loads that the clock tree
inserts (``clkload0``, ``clkload1``) is a node of its own. The flow is run again only when the
RTL, ``flow/config.mk`` or ``flow/constraint.sdc`` changes. The flow bench and ``make ctrl``
wrote the same ``6_final.v`` on 9c0cd5d, and their ``6_final.spef`` differed only in the date
line.

The converter also reads the flow's ``6_final.spef`` and adds the wire capacitance of every net,
0.47 pF in all. The ground capacitance of a net is lumped on its node, and every coupling
capacitance is placed once between the two nets, since the SPEF lists it under both. Wire
resistance is left out. The largest segment is 50 Ω, which against the few femtofarads of a
clock leaf is well under a picosecond. A SPEF net whose pins fall on two different nodes of the
netlist, a pin the netlist lacks or an unread capacitance line stops the build.

The sleep bench (``benches/sleep.sp``) runs the macro and this netlist together with the bench
clock running, ``rst_n`` released after 0.2 µs and ``start`` low, and prints the vdda and vccd
currents apart (``idd_macro_ua``, ``idd_ctrl_ua``) and their sum (``idd_ua``), each the mean
from 6 to 16 µs. In the 40 µs runs of 23db72d both supplies had settled within 2 µs of the
reset and stayed within 0.003 µA from there to 40 µs. Figures with the schematic macro and the
routed controller with its wires:

========================== ======== ============ =========== ========
Run                        Revision idd_macro_ua idd_ctrl_ua idd_ua
========================== ======== ============ =========== ========
``sleep --corner ff_hot``  9c0cd5d  0.400        0.375       0.775
``sleep --corner tt``      44d88b6  0.094        0.239       0.333
``sleep --corner ss_cold`` 44d88b6  0.046        0.220       0.266
``sleep --corner ff_hot``  44d88b6  0.400        0.351       0.751
========================== ======== ============ =========== ========

The runs on 44d88b6 had the netlist of 149 cells without the ``mode`` flop. The tt and ss_cold
runs were not repeated with the netlist of 203 cells.

The synthesised netlist without a clock tree, which the benches ran before, gave 0.075 µA for
the controller at ff_hot. The routed netlist adds the free-running branch of the tree (four
delay buffers and three ``clkbuf_2`` levels to the synchroniser, two levels to the clock gate),
the hold and pin buffers and the wires. With the flow's default tree of ``clkbuf_16`` the
controller drew 1.25 µA.

``benches/controller_power.sp`` runs the netlist alone through a start and 10 counting cycles
with ``bit`` toggling every cycle, and ``measure.controller.active_power`` returns the mean vccd
power over those cycles. It checks that the controller counted exactly the ones that it was fed.
The deck integrates with Gear's method at a 5 ns step, because the trapezoidal rule at that step
rings on lightly loaded cell outputs and has miscounted (doc/failures/ctrl_power_timestep.rst,
doc/failures/ctrl_routed_netlist_count.rst). The system bench runs the deck beside the whole
circuit and adds its figure to ``active_uw``. Figures of ``signoff sim signoff/atitherm.toml
system`` on 44d88b6, routed controller with its wires and schematic macro:

======= ==================== =============== =========
Corner  active_controller_uw active_macro_uw active_uw
======= ==================== =============== =========
tt      1.59                 88.27           89.86
ss_cold 1.36                 82.92           84.28
ff_hot  2.12                 95.79           97.91
======= ==================== =============== =========

The synthesised netlist without a tree had given 0.86 µW at tt in the same deck.

With the ``mode`` flop (netlist of 203 cells, 9c0cd5d), ``measure.controller.active_power`` run on
its own with the tt model header of the sign-off configuration at 1.80 V and 27 °C gave
1.68 µW. The deck holds ``ratio`` low. The system bench was not run on that revision.
