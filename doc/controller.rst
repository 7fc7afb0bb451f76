Conversion controller
=====================

The controller ``atitherm_ctrl`` (``rtl/atitherm_ctrl.sv``) sequences one conversion of the
macro and counts its decisions. A request on ``start`` wakes the macro with ``en``, raises
``boost`` for the first two cycles of the wake, pulses ``rst_int`` for one cycle after ten
cycles of wake, counts the ones among the next 1024 decisions on ``bit`` and powers the macro
down. The ones counter itself holds the result, so there is no separate result register.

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
                   starts a conversion, and a level still high at ``done`` starts the next one
bit      in        comparator decision from the macro, sampled at the rising edge of ``clk``
en       out       powers the macro up, high from the first cycle of wake to the end of counting
boost    out       high for the first two cycles of wake
rst_int  out       integrator reset, high for the eleventh cycle after ``en`` rises
code     out       ones count of the last conversion (11 bits, ``code[10:0]``); valid only from
                   ``done`` until the next ``start``, and shows a partial count while ``busy``
                   is high
done     out       high for one cycle when ``code`` holds a new result
busy     out       high from the start of a conversion until ``done``
======== ========= ===========================================================================

Every output comes from a flop, so none of them glitches. The port ``bit`` is written as the
escaped identifier ``\bit`` in the source, because ``bit`` is a keyword of SystemVerilog.

Sequence
--------

The edges below are rising edges of the gated clock, counted from the edge E0 at which ``busy``
rises. A request reaches E0 on the third rising edge of ``clk`` after ``start`` rises.

============ ==================================================================================
Edge         Event
============ ==================================================================================
E0           ``busy`` and ``en`` rise, ``boost`` rises, ``code`` is cleared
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
total               28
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

   xctrl vccd vss clk rst_n start bit en boost rst_int done busy
   + code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 atitherm_ctrl

for ngspice's ``d_cosim`` on Icarus (``simulation="ivlng"``). The model reads the file name
``atitherm_ctrl.vvp`` relative to the folder in which ngspice runs, so a bench must link or copy
``build/rtl/atitherm_ctrl.vvp`` into its run folder first. Inputs pass through ADC bridges with
their threshold at 0.9 V. Each output leaves through a DAC bridge with 1 ns edges, is scaled to
the level of ``vccd`` and drives its pin through 1 kΩ. The wrapper draws no current from
``vccd``, so the controller's supply current needs its gate-level netlist.
