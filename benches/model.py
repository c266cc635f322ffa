import os
import resource
import sys
from pathlib import Path

import numpy as np

import blocks
from copsig import compile_model, run_model, sndr

LENGTH = 2**16
SETTLE = 2048
TONE_BIN = 31
AMPLITUDES_DBFS = (-80, -60, -40, -20, -12, -9, -6, -5, -4, -3, -2, -1, 0)
STEP_LEVELS = (-1.0, -0.5, 0.0, 0.5, 1.0)
STEP_HOLDS = (10, 20, 150)
REVERSAL = ((1.0, 10), (-1.0, 20), (1.0, 20), (-1.0, 20), (1.0, 20))
SEED = 1


def sine(amplitude_dbfs):
    cycle = np.arange(SETTLE + LENGTH)
    return 10 ** (amplitude_dbfs / 20) * np.sin(2 * np.pi * TONE_BIN * cycle / LENGTH)


def steps():
    """Full-scale reversals, then every ordered pair of dc levels at each hold."""
    pieces = [np.full(cycles, level) for level, cycles in REVERSAL]
    for hold in STEP_HOLDS:
        for first in STEP_LEVELS:
            for second in STEP_LEVELS:
                if first != second:
                    pieces += [np.full(hold, first), np.full(hold, second)]
    return np.concatenate(pieces)


def label(amplitude_dbfs):
    return f"m{-amplitude_dbfs}" if amplitude_dbfs < 0 else f"{amplitude_dbfs}"


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    celsius = float(os.environ["SIGNOFF_TEMP"])
    try:
        params, simulated = blocks.simulate(directory, os.environ["SIGNOFF_HEADER"],
                                            os.environ["SIGNOFF_NETLIST"], vdd, celsius,
                                            mismatch=True, with_noise=True)
    except blocks.BlockError as error:
        sys.exit(str(error))
    vvp = compile_model(directory, params, seed=SEED)

    # sine in the band, amplitude swept
    results = {}
    for amplitude in AMPLITUDES_DBFS:
        run = run_model(vvp, sine(amplitude), directory, f"sine_{label(amplitude)}")
        bits = 2.0 * run["bit"][SETTLE:] - 1.0
        results[amplitude] = sndr(bits)
    peak = max(results, key=results.get)

    # full-scale steps between dc levels
    run = run_model(vvp, steps(), directory, "steps")

    for name, value in simulated.items():
        print(f"{name} = {value:.6g}")
    for name, value in params.items():
        print(f"{name.lower()} = {value:.6g}")
    for amplitude in AMPLITUDES_DBFS:
        print(f"sndr_{label(amplitude)}dbfs_db = {results[amplitude]:.2f}")
    print(f"sndr_peak_db = {results[peak]:.2f}")
    print(f"sndr_peak_amplitude_dbfs = {peak}")
    print(f"steps_u1_min = {run['u1'].min():.4f}")
    print(f"steps_u1_max = {run['u1'].max():.4f}")
    print(f"steps_u2_min = {run['u2'].min():.4f}")
    print(f"steps_u2_max = {run['u2'].max():.4f}")
    print(f"steps_vout1_min_v = {run['vout1'].min():.4f}")
    print(f"steps_vout1_max_v = {run['vout1'].max():.4f}")
    print(f"steps_vout2_min_v = {run['vout2'].min():.4f}")
    print(f"steps_vout2_max_v = {run['vout2'].max():.4f}")
    print("simulated in ngspice at this corner:", ", ".join(simulated))
    print("model parameters from those:", ", ".join(name.lower() for name in params))
    print("model in Icarus: sndr_*, steps_*")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


main()
