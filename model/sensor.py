import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from model.loop import BOLTZMANN

DECISIONS = 1024
CENTRE_WORD = 16
TRIM_UNITS = 31
COLD = 0.0
HOT = 105.0


@dataclass
class Part:
    """Block values of one part at one corner; pairs hold the value at 0 °C and at 105 °C."""

    temperatures: list
    vbe_high: list
    delta_vbe: list
    c_unit: float
    c_delta: float
    c_trim: float
    c_int: float
    error_up: tuple
    error_down: tuple
    gain: tuple
    noise_high: tuple
    noise_low: tuple
    first_bit: tuple = (0, 0)

    def __post_init__(self):
        check(self)


def check(part):
    temperatures = np.asarray(part.temperatures, dtype=float)
    if temperatures.size < 4 or np.any(np.diff(temperatures) <= 0):
        raise ValueError("the front-end sweep is not a rising temperature sweep")
    if temperatures[0] > COLD or temperatures[-1] < HOT:
        raise ValueError(f"the front-end sweep covers {temperatures[0]:g} to {temperatures[-1]:g} °C, not 0 to 105 °C")
    for name in ("vbe_high", "delta_vbe"):
        values = np.asarray(getattr(part, name), dtype=float)
        if values.shape != temperatures.shape or not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise ValueError(f"{name} is not a positive value at each temperature")
    for name in ("c_unit", "c_delta", "c_trim", "c_int"):
        value = getattr(part, name)
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive capacitance, got {value!r}")
    for name in ("error_up", "error_down", "gain", "noise_high", "noise_low", "first_bit"):
        pair = getattr(part, name)
        if len(pair) != 2 or not all(math.isfinite(value) for value in pair):
            raise ValueError(f"{name} needs a finite value at 0 °C and at 105 °C, got {pair!r}")
    if min(part.gain) <= 1 or min(part.noise_high) < 0 or min(part.noise_low) < 0:
        raise ValueError("gain or noise out of range")
    if any(bit not in (0, 1) for bit in part.first_bit):
        raise ValueError(f"first_bit must be 0 or 1, got {part.first_bit!r}")


def save(part, path):
    fields = ",\n".join(f" {json.dumps(name)}: {json.dumps(value)}" for name, value in asdict(part).items())
    Path(path).write_text("{\n" + fields + "\n}\n")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    values = json.loads(path.read_text())
    for name in ("error_up", "error_down", "gain", "noise_high", "noise_low", "first_bit"):
        values[name] = tuple(values[name])
    return Part(**values)


def between_ends(pair, temperature):
    """Straight line through the values at 0 °C and 105 °C."""
    cold, hot = pair
    return cold + (hot - cold) * (np.asarray(temperature, dtype=float) - COLD) / (HOT - COLD)


def front_end(part, temperature):
    vbe_high = CubicSpline(part.temperatures, part.vbe_high)(temperature)
    delta_vbe = CubicSpline(part.temperatures, part.delta_vbe)(temperature)
    return vbe_high, delta_vbe


def steps(part, temperature, trim):
    """Integrator step of a ΔVBE packet (up) and of a VBE packet (down), in volts."""
    vbe_high, delta_vbe = front_end(part, temperature)
    offset = trim - CENTRE_WORD
    up = part.c_delta * delta_vbe / part.c_int + between_ends(part.error_up, temperature)
    down = ((part.c_unit * vbe_high + offset * part.c_trim * delta_vbe) / part.c_int
            + between_ends(part.error_down, temperature))
    return up, down


def mu(part, temperature, trim):
    up, down = steps(part, temperature, trim)
    return up / (up + down)


def pole(part, temperature):
    """Share of the integrator state that one transfer keeps, from the OTA's finite gain.

    Every sampling plate sits on the OTA input in phase 2, so the feedback factor is
    Cint against Cint plus all of them.
    """
    return transfer_pole(part.c_unit, part.c_delta, part.c_trim, part.c_int, between_ends(part.gain, temperature))


def transfer_pole(c_unit, c_delta, c_trim, c_int, gain):
    sampled = c_unit + c_delta + TRIM_UNITS * c_trim
    return 1.0 / (1.0 + sampled / c_int / (gain + 1.0))


def sample_noise(part, temperature):
    """rms noise added to the integrator in one cycle, in volts (an estimate).

    The ΔVBE set takes vbeh in phase 1 and vbel or vbeh in phase 2, the VBE unit takes vbeh
    in phase 2, each sample carrying the node's noise from .noise; each set adds kT/C once
    when it samples and once when it transfers.
    """
    kelvin = np.asarray(temperature, dtype=float) + 273.15
    high = between_ends(part.noise_high, temperature)
    low = between_ends(part.noise_low, temperature)
    charge = (part.c_delta**2 * (high**2 + low**2) + part.c_unit**2 * high**2
              + 2 * BOLTZMANN * kelvin * (part.c_delta + part.c_unit))
    return np.sqrt(charge) / part.c_int


def first_bits(part, temperature):
    """Decision latched at the end of the integrator reset, from the nearer end of the range."""
    return np.where(np.asarray(temperature) < (COLD + HOT) / 2, part.first_bit[0], part.first_bit[1]).astype(int)


def convert(part, temperature, trim, seed=None, noise=True, decisions=DECISIONS):
    """Ones count of one conversion at each temperature, cycle by cycle from the reset."""
    temperature = np.atleast_1d(np.asarray(temperature, dtype=float))
    if not 0 <= trim <= 31:
        raise ValueError(f"trim {trim} is outside 0..31")
    up, down = steps(part, temperature, trim)
    keep = pole(part, temperature)
    sigma = sample_noise(part, temperature) if noise else np.zeros_like(temperature)
    rng = np.random.default_rng(seed)

    state = np.zeros_like(temperature)
    bit = first_bits(part, temperature)
    ones = np.zeros(temperature.shape, dtype=int)
    for _ in range(decisions):
        ones += bit
        state = keep * state + np.where(bit == 1, -down, up) + sigma * rng.standard_normal(temperature.shape)
        bit = (state > 0).astype(int)
    return ones


def read_temperature(code, coefficients=None):
    """The firmware's map from a ones count to degrees."""
    if coefficients is None:
        from model.firmware_map import COEFFICIENTS as coefficients
    return np.polyval(coefficients, np.asarray(code, dtype=float))
