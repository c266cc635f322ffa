import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from copsig import Clock, read_wrdata

RUN = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/copsig/spec")
DOC = Path("doc")


def modulator():
    wave = read_wrdata(RUN / "modulator" / "tt_xin_0.6" / "modulator.txt",
                       ["v(xdut.vout1)", "v(xdut.vout2)", "v(bit)"])
    clock = Clock(reset_edges=4)
    time, vout1 = clock.window(wave["time"], wave["v(xdut.vout1)"], 1, 40)
    _, vout2 = clock.window(wave["time"], wave["v(xdut.vout2)"], 1, 40)
    _, bit = clock.window(wave["time"], wave["v(bit)"], 1, 40)
    cycles = (time - clock.start(1)) / clock.period + 1

    figure, axes = plt.subplots(3, 1, figsize=(7, 5), sharex=True)
    axes[0].plot(cycles, vout1)
    axes[0].axhspan(0.95, 1.3, color="0.9")
    axes[0].set_ylabel("vout1 (V)")
    axes[1].plot(cycles, vout2)
    axes[1].set_ylabel("vout2 (V)")
    axes[2].plot(cycles, bit)
    axes[2].set_ylabel("bit (V)")
    axes[2].set_xlabel("cycle after reset")
    figure.suptitle("Modulator at tt, xin = 0.6, schematic (modulator bench)")
    figure.tight_layout()
    figure.savefig(DOC / "modulator_tt.png", dpi=80)


def noise():
    spectrum = read_wrdata(RUN / "noise" / "tt" / "input_noise.txt",
                           ["inoise_spectrum"], scale="frequency")
    figure, axis = plt.subplots(figsize=(7, 3.5))
    axis.loglog(spectrum["frequency"], spectrum["inoise_spectrum"] * 1e9)
    axis.axvspan(10, 1e3, color="0.9")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("OTA1 input noise (nV/rtHz)")
    axis.set_title("OTA1 in the phi2 network at tt, schematic (noise bench)")
    figure.tight_layout()
    figure.savefig(DOC / "noise_tt.png", dpi=80)


modulator()
noise()
