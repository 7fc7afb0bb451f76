import numpy as np

from measure.wrdata import MeasureError

SETTLE_BEFORE_EDGE = 10e-9
# the integrator is read this long before the clock falls, ahead of the pin buffer's delay
BEFORE_FALL = 5e-9


def crossings(time, signal, threshold, rising=True):
    """Times at which a sampled signal crosses threshold, linearly interpolated."""
    above = signal > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def logic_at(time, signal, threshold, at):
    return (np.interp(at, time, signal) > threshold).astype(int)


def reset_end(time, reset, threshold):
    """Time at which the single integrator reset of a run ends."""
    falls = crossings(time, reset, threshold, rising=False)
    if falls.size != 1:
        raise MeasureError(f"rst_int fell {falls.size} times")
    return float(falls[0])


def counting_edges(clock_rises, reset_fall, decisions):
    """Clock edges at which the counted decisions are sampled.

    The reset ends at a rising edge of the clock, and rst_int falls just after it; the
    decision sampled at that edge is the one latched at the end of the reset cycle, the
    first to select a packet.
    """
    before = clock_rises[clock_rises <= reset_fall]
    if before.size == 0:
        raise MeasureError("no clock edge before the end of the integrator reset")
    first = np.searchsorted(clock_rises, before[-1])
    edges = clock_rises[first:first + decisions + 1]
    if edges.size < decisions + 1:
        raise MeasureError(f"the run ends after {edges.size - 1} of {decisions} decisions")
    return edges


def residues(time, out_minus_vcm, clock_falls, edges):
    """Integrator state before the first counted packet and after the last.

    A packet moves Cint in the φ2 that its counting edge starts, so the state before it is
    read just before the falling edge that precedes that edge, and the state after the last
    packet just before the falling edge ahead of the final edge. By the strobe, p1e has moved
    out's charge onto inn, and nint no longer shows the state.
    """
    period = edges[1] - edges[0]
    start = clock_falls[(clock_falls > edges[0] - period) & (clock_falls < edges[0])]
    end = clock_falls[(clock_falls > edges[-2]) & (clock_falls < edges[-1])]
    if start.size != 1 or end.size != 1:
        raise MeasureError(f"expected one falling clock edge ahead of the first and the last counting edge, "
                           f"found {start.size} and {end.size}")
    found = np.interp([start[0] - BEFORE_FALL, end[0] - BEFORE_FALL], time, out_minus_vcm)
    return float(found[0]), float(found[1])


def changes_in_phase2(bit, phase2, threshold):
    """Number of bit changes while a phase-2 switch is closed."""
    logic = bit > threshold
    flips = np.nonzero(logic[:-1] != logic[1:])[0]
    during = (phase2[flips] > threshold) | (phase2[flips + 1] > threshold)
    return int(np.count_nonzero(during))


def end_of_phase_voltages(time, vbe_high, vbe_low, edges, falls, bits, ratio=False):
    """Diode-node voltages at the end of the phases in which each packet samples them.

    A ΔVBE packet takes vbeh at the end of φ1 and vbel at the end of φ2, on a bit of 0 in the
    classic balance and in every cycle in the ratio balance; a VBE packet (bit 1) takes vbeh
    at the end of φ2.
    """
    cycles = edges[:-1]
    phase2_end = np.array([falls[(falls > start)][0] for start in cycles]) - SETTLE_BEFORE_EDGE
    phase1_end = cycles - SETTLE_BEFORE_EDGE
    bits = np.asarray(bits)
    delta = np.interp(phase1_end, time, vbe_high) - np.interp(phase2_end, time, vbe_low)
    high = np.interp(phase2_end, time, vbe_high)
    if not np.any(bits == 0) or not np.any(bits == 1):
        raise MeasureError("the run has packets of one kind only")
    moved = np.ones_like(bits, dtype=bool) if ratio else bits == 0
    return float(np.mean(delta[moved])), float(np.mean(high[bits == 1]))


def ones_error(ones, ones_model):
    return abs(ones - ones_model)
