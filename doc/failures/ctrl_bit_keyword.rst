Controller port named bit
=========================

The first compile of ``rtl/atitherm_ctrl.sv`` with ``iverilog -g2012`` stopped with a syntax
error in the port list, because ``bit`` is a data type keyword of SystemVerilog. The port is now
the escaped identifier ``\bit``, which keeps the pin name that the macro, the wrapper and the
benches use.
