import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "merge_fingers", Path(__file__).parents[1] / "tools" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

THREE_FINGERS = """\
* pair, extracted by Magic
.subckt pair d g s vss
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=1
X1 s g d vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.1 ps=1
+ w=2 l=1
X2 d g s vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0 ps=0 w=2 l=1
X3 d g s vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0 ps=0 w=2 l=0.5
X4 d s sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
Cw0 d vss 1.5f
Cw1 g s 2.5e-16
.ends pair
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def parameters(fields):
    return dict(item.split("=") for item in fields if "=" in item)


def test_fingers_merged_in_either_orientation():
    text, fingers, count = merge_fingers.merge(THREE_FINGERS)
    assert (fingers, count) == (4, 2)
    merged, shorter, mim = devices(text)
    assert merged[1:6] == ["d", "g", "s", "vss", "sky130_fd_pr__nfet_01v8"]
    values = {key: float(v) for key, v in parameters(merged).items()}
    assert values["w"] == 6 and values["nf"] == 3 and values["l"] == 1
    assert values["ad"] == pytest.approx(0.68)
    assert values["as"] == pytest.approx(0.87)
    assert values["pd"] == pytest.approx(5.58)
    assert values["ps"] == pytest.approx(6.87)
    assert parameters(shorter)["l"] == "0.5"
    assert mim[1:4] == ["d", "s", "sky130_fd_pr__cap_mim_m3_1"]


def test_capacitors_kept():
    text, _, _ = merge_fingers.merge(THREE_FINGERS)
    assert "Cw0 d vss 1.5f" in text
    assert "Cw1 g s 2.5e-16" in text
    assert text.rstrip().endswith(".ends pair")


@pytest.mark.parametrize("broken", [
    "X0 d g s vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 w=2 l=1",
    "X0 d g s vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2u7 l=1",
    "X0 d g s",
    "Q0 c b e npn",
])
def test_garbled_input_fails(broken):
    text = THREE_FINGERS.replace(THREE_FINGERS.splitlines()[2], broken)
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text)


def test_truncated_input_fails(tmp_path):
    source = tmp_path / "cut.spice"
    source.write_text(THREE_FINGERS.split(".ends")[0])
    assert merge_fingers.main([str(source), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


# two MOS capacitor fingers on one channel net, beside a finger of another device on that
# net; Magic gave the first capacitor finger's source the whole net (0.58 + 0.29 + 0.29)
SHORTED = """\
.subckt unit g ch s vss
X0 ch g ch vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=1.16 ps=8.16 w=2 l=1
X1 ch g ch vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0 ps=0 w=2 l=1
X2 ch s g vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=1
.ends unit
"""


def test_shorted_fingers_take_their_drain_junction():
    text, fingers, count = merge_fingers.merge(SHORTED)
    assert (fingers, count) == (3, 2)
    unit, other = devices(text)
    values = {key: float(v) for key, v in parameters(unit).items()}
    assert unit[1:4] == ["ch", "g", "ch"]
    assert values["ad"] == pytest.approx(0.58)
    assert values["as"] == pytest.approx(0.58)
    assert values["pd"] == pytest.approx(4.58)
    assert values["ps"] == pytest.approx(4.58)
    values = {key: float(v) for key, v in parameters(other).items()}
    assert values["ad"] == pytest.approx(0.58)
    assert values["as"] == pytest.approx(0.29)


def test_shorted_total_on_the_other_finger():
    lines = SHORTED.splitlines()
    lines[1] = lines[1].replace("as=1.16 ps=8.16", "as=0 ps=0")
    lines[2] = lines[2].replace("as=0 ps=0", "as=1.16 ps=8.16")
    unit = devices(merge_fingers.merge("\n".join(lines) + "\n")[0])[0]
    assert float(parameters(unit)["as"]) == pytest.approx(0.58)
