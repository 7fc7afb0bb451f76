import math
import re
from pathlib import Path

from measure import ngspice
from measure.wrdata import MeasureError

DECK = Path(__file__).resolve().parent.parent / "benches" / "capacitors.sp"
ROLES = ("cint", "cv", "cd", "cr", "ct")


# a MIM's role follows its bottom plate, so that an extracted netlist, whose devices are
# renumbered, reads the same as the schematic's
BOTTOM_PLATES = {"nint": "cint", "bv": "cv", "bdc": "cd", "bdr": "cdr"}


def converter_mims(netlist):
    """(role key, W, L) of each MIM of atitherm_sc in a netlist's text, shorted dummies left out."""
    body = re.search(r"^\.subckt atitherm_sc\b.*?^\.ends", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise MeasureError("no atitherm_sc in the netlist")
    text = body.group(0).replace("\n+", " ")
    found = re.findall(r"^(x\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$", text,
                       re.MULTILINE | re.IGNORECASE)
    mims = []
    for name, top, bottom, parameters in found:
        top, bottom = top.lower(), bottom.lower()
        if top == bottom:
            continue
        role = BOTTOM_PLATES.get(bottom, "ct" if re.fullmatch(r"bt\d", bottom) else None)
        if top != "inn" or role is None:
            raise MeasureError(f"{name} of atitherm_sc lies between {top} and {bottom}, which is no known role")
        width = re.search(r"\bw\s*=\s*([0-9.eE+-]+)", parameters, re.IGNORECASE)
        length = re.search(r"\bl\s*=\s*([0-9.eE+-]+)", parameters, re.IGNORECASE)
        if not width or not length:
            raise MeasureError(f"{name} has no W or L")
        mims.append((f"x{role}_{len(mims)}", float(width.group(1)), float(length.group(1))))
    if not mims:
        raise MeasureError("atitherm_sc holds no MIM capacitor")
    return mims


def measure(mims, header, folder, temperatures):
    """Value of each MIM at each temperature, from the kit's model under header."""
    instances = "\n".join(f"v{index} n{index} 0 dc 0 ac 1\n"
                          f"x{index} n{index} 0 sky130_fd_pr__cap_mim_m3_1 w={width} l={length}"
                          for index, (_, width, length) in enumerate(mims))
    currents = " ".join(f"imag(i(v{index}))" for index in range(len(mims)))
    analyses = "\n".join(f"option temp={temperature}\nac lin 1 1meg 1meg\nprint {currents}"
                         for temperature in temperatures)
    deck = DECK.read_text().format(header=header, instances=instances, analyses=analyses)
    text = ngspice.run(folder, "capacitors", deck)
    values = {temperature: {} for temperature in temperatures}
    for index, (name, _, _) in enumerate(mims):
        currents = ngspice.printed(text, f"imag(i(v{index}))")
        if len(currents) != len(temperatures):
            raise MeasureError(f"capacitor {name} printed {len(currents)} values for {len(temperatures)} temperatures")
        for temperature, current in zip(temperatures, currents):
            values[temperature][name] = abs(current) / (2 * math.pi * 1e6)
    return values


def sets(values):
    """Sum the MIMs of each role: xcint, xcv the VBE unit, xcd the whole ΔVBE set, of which
    xcdr are the units that move in the ratio mode as cr; mean trim unit as ct."""
    sums = {role: 0.0 for role in ROLES}
    trim_units = []
    for name, value in values.items():
        role = re.match(r"x(cint|cv|cdr|cd|ct)", name)
        if not role:
            raise MeasureError(f"MIM {name} of atitherm_sc has no known role")
        kind = role.group(1)
        if kind == "ct":
            trim_units.append(value)
            continue
        if kind == "cdr":
            sums["cr"] += value
            kind = "cd"
        sums[kind] += value
    if not trim_units or not all(sums[role] > 0 for role in ("cint", "cv", "cd", "cr")):
        raise MeasureError(f"atitherm_sc lacks a capacitor set: {sums}, {len(trim_units)} trim units")
    sums["ct"] = sum(trim_units) / len(trim_units)
    return sums
