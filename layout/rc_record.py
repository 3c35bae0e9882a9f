"""Wire resistance of the drawn core from its rc extraction.

Run by signoff as the command of bench rc in layout/pha_hgcore_rc.toml. It
simulates the operating point of the extracted core in the high-gain loop at
the corner given, and prints the resistance of the signal paths and the drop
from each supply port to the devices as "name = number".
"""
import collections
import os
import subprocess
import sys

import numpy

Device = collections.namedtuple("Device", "name nodes model values")


def parse_netlist(text):
    """Wire resistors and devices of the extracted subcircuit."""
    resistors = []
    devices = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".", "+")):
            continue
        kind = fields[0][0].upper()
        if kind == "R":
            if len(fields) != 4:
                raise ValueError(f"line {number}: a resistor needs two nodes and a value")
            value = float(fields[3])
            if not value > 0:
                raise ValueError(f"line {number}: resistance {value} is not positive")
            resistors.append((fields[1], fields[2], value))
        elif kind == "X":
            values = dict(field.split("=", 1) for field in fields if "=" in field)
            positional = [field for field in fields[1:] if "=" not in field]
            if len(positional) < 3:
                raise ValueError(f"line {number}: a device needs nodes and a model")
            devices.append(Device(fields[0], positional[:-1], positional[-1], values))
        elif kind == "C":
            continue
        else:
            raise ValueError(f"line {number}: unknown element {fields[0]}")
    if not resistors:
        raise ValueError("no wire resistor in the netlist")
    return resistors, devices


def net_of(node):
    return node.split("__", 1)[0]


class Network:
    """Conductance matrix of one net's wires, grounded at one node."""

    def __init__(self, resistors, net, ground):
        pieces = [(a, b, r) for a, b, r in resistors if net_of(a) == net and net_of(b) == net]
        nodes = sorted({a for a, _, _ in pieces} | {b for _, b, _ in pieces})
        if ground not in nodes:
            raise ValueError(f"{ground} is not a node of net {net}")
        self.index = {node: place for place, node in enumerate(n for n in nodes if n != ground)}
        self.ground = ground
        size = len(self.index)
        matrix = numpy.zeros((size, size))
        for a, b, r in pieces:
            g = 1.0 / r
            for node, other in ((a, b), (b, a)):
                if node == ground:
                    continue
                i = self.index[node]
                matrix[i, i] += g
                if other != ground:
                    matrix[i, self.index[other]] -= g
        self.inverse = numpy.linalg.inv(matrix)

    def potential(self, currents):
        vector = numpy.zeros(len(self.index))
        for node, current in currents.items():
            if node != self.ground:
                vector[self.index[node]] += current
        return self.inverse @ vector

    def voltage(self, solution, node):
        return 0.0 if node == self.ground else solution[self.index[node]]

    def two_point(self, node):
        """Resistance from the grounded node to one node."""
        return 0.0 if node == self.ground else self.inverse[self.index[node], self.index[node]]


def effective_resistance(resistors, net, sources, sinks):
    """Series resistance of a net between two groups of terminals.

    One ampere enters evenly at the sources and leaves evenly at the sinks;
    the result is the power it dissipates in the wires, which is also the
    mean source voltage less the mean sink voltage.
    """
    network = Network(resistors, net, sinks[0])
    currents = collections.Counter()
    for node in sources:
        currents[node] += 1.0 / len(sources)
    for node in sinks:
        currents[node] -= 1.0 / len(sinks)
    solution = network.potential(currents)
    high = sum(network.voltage(solution, node) for node in sources) / len(sources)
    low = sum(network.voltage(solution, node) for node in sinks) / len(sinks)
    return high - low


def size(device, key):
    text = device.values[key].lower().replace("u", "e-6").replace("m", "e-3")
    return round(float(text) * 1e6, 3)


def select(devices, model, w, l):
    return [d for d in devices if d.model == model and size(d, "w") == w and size(d, "l") == l]


def terminals(devices, position, net):
    return [d.nodes[position] for d in devices if net_of(d.nodes[position]) == net]


def channel_terminals(devices, net):
    nodes = []
    for device in devices:
        nodes += [node for node in (device.nodes[0], device.nodes[2]) if net_of(node) == net]
    return nodes


