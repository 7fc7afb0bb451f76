import argparse
import json
import re
import sys
from pathlib import Path

SUPPLY = {"VPWR": "vccd", "VPB": "vccd", "VGND": "vss", "VNB": "vss"}
CONSTANT = {"0": "vss", "1": "vccd"}


class NetlistError(RuntimeError):
    pass


def subckt_ports(text, name):
    """Ports of .subckt name in a SPICE file, continuation lines included."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise NetlistError(f"no .subckt {name}")


def kit_cells(text):
    """Every .subckt block of the kit's SPICE, by name."""
    cells = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        cells[match.group(1)] = match.group(0)
    return cells


def bit_names(module):
    """A SPICE node name for every bit of the module's ports and named nets."""
    names = {}
    for port, data in module["ports"].items():
        bits = data["bits"]
        for index, bit in enumerate(bits):
            names[bit] = port if len(bits) == 1 else f"{port}{index}"
    taken = set(names.values())
    for net, data in sorted(module["netnames"].items()):
        if data.get("hide_name"):
            continue
        bits = data["bits"]
        for index, bit in enumerate(bits):
            if bit in names or isinstance(bit, str):
                continue
            candidate = re.sub(r"\W", "_", net if len(bits) == 1 else f"{net}_{index}")
            if candidate not in taken:
                names[bit] = candidate
                taken.add(candidate)
    return names


def node(bit, names):
    if isinstance(bit, str):
        if bit not in CONSTANT:
            raise NetlistError(f"undriven or unknown bit {bit!r}")
        return CONSTANT[bit]
    return names.get(bit, f"n{bit}")


def cell_outputs(design, kind):
    """Output pins of a kit cell, from the Liberty that the netlist was read with."""
    ports = design["modules"].get(kind, {}).get("ports", {})
    return {pin for pin, data in ports.items() if data.get("direction") == "output"}


def convert(design, kit_text, top, ports, spef=None):
    module = design["modules"].get(top)
    if module is None:
        raise NetlistError(f"the design has no module {top}")

    # every signal port of the wrapper, once, on its own net
    names = bit_names(module)
    port_bits = {}
    for port, data in module["ports"].items():
        for index, bit in enumerate(data["bits"]):
            name = port if len(data["bits"]) == 1 else f"{port}{index}"
            if bit in port_bits.values():
                raise NetlistError(f"port {name} shares its net with another port")
            port_bits[name] = bit
    signals = [port for port in ports if port not in SUPPLY.values()]
    if sorted(signals) != sorted(port_bits) or "vccd" not in ports or "vss" not in ports:
        raise NetlistError(f"ports {sorted(port_bits)} do not match {ports}")

    cells = kit_cells(kit_text)
    used = {}
    instances = []
    for number, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in cells:
            raise NetlistError(f"cell {name} is {kind}, which is not a kit cell")
        used[kind] = cells[kind]
        pins = subckt_ports(cells[kind], kind)
        label = re.sub(r"\W", "_", name) if not cell.get("hide_name") else str(number)
        nets = []
        for pin in pins:
            if pin in SUPPLY:
                nets.append(SUPPLY[pin])
            elif pin in cell["connections"] and len(cell["connections"][pin]) == 1:
                nets.append(node(cell["connections"][pin][0], names))
            elif pin not in cell["connections"] and pin in cell_outputs(design, kind):
                # the clock tree's dummy loads drive nothing
                nets.append(f"{label}_{pin.lower()}")
            else:
                raise NetlistError(f"pin {pin} of {name} ({kind}) is not connected")
        instances.append(f"x{label} {' '.join(nets)} {kind}")

    loads = wire_loads(spef, module, names) if spef is not None else []
    lines = [f".subckt {top} {' '.join(ports)}", *instances, *loads, ".ends", ""]
    for kind in sorted(used):
        lines += [used[kind], ""]
    return "\n".join(lines), sorted(used), len(instances)


