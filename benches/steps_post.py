import os
from pathlib import Path

from copsig import Clock, read_wrdata

CLOCK = Clock(reset_edges=4)


def main():
    names = ["v(xdut.vout1)", "v(xdut.vout2)"]
    wave = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "steps.txt", names)
    _, vout1 = CLOCK.window(wave["time"], wave["v(xdut.vout1)"], 1, 50)
    _, vout2 = CLOCK.window(wave["time"], wave["v(xdut.vout2)"], 1, 50)
    print(f"vout1_min_v = {vout1.min():.4f}")
    print(f"vout1_max_v = {vout1.max():.4f}")
    print(f"vout2_min_v = {vout2.min():.4f}")
    print(f"vout2_max_v = {vout2.max():.4f}")


main()
