import os
from pathlib import Path

import numpy as np

from copsig import crossings, read_wrdata

# the closing edge, the decision and the precharge settle before a window opens; the next
# opening edge starts to act before it crosses half the supply
SETTLE = 10e-9
LEAD = 5e-9

DACDRV = {"dl": "v(dl)", "dlb": "v(xdac.dlb)",
          "storage": "v(xdac.xlat.a_560_47#)", "storage_b": "v(xdac.xlat.a_711_307#)"}
COMPARATOR = {"q": "v(q)", "qb": "v(qb)", "set": "v(xcmp.setn)", "reset": "v(xcmp.resn)",
              "outa": "v(xcmp.outa)", "outb": "v(xcmp.outb)"}


def hold_windows(time, gate, vdd, high=False):
    """Spans in which gate is low (or high), from SETTLE after it enters that level to LEAD before it leaves."""
    enters = crossings(time, gate, vdd / 2, rising=high)
    leaves = crossings(time, gate, vdd / 2, rising=not high)
    windows = []
    for enter in enters:
        later = leaves[leaves > enter]
        end = later[0] - LEAD if later.size else time[-1]
        if end > enter + SETTLE:
            windows.append((enter + SETTLE, end))
    return windows


def held_rail(time, value, window, vdd):
    return vdd if np.interp(window[0], time, value) > vdd / 2 else 0.0


def hold_excursions(time, gate, nodes, vdd, high=False):
    """Largest distance of each node from the rail that it holds, over every window with gate low (or high).

    The first node is the stored state, which must be high in one window and
    low in another.
    """
    windows = hold_windows(time, gate, vdd, high)
    state = next(iter(nodes.values()))
    if {held_rail(time, state, window, vdd) for window in windows} != {0.0, vdd}:
        raise ValueError(f"{len(windows)} hold windows do not hold both states")
    largest = {}
    for name, value in nodes.items():
        distances = []
        for window in windows:
            inside = (time >= window[0]) & (time <= window[1])
            distances.append(np.abs(value[inside] - held_rail(time, value, window, vdd)).max())
        largest[name] = max(distances)
    return largest


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = ["v(phi1)", "v(strobe)", *DACDRV.values(), *COMPARATOR.values()]
    wave = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "latches.txt", names)
    time = wave["time"]
    comparator = {name: wave[vector] for name, vector in COMPARATOR.items()}

    try:
        dacdrv = hold_excursions(time, wave["v(phi1)"], {name: wave[vector] for name, vector in DACDRV.items()}, vdd)
        strobe_low = hold_excursions(time, wave["v(strobe)"], comparator, vdd)
        strobe_high = hold_excursions(time, wave["v(strobe)"], comparator, vdd, high=True)
    except ValueError as error:
        raise SystemExit(str(error))
    both = {name: max(strobe_low[name], strobe_high[name]) for name in COMPARATOR}

    figures = {
        "dacdrv_storage_mv": max(dacdrv["storage"], dacdrv["storage_b"]),
        "dacdrv_output_mv": max(dacdrv["dl"], dacdrv["dlb"]),
        "strongarm_mv": max(both["outa"], both["outb"]),
        "sr_input_mv": max(both["set"], both["reset"]),
        "sr_output_mv": max(both["q"], both["qb"]),
        "sr_strobe_high_mv": max(strobe_high.values()),
        "sr_strobe_low_mv": max(strobe_low.values()),
    }
    figures["dacdrv_hold_mv"] = max(figures["dacdrv_storage_mv"], figures["dacdrv_output_mv"])
    figures["sr_hold_mv"] = max(figures["sr_strobe_high_mv"], figures["sr_strobe_low_mv"])
    for name, value in figures.items():
        print(f"{name} = {value * 1e3:.3f}")


if __name__ == "__main__":
    main()
