import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from model.loop import BOLTZMANN, CLASSIC, RATIO, check_mode

DECISIONS = 1024
CENTRE_WORD = 16
TRIM_UNITS = 31
COLD = 0.0
HOT = 105.0
# ΔVBE units against the VBE unit in each balance, by count
UNITS_CLASSIC = 5
UNITS_RATIO = 3
PAIRS = ("error_up", "error_down", "gain", "noise_high", "noise_low", "first_bit")
RATIO_PAIRS = ("error_up_ratio", "error_down_ratio", "first_bit_ratio")


@dataclass
class Part:
    """Block values of one part at one corner; pairs hold the value at 0 °C and at 105 °C.

    The ratio mode's values are None on a part measured in the classic mode alone.
    """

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
    c_ratio: float = None
    error_up_ratio: tuple = None
    error_down_ratio: tuple = None
    first_bit_ratio: tuple = None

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
    for name in PAIRS:
        check_pair(name, getattr(part, name))
    if min(part.gain) <= 1 or min(part.noise_high) < 0 or min(part.noise_low) < 0:
        raise ValueError("gain or noise out of range")
    check_bits("first_bit", part.first_bit)

    # ratio mode
    given = [name for name in ("c_ratio",) + RATIO_PAIRS if getattr(part, name) is not None]
    if not given:
        return
    if len(given) < 1 + len(RATIO_PAIRS):
        raise ValueError(f"the ratio mode's values are incomplete, only {', '.join(given)} given")
    if not (math.isfinite(part.c_ratio) and 0 < part.c_ratio < part.c_delta):
        raise ValueError(f"c_ratio must be a capacitance below c_delta, got {part.c_ratio!r}")
    for name in RATIO_PAIRS:
        check_pair(name, getattr(part, name))
    check_bits("first_bit_ratio", part.first_bit_ratio)


def check_pair(name, pair):
    if not isinstance(pair, (tuple, list)) or len(pair) != 2 or not all(math.isfinite(value) for value in pair):
        raise ValueError(f"{name} needs a finite value at 0 °C and at 105 °C, got {pair!r}")


def check_bits(name, pair):
    if any(bit not in (0, 1) for bit in pair):
        raise ValueError(f"{name} must be 0 or 1, got {pair!r}")


def check_ratio(part):
    if part.c_ratio is None:
        raise ValueError("the part carries no values of the ratio mode")


def save(part, path):
    fields = ",\n".join(f" {json.dumps(name)}: {json.dumps(value)}" for name, value in asdict(part).items())
    Path(path).write_text("{\n" + fields + "\n}\n")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    values = json.loads(path.read_text())
    for name in PAIRS + RATIO_PAIRS:
        if values.get(name) is not None:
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


def steps(part, temperature, trim, mode):
    """Magnitudes of the integrator step on a bit of 0 (up) and on a bit of 1 (down), in volts.

    The classic mode adds the ΔVBE packet on a bit of 0 and subtracts the VBE packet on a bit
    of 1. The ratio mode adds its smaller ΔVBE packet in every cycle and subtracts the same
    VBE packet on a bit of 1.
    """
    vbe_high, delta_vbe = front_end(part, temperature)
    offset = trim - CENTRE_WORD
    vbe_packet = (part.c_unit * vbe_high + offset * part.c_trim * delta_vbe) / part.c_int
    if check_mode(mode) == CLASSIC:
        delta_packet = part.c_delta * delta_vbe / part.c_int
        up = delta_packet + between_ends(part.error_up, temperature)
        down = vbe_packet + between_ends(part.error_down, temperature)
    else:
        check_ratio(part)
        delta_packet = part.c_ratio * delta_vbe / part.c_int
        up = delta_packet + between_ends(part.error_up_ratio, temperature)
        down = vbe_packet - delta_packet + between_ends(part.error_down_ratio, temperature)
    return up, down


def mu(part, temperature, trim, mode):
    up, down = steps(part, temperature, trim, mode)
    return up / (up + down)


