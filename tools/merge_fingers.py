#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into multi-finger devices.

Magic writes one MOSFET for every finger. Fingers with the same model, length,
finger width and nets (drain and source in either order) become one device with
nf fingers, the total width, and the summed junction areas and perimeters.
Capacitors, resistors and every other kit device are written unchanged.

A finger whose drain and source are one net (a dummy, a MOS capacitor unit) gets
half of its own diffusion as its drain area, and Magic puts the whole net's
diffusion, every device's share of it included, on the source of one such
finger. Those fingers take their drain area and perimeter for the source too.

With --schematic, each merged transistor is named after the schematic device it
stands for and the leaves' inner nets get their hierarchical names (xota.cs for
xota_cs), so that a testbench can probe the stand-in as it probes the schematic.
"""

import argparse
import re
import sys

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: not a number: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse_mos(number, line):
    fields = line.split()
    where = f"line {number}"
    if len(fields) < 6:
        raise NetlistError(f"{where}: a transistor needs four nets and a model")
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for item in fields[6:]:
        key, sep, text = item.partition("=")
        if not sep or not key:
            raise NetlistError(f"{where}: not a parameter: {item!r}")
        params[key.lower()] = value(text, where)
    for key in ("w", "l") + JUNCTION:
        if key not in params:
            raise NetlistError(f"{where}: {name} has no {key}")
    if params.get("nf", 1) != 1 or params.get("m", 1) != 1:
        raise NetlistError(f"{where}: {name} is already more than one finger")
    return dict(name=name, drain=drain, gate=gate, source=source, bulk=bulk,
                model=model, params=params, line=number)


def schematic_devices(path, leaves):
    """Flatten a hand-written level one deep into (name, nets, model) per transistor."""
    subckts = {}
    top = None
    lines = logical_lines(open(path).read())
    instances = []
    for number, line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            top = fields[1]
        elif fields[0][0] in "xX" and top is not None:
            instances.append((fields[0].lower(), [f.lower() for f in fields[1:-1]], fields[-1]))
    devices = []
    for instance, nets, cell in instances:
        ports, body = None, []
        for folder in leaves:
            try:
                text = open(f"{folder}/{cell}.spice").read()
            except FileNotFoundError:
                continue
            for number, line in logical_lines(text):
                fields = line.split()
                if not fields or fields[0].startswith("*"):
                    continue
                if fields[0].lower() == ".subckt" and fields[1] == cell:
                    ports = [f.lower() for f in fields[2:]]
                elif fields[0][0] in "xX" and len(fields) > 5 and MOS.match(fields[5]):
                    body.append((fields[0].lower(), [f.lower() for f in fields[1:5]], fields[5]))
            break
        if ports is None:
            raise NetlistError(f"no subcircuit {cell} for {instance} in {', '.join(leaves)}")
        if len(ports) != len(nets):
            raise NetlistError(f"{instance} has {len(nets)} nets, {cell} has {len(ports)} ports")
        outer = dict(zip(ports, nets))
        for name, pins, model in body:
            mapped = [outer.get(pin, f"{instance}.{pin}") for pin in pins]
            devices.append((f"{instance}.{name}", mapped, model))
    return devices


def signature(model, drain, gate, source, bulk):
    return (model, min(drain, source), gate, max(drain, source), bulk)


def merge(text, reference=()):
    header, body, footer = [], [], []
    devices = {}
    order = []
    subckt = None
    for number, line in logical_lines(text):
        stripped = line.strip()
        lower = stripped.lower()
        if not stripped or stripped.startswith("*"):
            (header if subckt is None else body).append(line)
        elif lower.startswith(".subckt"):
            if subckt is not None:
                raise NetlistError(f"line {number}: a second .subckt")
            subckt = stripped
        elif lower.startswith(".ends"):
            if subckt is None:
                raise NetlistError(f"line {number}: .ends without .subckt")
            footer.append(stripped)
            break
        elif subckt is None:
            raise NetlistError(f"line {number}: outside the subcircuit: {stripped!r}")
        elif lower[0] == "x":
            fields = stripped.split()
            models = [f for f in fields[1:] if f.startswith("sky130_fd_pr__")]
            if not models:
                raise NetlistError(f"line {number}: no kit model in {fields[0]}")
            if MOS.match(models[0]) and fields.index(models[0]) == 5:
                device = parse_mos(number, stripped)
                p = device["params"]
                if device["drain"] == device["source"]:
                    p["as"], p["ps"] = p["ad"], p["pd"]
                first, second = sorted((device["drain"], device["source"]))
                flipped = first != device["drain"]
                key = (device["model"], first, device["gate"], second, device["bulk"],
                       round(device["params"]["w"], 6), round(device["params"]["l"], 6))
                if key not in devices:
                    devices[key] = dict(fingers=0, ad=0.0, as_=0.0, pd=0.0, ps=0.0)
                    order.append(key)
                    body.append(key)
                group = devices[key]
                group["fingers"] += 1
                group["ad"] += p["as"] if flipped else p["ad"]
                group["as_"] += p["ad"] if flipped else p["as"]
                group["pd"] += p["ps"] if flipped else p["pd"]
                group["ps"] += p["pd"] if flipped else p["ps"]
            else:
                body.append(stripped)
        elif lower[0] in "cr":
            if len(stripped.split()) < 4:
                raise NetlistError(f"line {number}: an element needs two nets and a value")
            body.append(stripped)
        else:
            raise NetlistError(f"line {number}: not a device this tool knows: {stripped!r}")
    if subckt is None or not footer:
        raise NetlistError("no complete .subckt in the input")

    # schematic names for the merged transistors and the leaves' inner nets
    names, nets = {}, {}
    drawn = {key[:5] for key in devices}
    for name, pins, model in reference:
        for pin in pins:
            if "." in pin:
                nets[pin.replace(".", "_", 1)] = pin
        key = signature(model, *(pin.replace(".", "_", 1) for pin in pins))
        if key in drawn and key not in names:
            names[key] = name

    out = header + [subckt]
    index = 0
    for item in body:
        if isinstance(item, tuple):
            model, drain, gate, source, bulk, width, length = item
            group = devices[item]
            fingers = group["fingers"]
            name = names.get(signature(model, drain, gate, source, bulk), f"XM{index}")
            drain, gate, source, bulk = (nets.get(net, net) for net in (drain, gate, source, bulk))
            out.append(f"{name} {drain} {gate} {source} {bulk} {model} "
                       f"ad={group['ad']:.6g} pd={group['pd']:.6g} "
                       f"as={group['as_']:.6g} ps={group['ps']:.6g} "
                       f"w={width * fingers:.6g} l={length:.6g} nf={fingers}")
            index += 1
        else:
            fields = item.split()
            if fields[0][0] in "cCrR" or fields[0][0] in "xX":
                item = " ".join(nets.get(field, field) for field in fields)
            out.append(item)
    out += footer
    return "\n".join(out) + "\n", sum(devices[k]["fingers"] for k in order), len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", help="netlist from signoff extract")
    parser.add_argument("target", help="netlist to write")
    parser.add_argument("--schematic", help="the hand-written level, for device and net names")
    parser.add_argument("--leaves", nargs="*", default=["build"], help="folders of the leaf netlists")
    args = parser.parse_args(argv)
    with open(args.source) as handle:
        text = handle.read()
    try:
        reference = schematic_devices(args.schematic, args.leaves) if args.schematic else ()
        merged, fingers, devices = merge(text, reference)
    except NetlistError as error:
        print(f"{args.source}: {error}", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write(merged)
    print(f"{args.target}: {fingers} fingers in {devices} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
