import os
from pathlib import Path

import numpy as np

from copsig import Clock, crossings, mean_error_pct, read_wrdata, strobe_bits, weighted_mean

CLOCK = Clock(reset_edges=10)
CYCLES = 48
WINDOW = (0.95, 1.3)


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    xin = 0.6
    names = ["v(bit)", "v(xdut.vout1)", "v(xdut.phi1)"]
    wave = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "startup.txt", names)
    time = wave["time"]

    # every cycle must carry exactly one phi1 pulse
    rising = crossings(time, wave["v(xdut.phi1)"], vdd / 2, rising=True)
    starts = CLOCK.starts(1, CYCLES)
    pulses = [np.count_nonzero((rising >= start) & (rising < start + CLOCK.period)) for start in starts]
    missing = sum(1 for count in pulses if count != 1)

    bits = strobe_bits(time, wave["v(bit)"], starts + 0.75 * CLOCK.period, vdd)
    error = mean_error_pct(weighted_mean(bits, discard=8, window=CYCLES - 8), xin)

    settled = 0
    for cycle in range(1, CYCLES + 1):
        _, vout1 = CLOCK.window(time, wave["v(xdut.vout1)"], cycle, cycle)
        if vout1.min() < WINDOW[0] or vout1.max() > WINDOW[1]:
            settled = cycle
    if missing or error > 3:
        settled = CYCLES

    print(f"phi1_missing = {missing}")
    print(f"startup_error_pct = {error:.3f}")
    print(f"settle_cycles = {settled}")


main()
