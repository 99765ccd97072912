#!/usr/bin/env python3
"""Schematic generator

Types out an xschem schematic and its symbol from a block description
(xschem/src/NAME.txt). Every device pin is tied to a net label, so the
schematic has no wires and reads as a labelled device list.
"""
import os
import re
import sys

KIT_SYMBOLS = "sky130A/libs.tech/xschem/sky130_fd_pr"
XSCHEM_DEVICES = "/usr/local/share/xschem/xschem_library/devices"

FET_DEFAULTS = {
    "nf": "1", "mult": "1",
    "ad": "\"'int((nf+1)/2) * W/nf * 0.29'\"",
    "pd": "\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"",
    "as": "\"'int((nf+2)/2) * W/nf * 0.29'\"",
    "ps": "\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"",
    "nrd": "\"'0.29 / W'\"", "nrs": "\"'0.29 / W'\"",
    "sa": "0", "sb": "0", "sd": "0", "spiceprefix": "X",
}
PORT_DIRS = {"in": "ipin", "out": "opin", "inout": "iopin"}


class DescriptionError(Exception):
    pass


def symbol_path(kind):
    if "/" in kind:
        lib, name = kind.split("/", 1)
    else:
        lib, name = "sky130_fd_pr", kind
    if lib == "sky130_fd_pr":
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise DescriptionError("PDK_ROOT is not set")
        return f"sky130_fd_pr/{name}.sym", os.path.join(root, KIT_SYMBOLS, name + ".sym")
    if lib == "devices":
        return f"devices/{name}.sym", os.path.join(XSCHEM_DEVICES, name + ".sym")
    raise DescriptionError(f"unknown symbol library {lib!r}")


def symbol_pins(path):
    """Pin names and centres of an xschem symbol, from its pin boxes."""
    if not os.path.isfile(path):
        raise DescriptionError(f"symbol {path} not found")
    pins = {}
    for line in open(path):
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)", line)
        if not match:
            continue
        name = re.search(r"name=(\S+)", match.group(5))
        if name:
            x1, y1, x2, y2 = (float(v) for v in match.groups()[:4])
            pins[name.group(1).rstrip("}")] = ((x1 + x2) / 2, (y1 + y2) / 2)
    if not pins:
        raise DescriptionError(f"symbol {path} has no pins")
    return pins


def parse(path):
    """Read a block description: title, ports, devices with pins, values and reasons."""
    block = {"title": None, "ports": [], "devices": [], "groups": {}}
    group = None
    for number, raw in enumerate(open(path), 1):
        line = raw.rstrip("\n")
        where = f"{path}:{number}"
        if not line.strip():
            continue
        if line.startswith("##"):
            group = line[2:].strip()
            continue
        if line.startswith("#"):
            continue
        text, _, reason = line.partition("|")
        words = text.split()
        if words[0] == "title":
            block["title"] = " ".join(words[1:])
        elif words[0] == "port":
            if len(words) != 3 or words[2] not in PORT_DIRS:
                raise DescriptionError(f"{where}: port needs a name and one of {sorted(PORT_DIRS)}")
            block["ports"].append((words[1], words[2]))
        else:
            if len(words) < 3:
                raise DescriptionError(f"{where}: a device needs a name, a kind and its pins")
            name, kind = words[0], words[1]
            fields = {}
            for word in words[2:]:
                if "=" not in word:
                    raise DescriptionError(f"{where}: {word!r} is not KEY=VALUE")
                key, value = word.split("=", 1)
                fields[key] = value
            if not reason.strip():
                raise DescriptionError(f"{where}: device {name} has no reason")
            # expand NAME[a:b] into separate instances, {i} in a field takes the index
            repeat = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", name)
            if repeat:
                first, last = int(repeat.group(2)), int(repeat.group(3))
                if last < first:
                    raise DescriptionError(f"{where}: empty range in {name}")
                indices = range(first, last + 1)
            elif re.fullmatch(r"\w+", name):
                indices = [None]
            else:
                raise DescriptionError(f"{where}: bad device name {name!r}")
            for index in indices:
                instance = name if index is None else f"{repeat.group(1)}_{index}"
                values = {k: v.replace("{i}", str(index)) if index is not None else v
                          for k, v in fields.items()}
                block["devices"].append({"name": instance, "kind": kind, "fields": values,
                                         "reason": reason.strip(), "group": group,
                                         "where": where})
    if not block["title"] or not block["ports"] or not block["devices"]:
        raise DescriptionError(f"{path}: needs a title, ports and devices")
    names = [d["name"] for d in block["devices"]]
    if len(set(names)) != len(names):
        raise DescriptionError(f"{path}: repeated device name")
    return block


