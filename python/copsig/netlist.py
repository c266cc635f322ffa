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


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    pins: list
    model: str
    parameters: dict = field(default_factory=dict)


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


def read_netlist(path):
    """Instances of every .subckt block in a netlist, keyed by subcircuit."""
    path = Path(path)
    subcircuits = {}
    current = None
    for line in logical_lines(path.read_text()):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            current = subcircuits.setdefault(line.split()[1], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            current.append(parse_instance(line))
    return subcircuits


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
