import argparse
import itertools
import json
import math
import re
import sys
import tomllib
from pathlib import Path

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
JUDGED = re.compile(r"^(?P<value>\S+) (?P<unit>[^(]*?)\s*\((?P<limit>[^)]*)\) at (?P<where>[^;]+)")
STRETCH = re.compile(r"^stretch row (?P<name>\S+), (?P<status>\w+)[^:]*: (?P<text>.+)$")
CAUGHT = re.compile(r"^caught by (?P<check>[^:\s]+)(?::(?P<item>[^:\s]+))?: (?P<detail>.+)$")
SLACK = re.compile(r"^(setup|hold) (\S+)\s*$", re.M)
DIE = re.compile(r"Die BBox:\s*\(\s*(\S+)\s+(\S+)\s*\)\s*\(\s*(\S+)\s+(\S+)\s*\)\s*um")
AREA = re.compile(r"^Design area (\S+) um\^2 (\S+)% utilization", re.M)
LOGS = ("command.log", "post.log", "run.log")
NO_VALUE = "no value"
DRAFT = " These tables are a draft, and a figure that the run did not give reads 'no value'."

# kind models prints every row as met on the schematic, so the netlist that each bench
# holds is stated here, from the cells that its deck or command simulates
EXTRACTED = "integrator1 extracted, other cells schematic"
ALONE = "integrator1 extracted alone, kit-device bias"
NETLISTS = {
    "copsig": {
        "modulator": f"transistors, {EXTRACTED}",
        "modulator.model_difference_pct": f"model against transistors, {EXTRACTED}",
        "steps": f"transistors, {EXTRACTED}",
        "startup": f"transistors, {EXTRACTED}",
        "stability1": EXTRACTED,
        "offset1": EXTRACTED,
        "noise": f"estimate, {EXTRACTED}",
        "model": f"model, block parameters from {EXTRACTED}",
        "stability2": "schematic",
        "comparator": "schematic",
        "latches": "schematic",
        "clockgen": "schematic",
        "capacitors": "schematic",
        "decimator": "RTL in Icarus",
        "flow": "OpenROAD flow",
    },
    "integrator1": {
        "stability1": ALONE,
        "offset1": ALONE,
        "gain1": ALONE,
        "wiring": "integrator1 extraction",
        "integrator1": "integrator1 layout",
    },
}

# figure, heading and decimal places, or None for four significant digits
MODULATOR = [
    ("mean_error_pct", "Mean error (% FS)", 3),
    ("power_uw", "Power (uW)", 1),
    ("vout1_min_v", "vout1 low (V)", 3),
    ("vout1_max_v", "vout1 high (V)", 3),
    ("wrong_decisions", "Wrong decisions", 0),
    ("feedback_mismatches", "Feedback mismatches", 0),
]

NOISE = [
    ("ota_inband_uv", "OTA1 in band", 2),
    ("ota_folded_uv", "OTA1 folded", 2),
    ("ktc_cs_uv", "Cs kT/C", 2),
    ("ktc_cr1_uv", "Cr1 kT/C", 2),
    ("second_integrator_uv", "Second integrator", 2),
    ("inband_uv", "Total", 2),
]

# least over both phases and every output level of the run
STABILITY = [
    ("loop_gain_db", "Loop gain (dB)", 1),
    ("phase_margin_deg", "Phase margin (deg)", 1),
    ("unity_gain_mhz", "Unity gain (MHz)", 2),
]

BLOCKS = [
    ("clockgen", "gap_ns", "Non-overlap gap", "ns", 2),
    ("clockgen", "delay_ns", "Extra fall delay of phi1d and phi2d", "ns", 2),
    ("clockgen", "strobe_lead_ns", "Strobe rise ahead of phi1d's rise", "ns", 2),
    ("clockgen", "overlap_ns", "Overlap of phi1d and phi2d", "ns", 2),
    ("clockgen", "phi1_pulses", "phi1 pulses in the first four cycles after rst", "pulses", 0),
    ("clockgen", "reset_lag_ns", "rst falling to the reset switches opening", "ns", 2),
    ("comparator", "decide_ns", "Comparator decision for 5 mV", "ns", 2),
    ("comparator", "load_noise_mv", "Comparator load noise, 1 kHz to 100 MHz", "mV rms", 2),
    ("latches", "dacdrv_hold_mv", "Move of the closed dacdrv latch", "mV", 1),
    ("latches", "sr_hold_mv", "Move of the held SR latch", "mV", 1),
]

