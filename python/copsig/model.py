import subprocess
from pathlib import Path

import numpy as np

SOURCES = Path(__file__).resolve().parents[2] / "model"
TOP = "copsig_model_tb"


class ModelError(RuntimeError):
    pass


def compile_model(directory, params, seed=1):
    """Build the model testbench with the given parameters, returning the vvp file."""
    directory = Path(directory)
    output = directory / "model.vvp"
    command = ["iverilog", "-g2012", "-o", str(output)]
    for name, value in params.items():
        if not np.isfinite(value):
            raise ModelError(f"parameter {name} is {value}")
        command += ["-P", f"{TOP}.{name}={value:.10g}"]
    command += ["-P", f"{TOP}.SEED={int(seed)}",
                str(SOURCES / "copsig_model.sv"), str(SOURCES / "copsig_model_tb.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    return output


def run_model(vvp, x, directory, name):
    """Run the model on x (one value a cycle) and return bit, u1, u2, vout1 and vout2."""
    directory = Path(directory)
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size == 0 or not np.all(np.isfinite(x)):
        raise ModelError("input must be a finite, non-empty sequence")
    source = directory / f"{name}_in.txt"
    sink = directory / f"{name}_out.txt"
    np.savetxt(source, x, fmt="%.9f")
    result = subprocess.run(["vvp", "-n", str(vvp), f"+input={source}", f"+output={sink}"],
                            capture_output=True, text=True)
    if result.returncode != 0 or f"cycles = {x.size}" not in result.stdout:
        raise ModelError(f"model run {name} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    table = np.loadtxt(sink, ndmin=2)
    if table.shape != (x.size, 5):
        raise ModelError(f"model run {name} wrote {table.shape[0]} rows for {x.size} cycles")
    bit, u1, u2, vout1, vout2 = table.T
    return {"bit": bit.astype(int), "u1": u1, "u2": u2, "vout1": vout1, "vout2": vout2}