def device_text(device, x, y, nets_used):
    sym_ref, sym_file = symbol_path(device["kind"])
    pins = symbol_pins(sym_file)
    fields = dict(device["fields"])
    connections = {}
    for pin in pins:
        if pin not in fields:
            raise DescriptionError(f"{device['where']}: pin {pin} of {device['kind']} is not connected")
        connections[pin] = fields.pop(pin)
    for key in ("m", "mult"):
        if fields.get(key, "1") != "1":
            raise DescriptionError(f"{device['where']}: {key} is not allowed, repeat the instance")
    attributes = {"name": device["name"]}
    if device["kind"].startswith(("nfet", "pfet")):
        attributes.update(FET_DEFAULTS)
        attributes["model"] = device["kind"]
    elif device["kind"].startswith(("cap_mim", "res_")):
        attributes.update({"model": device["kind"], "spiceprefix": "X", "mult": "1", "MF": "1"})
    attributes.update(fields)
    body = " ".join(f"{k}={v}" for k, v in attributes.items())
    lines = [f"C {{{sym_ref}}} {x} {y} 0 0 {{{body}}}"]
    for index, (pin, (px, py)) in enumerate(pins.items()):
        net = connections[pin]
        nets_used.add(net)
        flip = 1 if px > 0 else 0
        lines.append(f"C {{devices/lab_pin.sym}} {x + px:g} {y + py:g} 0 {flip} "
                     f"{{name=l_{device['name']}_{index} sig_type=std_logic lab={net}}}")
    reason = device["reason"].replace("{", "(").replace("}", ")")
    lines.append(f"T {{{reason}}} {x + 90} {y - 10} 0 0 0.2 0.2 {{}}")
    return lines


def schematic(block, source):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{{block['title']} (generated by tools/schgen.py from {source})}} "
                 f"0 -160 0 0 0.4 0.4 {{}}")
    nets_used = set()
    for index, (port, direction) in enumerate(block["ports"]):
        lines.append(f"C {{devices/{PORT_DIRS[direction]}.sym}} -300 {index * 20} 0 0 "
                     f"{{name=p{index} lab={port}}}")
    row, column, group = 0, 0, object()
    for device in block["devices"]:
        if device["group"] != group:
            group = device["group"]
            if column or row:
                row += 1
            column = 0
            if group:
                lines.append(f"T {{{group}}} 0 {row * 160 - 70} 0 0 0.3 0.3 {{}}")
        lines.extend(device_text(device, column * 700, row * 160, nets_used))
        column += 1
        if column == 3:
            column, row = 0, row + 1
    for port, _ in block["ports"]:
        if port not in nets_used:
            raise DescriptionError(f"port {port} reaches no device")
    return "\n".join(lines) + "\n"


def symbol(block):
    ports = block["ports"]
    left = [p for p in ports if p[1] == "in"]
    right = [p for p in ports if p[1] != "in"]
    height = max(len(left), len(right)) * 20 + 20
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}",
             "V {}", "S {}", "E {}",
             f"L 4 -80 -20 80 -20 {{}}", f"L 4 -80 {height - 20} 80 {height - 20} {{}}",
             f"L 4 -80 -20 -80 {height - 20} {{}}", f"L 4 80 -20 80 {height - 20} {{}}",
             "T {@symname} 0 -40 0 0 0.25 0.25 {hcenter=true}",
             "T {@name} 0 " + str(height - 15) + " 0 0 0.2 0.2 {hcenter=true}"]
    position = {}
    for index, (name, _) in enumerate(left):
        position[name] = (-100, index * 20)
    for index, (name, _) in enumerate(right):
        position[name] = (100, index * 20)
    # pins in port order, which sets the subcircuit's port order
    for name, direction in ports:
        x, y = position[name]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
        inner = -80 if x < 0 else 80
        lines.append(f"L 7 {x} {y} {inner} {y} {{}}")
        anchor = (inner + 5, 0) if x < 0 else (inner - 5, 1)
        lines.append(f"T {{{name}}} {anchor[0]} {y - 6} 0 {anchor[1]} 0.15 0.15 {{}}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: schgen.py DESCRIPTION OUTDIR")
    source, outdir = argv[1], argv[2]
    if not os.path.isfile(source):
        sys.exit(f"schgen: {source} not found")
    name = os.path.splitext(os.path.basename(source))[0]
    try:
        block = parse(source)
        sch = schematic(block, source)
        sym = symbol(block)
    except DescriptionError as error:
        sys.exit(f"schgen: {error}")
    with open(os.path.join(outdir, name + ".sch"), "w") as handle:
        handle.write(sch)
    with open(os.path.join(outdir, name + ".sym"), "w") as handle:
        handle.write(sym)
    print(f"schgen: {name}: {len(block['devices'])} devices, {len(block['ports'])} ports")


if __name__ == "__main__":
    main(sys.argv)
