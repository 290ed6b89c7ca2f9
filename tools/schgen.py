#!/usr/bin/env python3
"""Type out an xschem schematic and symbol from a cell source (cells/NAME.cir).

The source is a SPICE subcircuit of kit devices with the reason for each size after ';'.
Every device pin is tied to its net by a label, and each reason is placed beside its device.
"""
import re
import sys
from pathlib import Path

KIT = {
    # symbol, pin order of the SPICE line, pin offsets in the symbol
    "sg13_hv_nmos": ("sg13g2_pr/sg13_hv_nmos.sym", ["D", "G", "S", "B"],
                     {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}),
    "sg13_hv_pmos": ("sg13g2_pr/sg13_hv_pmos.sym", ["D", "G", "S", "B"],
                     {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}),
    "cap_cmim": ("sg13g2_pr/cap_cmim.sym", ["c0", "c1"], {"c0": (0, -30), "c1": (0, 30)}),
    "rppd": ("sg13g2_pr/rppd.sym", ["P", "M", "body"], {"P": (0, -30), "M": (0, 30)}),
}
PARASITIC = ("capa.sym", ["p", "m"], {"p": (0, -30), "m": (0, 30)})

COLUMN = 420
ROW = 200
PER_ROW = 6


class CellError(Exception):
    pass


def parse(text):
    ports, devices, name = None, [], None
    lines = text.splitlines()
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        body, _, reason = line.partition(";")
        words = body.split()
        if words[0].lower() == ".subckt":
            name, ports = words[1], words[2:]
            continue
        if words[0].lower() == ".ends":
            continue
        params = [w for w in words[1:] if "=" in w]
        fields = [w for w in words[1:] if "=" not in w]
        kind = words[0][0].upper()
        if kind == "X":
            model = fields[-1]
            if model not in KIT:
                raise CellError(f"line {number}: {model} is not a kit device this tool knows")
            nets = fields[:-1]
            if len(nets) != len(KIT[model][1]):
                raise CellError(f"line {number}: {model} takes {len(KIT[model][1])} nets")
        elif kind == "C":
            model, nets = None, fields[:2]
            if len(fields) != 3:
                raise CellError(f"line {number}: a parasitic capacitor is C a b value")
            params = [f"value={fields[2]}"]
        else:
            raise CellError(f"line {number}: only X (kit devices) and C (parasitics) are allowed")
        devices.append({"name": words[0], "model": model, "nets": nets,
                        "params": params, "reason": reason.strip()})
    if ports is None:
        raise CellError("no .subckt line")
    return name, ports, devices


def quote(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def schematic(name, ports, devices, source):
    out = ["v {xschem version=3.4.8RC file_version=1.3}",
           "G {}", "K {}", "V {}", "S {}", "E {}",
           f"T {{Typed out by tools/schgen.py from {source}: edit the source, then run make.}} "
           f"0 -160 0 0 0.3 0.3 {{}}"]
    for index, port in enumerate(ports):
        out.append(f"C {{iopin.sym}} {-300} {index * 40} 0 0 {{name=p{index + 1} lab={port}}}")
    for index, device in enumerate(devices):
        x = (index % PER_ROW) * COLUMN
        y = (index // PER_ROW) * ROW
        if device["model"] is None:
            symbol, pins, offsets = PARASITIC
            attributes = [f"name={device['name']}", device["params"][0], "m=1"]
        else:
            symbol, pins, offsets = KIT[device["model"]]
            attributes = [f"name={device['name'][1:] if device['name'][1:] else device['name']}",
                          f"model={device['model']}", "spiceprefix=X"] + device["params"]
            if device["model"] == "rppd":
                attributes.append(f"body={device['nets'][2]}")
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{' '.join(attributes)}}}")
        for pin, net in zip(pins, device["nets"]):
            if pin not in offsets:
                continue
            dx, dy = offsets[pin]
            flip = 1 if dx > 0 or (dx == 0 and dy > 0) else 0
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{index}_{pin} lab={net}}}")
        if device["reason"]:
            out.append(f"T {{{quote(device['reason'])}}} {x + 60} {y + 40} 0 0 0.15 0.15 {{}}")
    return "\n".join(out) + "\n"


def symbol(ports):
    height = 20 * (len(ports) + 1)
    out = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           "V {}", "S {}", "E {}",
           f"L 4 -60 0 60 0 {{}}", f"L 4 -60 {height} 60 {height} {{}}",
           f"L 4 -60 0 -60 {height} {{}}", f"L 4 60 0 60 {height} {{}}",
           "T {@symname} 0 -20 0 0 0.25 0.25 {hcenter=true}"]
    for index, port in enumerate(ports):
        y = 20 * (index + 1)
        out.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={port} dir=inout}}")
        out.append(f"L 4 -80 {y} -60 {y} {{}}")
        out.append(f"T {{{port}}} -55 {y - 6} 0 0 0.15 0.15 {{}}")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: schgen.py cells/NAME.cir xschem/")
    source = Path(argv[1])
    try:
        name, ports, devices = parse(source.read_text())
    except CellError as error:
        sys.exit(f"{source}: {error}")
    if name != source.stem:
        sys.exit(f"{source}: subcircuit {name} differs from the file's name")
    target = Path(argv[2])
    target.mkdir(parents=True, exist_ok=True)
    (target / f"{name}.sch").write_text(schematic(name, ports, devices, source.as_posix()))
    (target / f"{name}.sym").write_text(symbol(ports))


if __name__ == "__main__":
    main(sys.argv)
