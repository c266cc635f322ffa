import sys
from pathlib import Path

import numpy as np
import pytest

from copsig.waveform import WaveformError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import latches_post  # noqa: E402

VDD = 1.8
TIME = np.arange(0, 1e-6, 0.1e-9)


def wave(points):
    times, levels = zip(*points)
    return np.interp(TIME, times, levels)


# gate high (latch open) at 50 to 100 ns and 500 to 550 ns; state high after the first, low after the second
GATE = wave([(0, 0), (50e-9, 0), (52e-9, VDD), (100e-9, VDD), (102e-9, 0), (500e-9, 0), (502e-9, VDD),
             (550e-9, VDD), (552e-9, 0), (1e-6, 0)])


def state(dips):
    """High from 60 ns, low from 510 ns, with (time, offset) dips away from the held rail."""
    points = [(0, 0), (60e-9, 0), (62e-9, VDD), (510e-9, VDD), (512e-9, 0), (1e-6, 0)]
    value = wave(points)
    for time, offset in dips:
        near = np.abs(TIME - time) < 1e-9
        value[near] += offset
    return value


def test_windows_follow_the_gate():
    windows = latches_post.hold_windows(TIME, GATE, VDD)
    assert len(windows) == 2
    np.testing.assert_allclose(windows[0], [111e-9, 496e-9], atol=0.2e-9)
    np.testing.assert_allclose(windows[1], [561e-9, TIME[-1]], atol=0.2e-9)


@pytest.mark.parametrize("first, second", [(0.2, 0.05), (0.05, 0.2)])
def test_largest_distance_from_the_held_rail(first, second):
    # a dip below the high rail in the first window, a bump above ground in the second
    node = state([(300e-9, -first), (800e-9, second)])
    largest = latches_post.hold_excursions(TIME, GATE, {"dl": node}, VDD)
    assert largest["dl"] == pytest.approx(max(first, second), abs=1e-9)


def test_complement_held_at_the_other_rail():
    node = state([])
    complement = VDD - state([(700e-9, 0.3)])
    largest = latches_post.hold_excursions(TIME, GATE, {"dl": node, "dlb": complement}, VDD)
    assert largest["dl"] == pytest.approx(0.0, abs=1e-9)
    assert largest["dlb"] == pytest.approx(0.3, abs=1e-9)


def test_open_latch_is_not_counted():
    # the state moves while the gate is high and in the settle time after it falls
    node = state([(75e-9, -0.5), (105e-9, -0.5), (530e-9, 0.5)])
    assert latches_post.hold_excursions(TIME, GATE, {"dl": node}, VDD)["dl"] == pytest.approx(0.0, abs=1e-9)


def test_flip_in_a_window_reads_the_whole_supply():
    node = state([])
    node[(TIME > 300e-9) & (TIME < 496e-9)] = 0.0
    assert latches_post.hold_excursions(TIME, GATE, {"dl": node}, VDD)["dl"] == pytest.approx(VDD)


def test_one_state_only_fails():
    with pytest.raises(ValueError, match="both states"):
        latches_post.hold_excursions(TIME, GATE, {"dl": np.full(TIME.size, VDD)}, VDD)
    with pytest.raises(ValueError, match="0 hold windows"):
        latches_post.hold_excursions(TIME, np.full(TIME.size, VDD), {"dl": state([])}, VDD)


def write(path, columns):
    names = ["time", *columns]
    rows = np.column_stack([TIME, *columns.values()])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    node = state([(300e-9, -0.02)])
    columns = {"v(phi1)": GATE, "v(strobe)": GATE}
    for vector in latches_post.DACDRV.values():
        columns[vector] = node
    for vector in latches_post.SR.values():
        columns[vector] = node
    columns["v(xcmp.setn)"] = np.full(TIME.size, VDD)
    columns["v(xcmp.resn)"] = np.full(TIME.size, VDD)
    write(tmp_path / "latches.txt", columns)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    latches_post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dacdrv_hold_mv"]) == pytest.approx(20.0, abs=1e-3)
    assert float(printed["sr_input_mv"]) == pytest.approx(0.0, abs=1e-3)
    assert float(printed["sr_hold_mv"]) == pytest.approx(20.0, abs=1e-3)


def test_main_missing_vector(tmp_path, monkeypatch):
    write(tmp_path / "latches.txt", {"v(phi1)": GATE, "v(strobe)": GATE})
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveformError, match="missing vectors"):
        latches_post.main()
