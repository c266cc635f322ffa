from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, required=(), scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by vector name, the scale first.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"waveform file not found: {path}")

    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")
    names, rows = lines[0], lines[1:]
    if names[0] != scale:
        raise WaveformError(f"{path}: first vector is {names[0]!r}, expected {scale!r}")
    if not rows:
        raise WaveformError(f"{path}: no data rows")

    data = np.empty((len(rows), len(names)))
    for index, row in enumerate(rows):
        if len(row) != len(names):
            raise WaveformError(
                f"{path}: row {index + 2} has {len(row)} values, expected {len(names)}"
            )
        try:
            data[index] = [float(value) for value in row]
        except ValueError:
            raise WaveformError(f"{path}: row {index + 2} is not numeric") from None

    # float() reads nan and inf, which the measurements would pass on as numbers
    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise WaveformError(
            f"{path}: row {row + 2} holds {data[row, column]:g} for {names[column]}"
        )

    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: {scale} is not increasing")

    vectors = {name: data[:, column] for column, name in enumerate(names)}
    missing = [name for name in required if name not in vectors]
    if missing:
        raise WaveformError(f"{path}: missing vectors {', '.join(missing)}")
    return vectors
