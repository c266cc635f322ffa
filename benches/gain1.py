import os
import resource
import sys
from pathlib import Path

import blocks
from copsig import gain_error, read_netlist, unit_counts
from copsig.netlist import CAPACITORS
from copsig.plates import plate_capacitance, plate_nets, read_plates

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


# one MIM unit of each size between the plates of Cs and Cr1, at the corner's models
MIM_UNITS = """copsig MIM unit capacitance at 100 kHz
.include {header}

{units}

.control
ac lin 1 100k 100k
let w = 2 * pi * 100e3
{prints}
.endc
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


def mim_deck(header, sizes):
    units = "\n".join(f"xmim_{index} top_{index} bottom_{index} {model} w={width:g} l={length:g}\n"
                      f"vbottom_{index} bottom_{index} 0 dc 0 ac 1\n"
                      f"vtop_{index} top_{index} 0 0"
                      for index, (model, width, length) in enumerate(sizes))
    prints = "\n".join(f"let unit_{index} = abs(imag(i(vtop_{index}))) / w\n"
                       f'echo "mim {index} $&unit_{index}"'
                       for index in range(len(sizes)))
    return MIM_UNITS.format(header=header, units=units, prints=prints)


def unit_farads(log, sizes):
    try:
        found = {int(index): float(value) for index, value in blocks.tagged(log, "mim")}
    except ValueError:
        raise blocks.BlockError("garbled MIM unit capacitance in the log") from None
    if sorted(found) != list(range(len(sizes))):
        raise blocks.BlockError(f"{len(found)} MIM unit capacitances, expected {len(sizes)}")
    if not all(0 < value < 1e-9 for value in found.values()):
        raise blocks.BlockError(f"MIM unit capacitances out of range: {sorted(found.values())}")
    return {size: found[index] for index, size in enumerate(sizes)}


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    try:
        counts = unit_counts(BUILD)
        nets = plate_nets(ROOT / "cells" / "integrator1.spice", BUILD)
        if not {"Cs", "Cr1"} <= set(nets):
            raise blocks.BlockError("integrator1 places no Cs or no Cr1 of mim_array1")
        plates = read_plates(netlist, {name: nets[name] for name in ("Cs", "Cr1")})
        sizes = sorted({size for name in ("Cs", "Cr1") for size in plates[name].units})
        log = blocks.run_ngspice(directory, [("mim_units", mim_deck(header, sizes)),
                                             ("cv_units", cv_deck(header)),
                                             ("charge", blocks.charge_deck(header, netlist, vdd, core=True))])
        farads = unit_farads(log, sizes)
        cs, cr1 = (plate_capacitance(plates[name], farads) for name in ("Cs", "Cr1"))
        ratio = cs / cr1
        levels, cf1, _ = blocks.capacitance_curve(log)
        _, k1, k2 = blocks.fit_cv(levels, cf1)
        errors, step = blocks.charge_errors(directory, vdd, k1, k2, ratio)
        slope, error_pct = gain_error(blocks.CHARGE_INPUTS, errors, ratio)
    except (blocks.BlockError, ValueError, OSError) as error:
        sys.exit(str(error))

    for x, error in zip(blocks.CHARGE_INPUTS, errors):
        print(f"charge_error_units_{'m' if x < 0 else 'p'}{abs(x) * 10:02.0f} = {error:.6f}")
    print(f"cs_pf = {cs * 1e12:.5f}")
    print(f"cr1_pf = {cr1 * 1e12:.5f}")
    print(f"cs_wiring_ff = {plates['Cs'].wiring * 1e15:.3f}")
    print(f"cr1_wiring_ff = {plates['Cr1'].wiring * 1e15:.3f}")
    print(f"cs_cr1_extracted = {ratio:.6f}")
    print(f"cs_cr1_units = {counts['Cs'] / counts['Cr1']:.6f}")
    print(f"charge_slope = {slope:.6f}")
    print(f"gain_error_pct = {error_pct:.4f}")
    print(f"step_mv = {step * 1e3:.4f}")
    print(f"cv_k1 = {k1:.5g}")
    print(f"cv_k2 = {k2:.5g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
