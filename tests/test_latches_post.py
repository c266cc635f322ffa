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


# strobe high at 100 to 400 ns and 600 to 900 ns; q decided high on the first and low on the second
STROBE = wave([(0, 0), (100e-9, 0), (102e-9, VDD), (400e-9, VDD), (402e-9, 0), (600e-9, 0), (602e-9, VDD),
               (900e-9, VDD), (902e-9, 0), (1e-6, 0)])
DECIDED = wave([(0, 0), (103e-9, 0), (104e-9, VDD), (603e-9, VDD), (604e-9, 0), (1e-6, 0)])


def strongarm(low_in_first, bumps=()):
    """A StrongARM output: precharged high with the strobe low, low in one strobe-high phase."""
    start = 100e-9 if low_in_first else 600e-9
    value = wave([(0, VDD), (start + 3e-9, VDD), (start + 4e-9, 0), (start + 301e-9, 0),
                  (start + 303e-9, VDD), (1e-6, VDD)])
    for time, offset in bumps:
        value[np.abs(TIME - time) < 1e-9] += offset
    return value


def test_strobe_high_windows():
    windows = latches_post.hold_windows(TIME, STROBE, VDD, high=True)
    assert len(windows) == 2
    np.testing.assert_allclose(windows[0], [111e-9, 396e-9], atol=0.2e-9)
    np.testing.assert_allclose(windows[1], [611e-9, 896e-9], atol=0.2e-9)


@pytest.mark.parametrize("first, second", [(0.08, 0.03), (0.03, 0.08)])
def test_decided_output_from_the_rail_it_latched_to(first, second):
    # a bump above ground where outa holds low, a dip below vdd where it holds high
    outa = strongarm(True, [(200e-9, first), (700e-9, -second)])
    largest = latches_post.hold_excursions(TIME, STROBE, {"q": DECIDED, "outa": outa}, VDD, high=True)
    assert largest["outa"] == pytest.approx(max(first, second), abs=1e-9)
    assert largest["q"] == pytest.approx(0.0, abs=1e-9)


def test_undriven_output_reads_its_sag():
    outb = strongarm(False)
    outb[(TIME > 111e-9) & (TIME < 396e-9)] = 1.4
    largest = latches_post.hold_excursions(TIME, STROBE, {"q": DECIDED, "outb": outb}, VDD, high=True)
    assert largest["outb"] == pytest.approx(VDD - 1.4, abs=1e-9)


def test_strobe_high_with_one_decision_fails():
    with pytest.raises(ValueError, match="both states"):
        latches_post.hold_excursions(TIME, STROBE, {"q": np.full(TIME.size, VDD)}, VDD, high=True)


def write(path, columns):
    names = ["time", *columns]
    rows = np.column_stack([TIME, *columns.values()])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def bench_columns():
    columns = {"v(phi1)": STROBE, "v(strobe)": STROBE}
    for vector in latches_post.DACDRV.values():
        columns[vector] = DECIDED
    columns["v(q)"] = DECIDED
    columns["v(qb)"] = VDD - DECIDED
    columns["v(xcmp.setn)"] = strongarm(True)
    columns["v(xcmp.resn)"] = strongarm(False)
    columns["v(xcmp.outa)"] = strongarm(True)
    columns["v(xcmp.outb)"] = strongarm(False)
    return columns


def run_main(tmp_path, monkeypatch, capsys, columns):
    write(tmp_path / "latches.txt", columns)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    latches_post.main()
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    columns = bench_columns()
    columns["v(dl)"] = DECIDED.copy()
    columns["v(dl)"][np.abs(TIME - 450e-9) < 1e-9] -= 0.02
    columns["v(xcmp.outa)"] = strongarm(True, [(250e-9, 0.03)])
    columns["v(xcmp.setn)"] = strongarm(True, [(950e-9, -0.05)])
    printed = run_main(tmp_path, monkeypatch, capsys, columns)
    assert printed["dacdrv_hold_mv"] == pytest.approx(20.0, abs=1e-3)
    assert printed["strongarm_mv"] == pytest.approx(30.0, abs=1e-3)
    assert printed["sr_input_mv"] == pytest.approx(50.0, abs=1e-3)
    assert printed["sr_output_mv"] == pytest.approx(0.0, abs=1e-3)
    assert printed["sr_strobe_high_mv"] == pytest.approx(30.0, abs=1e-3)
    assert printed["sr_strobe_low_mv"] == pytest.approx(50.0, abs=1e-3)
    assert printed["sr_hold_mv"] == pytest.approx(50.0, abs=1e-3)


def test_main_flip_in_the_strobe_high_phase(tmp_path, monkeypatch, capsys):
    columns = bench_columns()
    flipped = DECIDED.copy()
    flipped[(TIME > 300e-9) & (TIME < 400e-9)] = 0.0
    columns["v(q)"] = flipped
    printed = run_main(tmp_path, monkeypatch, capsys, columns)
    assert printed["sr_output_mv"] == pytest.approx(VDD * 1e3, abs=1e-3)
    assert printed["sr_hold_mv"] == pytest.approx(VDD * 1e3, abs=1e-3)


@pytest.mark.parametrize("vector", ["v(xcmp.outa)", "v(xcmp.outb)", "v(dl)"])
def test_main_missing_vector(tmp_path, monkeypatch, vector):
    columns = bench_columns()
    del columns[vector]
    write(tmp_path / "latches.txt", columns)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveformError, match="missing vectors"):
        latches_post.main()


def test_main_garbled_file(tmp_path, monkeypatch):
    (tmp_path / "latches.txt").write_text("time v(phi1)\n0 nan\n")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveformError):
        latches_post.main()
