"""Magic's netlist of a drawn block with its parallel MOS fingers merged.

Fingers of one model with equal l, gate, bulk and pair of source and drain
nets become one device with w, ng and the junction areas and perimeters
summed. Where the schematic repeats such a device (an array of gate
capacitors), the fingers are shared out equally among that many devices, as
the layout draws them: the kit's MOS model gives each instance its own gate
resistance, so one device of 400 fingers would put 35 ohm where 40 devices put
0.9. Resistors, MIM capacitors and every wiring capacitor are kept, and the
subcircuit takes the schematic's name and port order.
"""
import re
import sys
from collections import defaultdict

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.I)
MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED = ("w", "ad", "as", "pd", "ps")

# terminal names of the kit's generators, in the order of the device's nodes
TERMINALS = {"d": 0, "g": 1, "s": 2, "b": 3, "r1": 0, "r2": 1, "r3": 2, "c1": 0, "c2": 1}


class NetlistError(Exception):
    pass


def number(text):
    found = NUMBER.fullmatch(text.strip())
    if not found:
        raise NetlistError(f"not a number: {text!r}")
    value = float(found[1])
    return value * SCALE[found[2].lower()] if found[2] else value


def cards(text):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = re.split(r";|\s\$", line)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError("a continuation line opens the file")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def subcircuit(text, name=None):
    """(name, ports, element cards) of the first subcircuit, or of the one named."""
    inside, found = None, None
    for card in cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {inside[0]}")
            if len(words) < 3:
                raise NetlistError(f"subcircuit line without ports: {card!r}")
            inside = (words[1], words[2:], [])
        elif keyword == ".ends":
            if inside is None:
                raise NetlistError(".ends without a subcircuit")
            if name is None or inside[0].lower() == name.lower():
                found = found or inside
            inside = None
        elif keyword.startswith("."):
            continue
        elif inside is not None:
            inside[2].append(words)
    if inside is not None:
        raise NetlistError(f"subcircuit {inside[0]} has no .ends")
    if found is None:
        raise NetlistError("no subcircuit" + (f" named {name}" if name else ""))
    return found


def device(words):
    """(name, nodes, model, parameters) of an X or M card."""
    parameters, rest = {}, []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
        elif parameters:
            raise NetlistError(f"a node follows the parameters of {words[0]}")
        else:
            rest.append(word)
    if len(rest) < 2:
        raise NetlistError(f"device {words[0]} has no model")
    return words[0], rest[:-1], rest[-1].lower(), parameters


def read_magic(text):
    name, ports, elements = subcircuit(text)
    devices, capacitors = [], []
    for words in elements:
        kind = words[0][0].upper()
        if kind in "XM":
            found = device(words)
            if found[2] in MOS and len(found[1]) != 4:
                raise NetlistError(f"{words[0]} is a MOS with {len(found[1])} nodes")
            devices.append(found)
        elif kind == "C":
            if len(words) != 4:
                raise NetlistError(f"capacitor card {' '.join(words)!r} is not C a b value")
            capacitors.append((words[1], words[2], number(words[3])))
        else:
            raise NetlistError(f"unexpected card in Magic's netlist: {' '.join(words)!r}")
    if not devices:
        raise NetlistError("Magic's netlist holds no device")
    return name, ports, devices, capacitors


def schematic_nets(elements):
    """{lower-case device name: its nodes} of the schematic's subcircuit."""
    nets = {}
    for words in elements:
        if words[0][0].upper() in "XMRC":
            nodes = device(words)[1] if words[0][0].upper() in "XM" else words[1:3]
            nets[words[0].lower()] = nodes
    return nets


def schematic_repeats(elements):
    """{(model, gate, bulk, drain and source, l): [(w, ng) of each instance]}."""
    repeats = defaultdict(list)
    for words in elements:
        if words[0][0].upper() not in "XM":
            continue
        _, nodes, model, parameters = device(words)
        if model not in MOS or len(nodes) != 4:
            continue
        drain, gate, source, bulk = (node.lower() for node in nodes)
        length = round(number(parameters.get("l", "0")) * 1e9)
        repeats[(model, gate, bulk, frozenset((drain, source)), length)].append(
            (number(parameters.get("w", "0")), int(round(number(parameters.get("ng", "1"))))))
    return repeats


