"""Series resistance of a drawn cell's nets, from its resistive extraction."""

import argparse
import os
import sys

import numpy as np

from bonra.model import subcircuits

# Terminals that carry a net's current or signal, by model; bodies are left out
TERMINALS = {
    "sg13_lv_nmos": (0, 1, 2),
    "sg13_lv_pmos": (0, 1, 2),
    "rsil": (0, 1),
    "cap_cmim": (0, 1),
}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


class SeriesError(Exception):
    pass


def value(text):
    """A SPICE number such as 9.3, 1.2k or 4e13."""
    lowered = text.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if lowered.endswith(suffix):
            head, scale = lowered[:-len(suffix)], SUFFIXES[suffix]
            break
    else:
        head, scale = lowered, 1.0
    try:
        number = float(head) * scale
    except ValueError:
        raise SeriesError(f"cannot read the value {text}") from None
    if not np.isfinite(number) or number <= 0:
        raise SeriesError(f"value {text} is not positive")
    return number


def elements(cell):
    """Wire resistors, device terminals, MOS gate nodes and wiring capacitors of one subcircuit."""
    resistors, terminals, capacitors, gates = [], [], [], {}
    for fields in cell["lines"]:
        kind = fields[0][0].lower()
        nodes = [field for field in fields[1:] if "=" not in field]
        if kind == "r":
            if len(nodes) < 3:
                raise SeriesError(f"resistor {fields[0]} has no value")
            # Magic ties each floating node to ground through 1e15 ohm; that is no wire
            if "0" in nodes[:2]:
                continue
            resistors.append((nodes[0], nodes[1], value(nodes[2])))
        elif kind == "x":
            model = nodes[-1] if nodes else ""
            if model not in TERMINALS:
                raise SeriesError(f"{fields[0]}: unknown device {model}")
            terminals += [(nodes[index], fields[0], model) for index in TERMINALS[model]]
            if model.startswith("sg13_lv_"):
                gates[fields[0]] = nodes[1]
        elif kind == "c":
            if len(nodes) < 3:
                raise SeriesError(f"capacitor {fields[0]} has no value")
            capacitors.append((nodes[0], nodes[1], value(nodes[2])))
        else:
            raise SeriesError(f"unexpected element {fields[0]}")
    return resistors, terminals, capacitors, gates


def on_net(node, net):
    """Whether a node of a resistive extraction is a piece of net."""
    return node == net or node.startswith(net + "__")


def net_nodes(port, resistors):
    """Every node joined to the port through wire resistors."""
    neighbours = {}
    for a, b, _ in resistors:
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)
    found, todo = {port}, [port]
    while todo:
        for node in neighbours.get(todo.pop(), []):
            if node not in found:
                found.add(node)
                todo.append(node)
    return found


def resistance(port, resistors, terminals, source=None):
    """Shared and largest resistance from port to the terminals on its net.

    The port is a node; source names the device whose terminal it is, for an inner net,
    and that device's own terminals are left out. The shared figure is the mean drop from the port over the terminals when the net's
    current is split equally among them, per ampere. The largest is the two-point
    resistance from the port to the farthest terminal.
    """
    nodes = net_nodes(port, resistors)
    reached = [node for node, name, _ in terminals if node in nodes and name != source]
    if not reached:
        raise SeriesError(f"net {port} reaches no device")
    inner = sorted(nodes - {port})
    index = {node: position for position, node in enumerate(inner)}
    if not inner:
        return 0.0, 0.0, len(reached)

    # Nodal conductance matrix with the port grounded
    matrix = np.zeros((len(inner), len(inner)))
    for a, b, ohms in resistors:
        if a not in nodes or a == b:
            continue
        conductance = 1.0 / ohms
        for node, other in ((a, b), (b, a)):
            if node != port:
                matrix[index[node], index[node]] += conductance
                if other != port:
                    matrix[index[node], index[other]] -= conductance

    # Equal current into every terminal, then each terminal's own unit current
    share = np.zeros(len(inner))
    for node in reached:
        if node != port:
            share[index[node]] += 1.0 / len(reached)
    try:
        impedance = np.linalg.inv(matrix)
    except np.linalg.LinAlgError:
        raise SeriesError(f"net {port} has a node without a path to the port") from None
    shared = float(share @ impedance @ share)
    largest = max((float(impedance[index[node], index[node]])
                   for node in set(reached) - {port}), default=0.0)
    return shared, largest, len(reached)


def capacitance(port, resistors, capacitors):
    """Wiring capacitance from the port's net to every other net."""
    nodes = net_nodes(port, resistors)
    return sum(farads for a, b, farads in capacitors if (a in nodes) != (b in nodes))


def measure(text, cell_name, nets):
    cells = subcircuits(text)
    if cell_name not in cells:
        raise SeriesError(f"no subcircuit {cell_name} in the netlist")
    cell = cells[cell_name]
    resistors, terminals, capacitors, gates = elements(cell)
    results = {}
    for net in nets:
        name, _, driver = net.partition(":")
        port, _, gate = name.partition("@")
        name = f"{port}_{gate}" if gate else port
        if name in results:
            raise SeriesError(f"net {name} is asked for twice")

        # A port's path to the channels of the MOS gated by one net, as a header's
        if gate:
            if driver or port not in cell["ports"]:
                raise SeriesError(f"{cell_name} has no port {port}")
            channels = [(node, device, model) for node, device, model in terminals
                        if device in gates and on_net(gates[device], gate)]
            if not channels:
                raise SeriesError(f"{cell_name}: no MOS gated by {gate}")
            results[name] = resistance(port, resistors, channels) + (
                capacitance(port, resistors, capacitors),)
            continue
        if not driver:
            if name not in cell["ports"]:
                raise SeriesError(f"{cell_name} has no port {name}")
            results[name] = resistance(name, resistors, terminals) + (
                capacitance(name, resistors, capacitors),)
            continue

        # An inner net is measured from the terminal of its driving device
        found = [(node, device) for node, device, model in terminals
                 if model == driver and on_net(node, name)]
        if len(found) != 1:
            raise SeriesError(f"{cell_name}: {len(found)} {driver} terminals on net {name}, "
                              "not one")
        node, device = found[0]
        results[name] = resistance(node, resistors, terminals, source=device) + (
            capacitance(node, resistors, capacitors),)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m bonra.series",
        description="Print the series resistance from each port to the devices on its net.")
    parser.add_argument("cell", help="subcircuit of the drawn cell")
    parser.add_argument("nets", nargs="+",
                        help="ports to measure, NET:MODEL for an inner net driven by MODEL, or "
                             "PORT@GATE for the channels of the MOS gated by GATE")
    parser.add_argument("--netlist", help="resistive netlist (default $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)
    try:
        path = args.netlist or os.environ.get("SIGNOFF_NETLIST")
        if not path:
            raise SeriesError("no netlist given and SIGNOFF_NETLIST is not set")
        print(f"series: reading {args.cell} from {path}", flush=True)
        with open(path) as handle:
            text = handle.read()
        results = measure(text, args.cell, args.nets)
    except (SeriesError, OSError, UnicodeDecodeError) as error:
        print(f"series: error: {error}", file=sys.stderr)
        return 1
    for net, (shared, largest, count, farads) in results.items():
        print(f"{net}_ohm = {shared:.4g}")
        print(f"{net}_max_ohm = {largest:.4g}")
        print(f"{net}_terminals = {count}")
        print(f"{net}_wiring_ff = {farads * 1e15:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