WIRING = [
    ("sum1_wiring_ff", "sum1 to every net but vout1 and cf1_g", "fF"),
    ("output_wiring_ff", "vout1 and cf1_g to every other net", "fF"),
    ("rp1_clock_ff", "rp1 to any one clock or select line, largest", "fF"),
    ("sum1_clock_ff", "sum1 to any one clock or select line, largest", "fF"),
    ("rp1_clock_imbalance_ff", "rp1 to each line less rp1 to its complement, summed", "fF"),
    ("cin2_wiring_mismatch_pct", "Cin2 wiring per unit less Cf1's, of the 1.0 pF unit", "%"),
]

# a pair of figures reads as a range, and a format string such as .2e suits the small leaks
MODEL = [
    ("gain_in", "g", 3),
    ("coupling", "c", 4),
    ("leak1", "l1", ".2e"),
    ("leak2", "l2", ".2e"),
    ("error_offset", "e0 (Cr1 Vr)", 5),
    ("error_slope", "e1 (Cr1 Vr)", 5),
    ("step_mv", "Cr1 Vr / C0 (mV)", 2),
    ("cv_k1", "k1 (/V)", 3),
    ("cv_k2", "k2 (/V2)", 3),
    (("vout1_low", "vout1_high"), "OTA1 limits (V)", 2),
    (("vout2_low", "vout2_high"), "OTA2 limits (V)", 2),
    ("ota1_offset_worst_mv", "o1, OTA1 offset (mV)", 2),
    ("ota1_offset_sigma_mv", "OTA1 offset sigma (mV)", 2),
    ("comparator_offset_worst_mv", "o2, comparator offset (mV)", 2),
    ("comparator_offset_sigma_mv", "Comparator offset sigma (mV)", 2),
    ("noise_inband_uv", "w, in band (uV rms)", 2),
]

SNDR = [
    ("sndr_peak_db", "Peak SNDR (dB)", 2),
    ("sndr_peak_amplitude_dbfs", "Amplitude (dBFS)", 0),
]

STEPS = [
    ("model", "steps_vout1_min_v", "Model vout1 low (V)", 3),
    ("model", "steps_vout1_max_v", "Model vout1 high (V)", 3),
    ("steps", "vout1_min_v", "Transistors vout1 low (V)", 3),
    ("steps", "vout1_max_v", "Transistors vout1 high (V)", 3),
]

FLOW_CORNERS = [("ss_100C_1v60", "slow (ss, 100 C, 1.60 V)"), ("ff_n40C_1v95", "fast (ff, -40 C, 1.95 V)")]


class RunError(Exception):
    pass


def fail(message):
    raise RunError(message)


def number(text, source):
    try:
        value = float(text)
    except ValueError:
        fail(f"{source}: '{text}' is not a number")
    if not math.isfinite(value):
        fail(f"{source}: '{text}' is not a finite number")
    return value


def shown(value, decimals=None):
    if isinstance(decimals, str):
        mantissa, _, exponent = f"{value:{decimals}}".partition("e")
        return f"{mantissa}e{int(exponent)}" if exponent else mantissa
    if decimals is not None:
        text = f"{value:.{decimals}f}"
        return text[1:] if re.fullmatch(r"-0\.?0*", text) else text
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)


def sentence(about):
    return re.split(r"(?<=[a-z0-9)])\. ", about, maxsplit=1)[0].rstrip(".")


def place(text, bench):
    if bench.get("no_corners"):
        return "no corner"
    text = re.sub(r"\s+(\w+)=(\S+)", lambda match: f", {match[1]} = {setting(match[2])}", text.strip())
    return re.sub(r"\b3sigma\b", "3 sigma", text)


def setting(text):
    try:
        return f"{float(text):g}"
    except ValueError:
        return text


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    fail(f"row {row['name']} has neither min nor max")


