import math
import numbers
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CLOCK_HZ = 1.0e6
# level of the ratio pin, and of mode beside the code
CLASSIC = 0
RATIO = 1


def check_mode(mode):
    if isinstance(mode, bool) or not isinstance(mode, numbers.Integral) or mode not in (CLASSIC, RATIO):
        raise ValueError(f"mode must be {CLASSIC} (classic) or {RATIO} (ratio), got {mode!r}")
    return int(mode)


@dataclass
class BlockValues:
    vbe_high: float
    delta_vbe: float
    c_unit: float
    c_delta: float
    c_trim: float
    c_int: float
    trim: int = 16
    gain: float = math.inf
    c_input: float = 0.0
    c_ratio: float = None
    mode: int = CLASSIC

    @property
    def trim_offset(self):
        return self.trim - 16

    @property
    def c_moved(self):
        """ΔVBE units that the mode moves: all five in the classic mode, three in the ratio mode."""
        return self.c_ratio if self.mode == RATIO else self.c_delta

    @property
    def delta_packet(self):
        return self.c_moved * self.delta_vbe / self.c_int

    @property
    def vbe_packet(self):
        return (self.c_unit * self.vbe_high
                + self.trim_offset * self.c_trim * self.delta_vbe) / self.c_int

    @property
    def step_up(self):
        return self.delta_packet

    @property
    def step_down(self):
        """Magnitude of the step of a bit of 1, which in the ratio mode also moves the ΔVBE packet."""
        if self.mode == RATIO:
            return self.vbe_packet - self.delta_packet
        return self.vbe_packet

    @property
    def mu(self):
        return self.step_up / (self.step_up + self.step_down)

    @property
    def transfer(self):
        # charge lost to the finite gain of the OTA in each transfer
        if math.isinf(self.gain):
            return 1.0
        beta = self.c_int / (self.c_int + self.c_delta + self.c_unit + self.c_input)
        return 1.0 / (1.0 + 1.0 / (self.gain * beta))


def validate(values):
    for name in ("vbe_high", "delta_vbe", "c_unit", "c_delta", "c_trim", "c_int"):
        value = getattr(values, name)
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, got {value!r}")
    if not 0 <= values.trim <= 31:
        raise ValueError(f"trim {values.trim} is outside 0..31")
    if values.delta_vbe >= values.vbe_high:
        raise ValueError("delta_vbe must be smaller than vbe_high")
    if check_mode(values.mode) == RATIO:
        c_ratio = values.c_ratio
        if not (isinstance(c_ratio, (int, float)) and math.isfinite(c_ratio) and 0 < c_ratio < values.c_delta):
            raise ValueError(f"the ratio mode needs c_ratio between 0 and c_delta, got {c_ratio!r}")
        if values.step_down <= 0:
            raise ValueError("the ratio mode's ΔVBE packet outweighs its VBE packet")


def run(values, decisions, first_bit, residue=0.0, noise_rms=0.0, seed=None):
    """Step the first-order loop. Returns the applied bits and the final integrator residue.

    Bit k is the decision latched in the gap after packet k-1; first_bit is the one
    latched at the end of the integrator reset, which selects the first packet.
    """
    validate(values)
    if decisions < 1:
        raise ValueError("decisions must be at least 1")
    if first_bit not in (0, 1):
        raise ValueError("first_bit must be 0 or 1")
    rng = np.random.default_rng(seed)
    bits = np.empty(decisions, dtype=int)
    u = residue
    bit = first_bit
    for k in range(decisions):
        bits[k] = bit
        step = values.step_up if bit == 0 else -values.step_down
        u += values.transfer * step
        if noise_rms:
            u += noise_rms * rng.standard_normal()
        bit = 1 if u > 0.0 else 0
    return bits, u


def refined_count(ones, decisions, residue_start, residue_end, values):
    """Ones count refined by the integrator's change over the run.

    Charge balance gives (N - N1)·up - N1·down = Δu, so N1 + Δu/(up + down) = N·μ, with up and
    down the magnitudes of the two steps in either mode.
    """
    return ones + (residue_end - residue_start) / (values.step_up + values.step_down)


def thermal_voltage(kelvin):
    return BOLTZMANN * kelvin / CHARGE


def average_sampling_currents(values, mu):
    """Average currents of the sampling capacitors: into the QL node and out of the QH node.

    The classic mode moves the ΔVBE packet on a bit of 0 only, the ratio mode in every cycle.
    """
    delta_share = 1.0 if values.mode == RATIO else 1.0 - mu
    into_low = delta_share * values.c_moved * values.delta_vbe * CLOCK_HZ
    out_of_high = into_low + mu * values.c_unit * values.vbe_high * CLOCK_HZ
    return into_low, out_of_high


def loaded_front_end(values, current_high, current_low, kelvin):
    """VBE_H and ΔVBE with the average sampling currents as DC sources, iterated once.

    Each pnp carries its mirror current less or plus the sampling current, and its VBE
    moves by Vt·ln of the current ratio.
    """
    vt = thermal_voltage(kelvin)
    loaded = values
    for _ in range(2):
        into_low, out_of_high = average_sampling_currents(loaded, loaded.mu)
        shift_high = vt * math.log(1.0 - out_of_high / current_high)
        shift_low = vt * math.log(1.0 + into_low / current_low)
        loaded = BlockValues(**{**values.__dict__,
                                "vbe_high": values.vbe_high + shift_high,
                                "delta_vbe": values.delta_vbe + shift_high - shift_low})
    return loaded