def pole(part, temperature):
    """Share of the integrator state that one transfer keeps, from the OTA's finite gain.

    Every sampling plate sits on the OTA input in phase 2, so the feedback factor is
    Cint against Cint plus all of them. The ΔVBE units that the ratio mode parks stay on the
    input as the unselected trim units do, so the pole is the same in both modes.
    """
    return transfer_pole(part.c_unit, part.c_delta, part.c_trim, part.c_int, between_ends(part.gain, temperature))


def transfer_pole(c_unit, c_delta, c_trim, c_int, gain):
    sampled = c_unit + c_delta + TRIM_UNITS * c_trim
    return 1.0 / (1.0 + sampled / c_int / (gain + 1.0))


def sample_noise(part, temperature, mode):
    """rms noise added to the integrator in one cycle, in volts (an estimate).

    The ΔVBE set takes vbeh in phase 1 and vbel or vbeh in phase 2, the VBE unit takes vbeh
    in phase 2, each sample carrying the node's noise from .noise; each set adds kT/C once
    when it samples and once when it transfers. The classic estimate counts both sets in
    every cycle. In the ratio mode the three ΔVBE units move in every cycle and the VBE unit
    on a bit of 1, so its share of the variance is weighted by μr at the centre word.
    """
    kelvin = np.asarray(temperature, dtype=float) + 273.15
    high = between_ends(part.noise_high, temperature)
    low = between_ends(part.noise_low, temperature)
    if check_mode(mode) == CLASSIC:
        c_moved, vbe_share = part.c_delta, 1.0
    else:
        check_ratio(part)
        c_moved, vbe_share = part.c_ratio, mu(part, temperature, CENTRE_WORD, RATIO)
    charge = (c_moved**2 * (high**2 + low**2) + 2 * BOLTZMANN * kelvin * c_moved
              + vbe_share * (part.c_unit**2 * high**2 + 2 * BOLTZMANN * kelvin * part.c_unit))
    return np.sqrt(charge) / part.c_int


def first_bits(part, temperature, mode):
    """Decision latched at the end of the integrator reset, from the nearer end of the range."""
    if check_mode(mode) == CLASSIC:
        pair = part.first_bit
    else:
        check_ratio(part)
        pair = part.first_bit_ratio
    return np.where(np.asarray(temperature) < (COLD + HOT) / 2, pair[0], pair[1]).astype(int)


def convert(part, temperature, trim, mode, seed=None, noise=True, decisions=DECISIONS):
    """Ones count of one conversion at each temperature, cycle by cycle from the reset."""
    temperature = np.atleast_1d(np.asarray(temperature, dtype=float))
    if not 0 <= trim <= 31:
        raise ValueError(f"trim {trim} is outside 0..31")
    up, down = steps(part, temperature, trim, mode)
    keep = pole(part, temperature)
    sigma = sample_noise(part, temperature, mode) if noise else np.zeros_like(temperature)
    rng = np.random.default_rng(seed)

    state = np.zeros_like(temperature)
    bit = first_bits(part, temperature, mode)
    ones = np.zeros(temperature.shape, dtype=int)
    for _ in range(decisions):
        ones += bit
        state = keep * state + np.where(bit == 1, -down, up) + sigma * rng.standard_normal(temperature.shape)
        bit = (state > 0).astype(int)
    return ones


def read_temperature(code, mode, coefficients=None):
    """The firmware's map from a ones count and the mode that made it to degrees.

    A ratio code gives X = μr/3 = ΔVBE/VBE_H', and the classic μ of an ideal loop,
    5·X/(1 + 5·X), goes through the classic cubic.
    """
    if coefficients is None:
        from model.firmware_map import COEFFICIENTS as coefficients
    code = np.asarray(code, dtype=float)
    if check_mode(mode) == RATIO:
        ratio = code / DECISIONS / UNITS_RATIO
        code = DECISIONS * UNITS_CLASSIC * ratio / (1.0 + UNITS_CLASSIC * ratio)
    return np.polyval(coefficients, code)
