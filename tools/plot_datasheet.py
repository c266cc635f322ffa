import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from copsig import Clock, read_wrdata
from copsig.spectrum import blackman_harris

# usage: plot_datasheet.py [RUN_DIR [RUN_NAME]], from the project root
RUN = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/copsig/spec")
RUN_NAME = sys.argv[2] if len(sys.argv) > 2 else str(RUN)
DOC = Path("doc")
SOURCE = f"drawn by tools/plot_datasheet.py from the {RUN_NAME}"


def save(figure, name):
    figure.text(0.99, 0.005, SOURCE, ha="right", va="bottom", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(DOC / name, dpi=80, metadata={"Description": SOURCE})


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
    figure.suptitle("Modulator at tt, xin = 0.6, integrator1 extracted (modulator bench)")
    save(figure, "modulator_tt.png")


def noise():
    spectrum = read_wrdata(RUN / "noise" / "tt" / "input_noise.txt",
                           ["inoise_spectrum"], scale="frequency")
    figure, axis = plt.subplots(figsize=(7, 3.5))
    axis.loglog(spectrum["frequency"], spectrum["inoise_spectrum"] * 1e9)
    axis.axvspan(10, 1e3, color="0.9")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("OTA1 input noise (nV/rtHz)")
    axis.set_title("OTA1 in the phi2 network at tt, integrator1 extracted (noise bench)")
    save(figure, "noise_tt.png")


def figures(log):
    values = {}
    for line in log.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


def model():
    corners = {}
    for folder in sorted((RUN / "model").iterdir()):
        corners[folder.name] = figures(folder / "command.log")
    worst = min(corners, key=lambda corner: corners[corner]["sndr_peak_db"])

    figure, axis = plt.subplots(figsize=(7, 3.5))
    for corner, values in corners.items():
        points = sorted((int(found.group(1).replace("m", "-")), value) for name, value in values.items()
                        if (found := re.fullmatch(r"sndr_(m?\d+)dbfs_db", name)))
        amplitudes, sndrs = zip(*points)
        axis.plot(amplitudes, sndrs, marker="o", markersize=3, label=corner)
    axis.axhline(74, color="0.5", linestyle="--", linewidth=1)
    axis.set_xlabel("input amplitude (dBFS)")
    axis.set_ylabel("SNDR, 10 Hz to 1 kHz (dB)")
    axis.set_title("Model with each corner's block parameters (model bench)")
    axis.legend()
    save(figure, "model_sndr.png")

    peak = int(corners[worst]["sndr_peak_amplitude_dbfs"])
    name = f"sine_{'m' + str(-peak) if peak < 0 else peak}_out.txt"
    bits = 2.0 * np.loadtxt(RUN / "model" / worst / name, usecols=0)[-2**16:] - 1.0
    power = np.abs(np.fft.rfft(bits * blackman_harris(bits.size))) ** 2
    power /= power.max()
    frequency = np.arange(power.size) * 512e3 / bits.size
    figure, axis = plt.subplots(figsize=(7, 3.5))
    axis.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-30), linewidth=0.6)
    axis.axvspan(10, 1e3, color="0.9")
    axis.set_ylim(-180, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power (dB from the tone)")
    axis.set_title(f"Model bitstream at {worst}, {peak} dBFS, 2^16 cycles, Blackman-Harris")
    save(figure, "model_spectrum.png")


modulator()
noise()
model()
