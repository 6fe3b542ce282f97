"""Finger join tests"""
import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("reduce_extracted",
                                              Path(__file__).resolve().parents[1] / "tools" / "reduce_extracted.py")
reduce_extracted = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(reduce_extracted)

NETLIST = """.subckt ota1 vdd vss mirp mirn
X0 mirp mirp vss vss sg13_lv_nmos ad=0.2p pd=1.6u as=0.1p ps=1u w=0.6u l=0.3u pre_layout=0
X1 vss mirp mirp vss sg13_lv_nmos ad=0.3p pd=2u as=0.4p ps=3u w=0.6u l=0.3u pre_layout=0
X2 mirn mirp vss vss sg13_lv_nmos ad=0.2p pd=1.6u as=0.2p ps=1.6u w=0.6u l=0.3u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.2p pd=1.6u as=0.2p ps=1.6u w=0.6u l=0.3u pre_layout=0
X4 mirp vss cap_cmim l=10u w=10u
Cw0 mirp mirn 1.5e-15
.ends ota1"""


def test_parallel_fingers_join_with_swapped_terminals():
    lines, fingers, devices, dummies = reduce_extracted.merged(NETLIST.splitlines())
    print("\n".join(lines))
    assert (fingers, devices, dummies) == (3, 2, 1)
    joined = next(line for line in lines if line.startswith("X0 "))
    words = dict(word.split("=") for word in joined.split() if "=" in word)
    assert joined.split()[1:6] == ["mirp", "mirp", "vss", "vss", "sg13_lv_nmos"]
    assert float(words["w"]) == pytest.approx(1.2e-6)
    assert words["ng"] == "2"
    # X1 runs the other way, so its source area belongs to the drain side of X0
    assert float(words["ad"]) == pytest.approx(0.6e-12)
    assert float(words["as"]) == pytest.approx(0.4e-12)
    assert float(words["pd"]) == pytest.approx(4.6e-6)
    assert words["pre_layout"] == "0"
    assert "X2 mirn mirp vss vss sg13_lv_nmos w=6e-07 ng=1" in "\n".join(lines)
    assert "X4 mirp vss cap_cmim l=10u w=10u" in lines and "Cw0 mirp mirn 1.5e-15" in lines
    assert not any(line.startswith("X3 ") for line in lines)


def test_different_finger_widths_stay_apart():
    text = NETLIST.replace("X1 vss mirp mirp vss sg13_lv_nmos ad=0.3p pd=2u as=0.4p ps=3u w=0.6u",
                           "X1 vss mirp mirp vss sg13_lv_nmos ad=0.3p pd=2u as=0.4p ps=3u w=0.7u")
    _, fingers, devices, _ = reduce_extracted.merged(text.splitlines())
    assert (fingers, devices) == (3, 3)


def test_missing_size_fails():
    with pytest.raises(ValueError, match="X2 has no as"):
        reduce_extracted.merged(NETLIST.replace(" as=0.2p ps=1.6u w=0.6u l=0.3u pre_layout=0\nX3", " ps=1.6u w=0.6u l=0.3u pre_layout=0\nX3").splitlines())
