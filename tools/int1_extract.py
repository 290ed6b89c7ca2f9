#!/usr/bin/env python3
"""int1's extracted netlist with parallel fingers merged, from Magic's two netlists of one
extraction (layout/int1_extract.tcl), named as in the schematic that LVS matches.

Usage: int1_extract.py FINGERS MERGED SCHEMATIC OUT"""
import re
import sys
from collections import Counter, defaultdict
from pathlib import Path

CELL = "int1"
MOS = re.compile(r"sg13_(hv|lv)_[np]mos")
SCALE = {"": 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
JUNCTIONS = ("ad", "as", "pd", "ps")


class ExtractError(Exception):
    pass


def number(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa]?)", text.lower())
    if not found:
        raise ExtractError(f"not a number: {text}")
    return float(found.group(1)) * SCALE[found.group(2)]


class Element:
    def __init__(self, words):
        self.name = words[0]
        values = [word for word in words[1:] if "=" in word]
        plain = [word for word in words[1:] if "=" not in word]
        self.params = {}
        for word in values:
            key, value = word.split("=", 1)
            self.params[key.lower()] = value
        if self.name[0] in "Xx":
            self.nodes, self.model = plain[:-1], plain[-1]
        else:
            self.nodes, self.model = plain[:2], ""
            self.value = number(plain[2])

    @property
    def mos(self):
        return bool(MOS.fullmatch(self.model))

    @property
    def count(self):
        return int(round(number(self.params.get("m", "1"))))

    def key(self):
        """Parallel fingers share this key: drain and source are interchangeable."""
        drain, gate, source, body = self.nodes
        return (self.model, self.params["w"], self.params["l"], gate, body, frozenset((drain, source)))


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def read_magic(path):
    """(ports, elements) of the one .subckt that Magic writes."""
    ports, elements, inside = None, [], False
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports, inside = words[2:], True
        elif head == ".ends":
            inside = False
        elif inside and head[0] in "xc":
            elements.append(Element(words))
        elif inside:
            raise ExtractError(f"{path}: unexpected line '{line[:60]}'")
    if ports is None:
        raise ExtractError(f"{path} holds no .subckt")
    return ports, elements


# SCHEMATIC NETS
def read_schematic(path):
    """{name: (ports, lines)} of every .subckt in the file."""
    circuits, current = {}, None
    for line in logical_lines(Path(path).read_text()):
        words = line.split(";")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            circuits[current] = (words[2:], [])
        elif words[0].lower().startswith(".ends"):
            current = None
        elif current:
            circuits[current][1].append(words)
    return circuits


def flatten(circuits, name, nets, prefix, devices):
    """Append (model, nodes) of every kit device under circuit NAME; inner net n of instance
    x1 is x1_n, lower case, as signoff names the nets of its own extraction."""
    ports, lines = circuits[name]
    local = dict(zip((port.lower() for port in ports), nets))
    for words in lines:
        if words[0][0] not in "Xx":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        nodes = [local.setdefault(node.lower(), prefix + node.lower()) for node in plain[:-1]]
        model = plain[-1].lower()
        if model in circuits:
            flatten(circuits, model, nodes, f"{prefix}{words[0].lower()}_", devices)
        else:
            devices.append((model, nodes))


def roles(model, nodes):
    if MOS.fullmatch(model):
        return list(zip(("sd", "g", "sd", "b"), nodes))
    return [(f"t{n}", node) for n, node in enumerate(nodes)]


def colours(sides, ports):
    """Net colours of both netlists, refined together outward from the ports, so that nets wired
    alike share a colour. Each side is a list of (model, nodes); nets come back as (side, net)."""
    on, palette = defaultdict(list), {}
    for side, devices in enumerate(sides):
        # Parallel devices count once, since only one side may have merged them.
        unique = {(model, tuple(sorted((role, (side, net)) for role, net in roles(model, nodes))))
                  for model, nodes in devices if len(set(nodes)) > 1}
        for model, terminals in unique:
            for role, net in terminals:
                on[net].append((model, role, terminals))
    colour = {net: ("port", net[1].lower()) if net[1].lower() in ports else ("inner",) for net in on}
    for _ in range(len(on)):
        seen = {net: (colour[net], tuple(sorted((model, role, tuple(sorted((other_role, colour[other])
                                                                          for other_role, other in terminals)))
                                                for model, role, terminals in places)))
                for net, places in on.items()}
        new = {net: palette.setdefault(signature, len(palette)) for net, signature in seen.items()}
        if len(set(new.values())) == len(set(colour.values())):
            break
        colour = new
    return colour


def schematic_names(layout_devices, schematic, ports):
    """{Magic's net: the schematic's net} for every inner net that the wiring settles."""
    circuits = read_schematic(schematic)
    if CELL not in circuits:
        raise ExtractError(f"{schematic} holds no .subckt {CELL}")
    wanted = []
    flatten(circuits, CELL, circuits[CELL][0], "", wanted)
    lower = {port.lower() for port in ports}
    colour = colours([layout_devices, wanted], lower)
    counts = Counter(colour.values())
    meant = {colour[net]: net[1] for net in colour if net[0] == 1}
    return {net: meant[hue] for (side, net), hue in colour.items()
            if side == 0 and net.lower() not in lower and counts[hue] == 2 and hue in meant}


