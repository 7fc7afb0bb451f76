import numpy as np
from scipy.interpolate import LSQUnivariateSpline

from measure import packet
from measure.packet import TRIM, ideal_mu, in_range, mu_from_steps, packet_states
from measure.system import SETTLE_BEFORE_EDGE, counting_edges, crossings, logic_at, reset_end
from measure.wrdata import MeasureError

COUNTS = 1024
SWEEP_STEP = 1.0
# knots of the smooth fit for the resolution, far wider than one count (about 0.7 °C)
SMOOTH_KNOT_SPACING = 15.0
# the macro is enabled from the operating point, so only the cycle after the reset is left out;
# on the packet bench's runs the four packets it skips after its wake matched the later ones
SKIP = 1
# counted packets of each balance in the converter transient, and the states that bound them
PACKETS = 6
STATES = PACKETS + 1


def front_end_sweep(table):
    """VBE_H and ΔVBE against temperature from a dc temperature sweep, checked for sense."""
    temperature = table["temp-sweep"]
    vbe_high = table["v(vbeh)"]
    delta_vbe = vbe_high - table["v(vbel)"]
    if temperature[0] > 0 or temperature[-1] < 105 or np.any(np.diff(temperature) <= 0):
        raise MeasureError(f"the sweep runs {temperature[0]:g} to {temperature[-1]:g} °C, not a rising 0 to 105 °C")
    if np.max(np.diff(temperature)) > SWEEP_STEP * (1 + 1e-9):
        raise MeasureError(f"the sweep steps by up to {np.max(np.diff(temperature)):g} °C")
    if np.any(np.diff(vbe_high) >= 0) or np.any(np.diff(delta_vbe) <= 0) or np.any(delta_vbe <= 0):
        raise MeasureError("VBE_H does not fall or ΔVBE does not rise with temperature")
    return temperature, vbe_high, delta_vbe


def packet_errors(table, vbe_high, delta_vbe, capacitors, keep, mode=0):
    """Step error of each packet type against the ideal one, in volts, the μ error in counts,
    and the number of packets left out.

    The integrator keeps only a share keep of its state in each transfer, and the model
    applies that leak on its own, so it is taken out of each measured step here. Packets
    outside the range of a loop that decides right are left out. In the ratio mode (mode 1)
    the packet of a bit of 1 carries the ΔVBE packet too, and its ideal step is the
    difference of the two.
    """
    state, bits = packet_states(table, SKIP, STATES)
    ideal_up, ideal_down, mu_ideal = ideal_mu(capacitors, vbe_high, delta_vbe, TRIM, mode)
    kept = in_range(state, ideal_up, ideal_down)
    steps = state[1:] - keep * state[:-1]
    up, down, mu = mu_from_steps(steps[kept], bits[kept])
    return up - ideal_up, down - ideal_down, COUNTS * (mu - mu_ideal), int(np.count_nonzero(~kept))


def packet_spread(table, vbe_high, delta_vbe, capacitors, keep, mode=0):
    """Standard error of the mean step error of each packet type, in volts.

    A type seen only once has no spread of its own, so the other type's stands for it.
    """
    state, bits = packet_states(table, SKIP, STATES)
    kept = in_range(state, *ideal_mu(capacitors, vbe_high, delta_vbe, TRIM, mode)[:2])
    steps = (state[1:] - keep * state[:-1])[kept]
    bits = bits[kept]
    errors = {kind: steps[bits == kind] for kind in (0, 1)}
    spread = {kind: float(np.std(found, ddof=1) / np.sqrt(found.size)) for kind, found in errors.items()
              if found.size > 1}
    if not spread:
        raise MeasureError("no packet type was seen twice")
    return spread.get(0, max(spread.values())), spread.get(1, max(spread.values()))


def balance_window(table, start, stop):
    """The rows of a transient between start and stop, for a run that holds both balances."""
    time = table["time"]
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the run {time[0]:g}..{time[-1]:g} s does not hold {start:g}..{stop:g} s")
    inside = (time >= start) & (time <= stop)
    return {name: values[inside] for name, values in table.items()}


def packet_leak_runs(runs, vbe_high, delta_vbe, capacitors):
    """One leak fitted to the packets of several runs of (table, mode), such as the two
    balances of one transient, which share Cint and the OTA.

    Each step is taken as its run and type's own step less the leak times the state before
    it, so the fit needs both types in every run and, over all runs, one type taken from
    different states.
    """
    rows, steps = [], []
    for index, (table, mode) in enumerate(runs):
        state, bits = packet_states(table, SKIP, STATES)
        ideal_up, ideal_down, _ = ideal_mu(capacitors, vbe_high, delta_vbe, TRIM, mode)
        kept = in_range(state, ideal_up, ideal_down)
        before, bits = state[:-1][kept], bits[kept]
        if not (np.any(bits == 0) and np.any(bits == 1)):
            raise MeasureError("the leak needs packets of each type in every run")
        for state_before, bit in zip(before, bits):
            row = np.zeros(2 * len(runs) + 1)
            row[2 * index + bit] = 1.0
            row[-1] = -state_before
            rows.append(row)
        steps.extend(np.diff(state)[kept])
    design = np.array(rows)
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise MeasureError("the leak needs packets of one type taken from different states")
    solution, *_ = np.linalg.lstsq(design, np.array(steps), rcond=None)
    return float(solution[-1])


def wrong_decisions(table):
    """Decisions against the sign of the state that they were taken on, beyond the margin."""
    return packet.wrong_decisions(*packet_states(table, SKIP, STATES))


def first_bit(table):
    """Decision latched at the end of the integrator reset, which selects the first packet."""
    time = table["time"]
    half = 0.5 * float(np.max(table["v(clk)"]))
    reset = reset_end(time, table["v(rst_int)"], half)
    edges = counting_edges(crossings(time, table["v(clk)"], half), reset, 1)
    return int(logic_at(time, table["v(bit)"], half, edges[:1] - SETTLE_BEFORE_EDGE)[0])


def largest_error(temperature, reading):
    """Largest |T_read - T| over a sweep, and the temperature where it lies."""
    temperature = np.asarray(temperature, dtype=float)
    error = np.abs(np.asarray(reading, dtype=float) - temperature)
    if error.size == 0 or not np.all(np.isfinite(error)):
        raise MeasureError("the sweep holds no reading or one that is not finite")
    worst = int(np.argmax(error))
    return float(error[worst]), float(temperature[worst])


def resolution(temperature, reading):
    """rms of the single conversions' error about a smooth fit over the sweep."""
    temperature = np.asarray(temperature, dtype=float)
    error = np.asarray(reading, dtype=float) - temperature
    if temperature.size < 50 or np.any(np.diff(temperature) <= 0) or not np.all(np.isfinite(error)):
        raise MeasureError("resolution needs a fine rising sweep of finite readings")
    span = temperature[-1] - temperature[0]
    pieces = max(1, int(round(span / SMOOTH_KNOT_SPACING)))
    knots = temperature[0] + span * np.arange(1, pieces) / pieces
    smooth = LSQUnivariateSpline(temperature, error, knots, k=3)
    return float(np.sqrt(np.mean((error - smooth(temperature)) ** 2)))
