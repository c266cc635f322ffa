from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from .netlist import (CAPACITORS, MIM, MULTIPLIERS, NetlistError, flatten_one_level,
                      read_subcircuits)
from .wiring import WiringError, read_wiring

MIM_MODELS = (MIM, "sky130_fd_pr__cap_mim_m3_2")


@dataclass
class Plates:
    """Capacitance between one capacitor's plates in an extraction.

    units counts the MIM devices by (model, w, l), in um, and wiring holds
    the extracted wiring capacitance between the same two nets, in farad.
    """
    top: str
    bottom: str
    units: Counter
    wiring: float


def plate_nets(schematic, leaves, cell="integrator1"):
    """Top and bottom plate nets of each MIM capacitor placed in cell, keyed by capacitor."""
    cells = read_subcircuits(schematic)
    if cell not in cells:
        raise NetlistError(f"{schematic}: no subcircuit {cell}")
    arrays = {}
    for stem in sorted({stem for stem, model, _ in CAPACITORS.values() if model == MIM}):
        path = Path(leaves) / f"{stem}.spice"
        if not path.is_file():
            raise FileNotFoundError(f"{path} not found, run `make netlists` first")
        found = read_subcircuits(path)
        if stem not in found:
            raise NetlistError(f"{path}: no subcircuit {stem}")
        arrays[stem] = found[stem]

    nets = {}
    entries = flatten_one_level(cells[cell], arrays)
    for name, (stem, model, pins) in CAPACITORS.items():
        pairs = {tuple(top[:2]) for placed, inner, top, local in entries
                 if placed == stem and inner.model == model and tuple(local[:2]) == pins}
        if len(pairs) > 1:
            raise NetlistError(f"{cell}: units of {name} lie on {len(pairs)} pairs of nets")
        if pairs:
            nets[name] = pairs.pop()
    if not nets:
        raise NetlistError(f"{cell}: no MIM array placed")
    return nets


def number(instance, key, path):
    try:
        value = float(instance.parameters[key])
    except KeyError:
        raise NetlistError(f"{path}: {instance.name} has no {key}") from None
    except ValueError:
        raise NetlistError(f"{path}: {instance.name} has {key}={instance.parameters[key]!r}") from None
    if not value > 0:
        raise NetlistError(f"{path}: {instance.name} has {key}={value:g}")
    return value


def read_plates(path, nets, cell="integrator1"):
    """MIM units and wiring between each capacitor's plates in an extracted cell.

    nets maps each capacitor to its (top, bottom) nets, as plate_nets gives
    them. A unit counts in either orientation, because its capacitance does
    not depend on it.
    """
    path = Path(path)
    _, wiring = read_wiring(path, cell)
    subcircuits = read_subcircuits(path)
    if cell not in subcircuits:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    plates = {name: Plates(top, bottom, Counter(), wiring.get(frozenset((top, bottom)), 0.0))
              for name, (top, bottom) in nets.items()}
    for instance in subcircuits[cell].instances:
        if instance.model not in MIM_MODELS:
            continue
        if len(instance.pins) != 2:
            raise NetlistError(f"{path}: {instance.name} has {len(instance.pins)} pins, a MIM has two")
        for key in MULTIPLIERS:
            if key in instance.parameters and number(instance, key, path) != 1:
                raise NetlistError(f"{path}: {instance.name} has {key}={instance.parameters[key]}, "
                                   "units must be placed one by one")
        for plate in plates.values():
            if set(instance.pins) == {plate.top, plate.bottom}:
                size = (instance.model, number(instance, "w", path), number(instance, "l", path))
                plate.units[size] += 1
    empty = [name for name, plate in plates.items() if not plate.units]
    if empty:
        raise NetlistError(f"{path}: no MIM units between the plates of {', '.join(empty)}")
    return plates


def plate_capacitance(plate, unit_farads):
    """Total capacitance between the plates, from each unit size's capacitance in farad."""
    total = plate.wiring
    for size, count in plate.units.items():
        if size not in unit_farads:
            raise WiringError(f"no capacitance for a {size[0]} unit of {size[1]:g} by {size[2]:g} um")
        farad = unit_farads[size]
        if not farad > 0 or farad == float("inf"):
            raise WiringError(f"a {size[0]} unit of {size[1]:g} by {size[2]:g} um has {farad} F")
        total += count * farad
    return total
