import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

import blocks
from copsig import (Clock, NOMINAL_GAIN, compile_model, crossings, mean_error_pct, read_wrdata,
                    run_model, sample, selections, strobe_bits, weighted_mean, wrong_decisions)

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "modulator.sp"

CLOCK = Clock(reset_edges=4)
CYCLES = 200
MEASURED = (9, 200)
IBIAS = 5e-6
RESPONSE = 20e-9


def strobe_times(time, strobe, vdd):
    edges = crossings(time, strobe, vdd / 2, rising=True)
    times = []
    for start in CLOCK.starts(1, CYCLES):
        near = edges[np.abs(edges - start) < CLOCK.period / 4]
        if near.size != 1:
            raise SystemExit(f"{near.size} strobe edges near the clock edge at {start:.4g} s")
        times.append(near[0])
    return np.array(times)


def release_time(time, rst, vdd):
    falls = crossings(time, rst, vdd / 2, rising=False)
    if falls.size != 1:
        raise SystemExit(f"{falls.size} falling edges of rst, expected one")
    return falls[0]


def select_changes(time, phi2d, selects, vdd, release):
    """Select lines that rise late in phi2d, from rst's fall on.

    A select line may rise only just after phi2d rises. One that rises later
    while phi2d is still high shows that the selection moved while the
    reference capacitors were connected.
    """
    phase_rises = crossings(time, phi2d, vdd / 2, rising=True)
    count = 0
    for select in selects:
        edges = crossings(time, select, vdd / 2, rising=True)
        for edge in edges[edges > release]:
            earlier = phase_rises[phase_rises <= edge]
            late = earlier.size == 0 or edge - earlier[-1] > RESPONSE
            if late and sample(time, phi2d, edge) > vdd / 2:
                count += 1
    return count


def applied_selections(time, phi2d, selp, seln, starts, period, vdd):
    """Reference selection (+1 or -1) in the middle of each cycle's phi2d pulse."""
    rises = crossings(time, phi2d, vdd / 2, rising=True)
    falls = crossings(time, phi2d, vdd / 2, rising=False)
    middles = []
    for start in starts:
        rise = rises[(rises >= start) & (rises < start + period)]
        if rise.size != 1:
            raise ValueError(f"{rise.size} rising edges of phi2d in the cycle from {start:.6g} s")
        fall = falls[falls > rise[0]]
        if fall.size == 0:
            raise ValueError(f"phi2d rises at {rise[0]:.6g} s and never falls")
        middles.append((rise[0] + fall[0]) / 2)
    return selections(time, selp, seln, np.array(middles), vdd)


def feedback_mismatches(bits, applied):
    """Cycles whose output bit is not the reference selection applied in the same cycle."""
    bits, applied = np.asarray(bits), np.asarray(applied)
    if bits.shape != applied.shape:
        raise ValueError(f"{bits.size} bits for {applied.size} selections")
    return int(np.count_nonzero(bits != applied))


def wrong_decisions_after(release, bits, time, vout2, vmid, strobes):
    after = strobes > release
    return wrong_decisions(bits[after], time, vout2, vmid[after], strobes[after])


def transistor_deck(header, netlist, xin):
    """benches/modulator.sp behind the corner's header and netlist."""
    title, *body = DECK.read_text().splitlines()
    lines = [title, f".include {header}", f".include {netlist}", f".param xin={xin}"]
    lines += [line.replace("$ROOT", str(ROOT)) for line in body]
    return "\n".join(lines) + "\n"


