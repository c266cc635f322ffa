import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from copsig import ModelError, compile_model, ideal_loop, run_model, sndr

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import modulator  # noqa: E402

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs iverilog")

IDEAL = {"GAIN_IN": 1.0, "COUPLING": 0.5, "STEP1_V": 0.01, "VOUT1_LOW": -100.0,
         "VOUT1_HIGH": 100.0, "STEP2_V": 0.01, "VOUT2_LOW": -100.0, "VOUT2_HIGH": 100.0}


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    directory = tmp_path_factory.mktemp("ideal")
    return directory, compile_model(directory, IDEAL)


@pytest.mark.parametrize("level", [-0.6, 0.6])
def test_mean_follows_the_input(tmp_path, level):
    vvp = compile_model(tmp_path, {"GAIN_IN": 0.8})
    run = run_model(vvp, np.full(4000, level), tmp_path, "dc")
    mean = np.mean(2 * run["bit"][100:] - 1)
    assert mean == pytest.approx(0.8 * level, abs=0.005)


def test_matches_the_ideal_loop(ideal):
    directory, vvp = ideal
    length = 2**16
    x = np.round(0.4 * np.sin(2 * np.pi * 37 * np.arange(length) / length), 9)
    run = run_model(vvp, x, directory, "sine")

    # the model takes the input sampled in the cycle before
    u1, u2, decision = ideal_loop(np.concatenate([[0.0], x[:-1]]), 0.5)
    np.testing.assert_array_equal(2 * run["bit"] - 1, decision)
    np.testing.assert_allclose(run["u1"], u1, atol=2e-6)
    assert sndr(decision) > 95


def test_charge_error_shifts_the_mean(tmp_path):
    error = 0.01
    vvp = compile_model(tmp_path, {"GAIN_IN": 0.8, "ERROR_OFFSET": error})
    run = run_model(vvp, np.zeros(4000), tmp_path, "offset")
    assert np.mean(2 * run["bit"][100:] - 1) == pytest.approx(error, abs=0.002)


def test_garbled_input(ideal):
    directory, vvp = ideal
    with pytest.raises(ModelError, match="finite"):
        run_model(vvp, [0.1, np.nan], directory, "nan")
    with pytest.raises(ModelError, match="is inf"):
        compile_model(directory, {"GAIN_IN": np.inf})


def test_transistor_deck_keeps_its_title():
    deck = modulator.transistor_deck("h.spice", "n.spice", 0.6).splitlines()
    assert deck[0] == modulator.DECK.read_text().splitlines()[0]
    assert deck[1:4] == [".include h.spice", ".include n.spice", ".param xin=0.6"]
    assert not any("$ROOT" in line for line in deck)
