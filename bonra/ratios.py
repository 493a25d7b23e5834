"""Main-to-replica current ratios and headroom of the bonra stages."""

import argparse
import os
import re
import subprocess
import sys

from bonra.model import BOARD, DUT_LINE, NEWTON, TOP_NETLIST, ModelError, subcircuits, top_cell

# Each stage's main device and its replica: cell, MOS type, gate net and channel nets
STAGES = {
    "inverter": (("lna_core", "nmos", "rfin", {"x", "vss"}),
                 ("lna_core", "nmos", "xr", {"xr", "vss"})),
    "gain": (("lna_gain", "nmos", "gb", {"g", "s"}),
             ("lna_core", "nmos", "vbg", {"gr", "sr"})),
}
INSTANCES = {"lna_core": "xdut.xcore", "lna_gain": "xdut.xgain"}

# The header: cell, MOS type, gate net, and its source and drain nets
HEADER = ("lna_dac", "xdac", "pmos", "hg", "vdd", "vloc")

# Headroom figures as differences of two nets
HEADROOM = {
    "header_port_vsd_v": ("vdd", "xdut.vloc"),
    "mp1_vsd_v": ("xdut.vloc", "xdut.x"),
    "mn1_vds_v": ("xdut.x", "0"),
    "mg_vds_v": ("xdut.g", "xdut.xgain.s"),
    "mpg_vsd_v": ("vdd", "xdut.xdac.vbgd"),
    "vloc_drop_v": ("xdut.vloc", "xdut.vsense"),
}


class RatioError(Exception):
    pass


def devices(cells, cell, kind, gate, channel):
    """Instance names of every MOS in cell with this gate and these two channel nets.

    A resistive extraction names the pieces of a net NET__..., and a piece counts as its net.
    """
    if cell not in cells:
        raise RatioError(f"no subcircuit {cell} in the netlist")
    model = f"sg13_lv_{kind}"
    found = []
    for fields in cells[cell]["lines"]:
        nodes = [field for field in fields[1:] if "=" not in field]
        if fields[0][0].lower() != "x" or not nodes or nodes[-1] != model or len(nodes) != 5:
            continue
        drain, gate_net, source = (node.split("__")[0] for node in nodes[:3])
        if gate_net == gate and {drain, source} == channel:
            found.append(fields[0].lower())
    if not found:
        raise RatioError(f"{cell}: no {model} with gate {gate} between {' and '.join(sorted(channel))}")
    return found


def top_net(top, instance, cell_ports, node):
    """Net of the test bench that a node of a child cell of bonra_lna lies on."""
    if node not in cell_ports:
        return f"xdut.{instance}.{node}"
    line = next((fields for fields in top["lines"] if fields[0].lower() == instance), None)
    if line is None:
        raise RatioError(f"bonra_lna has no instance {instance}")
    net = line[1 + cell_ports.index(node)]
    if net in top["ports"]:
        net = DUT_LINE.split()[1 + top["ports"].index(net)]
        return net
    return f"xdut.{net}"


def header_fingers(cells, top):
    """Source and drain nets of every finger of the header, as the bench names them."""
    cell, instance, kind, gate, source, drain = HEADER
    names = devices(cells, cell, kind, gate, {source, drain})
    fingers = []
    for fields in cells[cell]["lines"]:
        if fields[0].lower() not in names:
            continue
        nodes = [field for field in fields[1:] if "=" not in field][:3]
        ends = {node.split("__")[0]: node for node in (nodes[0], nodes[2])}
        fingers.append(tuple(top_net(top, instance, cells[cell]["ports"], ends[net])
                             for net in (source, drain)))
    return fingers


def probes(cells):
    """Current probe of every finger of each stage's main device and replica."""
    found = {}
    for stage, pair in STAGES.items():
        for role, (cell, kind, gate, channel) in zip(("main", "replica"), pair):
            path = INSTANCES[cell]
            found[stage, role] = [f"@n.{path}.{name}.nsg13_lv_{kind}[ids]"
                                  for name in devices(cells, cell, kind, gate, channel)]
    return found


def read_values(log, names):
    """Values printed by ngspice as 'name = value' for every name."""
    values = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)} = ([-+0-9.eE]+)\s*$", log, re.M)
        if not match:
            raise RatioError(f"no value printed for {name}")
        values[name] = float(match.group(1))
    return values


def figures(found, values, fingers=()):
    """Ratios of the summed finger currents, the headroom differences and the header's Vsd."""
    results = {}
    for stage in STAGES:
        main = sum(abs(values[name]) for name in found[stage, "main"])
        replica = sum(abs(values[name]) for name in found[stage, "replica"])
        if replica == 0:
            raise RatioError(f"{stage}: the replica draws no current")
        results[f"{stage}_main_ma"] = main * 1e3
        results[f"{stage}_replica_ma"] = replica * 1e3
        results[f"{stage}_ratio"] = main / replica
    for name, (high, low) in HEADROOM.items():
        results[name] = values[f"v({high})"] - (0.0 if low == "0" else values[f"v({low})"])
    if fingers:
        results["header_vsd_v"] = min(voltage(values, source) - voltage(values, drain)
                                      for source, drain in fingers)
    return results


def voltage(values, net):
    return 0.0 if net == "0" else values[f"v({net})"]


def nets_of(fingers):
    return sorted({net for pair in list(HEADROOM.values()) + list(fingers)
                   for net in pair if net != "0"})


def deck(header, netlist, top, board, found, fingers):
    currents = [name for names in found.values() for name in names]
    nets = nets_of(fingers)
    prints = "\n".join(f"print {name}" for name in currents + [f"v({net})" for net in nets])
    return (f"* bonra replica ratios\n.include {header}\n.include {netlist}\n{top}\n{board}\n"
            f"{DUT_LINE}\nvsup vsup 0 dc {{vdd}}\nrsource port1 0 50\ncblock1 port1 rfin 100p\n"
            f"cpad rfin 0 150f\n{NEWTON}\n.control\nset num_threads=1\nop\n{prints}\n.endc\n.end\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bonra.ratios",
                                     description="Print the stages' main-to-replica current ratios.")
    parser.parse_args(argv)
    try:
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise RatioError(f"{' '.join(missing)} not set, run it as a signoff command bench")
        folder, header, netlist = (os.environ[name] for name in names)
        with open(netlist) as handle:
            cells = subcircuits(handle.read())
        with open(BOARD) as handle:
            board = handle.read()
        found = probes(cells)
        top_text = top_cell(TOP_NETLIST)
        fingers = header_fingers(cells, subcircuits(top_text)["bonra_lna"])
        with open(os.path.join(folder, "ratios.sp"), "w") as handle:
            handle.write(deck(header, netlist, top_text, board, found, fingers))
        print("ratios: simulating the operating point", flush=True)
        result = subprocess.run(["ngspice", "-b", "ratios.sp"], cwd=folder,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        with open(os.path.join(folder, "ratios.log"), "w") as handle:
            handle.write(log)
        if result.returncode != 0 or re.search(r"\berror\b", log, re.I):
            raise RatioError("ngspice failed, see ratios.log")
        wanted = [name for names in found.values() for name in names]
        wanted += [f"v({net})" for net in nets_of(fingers)]
        results = figures(found, read_values(log, wanted), fingers)
    except (RatioError, ModelError, OSError) as error:
        print(f"ratios: error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
