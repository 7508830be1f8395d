"""Tests of layout/fold.py, which folds Magic's fingers back into multi-finger transistors."""
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from fold import NetlistError, fold, value  # noqa: E402

FOLD = Path(__file__).resolve().parents[1] / "layout" / "fold.py"


def devices(text):
    """{name: (nets, params)} of the transistor lines of a folded netlist."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "sg13_lv" in line:
            params = dict(word.split("=", 1) for word in words[6:])
            found[words[0]] = (words[1:5], {k: value(v) for k, v in params.items()})
    return found


def netlist(*lines):
    return "\n".join([".subckt cell a b c vdd vss", *lines, ".ends cell"]) + "\n"


def test_parallel_fingers_become_one_device():
    text = netlist(
        "X0 a b c vss sg13_lv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=2u l=0.13u pre_layout=0",
        "X1 a b c vss sg13_lv_nmos ad=0.2p pd=1u as=0.7p ps=4u w=2u l=0.13u pre_layout=0",
        "X2 a b c vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0",
    )
    found = devices(fold(text))
    assert list(found) == ["X0"]
    nets, params = found["X0"]
    assert nets == ["a", "b", "c", "vss"]
    assert params["w"] == pytest.approx(5e-6)
    assert params["ng"] == 3
    assert params["ad"] == pytest.approx(0.6e-12)
    assert params["as"] == pytest.approx(1.3e-12)
    assert params["pd"] == pytest.approx(4e-6)
    assert params["ps"] == pytest.approx(8e-6)
    assert params["l"] == pytest.approx(0.13e-6)


def test_swapped_finger_brings_its_drain_area_to_the_drain():
    # The second finger is written with source and drain the other way round, so its as is the
    # drain's area. Unequal areas catch a swap done the wrong way, in both orders.
    for first, second in (("a b c", "c b a"), ("c b a", "a b c")):
        text = netlist(
            f"X0 {first} vss sg13_lv_nmos ad=1p as=2p pd=1u ps=2u w=1u l=0.13u",
            f"X1 {second} vss sg13_lv_nmos ad=4p as=8p pd=4u ps=8u w=1u l=0.13u",
        )
        found = devices(fold(text))
        assert len(found) == 1
        nets, params = found["X0"]
        drain = nets[0]
        area = {first.split()[0]: 1e-12, first.split()[2]: 2e-12}
        area[second.split()[0]] += 4e-12
        area[second.split()[2]] += 8e-12
        source = nets[2]
        assert params["ad"] == pytest.approx(area[drain])
        assert params["as"] == pytest.approx(area[source])


def test_different_gate_length_or_model_stay_apart():
    text = netlist(
        "X0 a b c vss sg13_lv_nmos w=1u l=0.13u",
        "X1 a vdd c vss sg13_lv_nmos w=1u l=0.13u",
        "X2 a b c vss sg13_lv_nmos w=1u l=0.5u",
        "X3 a b c vdd sg13_lv_pmos w=1u l=0.13u",
    )
    assert sorted(devices(fold(text))) == ["X0", "X1", "X2", "X3"]


def test_shorted_dummy_goes_and_other_lines_stay():
    text = netlist(
        "X0 vdd vdd vdd vdd sg13_lv_pmos w=2u l=0.4u as=0.1n ps=1m",
        "X1 a b c vss sg13_lv_nmos w=1u l=0.13u",
        "X2 a b cap_cmim w=12.855u l=12.855u",
        "C0 a vss 1.5f",
    )
    folded = fold(text)
    assert list(devices(folded)) == ["X1"]
    assert "X2 a b cap_cmim w=12.855u l=12.855u" in folded
    assert "C0 a vss 1.5f" in folded
    assert folded.splitlines()[0] == ".subckt cell a b c vdd vss"
    assert folded.splitlines()[-1] == ".ends cell"


def test_continuation_lines_are_read():
    text = netlist("X0 a b c vss sg13_lv_nmos w=1u", "+ l=0.13u", "X1 a b c vss sg13_lv_nmos w=1u l=0.13u")
    nets, params = devices(fold(text))["X0"]
    assert params["w"] == pytest.approx(2e-6)
    assert params["ng"] == 2


@pytest.mark.parametrize("line", [
    "X0 a b c vss sg13_lv_nmos w=1u l=0.13u junk",
    "X0 a b c vss sg13_lv_nmos w=1x l=0.13u",
    "X0 a b c vss sg13_lv_nmos l=0.13u",
    "X0 a b c vss sg13_lv_nmos w=1u l=0.13u m=2",
])
def test_garbled_transistor_fails(line):
    with pytest.raises(NetlistError):
        fold(netlist(line))


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(FOLD), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