def label(variant):
    corner, at = variant
    return ", ".join([corner] + [f"{key} = {value:g}" for key, value in at])


def read_toml(path):
    if not path.is_file():
        fail(f"no configuration {path}")
    try:
        with path.open("rb") as file:
            return tomllib.load(file)
    except tomllib.TOMLDecodeError as error:
        fail(f"{path}: {error}")


def read_pending(root):
    path = root / "signoff" / "pending"
    pending = {}
    if path.is_file():
        for line in path.read_text().splitlines():
            parts = line.split(None, 1)
            if parts and not parts[0].startswith("#"):
                pending[parts[0]] = parts[1].strip() if len(parts) > 1 else ""
    return pending


class Configuration:
    def __init__(self, root, name):
        self.name = name
        self.path = root / "signoff" / f"{name}.toml"
        own = read_toml(self.path)
        includes = own.get("include", [])
        locked = [read_toml(root / path) for path in ([includes] if isinstance(includes, str) else includes)]
        self.corners = [corner["name"] for part in locked for corner in part.get("corner", [])]
        if not self.corners:
            fail(f"{self.path} and the files that it includes list no corner")
        self.locked = [row for part in locked for row in part.get("spec", [])]
        self.own = own.get("spec", [])
        self.faults = own.get("fault", [])
        self.benches = {bench["name"]: bench for bench in own.get("bench", [])}

    def bench(self, figure):
        return self.benches.get(figure.split(".")[0], {})

    def netlist(self, figure):
        known = NETLISTS.get(self.name, {})
        for key in (figure, figure.split(".")[0]):
            if key in known:
                return known[key]
        fail(f"no netlist is known for {figure} of {self.path}")

    def variants(self, bench, figure=None):
        """(corner, at) of every run that the rows ask of a bench, or of one of its figures, in corner order."""
        found = []
        for row in self.locked + self.own:
            if row["figure"].split(".")[0] != bench or (figure and row["figure"] != f"{bench}.{figure}"):
                continue
            lists = [[(key, value) for value in (values if isinstance(values, list) else [values])]
                     for key, values in row.get("at", {}).items()]
            for corner in row.get("corners", self.corners):
                for at in itertools.product(*lists):
                    if (corner, at) not in found:
                        found.append((corner, at))
        if not found:
            fail(f"no row of {self.path} reads {bench}.{figure}" if figure else
                 f"no row of {self.path} reads the {bench} bench")
        return sorted(found, key=lambda variant: (self.corners.index(variant[0]), len(variant[1])))


class Printed:
    def __init__(self, folder):
        self.folder = folder
        if not folder.is_dir():
            fail(f"no bench run {folder}")
        self.logs = [folder / name for name in LOGS if (folder / name).is_file()]
        if not self.logs:
            fail(f"{folder} holds none of {', '.join(LOGS)}")
        self.figures = {}
        for log in self.logs:
            for line in log.read_text(errors="replace").splitlines():
                match = PRINTED.match(line)
                if match:
                    self.figures.setdefault(match[1], []).append((match[2], log))

    def all(self, name):
        if name not in self.figures:
            fail(f"{self.folder}: no figure {name} is printed")
        return [number(text, f"{log}: {name}") for text, log in self.figures[name]]

    def one(self, name):
        values = set(self.all(name))
        if len(values) > 1:
            fail(f"{self.folder}: {name} is printed with {len(values)} different values")
        return values.pop()

    def least(self, name):
        return min(self.all(name))


