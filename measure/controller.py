from pathlib import Path

import numpy as np

from measure import ngspice
from measure.system import SETTLE_BEFORE_EDGE, counting_edges, crossings, logic_at, reset_end
from measure.wrdata import MeasureError, read_table, window_mean

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "controller_power.sp"
NETLIST = ROOT / "build" / "ctrl" / "atitherm_ctrl.spice"
CYCLES = 10
CODE_BITS = 5
COLUMNS = ["time", "v(clk)", "v(rst_int)", "v(en)", "v(bit)", "i(vccd)"] + [f"v(code{bit})" for bit in range(CODE_BITS)]


def counting_power(table, vccd, cycles=CYCLES):
    """Average vccd power in W over the first counting cycles after the integrator reset.

    The code that the controller holds at the end must equal the ones that the bench fed it,
    so that a netlist which never counts can't pass for a quiet one."""
    time = table["time"]
    half = vccd / 2
    reset = reset_end(time, table["v(rst_int)"], half)
    edges = counting_edges(crossings(time, table["v(clk)"], half), reset, cycles)
    start, stop = edges[0], edges[-1]

    if not np.all(logic_at(time, table["v(en)"], half, edges[:-1] + SETTLE_BEFORE_EDGE)):
        raise MeasureError("en is low in the counting window")
    ones = int(logic_at(time, table["v(bit)"], half, edges[:-1] - SETTLE_BEFORE_EDGE).sum())
    code = sum(int(logic_at(time, table[f"v(code{bit})"], half, stop - SETTLE_BEFORE_EDGE)) << bit
               for bit in range(CODE_BITS))
    if code != ones % (1 << CODE_BITS):
        raise MeasureError(f"the controller counted {code} of {ones} ones")

    # ngspice counts a source's current into its positive node, so a load reads negative
    return -window_mean(time, table["i(vccd)"], start, stop) * vccd


def active_power(settings, folder):
    """Average vccd power in W of the controller's kit-cell netlist while it counts."""
    if not NETLIST.is_file():
        raise MeasureError(f"{NETLIST} is missing; run make ctrl")
    if not DECK.is_file():
        raise MeasureError(f"{DECK} is missing")
    try:
        vccd = float(settings["vccd"])
        deck = DECK.read_text().format(header=settings["header"], netlist=NETLIST, vccd=settings["vccd"])
    except (KeyError, ValueError, IndexError) as error:
        raise MeasureError(f"controller power deck: {error!r}") from None
    folder = Path(folder)
    ngspice.run(folder, "controller_power", deck)
    table = read_table(folder / "controller_power.txt", COLUMNS)
    return counting_power(table, vccd)
