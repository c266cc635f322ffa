import shlex
from dataclasses import dataclass, field
from pathlib import Path

NFET = "sky130_fd_pr__nfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"
MULTIPLIERS = ("mult", "m", "mf")

# mos units list drain, gate, source; mim units list c0 (top), c1 (bottom)
CAPACITORS = {
    "Cf1": ("mos_array1", NFET, ("sum1", "vout1", "sum1")),
    "Cin2": ("mos_array1", NFET, ("cin2_ch", "cin2_g", "cin2_ch")),
    "Cs": ("mim_array1", MIM, ("cs_t", "cs_b")),
    "Cr1": ("mim_array1", MIM, ("cr_t", "cr_b")),
    "Cr2": ("mim_array2", MIM, ("cr2_t", "cr2_b")),
    "Cf2": ("mim_array2", MIM, ("cf2_t", "cf2_b")),
}


CAPACITORS_STEMS = {entry[0] for entry in CAPACITORS.values()}


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    pins: list
    model: str
    parameters: dict = field(default_factory=dict)


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def parse_instance(line):
    tokens = shlex.split(line)
    positional = [token for token in tokens if "=" not in token]
    if len(positional) < 3:
        raise NetlistError(f"instance without pins or model: {line}")
    parameters = {}
    for token in tokens[len(positional):]:
        key, _, value = token.partition("=")
        if not value:
            raise NetlistError(f"parameter {token!r} has no value in: {line}")
        parameters[key.lower()] = value
    return Instance(positional[0], positional[1:-1], positional[-1], parameters)


def read_subcircuits(path):
    """Ports and instances of every .subckt block in a netlist, keyed by subcircuit."""
    path = Path(path)
    subcircuits = {}
    current = None
    for line in logical_lines(path.read_text()):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            fields = line.split()
            if len(fields) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            ports = [token for token in fields[2:] if "=" not in token]
            current = subcircuits.setdefault(fields[1], Subcircuit(fields[1], ports))
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            current.instances.append(parse_instance(line))
    return subcircuits


def read_netlist(path):
    """Instances of every .subckt block in a netlist, keyed by subcircuit."""
    return {name: cell.instances for name, cell in read_subcircuits(path).items()}


def check_multiplier(instance, path):
    for key in MULTIPLIERS:
        if key in instance.parameters and float(instance.parameters[key]) != 1:
            raise NetlistError(
                f"{path}: {instance.name} has {key}={instance.parameters[key]}, "
                "units must be placed one by one"
            )


def unit_counts(directory="build"):
    """Number of units of each loop capacitor in the array netlists."""
    directory = Path(directory)
    instances = {}
    for stem in sorted({entry[0] for entry in CAPACITORS.values()}):
        path = directory / f"{stem}.spice"
        if not path.is_file():
            raise FileNotFoundError(f"{path} not found, run `make netlists` first")
        subcircuits = read_netlist(path)
        if stem not in subcircuits:
            raise NetlistError(f"{path}: no subcircuit {stem}")
        for instance in subcircuits[stem]:
            check_multiplier(instance, path)
        instances[stem] = subcircuits[stem]

    # a unit on capacitor nets that fits no capacitor (swapped plates or
    # gate and channel) would otherwise drop out of the count unnoticed
    nets = {net for _, _, pins in CAPACITORS.values() for net in pins}
    for stem, members in instances.items():
        for instance in members:
            terminals = tuple(instance.pins[:3 if instance.model == NFET else 2])
            fits = any(
                stem == s and instance.model == m and terminals == p
                for s, m, p in CAPACITORS.values()
            )
            if not fits and nets & set(terminals):
                raise NetlistError(
                    f"{stem}: {instance.name} on {' '.join(terminals)} fits no capacitor"
                )

    counts = {}
    for name, (stem, model, pins) in CAPACITORS.items():
        units = [
            i for i in instances[stem]
            if i.model == model and tuple(i.pins[: len(pins)]) == pins
        ]
        if not units:
            raise NetlistError(f"{stem}: no units of {name}")
        sizes = {(i.parameters.get("w"), i.parameters.get("l")) for i in units}
        if len(sizes) > 1:
            raise NetlistError(f"{stem}: units of {name} differ in W and L: {sorted(sizes)}")
        counts[name] = len(units)
    return counts


def loop_coefficient(counts):
    """Second integrator coefficient c = (Cin2/Cf1) * (Cr1/Cr2)."""
    return counts["Cin2"] / counts["Cf1"] * counts["Cr1"] / counts["Cr2"]