class Run:
    def __init__(self, folder, root):
        self.folder = Path(folder)
        report = self.folder / "report.json"
        if not report.is_file():
            fail(f"no report.json in {self.folder}, so the run is missing or unfinished")
        try:
            self.report = json.loads(report.read_text())
        except json.JSONDecodeError as error:
            fail(f"{report}: {error}")
        self.name = self.report.get("name")
        if not self.name:
            fail(f"{report} names no configuration")
        self.verdict = self.report.get("verdict") or "missing"
        self.configuration = Configuration(root, self.name)
        self.items = {}
        for check in ("spec", "faults"):
            entry = self.report.get("checks", {}).get(check)
            if entry is None:
                fail(f"{report} has no {check} check")
            self.items[check] = {item["name"]: item for item in entry.get("items", [])}

        # stretch rows gate nothing, so signoff gives them as notes and not as items
        for note in self.report["checks"]["spec"].get("notes", []):
            match = STRETCH.match(note)
            if match:
                status = "pass" if match["status"] == "met" else match["status"]
                self.items["spec"][match["name"]] = {"status": status, "text": match["text"], "stretch": True}

    def figure(self, name):
        entry = self.report.get("figures", {}).get(name)
        value = entry.get("value") if isinstance(entry, dict) else entry
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            fail(f"{self.folder / 'report.json'} has no numeric figure {name}")
        return value

    def item(self, row):
        item = self.items["spec"].get(row["name"])
        if item is None:
            fail(f"row {row['name']} of {self.configuration.path} is missing from the spec check of {self.folder}")
        return item

    def judged(self, row):
        text = self.item(row).get("text", "")
        match = JUDGED.match(text)
        if not match:
            fail(f"{self.folder}: row {row['name']} reads '{text}', not 'VALUE UNIT (LIMIT) at WHERE'")
        value = number(match["value"], f"{self.folder}: row {row['name']}")
        return shown(value), place(match["where"], self.configuration.bench(row["figure"]))

    def status(self, row):
        item = self.item(row)
        status = "met" if item.get("status") == "pass" else item.get("status") or "no status"
        return f"{status} (stretch)" if item.get("stretch") else status

    def printed(self, bench, variant):
        corner, at = variant
        return Printed(self.folder / "spec" / bench / (corner + "".join(f"_{key}_{value}" for key, value in at)))