def plain(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_").lower()


def renamed(node, schematic):
    """The schematic's name of a net that Magic named by a generator cell's terminal.

    Magic names an unlabelled net inst/TERM, inst/TERMn (finger n) or
    inst/TERM_k (unit k of an array cell); the layout's instances carry the
    schematic's device names, and an array cell the stem of its units' names.
    """
    found = re.fullmatch(r"([a-z]\w*)/([a-z]+\d?)\d*(?:_\d+)?", node, re.I)
    if not found:
        return None
    instance, terminal = found[1].lower(), found[2].lower()
    if terminal not in TERMINALS and terminal.rstrip("0123456789") in TERMINALS:
        terminal = terminal.rstrip("0123456789")
    if terminal not in TERMINALS:
        return None
    index = TERMINALS[terminal]
    units = [schematic[instance]] if instance in schematic else [
        nodes for name, nodes in schematic.items() if re.fullmatch(re.escape(instance) + r"\d+", name)]
    nets = {nodes[index] for nodes in units if index < len(nodes)}
    return nets.pop().lower() if len(nets) == 1 and len(units) > 0 else None


def names(nodes, ports, schematic):
    """{Magic's net: name in the merged netlist}, one name to a net."""
    table = {}
    for node in nodes:
        if node in ports or node == "0":
            table[node] = node
        else:
            table[node] = renamed(node, schematic) or "n_" + plain(node)
    owners = defaultdict(list)
    for node, name in table.items():
        owners[name.lower()].append(node)
    clashes = {name: each for name, each in owners.items() if len(each) > 1}
    if clashes:
        raise NetlistError("nets that would share a name: " + "; ".join(
            f"{name} from {', '.join(sorted(each))}" for name, each in sorted(clashes.items())))
    return table


def merged(devices, repeats=None):
    """MOS fingers joined into devices, shared out over the schematic's repeats;
    other devices unchanged."""
    groups, order = {}, []
    for name, nodes, model, parameters in devices:
        if model not in MOS:
            order.append((name, nodes, model, parameters))
            continue
        if number(parameters.get("m", "1")) != 1:
            raise NetlistError(f"{name} has m={parameters['m']}")
        drain, gate, source, bulk = nodes
        others = tuple(sorted((key, value) for key, value in parameters.items()
                              if key not in SUMMED + ("ng", "m")))
        key = (model, gate, bulk, frozenset((drain, source)), others)
        if key not in groups:
            groups[key] = {"name": name, "nodes": [drain, gate, source, bulk], "model": model,
                           "others": dict(others), "ng": 0, **{each: 0.0 for each in SUMMED}}
            order.append(groups[key])
        group = groups[key]
        flipped = drain != source and drain != group["nodes"][0]
        for each in SUMMED:
            side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(each, each) if flipped else each
            group[side] += number(parameters.get(each, "0"))
        group["ng"] += int(round(number(parameters.get("ng", "1"))))
    result = []
    for entry in order:
        if isinstance(entry, tuple):
            result.append(entry)
            continue
        drain, gate, source, bulk = (node.lower() for node in entry["nodes"])
        length = round(number(entry["others"].get("l", "0")) * 1e9)
        copies = (repeats or {}).get((entry["model"], gate, bulk, frozenset((drain, source)), length), [])
        count = len(copies) if len(copies) > 1 else 1
        if count > 1:
            if len(set(copies)) != 1:
                raise NetlistError(f"{entry['name']}: the schematic's {count} devices on its nets differ in size")
            if entry["ng"] % count:
                raise NetlistError(f"{entry['name']}: {entry['ng']} fingers do not share out over {count} devices")
        for _ in range(count):
            parameters = {each: f"{entry[each] / count:.9g}" for each in ("w", "ad", "as", "pd", "ps")}
            parameters["ng"] = str(entry["ng"] // count)
            parameters.update(entry["others"])
            result.append((entry["name"], entry["nodes"], entry["model"], parameters))
    return result


def floating_removed(capacitors, kept):
    """Capacitors with each net that touches nothing else folded into the rest.

    A net of capacitors alone (the body of a resistor under its heads) has no
    dc path, which leaves ngspice's operating point singular. A star of
    capacitors is replaced exactly by the mesh c_i c_j / sum(c) between its
    other ends.
    """
    links = defaultdict(lambda: defaultdict(float))
    for a, b, farads in capacitors:
        if a != b and farads > 0:
            links[a][b] += farads
            links[b][a] += farads
    for node in sorted(set(links) - kept):
        around = links.pop(node)
        total = sum(around.values())
        ends = sorted(around)
        for other in ends:
            del links[other][node]
        for i, a in enumerate(ends):
            for b in ends[i + 1:]:
                extra = around[a] * around[b] / total
                links[a][b] += extra
                links[b][a] += extra
    return [(a, b, links[a][b]) for a in sorted(links) for b in sorted(links[a]) if a < b]


def merge(magic_text, schematic_text):
    _, magic_ports, devices, capacitors = read_magic(magic_text)
    name, ports, elements = subcircuit(schematic_text)
    if sorted(p.lower() for p in magic_ports) != sorted(p.lower() for p in ports):
        raise NetlistError(f"Magic's ports {magic_ports} are not the schematic's {ports}")
    schematic = schematic_nets(elements)
    nodes = {node for _, each, _, _ in devices for node in each} | {n for a, b, _ in capacitors for n in (a, b)}
    table = names(sorted(nodes), set(magic_ports), schematic)
    devices = [(d, [table[n] for n in each], model, parameters) for d, each, model, parameters in devices]
    capacitors = [(table[a], table[b], farads) for a, b, farads in capacitors]
    joined = merged(devices, schematic_repeats(elements))
    on_devices = {node for _, each, _, _ in joined for node in each} | set(magic_ports)
    kept = floating_removed(capacitors, on_devices)

    lines = [f"* {name}: Magic's extraction, parallel fingers merged by layout/merge_fingers.py",
             f".subckt {name} {' '.join(ports)}"]
    for count, (_, each, model, parameters) in enumerate(joined):
        words = " ".join(f"{key}={value}" for key, value in parameters.items())
        lines.append(f"X{count} {' '.join(each)} {model} {words}")
    for count, (a, b, farads) in enumerate(kept):
        lines.append(f"C{count} {a} {b} {farads:.6g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", len(devices), len(joined), sum(f for *_, f in capacitors), sum(f for *_, f in kept)


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: merge_fingers.py MAGIC_NETLIST SCHEMATIC OUTPUT")
    magic, schematic, output = argv[1:]
    try:
        with open(magic) as stream:
            magic_text = stream.read()
        with open(schematic) as stream:
            schematic_text = stream.read()
        text, before, after, farads_in, farads_out = merge(magic_text, schematic_text)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    with open(output, "w") as stream:
        stream.write(text)
    print(f"{before} devices merged into {after}; wiring capacitance {farads_in * 1e12:.3f} pF, "
          f"{farads_out * 1e12:.3f} pF once floating nets are folded in")


if __name__ == "__main__":
    main(sys.argv)
