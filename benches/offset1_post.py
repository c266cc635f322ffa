import os
from pathlib import Path

from copsig import Clock, charge_error, offset_pct, phase_ends, read_wrdata, sample, selections

CLOCK = Clock(reset_edges=1)
CYCLES = 16
LEAD = 5e-9


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = ["v(vout1)", "v(phi2)", "v(selp)", "v(seln)"]
    wave = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "offset1.txt", names)
    time = wave["time"]

    # vout1 just before phi2 opens, one reading per cycle
    try:
        ends = phase_ends(time, wave["v(phi2)"], vdd / 2, CLOCK.starts(2, CYCLES + 1), LEAD,
                          CLOCK.period / 4)
    except ValueError as error:
        raise SystemExit(f"phi2: {error}")
    vout1 = sample(time, wave["v(vout1)"], ends)

    # selection in the middle of each phi2
    selection = selections(time, wave["v(selp)"], wave["v(seln)"],
                           CLOCK.starts(1, CYCLES) + 0.75 * CLOCK.period, vdd)

    error, step = charge_error(vout1, selection)
    print(f"step_mv = {step * 1e3:.4f}")
    print(f"charge_error_units = {error:.6f}")
    print(f"offset_pct = {offset_pct(error):.4f}")


main()