class Tables:
    def __init__(self, root, folders, name, draft):
        self.root = Path(root)
        self.name = name
        self.draft = draft
        self.problems = []
        self.runs = [Run(folder, self.root) for folder in folders]
        for run in self.runs:
            if run.verdict != "PASS":
                self.problem(f"the run in {run.folder} has the verdict {run.verdict}, not PASS")

    def problem(self, message):
        if not self.draft:
            fail(message)
        self.problems.append(message)

    def cell(self, function, *arguments):
        """A figure, or in a draft the words 'no value' where it can't be read."""
        try:
            return function(*arguments)
        except RunError as error:
            self.problem(str(error))
            return NO_VALUE

    def run(self, name):
        for run in self.runs:
            if run.name == name:
                return run
        fail(f"no run of signoff/{name}.toml is given")

    def row(self, run, row):
        judged = self.cell(run.judged, row)
        worst, where = (NO_VALUE, "none") if judged == NO_VALUE else judged
        return [escape(sentence(row["about"])), escape(row["unit"]), escape(limit(row)), worst, escape(where),
                escape(run.configuration.netlist(row["figure"])), escape(self.cell(run.status, row))]

    def specification(self):
        pending = read_pending(self.root)
        lines = []
        for path in sorted((self.root / "signoff").glob("*.limits.toml")):
            name = path.name.removesuffix(".limits.toml")
            run = next((run for run in self.runs if run.name == name), None)
            if run is not None:
                lines += [self.row(run, row) for row in run.configuration.locked]
            elif name in pending:
                for row in read_toml(path).get("spec", []):
                    lines.append([escape(sentence(row["about"])), escape(row["unit"]), escape(limit(row)),
                                  "not run", "none", "none", escape(f"not run, {pending[name].split(':')[0]}")])
            else:
                fail(f"the rows of {path} have no run of signoff/{name}.toml, and signoff/pending has no key {name}")
        return rows_table(lines)

    def project(self):
        return rows_table([self.row(run, row) for run in self.runs for row in run.configuration.own])

    def faults(self):
        lines = []
        for run in self.runs:
            for fault in run.configuration.faults:
                lines.append(self.fault(run, fault))
        return table(["Fault", "Caught by", "Caught", "Figure"], lines, [20, 26, 8, 46])

    def fault(self, run, fault):
        item = run.items["faults"].get(fault["name"])
        if item is None:
            self.problem(f"fault {fault['name']} of {run.configuration.path} is missing "
                         f"from the faults check of {run.folder}")
            return [escape(fault["name"]), escape(fault["fails"]), NO_VALUE, NO_VALUE]
        text = item.get("text", "")
        match = CAUGHT.match(text)
        if item.get("status") != "pass" or not match:
            self.problem(f"fault {fault['name']} in {run.folder} reads '{text}'")
            return [escape(fault["name"]), escape(fault["fails"]), "no", escape(text or "no text")]
        if match["check"] == "spec":
            check = f"row {match['item']}"
        else:
            check = " of ".join(part for part in (match["check"].upper(), match["item"]) if part)
        detail = match["detail"]
        judged = JUDGED.match(detail)
        if judged:
            value = self.cell(number, judged["value"], f"{run.folder}: fault {fault['name']}")
            detail = f"{value if value == NO_VALUE else shown(value)} {judged['unit']} at {place(judged['where'], {})}"
        else:
            detail = detail.split(";")[0]
        return [escape(fault["name"]), escape(check), "yes", escape(detail)]

    def figures(self, run, bench, variant, columns, pick="one"):
        printed = self.cell(run.printed, bench, variant)
        if printed == NO_VALUE:
            return [NO_VALUE] * len(columns)
        values = []
        for name, _, decimals in columns:
            value = self.cell(getattr(printed, pick), name)
            values.append(value if value == NO_VALUE else shown(value, decimals))
        return values

    def modulator(self):
        run = self.run("copsig")
        lines = []
        for variant in run.configuration.variants("modulator"):
            corner, at = variant
            if [key for key, _ in at] != ["xin"]:
                fail(f"a modulator row of {run.configuration.path} is not set at xin alone")
            lines.append([corner, f"{at[0][1]:g}"] + self.figures(run, "modulator", variant, MODULATOR))
        return table(["Corner", "xin"] + [heading for _, heading, _ in MODULATOR], lines)

    def noise(self):
        run = self.run("copsig")
        lines = [[label(variant)] + self.figures(run, "noise", variant, NOISE)
                 for variant in run.configuration.variants("noise")]
        return table(["Corner"] + [heading for _, heading, _ in NOISE], lines)

    def stability(self):
        run = self.run("copsig")
        lines = []
        for ota, bench in (("OTA1", "stability1"), ("OTA2", "stability2")):
            netlist = run.configuration.netlist(bench)
            for variant in run.configuration.variants(bench):
                lines.append([ota, netlist, label(variant)] + self.figures(run, bench, variant, STABILITY, "least"))
        return table(["OTA", "Netlist", "Corner"] + [heading for _, heading, _ in STABILITY], lines)

    def blocks(self):
        run = self.run("copsig")
        corners = run.configuration.corners
        lines = []
        for bench, name, heading, unit, decimals in BLOCKS:
            values = [self.figures(run, bench, (corner, ()), [(name, heading, decimals)])[0] for corner in corners]
            lines.append([heading, unit] + values)
        return table(["Figure", "Unit"] + corners, lines)

    def wiring(self):
        run = self.run("integrator1")
        columns = [(name, heading, None) for name, heading, _ in WIRING]
        values = self.figures(run, "wiring", (run.configuration.corners[0], ()), columns)
        lines = [[heading, unit, value] for (_, heading, unit), value in zip(WIRING, values)]
        for name, heading, unit in (("integrator1.wiring_fF", "All extracted wiring", "fF"),
                                    ("integrator1.area_um2", "Bounding box of integrator1", "um2")):
            value = self.cell(run.figure, name)
            lines.append([heading, unit, value if value == NO_VALUE else shown(value)])
        return table(["Figure", "Unit", "Value"], lines)

    def model(self):
        run = self.run("copsig")
        variants = run.configuration.variants("model")
        columns = [(name, heading, decimals) for names, heading, decimals in MODEL for name in single(names)]
        values = [dict(zip([name for name, _, _ in columns], self.figures(run, "model", variant, columns)))
                  for variant in variants]
        lines = []
        for names, heading, _ in MODEL:
            line = [heading]
            for found in values:
                cells = [found[name] for name in single(names)]
                line.append(NO_VALUE if NO_VALUE in cells else " to ".join(cells))
            lines.append(line)
        return table(["Parameter"] + [label(variant) for variant in variants], lines)

    def sndr(self):
        run = self.run("copsig")
        lines = [[label(variant)] + self.figures(run, "model", variant, SNDR)
                 for variant in run.configuration.variants("model", "sndr_peak_db")]
        return table(["Corner"] + [heading for _, heading, _ in SNDR], lines)

    def agreement(self):
        run = self.run("copsig")
        variants = run.configuration.variants("modulator", "model_difference_pct")
        corners = list(dict.fromkeys(corner for corner, _ in variants))
        inputs = sorted({at for _, at in variants})
        if any(len(at) != 1 or at[0][0] != "xin" for at in inputs):
            fail(f"an agreement row of {run.configuration.path} is not set at xin alone")
        lines = []
        for corner in corners:
            line = [corner]
            for at in inputs:
                if (corner, at) not in variants:
                    fail(f"no row of {run.configuration.path} asks for model_difference_pct at {label((corner, at))}")
                line += self.figures(run, "modulator", (corner, at), [("model_difference_pct", "", 3)])
            lines.append(line)
        return table(["Corner"] + [f"xin = {at[0][1]:g}" for at in inputs], lines)

    def steps(self):
        run = self.run("copsig")
        corners = [corner for corner, _ in run.configuration.variants("steps")]
        lines = []
        for corner in corners:
            line = [corner]
            for bench, name, heading, decimals in STEPS:
                line += self.figures(run, bench, (corner, ()), [(name, heading, decimals)])
            lines.append(line)
        return table(["Corner"] + [heading for _, _, heading, _ in STEPS], lines)

    def reversal_high(self, run):
        """The highest vout1 of the steps bench over the corners, and where."""
        found = [(run.printed("steps", variant).one("vout1_max_v"), variant)
                 for variant in run.configuration.variants("steps")]
        value, variant = max(found, key=lambda pair: pair[0])
        return f"{shown(value, 3)} V at {label(variant)}"

    def extracted_step(self, run):
        """vout1's step per unit of u1 in the modulator runs at the first corner."""
        corner = run.configuration.corners[0]
        variants = [variant for variant in run.configuration.variants("modulator", "model_difference_pct")
                    if variant[0] == corner]
        if not variants:
            fail(f"no agreement row of {run.configuration.path} runs the modulator bench at {corner}")
        steps = {run.printed("modulator", variant).one("model_step1_v") for variant in variants}
        if len(steps) > 1:
            fail(f"model_step1_v differs between the modulator runs at {corner}")
        return f"{shown(steps.pop() * 1e3, 2)} mV at {corner}"

    def substitutions(self):
        run = self.run("copsig")
        return [f".. |vout1 reversal high| replace:: {self.cell(self.reversal_high, run)}",
                f".. |extracted step| replace:: {self.cell(self.extracted_step, run)}"]

    def decimator(self):
        run = self.run("copsig")
        corner = (run.configuration.corners[0], ())
        lines = []
        for name, heading, unit in (("failures", "Failures of the self-checking testbench", "failures"),
                                    ("reset_unknowns", "Unknown output bits after reset", "bits")):
            lines.append([heading, unit] + self.figures(run, "decimator", corner, [(name, heading, 0)]) + ["Icarus"])
        lines.append(["Routing violations", "violations"]
                     + self.figures(run, "flow", corner, [("route_violations", "", 0)]) + ["OpenROAD flow"])
        folder = run.folder / "spec" / "flow" / corner[0]
        for suffix, name in FLOW_CORNERS:
            slack = self.cell(read_slack, folder, suffix)
            for kind in ("setup", "hold"):
                value = slack if slack == NO_VALUE else shown(slack[kind], 3)
                lines.append([f"{kind.capitalize()} slack, {name}", "ns", value, "OpenROAD flow"])
        placed = self.cell(read_placement, folder)
        for index, (heading, unit) in enumerate((("Die", "um"), ("Cell area", "um2"), ("Utilisation", "%"))):
            lines.append([heading, unit, placed if placed == NO_VALUE else placed[index], "OpenROAD flow"])
        return table(["Figure", "Unit", "Value", "Source"], lines)

    def text(self):
        verdicts = " and ".join(f"{run.verdict} on signoff/{run.name}.toml" for run in self.runs)
        command = "tools/datasheet_tables.py " + ("--draft" if self.draft else "(make datasheet-tables)")
        text = [
            f".. generated by {command} from the run folders "
            + " and ".join(run.folder.name for run in self.runs) + "; edit the generator, not this file",
            "",
            "Sign-off results",
            "================",
            "",
            *part("run", [f"Every figure in these tables is from {escape(self.name)}, in which ``signoff run`` "
                          f"gave the verdict {verdicts}." + DRAFT * self.draft]),
            *part("specification", self.specification()),
            *part("project", self.project()),
            *part("faults", self.faults()),
            *part("modulator", self.modulator()),
            *part("noise", self.noise()),
            *part("stability", self.stability()),
            *part("blocks", self.blocks()),
            *part("wiring", self.wiring()),
            *part("decimator", self.decimator()),
            *part("model", self.model()),
            *part("sndr", self.sndr()),
            *part("agreement", self.agreement()),
            *part("steps", self.steps()),
            *part("figures", self.substitutions()),
        ]
        return "\n".join(text).rstrip("\n") + "\n"