def paths(resistors, devices):
    """Resistance of the signal paths, in ohms."""
    figures = {}
    pmos, nmos = "sg13_hv_pmos", "sg13_hv_nmos"

    # common end of the split array to the vgh star (the port's label)
    units = [d for d in select(devices, "rhigh", 3.5, 104.8)
             if {net_of(n) for n in d.nodes[:2]} == {"mh", "vgh"}]
    heads = [n for d in units for n in d.nodes[:2] if net_of(n) == "vgh"]
    figures["r_common_end_ohm"] = effective_resistance(resistors, "vgh", heads, ["vgh"])
    star = Network(resistors, "vgh", "vgh")
    # the input pairs' fingers, 25 um in both as layout/pha_hgcore.tcl draws them
    for side, model, w, l in (("p", pmos, 25.0, 0.5), ("n", nmos, 25.0, 1.0)):
        gates = terminals(select(devices, model, w, l), 1, "vgh")
        figures[f"r_gate_{side}_ohm"] = effective_resistance(resistors, "vgh", ["vgh"], gates)
        spread = [star.two_point(node) for node in gates]
        figures[f"r_star_gate_{side}_mean_ohm"] = sum(spread) / len(spread)
        figures[f"r_star_gate_{side}_max_ohm"] = max(spread)

    # input capacitor: rppd ends to the gates of the capacitor units
    ends = terminals(select(devices, "rppd", 2.5, 1.5), 1, "cin")
    gates = terminals(select(devices, nmos, 20.0, 10.0), 1, "cin")
    figures["r_cin_ohm"] = effective_resistance(resistors, "cin", ends, gates)

    # tails to the sources of the pairs
    tail = channel_terminals([d for d in select(devices, pmos, 20.0, 1.0) if net_of(d.nodes[1]) == "vbpt"], "sp")
    pair = channel_terminals([d for d in select(devices, pmos, 25.0, 0.5) if net_of(d.nodes[1]) != "sp"], "sp")
    figures["r_sp_ohm"] = effective_resistance(resistors, "sp", tail, pair)
    tail = channel_terminals([d for d in select(devices, nmos, 5.0, 1.0) if net_of(d.nodes[1]) == "nb"], "sn")
    pair = channel_terminals([d for d in select(devices, nmos, 25.0, 1.0) if net_of(d.nodes[1]) != "sn"], "sn")
    figures["r_sn_ohm"] = effective_resistance(resistors, "sn", tail, pair)
    return figures


def read_raw(path):
    """Node voltages of an ascii raw file of one operating point."""
    lines = open(path).read().splitlines()
    names = []
    values = []
    part = None
    for line in lines:
        if line.startswith("Variables:"):
            part = "variables"
        elif line.startswith("Values:"):
            part = "values"
        elif part == "variables" and line.strip():
            names.append(line.split()[1])
        elif part == "values" and line.strip():
            fields = line.split()
            values.append(float(fields[-1]))
    if len(values) != len(names):
        raise ValueError(f"{path}: {len(names)} variables and {len(values)} values")
    return dict(zip(names, values))


def drops(devices, voltages, instance):
    """Largest drop from each supply port to a transistor's channel end, in mV."""
    figures = {}
    worst = {}
    for supply, port in (("vdd", "v(vdd)"), ("vss", None)):
        reference = voltages[port] if port else 0.0
        largest = (0.0, "")
        for device in devices:
            if not device.model.startswith("sg13_hv"):
                continue
            for node in (device.nodes[0], device.nodes[2]):
                if net_of(node) != supply:
                    continue
                key = f"v({instance}.{node})"
                drop = abs(reference - voltages[key]) * 1e3
                if drop > largest[0]:
                    largest = (drop, f"{device.model} w={device.values['w']} l={device.values['l']}")
        figures[f"drop_{supply}_max_mv"] = largest[0]
        worst[supply] = largest[1]
    return figures, worst


DECK = """pha_hgcore rc extraction, operating point
.include {header}
.include {netlist}
.include {root}/spice/pha_bias.spice
.include {root}/spice/pha_vref.spice
.include {root}/spice/pha_buf.spice
.include {root}/spice/pha_gain.spice
.include {root}/spice/pha_csa_lg.spice
.include {root}/benches/stability_hg.inc
.options method=gear reltol=1e-4

.control
set num_threads=1
op
set filetype=ascii
write {raw} all
.endc
.end
"""


def main():
    folder = os.environ["SIGNOFF_DIR"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    text = open(netlist).read()
    core = text[text.index(".subckt pha_hgcore"):]
    core = core[:core.index(".ends")]
    resistors, devices = parse_netlist(core)
    figures = paths(resistors, devices)

    deck = os.path.join(folder, "op.sp")
    raw = os.path.join(folder, "op.raw")
    with open(deck, "w") as handle:
        handle.write(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=netlist,
                                 root=os.getcwd(), raw=raw))
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    open(os.path.join(folder, "op.log"), "w").write(run.stdout + run.stderr)
    if run.returncode != 0 or not os.path.exists(raw):
        sys.exit("ngspice failed on the operating point; see op.log")
    supply, worst = drops(devices, read_raw(raw), "xhg")
    figures.update(supply)

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    for name, device in worst.items():
        print(f"worst {name} device: {device}")


if __name__ == "__main__":
    main()