# JUNCTIONS
def junction_totals(fingers):
    """{finger key: (count, {node: {ad or pd as area or perimeter: total}})} over the drawn fingers."""
    totals = {}
    for element in fingers:
        if not element.mos:
            continue
        count, sums = totals.get(element.key(), (0, defaultdict(Counter)))
        drain, _, source, _ = element.nodes
        sums[drain]["area"] += number(element.params["ad"]) * element.count
        sums[drain]["perimeter"] += number(element.params["pd"]) * element.count
        sums[source]["area"] += number(element.params["as"]) * element.count
        sums[source]["perimeter"] += number(element.params["ps"]) * element.count
        totals[element.key()] = (count + element.count, sums)
    return totals


def restore_junctions(merged, totals):
    """Magic's merge keeps one finger's junctions times m, which is not what was drawn when the
    end fingers differ: give each merged device the drawn total over its fingers."""
    groups = defaultdict(list)
    for element in merged:
        if element.mos:
            groups[element.key()].append(element)
    for key, elements in groups.items():
        count, sums = totals.get(key, (0, {}))
        if sum(element.count for element in elements) != count:
            raise ExtractError(f"Magic merged {sum(e.count for e in elements)} fingers of {key[0]} "
                               f"w={key[1]} l={key[2]} on {key[3]} where {count} are drawn")
        for element in elements:
            drain, _, source, _ = element.nodes
            share = 0.5 if drain == source else 1.0
            for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                element.params[area] = f"{sums[node]['area'] * share / count:.6g}"
                element.params[perimeter] = f"{sums[node]['perimeter'] * share / count:.6g}"


def text_of(element, rename):
    nodes = " ".join(rename(node) for node in element.nodes)
    if not element.model:
        return f"{element.name} {nodes} {element.value:.6g}"
    params = dict(element.params)
    if element.mos:
        params["pre_layout"] = "0"          # the wiring is extracted, so no fringe estimate
    order = ["w", "l", "m", *JUNCTIONS]
    keys = [key for key in order if key in params] + [key for key in params if key not in order]
    return f"{element.name} {nodes} {element.model} " + " ".join(f"{key}={params[key]}" for key in keys)


def build(fingers_path, merged_path, schematic, out):
    _, fingers = read_magic(fingers_path)
    drawn_ports, merged = read_magic(merged_path)
    ports = read_schematic(schematic)[CELL][0]
    by_name = {port.lower(): port for port in drawn_ports}
    missing = [port for port in ports if port.lower() not in by_name]
    if missing:
        raise ExtractError(f"Magic's {CELL} has no port {' '.join(missing)}")

    restore_junctions(merged, junction_totals(fingers))
    devices = [element for element in merged if element.model]
    shorted = [element for element in devices if len(set(element.nodes)) == 1]
    kept = [element for element in devices if len(set(element.nodes)) > 1]
    wires = sorted((element for element in merged if not element.model and element.value > 0
                    and element.nodes[0] != element.nodes[1]), key=lambda e: (sorted(e.nodes), e.value))

    names = schematic_names([(e.model.lower(), e.nodes) for e in kept], schematic, ports)
    settled = set(names)
    taken = {port.lower() for port in ports} | {name.lower() for name in names.values()}

    def rename(node):
        if node.lower() in by_name:
            return by_name[node.lower()]
        if node not in names:
            word = re.sub(r"\W+", "_", node).strip("_")
            while word.lower() in taken:
                word += "_"
            names[node] = word
            taken.add(word.lower())
        return names[node]

    lines = [f"* {CELL}, extracted by Magic with parallel fingers merged (tools/int1_extract.py)",
             f".subckt {CELL} {' '.join(by_name[port.lower()] for port in ports)}"]
    lines += [text_of(element, rename) for element in kept]
    lines += [f"Cw{n} {rename(e.nodes[0])} {rename(e.nodes[1])} {e.value:.6g}" for n, e in enumerate(wires)]
    # Metal that only capacitors reach needs a DC path for ngspice.
    wired = {node for element in kept for node in element.nodes} | {*by_name, *by_name.values()}
    loose = sorted({node for e in wires for node in e.nodes} - wired)
    lines += [f"Rfloat{n} {rename(node)} 0 1e15" for n, node in enumerate(loose)]
    lines.append(f".ends {CELL}")

    Path(out).write_text("\n".join(lines) + "\n")
    mos = [element for element in kept if element.mos]
    print(f"{CELL}: {sum(e.mos for e in fingers)} drawn MOS fingers, {len(mos)} MOS devices after merging; "
          f"{sum(e.mos for e in shorted)} MOS and {sum(not e.mos for e in shorted)} MIM dummies dropped; "
          f"{len(wires)} capacitors of wiring ({sum(e.value for e in wires) * 1e15:.1f} fF)")
    # LVS judges a net that the wiring leaves open, so it is named after Magic's node and the
    # netlist is still written.
    unsettled = sorted({names[node] for node in names if node not in settled and node not in loose})
    if unsettled:
        print(f"{CELL}: nets not found in the schematic: {' '.join(unsettled)}")


def main():
    if len(sys.argv) != 5:
        sys.exit(__doc__.strip().splitlines()[-1])
    out = Path(sys.argv[4])
    partial = out.with_suffix(".partial")
    try:
        build(*sys.argv[1:4], partial)
    except (ExtractError, OSError, KeyError) as error:
        partial.unlink(missing_ok=True)
        sys.exit(f"int1_extract: {error}")
    partial.replace(out)


if __name__ == "__main__":
    main()