def single(names):
    return names if isinstance(names, tuple) else (names,)


def read_slack(folder, suffix):
    path = folder / f"slack_{suffix}.log"
    if not path.is_file():
        fail(f"no slack report {path}")
    found = dict(SLACK.findall(path.read_text(errors="replace")))
    if set(found) != {"setup", "hold"}:
        fail(f"{path} has no 'setup' and 'hold' lines")
    return {kind: number(found[kind], f"{path}: {kind}") for kind in found}


def read_placement(folder):
    """Die size, cell area and utilisation of the flow's last report of each."""
    path = folder / "flow.log"
    if not path.is_file():
        fail(f"no flow log {path}")
    text = path.read_text(errors="replace")
    dies, areas = DIE.findall(text), AREA.findall(text)
    if not dies or not areas:
        fail(f"{path} reports no die box or no design area")
    x0, y0, x1, y1 = (number(value, f"{path}: die box") for value in dies[-1])
    area, utilisation = (number(value, f"{path}: design area") for value in areas[-1])
    return f"{shown(x1 - x0)} by {shown(y1 - y0)}", shown(area, 0), shown(utilisation, 0)


def rows_table(lines):
    return table(["Row", "Unit", "Limit", "Worst", "Where", "Netlist", "Status"], lines, [30, 8, 12, 9, 14, 17, 10])