PFET = "sky130_fd_pr__pfet_01v8"
GATE_PORTS = ["a", "b", "en", "enb", "vdd", "vss"]
OTAS = ("ota1", "ota2")
COMPLEMENTS = {"phi1": "phi1b", "phi2": "phi2b", "phi1d": "phi1db", "phi2d": "phi2db",
               "selp": "selpb", "seln": "selnb", "rst": "rstb"}

# right plates are released first (bottom-plate sampling); dacdrv gates selp and seln from phi2d
PHASES = {
    "right plate": ("phi1", "phi2"),
    "left plate": ("phi1d", "phi2d", "selp", "seln"),
    "reset": ("rst",),
}


def number(instance, key):
    try:
        return float(instance.parameters[key])
    except (KeyError, ValueError):
        raise NetlistError(f"{instance.name}: {key} is not a number") from None


def check_transmission_gate(cell):
    """A transmission gate a to b with half-size dummies on b, gated from en and enb."""
    if cell.ports != GATE_PORTS:
        raise NetlistError(f"{cell.name}: ports {' '.join(cell.ports)}, expected {' '.join(GATE_PORTS)}")
    main, dummy = {}, {}
    for device in cell.instances:
        if device.model not in (NFET, PFET) or len(device.pins) != 4:
            raise NetlistError(f"{cell.name}: {device.name} is no {NFET} or {PFET}")
        missing = [key for key in ("ad", "as", "pd", "ps") if key not in device.parameters]
        if missing:
            raise NetlistError(f"{cell.name}: {device.name} has no {', '.join(missing)}")
        check_multiplier(device, cell.name)
        drain, gate, source, body = device.pins
        kind = "n" if device.model == NFET else "p"
        if {drain, source} == {"a", "b"}:
            group, enable = main, "en" if kind == "n" else "enb"
        elif drain == source == "b":
            group, enable = dummy, "enb" if kind == "n" else "en"
        else:
            raise NetlistError(f"{cell.name}: {device.name} on {drain} and {source}, neither a to b nor a dummy on b")
        if gate != enable or body != ("vss" if kind == "n" else "vdd"):
            raise NetlistError(f"{cell.name}: {device.name} gated from {gate} with its body on {body}")
        if kind in group:
            raise NetlistError(f"{cell.name}: {group[kind].name} and {device.name} are both "
                               f"{'dummy' if group is dummy else 'main'} {kind}-channel devices")
        group[kind] = device

    for kind in "np":
        if kind not in main:
            raise NetlistError(f"{cell.name}: no {kind}-channel device from a to b")
        if kind not in dummy:
            raise NetlistError(f"{cell.name}: no {kind}-channel dummy on b")
        width, length = number(main[kind], "w"), number(main[kind], "l")
        if number(dummy[kind], "w") != width / 2 or number(dummy[kind], "l") != length:
            raise NetlistError(
                f"{cell.name}: dummy {dummy[kind].name} is W={dummy[kind].parameters['w']} "
                f"L={dummy[kind].parameters['l']}, expected half of {main[kind].name}, "
                f"W={width / 2:g} L={length:g}")


def flatten_one_level(top, cells):
    """Instances inside each instance of cells in top, with their pins on top's nets.

    Nets of a cell that are not its ports become instance.net. Each entry is
    (cell name, instance inside it, its pins on top's nets, its pins as the cell names them).
    """
    entries = []
    for placed in top.instances:
        cell = cells.get(placed.model)
        if cell is None:
            continue
        if len(placed.pins) != len(cell.ports):
            raise NetlistError(f"{top.name}: {placed.name} has {len(placed.pins)} pins, "
                               f"{cell.name} {len(cell.ports)} ports")
        outside = dict(zip(cell.ports, placed.pins))
        for inner in cell.instances:
            pins = [outside.get(net, f"{placed.name}.{net}") for net in inner.pins]
            entries.append((cell.name, inner, pins, inner.pins))
    return entries


