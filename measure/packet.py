import sys

import numpy as np

from measure import capacitors
from measure.system import BEFORE_FALL, crossings, reset_end
from measure.wrdata import MeasureError, emit, read_table, run_folder

COUNTS = 1024
TRIM = 16
# cycles after the integrator reset left out while the loop leaves its reset state
SKIP = 4
REFERENCE_WINDOW = 5e-6
# several sigma of the comparator's offset: a decision against the sign of a state further
# than this from zero is an error and not an offset
DECISION_MARGIN = 0.1
COLUMNS = ["time", "v(clk)", "v(bit)", "v(rst_int)", "v(xdut.nint)", "v(xdut.vcm)", "v(vbeh_ref)", "v(vbel_ref)"]
RUNS = {"cold": 0.0, "hot": 105.0}
# file and figure prefix of each balance
MODES = {0: "", 1: "ratio_"}


def packet_states(table, skip=SKIP, least=10):
    """Integrator state before each packet, and the decision that selected each packet.

    The state is read just before each falling clock edge, at the end of phase 2 while the
    integrator still holds Cint in its loop; the decision is read at the rising edge before,
    when phase 2 starts. There is one state more than there are decisions.
    """
    time = table["time"]
    half = 0.5 * float(np.max(table["v(clk)"]))
    reset = reset_end(time, table["v(rst_int)"], half)
    falls = crossings(time, table["v(clk)"], half, rising=False)
    falls = falls[falls > reset][skip:]
    if falls.size < least:
        raise MeasureError(f"only {falls.size} clock cycles after the reset")
    state = np.interp(falls - BEFORE_FALL, time, table["v(xdut.nint)"] - table["v(xdut.vcm)"])
    rises = crossings(time, table["v(clk)"], half)
    starts = np.array([rises[rises < fall][-1] for fall in falls[1:]])
    bits = (np.interp(starts, time, table["v(bit)"]) > half).astype(int)
    return state, bits


def packet_steps(table):
    """Integrator step of each packet, with the decision that selected it."""
    state, bits = packet_states(table)
    return np.diff(state), bits


def mu_from_steps(steps, bits):
    """Mean step of each packet type and the μ at which the loop balances them."""
    if not np.any(bits == 0) or not np.any(bits == 1):
        raise MeasureError("the run holds packets of one type only")
    up = float(np.mean(steps[bits == 0]))
    down = -float(np.mean(steps[bits == 1]))
    if up <= 0 or down <= 0:
        raise MeasureError(f"packets move the integrator the wrong way (up {up:g} V, down {down:g} V)")
    return up, down, up / (up + down)


def in_range(state, up, down, margin=DECISION_MARGIN):
    """Packets that start and end within the range of a loop that decides right.

    Such a loop keeps its state between -down and +up, shifted by the comparator's offset.
    A packet that starts or ends further out follows a wrong decision, and the OTA is no
    longer linear there, so its step is not the packet's own.
    """
    inside = (state > -down - margin) & (state < up + margin)
    return inside[:-1] & inside[1:]


def wrong_decisions(state, bits, margin=DECISION_MARGIN):
    """Decisions against the sign of the state that they were taken on, beyond margin."""
    before = state[:-1]
    return int(np.count_nonzero((np.abs(before) > margin) & (bits != (before > 0))))


def ideal_mu(values, vbe_high, delta_vbe, trim, mode=0):
    """Charge balance of the unloaded front end with the netlist's capacitors.

    Mode 0 is the classic balance. In mode 1, the ratio balance, the cr units move ΔVBE in
    every cycle, so a bit of 1 moves the VBE packet less their share.
    """
    if mode not in (0, 1):
        raise MeasureError(f"no balance of mode {mode}")
    trim_packet = (trim - TRIM) * values["ct"] * delta_vbe
    if mode == 0:
        up = values["cd"] * delta_vbe
        down = values["cv"] * vbe_high + trim_packet
    else:
        up = values["cr"] * delta_vbe
        down = values["cv"] * vbe_high + trim_packet - up
    return up / values["cint"], down / values["cint"], up / (up + down)


def reference_front_end(table):
    time = table["time"]
    window = time > time[-1] - REFERENCE_WINDOW
    vbe_high = float(np.mean(table["v(vbeh_ref)"][window]))
    delta_vbe = vbe_high - float(np.mean(table["v(vbel_ref)"][window]))
    return vbe_high, delta_vbe


def model_header(folder):
    """The models and corner of the run: every line of its deck ahead of the cells."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise MeasureError(f"{deck} is missing")
    lines = deck.read_text().splitlines()
    try:
        end = lines.index(".include cells.spice")
    except ValueError:
        raise MeasureError(f"{deck} does not include cells.spice") from None
    return "\n".join(line for line in lines[:end] if not line.lower().startswith(".temp"))


def converter_values(folder, temperatures):
    netlist = folder / "cells.spice"
    if not netlist.is_file():
        raise MeasureError(f"{netlist} is missing")
    mims = capacitors.converter_mims(netlist.read_text())
    values = capacitors.measure(mims, model_header(folder), folder, temperatures)
    return {temperature: capacitors.sets(found) for temperature, found in values.items()}


def figures(table, values, trim, mode=0):
    state, bits = packet_states(table)
    vbe_high, delta_vbe = reference_front_end(table)
    ideal_up, ideal_down, mu_ideal = ideal_mu(values, vbe_high, delta_vbe, trim, mode)
    kept = in_range(state, ideal_up, ideal_down)
    up, down, mu = mu_from_steps(np.diff(state)[kept], bits[kept])
    return {
        "step_up_mv": up * 1e3,
        "step_down_mv": down * 1e3,
        "step_up_ideal_mv": ideal_up * 1e3,
        "step_down_ideal_mv": ideal_down * 1e3,
        "mu": mu,
        "mu_error_counts": COUNTS * (mu - mu_ideal),
        "packets": int(np.count_nonzero(kept)),
        "packets_left_out": int(np.count_nonzero(~kept)),
        "wrong_decisions": wrong_decisions(state, bits),
    }


def mode_figures(folder, values, mode):
    """Figures of one balance at both temperatures, named with its prefix."""
    prefix = MODES[mode]
    results = {name: figures(read_table(folder / f"packet_{prefix}{name}.txt", COLUMNS), values[temperature], TRIM, mode)
               for name, temperature in RUNS.items()}
    found = {f"{prefix}{key}_{name}": value for name, result in results.items() for key, value in result.items()}
    found[f"{prefix}mu_drift_counts"] = abs(results["hot"]["mu_error_counts"] - results["cold"]["mu_error_counts"])
    return found


def main():
    try:
        folder = run_folder()
        values = converter_values(folder, list(RUNS.values()))
        found = {}
        for mode in MODES:
            found.update(mode_figures(folder, values, mode))
        for name, value in found.items():
            emit(name, value)
    except MeasureError as error:
        print(f"packet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
