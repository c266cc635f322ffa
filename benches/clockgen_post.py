import os
from pathlib import Path

import numpy as np

from copsig import crossings, read_wrdata

PERIOD = 1 / 512e3
CYCLES = 4


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "clockgen.txt", ["v(rst)", "v(phi1)", "v(rsto)"])
    time = wave["time"]

    released = crossings(time, wave["v(rst)"], vdd / 2, rising=False)
    if released.size != 1:
        raise SystemExit(f"{released.size} falling edges of rst, expected one")
    release = released[0]
    if time[-1] < release + CYCLES * PERIOD:
        raise SystemExit(f"record ends {(time[-1] - release) * 1e6:.2f} us after rst falls, short of {CYCLES} cycles")

    # phi1 pulses over the first cycles after reset, one each
    rising = crossings(time, wave["v(phi1)"], vdd / 2, rising=True)
    pulses = np.count_nonzero((rising > release) & (rising <= release + CYCLES * PERIOD))

    # reset output release; a stuck reset reads as the whole record
    falling = crossings(time, wave["v(rsto)"], vdd / 2, rising=False)
    falling = falling[falling > release]
    lag = falling[0] - release if falling.size else time[-1] - release

    print(f"phi1_pulses = {pulses}")
    print(f"reset_lag_ns = {lag * 1e9:.3f}")


main()
