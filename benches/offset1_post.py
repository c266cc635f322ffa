import os
from pathlib import Path

from copsig import Clock, charge_error, crossings, offset_pct, read_wrdata, sample, selections

CLOCK = Clock(reset_edges=1)
CYCLES = 16
LEAD = 5e-9


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = ["v(vout1)", "v(phi2)", "v(selp)", "v(seln)"]
    wave = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "offset1.txt", names)
    time = wave["time"]

    # vout1 just before phi2 opens, one reading per cycle
    falls = crossings(time, wave["v(phi2)"], vdd / 2, rising=False)
    ends = []
    for start in CLOCK.starts(2, CYCLES + 1):
        near = falls[abs(falls - start) < CLOCK.period / 4]
        if near.size != 1:
            raise SystemExit(f"{near.size} phi2 falling edges near the clock edge at {start:.4g} s")
        ends.append(near[0] - LEAD)
    vout1 = sample(time, wave["v(vout1)"], ends)

    # selection in the middle of each phi2
    selection = selections(time, wave["v(selp)"], wave["v(seln)"],
                           CLOCK.starts(1, CYCLES) + 0.75 * CLOCK.period, vdd)

    error, step = charge_error(vout1, selection)
    print(f"step_mv = {step * 1e3:.4f}")
    print(f"charge_error_units = {error:.6f}")
    print(f"offset_pct = {offset_pct(error):.4f}")


main()
