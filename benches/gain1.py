import os
import resource
import sys
from pathlib import Path

import blocks
from copsig import gain_error, read_netlist, unit_counts
from copsig.netlist import CAPACITORS

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"

# one unit of Cf1 and of Cin2 as kit devices, because mos_array1 is drawn only inside integrator1
CV_UNITS = """copsig Cf1 and Cin2 unit C(V), kit devices sized as in mos_array1
.include {header}

.subckt cf1_unit d g s b
{cf1}
.ends cf1_unit

.subckt cin2_unit d g s b
{cin2}
.ends cin2_unit

xcf1 ch_f gate_f ch_f 0 cf1_unit
vgate_f gate_f 0 dc {vcap} ac 1
vch_f ch_f_s ch_f 0
vch_f_s ch_f_s 0 {vg}
xcin2 ch_i gate_i ch_i 0 cin2_unit
vgate_i gate_i 0 dc {vcap} ac 1
vch_i ch_i_s ch_i 0
vch_i_s ch_i_s 0 {vg}

.options klu=0
.control
""" + blocks.CV_SWEEP + """.endc
.end
"""


def unit_line(name):
    """The first unit of a mos_array1 capacitor, on the ports d g s b."""
    stem, model, pins = CAPACITORS[name]
    units = [unit for unit in read_netlist(BUILD / f"{stem}.spice")[stem]
             if unit.model == model and tuple(unit.pins[:3]) == pins]
    if not units:
        raise blocks.BlockError(f"{stem} has no unit of {name}")
    parameters = " ".join(f"{key}='{value}'" for key, value in units[0].parameters.items())
    return f"xunit d g s b {model} {parameters}"


def cv_deck(header):
    return CV_UNITS.format(header=header, cf1=unit_line("Cf1"), cin2=unit_line("Cin2"),
                           vcap=blocks.VCAP, vg=blocks.VG,
                           levels=" ".join(f"{level:g}" for level in blocks.GATE_LEVELS))


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    counts = unit_counts(BUILD)
    ratio = counts["Cs"] / counts["Cr1"]

    try:
        log = blocks.run_ngspice(directory, [("cv_units", cv_deck(header)),
                                             ("charge", blocks.charge_deck(header, netlist, vdd, core=True))])
        levels, cf1, _ = blocks.capacitance_curve(log)
        _, k1, k2 = blocks.fit_cv(levels, cf1)
        errors, step = blocks.charge_errors(directory, vdd, k1, k2, ratio)
        slope, error_pct = gain_error(blocks.CHARGE_INPUTS, errors, ratio)
    except (blocks.BlockError, ValueError) as error:
        sys.exit(str(error))

    for x, error in zip(blocks.CHARGE_INPUTS, errors):
        print(f"charge_error_units_{'m' if x < 0 else 'p'}{abs(x) * 10:02.0f} = {error:.6f}")
    print(f"charge_slope = {slope:.6f}")
    print(f"gain_error_pct = {error_pct:.4f}")
    print(f"step_mv = {step * 1e3:.4f}")
    print(f"cv_k1 = {k1:.5g}")
    print(f"cv_k2 = {k2:.5g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
