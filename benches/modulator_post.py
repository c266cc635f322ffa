import os
from pathlib import Path

import numpy as np

from copsig import (Clock, crossings, mean_error_pct, read_wrdata, sample, strobe_bits,
                    weighted_mean, wrong_decisions)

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


def select_changes(time, phi2d, selects, vdd):
    """Select lines that rise late in phi2d.

    A select line may rise only just after phi2d rises. One that rises later
    while phi2d is still high shows that the selection moved while the
    reference capacitors were connected.
    """
    phase_rises = crossings(time, phi2d, vdd / 2, rising=True)
    count = 0
    for select in selects:
        for edge in crossings(time, select, vdd / 2, rising=True):
            earlier = phase_rises[phase_rises <= edge]
            late = earlier.size == 0 or edge - earlier[-1] > RESPONSE
            if late and sample(time, phi2d, edge) > vdd / 2:
                count += 1
    return count


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    xin = float(os.environ["SIGNOFF_XIN"])
    names = ["v(bit)", "v(vmid)", "v(xdut.vout1)", "v(xdut.vout2)", "v(xdut.strobe)",
             "v(xdut.phi2d)", "v(xdut.selp)", "v(xdut.seln)", "i(vsup)"]
    wave = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "modulator.txt", names)
    time = wave["time"]

    strobes = strobe_times(time, wave["v(xdut.strobe)"], vdd)
    bits = strobe_bits(time, wave["v(bit)"], CLOCK.starts(1, CYCLES) + 0.75 * CLOCK.period, vdd)
    mean = weighted_mean(bits)

    vmid = sample(time, wave["v(vmid)"], strobes - 1e-9)
    wrong = wrong_decisions(bits, time, wave["v(xdut.vout2)"], vmid, strobes)

    span, current = CLOCK.window(time, -wave["i(vsup)"], *MEASURED)
    supply = np.trapezoid(current, span) / (span[-1] - span[0])
    power = vdd * (supply + IBIAS)

    _, vout1 = CLOCK.window(time, wave["v(xdut.vout1)"], *MEASURED)
    _, vout2 = CLOCK.window(time, wave["v(xdut.vout2)"], *MEASURED)
    changes = select_changes(time, wave["v(xdut.phi2d)"],
                             [wave["v(xdut.selp)"], wave["v(xdut.seln)"]], vdd)

    print(f"bitstream_mean = {mean:.5f}")
    print(f"mean_error_pct = {mean_error_pct(mean, xin):.4f}")
    print(f"power_uw = {power * 1e6:.2f}")
    print(f"wrong_decisions = {wrong}")
    print(f"vout1_min_v = {vout1.min():.4f}")
    print(f"vout1_max_v = {vout1.max():.4f}")
    print(f"vout2_min_v = {vout2.min():.4f}")
    print(f"vout2_max_v = {vout2.max():.4f}")
    print(f"select_changes = {changes}")


main()
