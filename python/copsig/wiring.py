import re
from pathlib import Path

CLOCKS = ("phi1", "phi1b", "phi1d", "phi1db", "phi2", "phi2b", "phi2d", "phi2db",
          "selp", "selpb", "seln", "selnb", "rst", "rstb")
OUTPUT = frozenset(("vout1", "cf1_g"))
COMPLEMENTS = (("phi1", "phi1b"), ("phi1d", "phi1db"), ("phi2", "phi2b"), ("phi2d", "phi2db"),
               ("selp", "selpb"), ("seln", "selnb"))
NEEDED = ("sum1", "vout1", "cf1_g", "rp1", "cin2_g", "cin2_ch") + CLOCKS

# unit counts of mos_array1, and the gate capacitance of one 14/10 nfet_01v8_lvt unit
# with its channel on vg and its gate at vcap (1.125 V), typical corner, taken as 1.0 pF
CF1_UNITS = 40
CIN2_UNITS = 4
UNIT_FARAD = 1.0e-12

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)


class WiringError(ValueError):
    pass


def farad(text, where):
    match = NUMBER.match(text)
    if not match:
        raise WiringError(f"{where}: not a capacitance: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def read_wiring(path, cell="integrator1"):
    """Nets and capacitances (farad, keyed by the pair of nets) of one subcircuit."""
    path = Path(path)
    nets, capacitors = set(), {}
    inside = found = False
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((number, raw))
    for number, line in lines:
        fields = line.split()
        where = f"{path}:{number}"
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            if inside:
                if found:
                    raise WiringError(f"{where}: a second subcircuit {cell}")
                found = True
                nets.update(f for f in fields[2:] if "=" not in f)
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "c":
            if len(fields) < 4 or "=" in "".join(fields[1:4]):
                raise WiringError(f"{where}: a capacitor needs two nets and a value: {line.strip()!r}")
            first, second = fields[1], fields[2]
            if first == second:
                raise WiringError(f"{where}: a capacitor from {first} to itself")
            value = farad(fields[3], where)
            if value < 0:
                raise WiringError(f"{where}: a negative capacitance")
            pair = frozenset((first, second))
            capacitors[pair] = capacitors.get(pair, 0.0) + value
            nets.update(pair)
        elif inside:
            positional = [f for f in fields if "=" not in f]
            nets.update(positional[1:-1])
    if not found:
        raise WiringError(f"{path}: no subcircuit {cell}")
    return nets, capacitors


def wiring_figures(nets, capacitors):
    """The drawn core's wiring figures, in fF and %, from its extracted capacitors."""
    missing = [net for net in NEEDED if net not in nets]
    if missing:
        raise WiringError(f"nets missing from the extraction: {' '.join(missing)}")

    def between(first, second):
        return capacitors.get(frozenset((first, second)), 0.0)

    for first, second in (("cin2_g", "cin2_ch"), ("cf1_g", "sum1")):
        if between(first, second) <= 0:
            raise WiringError(f"no wiring capacitance between {first} and {second}")
    sum1 = sum(value for pair, value in capacitors.items() if "sum1" in pair and not pair & OUTPUT)
    output = sum(value for pair, value in capacitors.items() if pair & OUTPUT and pair != OUTPUT)
    excess = between("cin2_g", "cin2_ch") / CIN2_UNITS - between("cf1_g", "sum1") / CF1_UNITS
    return {
        "sum1_wiring_ff": sum1 * 1e15,
        "output_wiring_ff": output * 1e15,
        "rp1_clock_ff": max(between("rp1", clock) for clock in CLOCKS) * 1e15,
        "sum1_clock_ff": max(between("sum1", clock) for clock in CLOCKS) * 1e15,
        # a line and its complement move in opposite senses, so only their difference leaves
        # charge on the floating right plate
        "rp1_clock_imbalance_ff": sum(abs(between("rp1", line) - between("rp1", complement))
                                      for line, complement in COMPLEMENTS) * 1e15,
        "cin2_wiring_mismatch_pct": 100.0 * excess / UNIT_FARAD,
    }