def switch_classes(top, cells, leaves="build"):
    """Class and phase of every switch in the integrators, from their connectivity.

    top is the netlist that joins the integrators (cells/copsig.spice), cells
    the integrators' netlists and leaves the folder of the leaf netlists. A
    summing node is an OTA's inverting input, and a feedback capacitor has a
    plate on one. A right plate is a plate of another capacitor that a switch
    joins to a summing node, and a left plate is that capacitor's other
    plate. Every other switch on a capacitor is a reset switch. Returns
    {"integrator1.xsrp_vg": ("right plate", "phi1"), ...}.
    """
    leaves = Path(leaves)
    integrators = {}
    for path in cells:
        integrators |= read_subcircuits(path)
    top_cells = read_subcircuits(top)
    if "copsig" not in top_cells:
        raise NetlistError(f"{top}: no subcircuit copsig")
    entries = flatten_one_level(top_cells["copsig"], integrators)
    if not entries:
        raise NetlistError(f"{top}: no instance of {', '.join(integrators)}")

    library = {}
    for model in sorted({inner.model for _, inner, _, _ in entries}):
        path = leaves / f"{model}.spice"
        if path.is_file():
            found = read_subcircuits(path)
            if model not in found:
                raise NetlistError(f"{path}: no subcircuit {model}")
            library[model] = found[model]
    for stem in CAPACITORS_STEMS | set(OTAS):
        if stem not in library:
            raise FileNotFoundError(f"no {stem} among the instances or no {leaves / stem}.spice, "
                                    "run `make netlists` first")

    def on(inner, pins, port):
        ports = library[inner.model].ports
        if port not in ports:
            raise NetlistError(f"{inner.model} has no port {port}")
        return pins[ports.index(port)]

    summing = {on(inner, pins, "inn") for _, inner, pins, _ in entries if inner.model in OTAS}
    capacitors = []
    for cell, inner, pins, _ in entries:
        for name, (stem, model, terminals) in CAPACITORS.items():
            if inner.model == stem:
                # mos units are drain, gate, source: the plates are the gate and the channel
                plates = (terminals[1], terminals[0]) if model == NFET else terminals
                capacitors.append((name, tuple(on(inner, pins, plate) for plate in plates)))
    gates = [(cell, inner, pins, local) for cell, inner, pins, local in entries
             if inner.model in library and library[inner.model].ports == GATE_PORTS]
    gate_models = {inner.model for _, inner, _, _ in gates}
    for model in sorted(gate_models):
        check_transmission_gate(library[model])

    def side(pins, pin):
        return pins[GATE_PORTS.index(pin)]

    feedback = {plate for name, plates in capacitors if summing & set(plates) for plate in plates}
    right, left = set(), set()
    for name, plates in capacitors:
        if summing & set(plates):
            continue
        reached = [plate for plate in plates
                   if any({side(pins, "a"), side(pins, "b")} == {plate, node}
                          for _, _, pins, _ in gates for node in summing)]
        if len(reached) != 1:
            raise NetlistError(f"{name}: {len(reached)} plates switched to a summing node, expected one")
        right.add(reached[0])
        left |= set(plates) - set(reached)

    problems = []
    switched = right | left | feedback | summing
    known = CAPACITORS_STEMS | set(OTAS) | gate_models
    for cell, inner, pins, _ in entries:
        if switched & set(pins) and inner.model not in known:
            problems.append(f"{cell} {inner.name}: {inner.model} on a capacitor is no transmission gate")

    classes = {}
    for cell, inner, pins, local in gates:
        where = f"{cell} {inner.name}"
        ends = {side(pins, "a"), side(pins, "b")}
        found = [kind for kind, nets in (("right plate", right), ("left plate", left),
                                         ("reset", feedback | summing)) if ends & nets]
        if found[:2] == ["right plate", "left plate"]:
            problems.append(f"{where}: joins a right plate to a left plate")
            continue
        if not found:
            problems.append(f"{where}: reaches no capacitor")
            continue
        kind = found[0]
        enable, complement = side(local, "en"), side(local, "enb")
        if enable not in PHASES[kind]:
            problems.append(f"{where}: {kind} switch on {enable}, expected {' or '.join(PHASES[kind])}")
        if COMPLEMENTS.get(enable) != complement:
            problems.append(f"{where}: enables {enable} and {complement} are not complements")
        if (side(local, "vdd"), side(local, "vss")) != ("vdd", "vss"):
            problems.append(f"{where}: supplies on {side(local, 'vdd')} and {side(local, 'vss')}")
        if side(pins, "b") not in {plate for _, pair in capacitors for plate in pair}:
            problems.append(f"{where}: side b, where the dummies sit, is on no capacitor")
        classes[f"{cell}.{inner.name}"] = (kind, enable)
    if problems:
        raise NetlistError("; ".join(problems))
    return classes