def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def spef_nets(text):
    """Name map and the D_NET sections of a SPEF file: name, connections, ground and coupling caps."""
    mapping = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text.split("*PORTS")[0], re.MULTILINE))
    units = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", text, re.MULTILINE)
    scale = {"PF": 1e-12, "FF": 1e-15}.get(units.group(2).upper()) if units else None
    if scale is None or float(units.group(1)) <= 0:
        raise NetlistError("the SPEF gives no capacitance unit of PF or FF")
    scale *= float(units.group(1))

    def resolve(token):
        net, _, pin = token.partition(":")
        net = unescape(mapping.get(net, net))
        return f"{net}:{pin}" if pin else net

    nets = []
    for match in re.finditer(r"^\*D_NET\s+(\S+)\s+\S+\s*\n(.*?)^\*END", text, re.MULTILINE | re.DOTALL):
        sections = re.split(r"^\*(CONN|CAP|RES)\s*$", match.group(2), flags=re.MULTILINE)
        body = dict(zip(sections[1::2], sections[2::2]))
        if "CONN" not in body:
            raise NetlistError(f"net {match.group(1)} of the SPEF has no *CONN section")
        connections = [resolve(line.split()[1]) for line in body["CONN"].splitlines()
                       if line.split()[:1] in (["*I"], ["*P"])]
        ground, coupling = 0.0, []
        for line in body.get("CAP", "").splitlines():
            words = line.split()
            if len(words) == 3:
                ground += float(words[2]) * scale
            elif len(words) == 4:
                coupling.append((resolve(words[1]), resolve(words[2]), float(words[3]) * scale))
            elif words:
                raise NetlistError(f"unread capacitance line {line.strip()!r}")
        nets.append({"name": resolve(match.group(1)), "connections": connections,
                     "ground": ground, "coupling": coupling})
    if not nets:
        raise NetlistError("the SPEF holds no D_NET")
    return nets


def pin_nodes(module, names):
    """SPICE node of every instance pin and port as the SPEF names them (instance:pin, port[index])."""
    nodes = {}
    for name, cell in module["cells"].items():
        for pin, bits in cell["connections"].items():
            if len(bits) == 1:
                nodes[f"{name}:{pin}"] = node(bits[0], names)
    for port, data in module["ports"].items():
        bits = data["bits"]
        for index, bit in enumerate(bits):
            nodes[port if len(bits) == 1 else f"{port}[{index}]"] = node(bit, names)
    return nodes


def wire_loads(spef, module, names):
    """Capacitors for the routed wires: each net's ground capacitance lumped on its node, and
    each coupling capacitance once, between the nodes of its two nets.

    Wire resistance is left out, because it is tens of ohms against the kilohms of the cells' drive."""
    nodes = pin_nodes(module, names)
    nets = spef_nets(spef)
    owner = {}
    for net in nets:
        found = set()
        for connection in net["connections"]:
            if connection not in nodes:
                raise NetlistError(f"SPEF net {net['name']} connects {connection}, which the netlist lacks")
            found.add(nodes[connection])
        if len(found) != 1:
            raise NetlistError(f"SPEF net {net['name']} joins netlist nodes {sorted(found)}")
        owner[net["name"]] = found.pop()

    def node_of(point):
        if point in nodes:
            return nodes[point]
        net = point.split(":")[0]
        if net not in owner:
            raise NetlistError(f"SPEF node {point} belongs to no net")
        return owner[net]

    # the SPEF lists a coupling under both of its nets
    totals = {}
    seen = set()
    for net in nets:
        ground = (owner[net["name"]], "vss")
        totals[ground] = totals.get(ground, 0.0) + net["ground"]
        for first, second, value in net["coupling"]:
            pair = frozenset((first, second))
            if pair in seen:
                continue
            seen.add(pair)
            ends = tuple(sorted((node_of(first), node_of(second))))
            if ends[0] != ends[1]:
                totals[ends] = totals.get(ends, 0.0) + value
    wires = [(ends, value) for ends, value in totals.items() if value > 0]
    return [f"cw{number} {first} {second} {value:.4g}" for number, ((first, second), value) in enumerate(wires)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("design", type=Path)
    parser.add_argument("kit", type=Path)
    parser.add_argument("wrapper", type=Path, help="SPICE file whose .subckt gives the port order")
    parser.add_argument("output", type=Path)
    parser.add_argument("--top", default="atitherm_ctrl")
    parser.add_argument("--spef", type=Path, help="wire parasitics of the routed design")
    arguments = parser.parse_args()
    try:
        design = json.loads(arguments.design.read_text())
        ports = subckt_ports(arguments.wrapper.read_text(), arguments.top)
        spef = arguments.spef.read_text() if arguments.spef else None
        text, used, count = convert(design, arguments.kit.read_text(), arguments.top, ports, spef)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"ctrl_spice: {error}", file=sys.stderr)
        return 1
    wires = f", wires from {arguments.spef.name}" if arguments.spef else ""
    head = (f"* generated by tools/ctrl_spice.py from {arguments.design.name}{wires}; "
            f"{count} instances of {len(used)} sky130_fd_sc_hd cells\n")
    arguments.output.write_text(head + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