def run_transistors(directory, header, netlist, xin):
    (directory / ".spiceinit").write_text(blocks.SPICEINIT)
    (directory / "modulator.sp").write_text(transistor_deck(header, netlist, xin))
    result = subprocess.run(["ngspice", "-b", "modulator.sp"], cwd=directory,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (directory / "modulator.log").write_text(log)
    aborted = [line for line in log.splitlines()
               if line.lower().startswith("error") or "aborted" in line.lower()]
    if result.returncode != 0 or aborted:
        sys.exit(f"transistor run failed ({aborted[0].strip() if aborted else result.returncode}), "
                 f"see {directory / 'modulator.log'}")


def measure(directory, vdd, xin):
    names = ["v(bit)", "v(rst)", "v(vmid)", "v(xdut.vout1)", "v(xdut.vout2)", "v(xdut.strobe)",
             "v(xdut.phi2d)", "v(xdut.selp)", "v(xdut.seln)", "i(vsup)"]
    wave = read_wrdata(directory / "modulator.txt", names)
    time = wave["time"]

    release = release_time(time, wave["v(rst)"], vdd)
    strobes = strobe_times(time, wave["v(xdut.strobe)"], vdd)
    # bits in phi2, while the latch that drives bit is closed
    bits = strobe_bits(time, wave["v(bit)"], CLOCK.starts(1, CYCLES) + 0.75 * CLOCK.period, vdd)
    vmid = sample(time, wave["v(vmid)"], strobes - 1e-9)

    span, current = CLOCK.window(time, -wave["i(vsup)"], *MEASURED)
    supply = np.trapezoid(current, span) / (span[-1] - span[0])
    _, vout1 = CLOCK.window(time, wave["v(xdut.vout1)"], *MEASURED)
    _, vout2 = CLOCK.window(time, wave["v(xdut.vout2)"], *MEASURED)

    applied = applied_selections(time, wave["v(xdut.phi2d)"], wave["v(xdut.selp)"], wave["v(xdut.seln)"],
                                 CLOCK.starts(1, CYCLES), CLOCK.period, vdd)

    mean = weighted_mean(bits)
    return bits, {
        "bitstream_mean": mean,
        "mean_error_pct": mean_error_pct(mean, xin),
        "power_uw": vdd * (supply + IBIAS) * 1e6,
        "wrong_decisions": wrong_decisions_after(release, bits, time, wave["v(xdut.vout2)"], vmid, strobes),
        "vout1_min_v": vout1.min(),
        "vout1_max_v": vout1.max(),
        "vout2_min_v": vout2.min(),
        "vout2_max_v": vout2.max(),
        "select_changes": select_changes(time, wave["v(xdut.phi2d)"],
                                         [wave["v(xdut.selp)"], wave["v(xdut.seln)"]], vdd, release),
        "feedback_mismatches": feedback_mismatches(bits, applied),
    }


def model_mean(directory, params, xin):
    """The model, noise and mismatch off, at the transistor run's input and cycles."""
    vvp = compile_model(directory, params)
    run = run_model(vvp, np.full(CYCLES, xin), directory, "agreement")
    bits = 2 * run["bit"] - 1
    return bits, weighted_mean(bits), run


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    celsius = float(os.environ["SIGNOFF_TEMP"])
    xin = float(os.environ["SIGNOFF_XIN"])

    try:
        params, simulated = blocks.simulate(directory, header, netlist, vdd, celsius)
    except blocks.BlockError as error:
        sys.exit(str(error))
    run_transistors(directory, header, netlist, xin)
    try:
        bits, figures = measure(directory, vdd, xin)
    except ValueError as error:
        sys.exit(f"measurement failed: {error}")
    model_bits, model_mean_value, run = model_mean(directory, params, xin)

    integer = {"wrong_decisions", "select_changes", "feedback_mismatches"}
    for name, value in figures.items():
        print(f"{name} = {value}" if name in integer else f"{name} = {value:.5g}")
    print(f"model_bitstream_mean = {model_mean_value:.5f}")
    print(f"model_difference_pct = {100 * NOMINAL_GAIN * abs(model_mean_value - figures['bitstream_mean']):.4f}")
    print(f"model_bit_differences = {int(np.count_nonzero(model_bits != bits))}")
    print(f"model_vout1_min_v = {run['vout1'][MEASURED[0] - 1:].min():.4f}")
    print(f"model_vout1_max_v = {run['vout1'][MEASURED[0] - 1:].max():.4f}")
    for name in ("error_offset", "error_slope", "gain_in", "coupling", "leak1", "leak2", "step1_v"):
        print(f"model_{name} = {params[name.upper()]:.6g}")
    print("transistors: bitstream_mean to feedback_mismatches; model, from blocks simulated in this run: model_*")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