def table(header, lines, widths=None):
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append("   :widths: " + " ".join(str(width) for width in widths))
    text.append("")
    for line in [header, *lines]:
        if any(not cell for cell in line):
            fail(f"a blank cell in the table line {line}")
        text += [("   * - " if index == 0 else "     - ") + cell for index, cell in enumerate(line)]
    return text


def part(name, lines):
    return [f".. begin {name}", "", *lines, "", f".. end {name}", ""]


def main():
    parser = argparse.ArgumentParser(description="Writes the datasheet's result tables from finished sign-off runs.")
    parser.add_argument("folders", nargs="+", help="run folders, such as build/signoff/copsig")
    parser.add_argument("--run", required=True, help="the run's name as the datasheet gives it")
    parser.add_argument("--root", default=".", help="the project's root, holding signoff/")
    parser.add_argument("--output", default="doc/results.rst")
    parser.add_argument("--draft", action="store_true",
                        help="write the tables of a run that did not pass, with 'no value' where a figure is missing, "
                             "and still exit 1")
    arguments = parser.parse_args()
    if not arguments.run.strip():
        sys.exit("datasheet_tables: --run must name the run")
    try:
        tables = Tables(arguments.root, arguments.folders, arguments.run.strip(), arguments.draft)
        text = tables.text()
    except RunError as error:
        sys.exit(f"datasheet_tables: {error}")
    Path(arguments.output).write_text(text)
    if tables.problems:
        for problem in tables.problems:
            print(f"datasheet_tables: {problem}", file=sys.stderr)
        sys.exit(f"datasheet_tables: a draft, with {len(tables.problems)} problems, written to {arguments.output}")


if __name__ == "__main__":
    main()
