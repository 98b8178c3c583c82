import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("merge_fingers", Path(__file__).parents[1] / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

HEAD = [".subckt amp a b c vss"]
TAIL = ["C0 a vss 1f", ".ends amp"]


def test_fingers_of_one_device_add_up():
    lines = HEAD + [
        "X0 a b c vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=1u l=0.5u pre_layout=0",
        "X1 c b a vss sg13_lv_nmos ad=5p pd=6u as=7p ps=8u w=2u l=0.5u pre_layout=0",
        "X2 a b c vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.3u pre_layout=0",
    ] + TAIL
    merged, count = merge_fingers.merge(lines)
    assert count == 2
    first = next(line for line in merged if line.startswith("X0"))
    assert first.startswith("X0 a b c vss sg13_lv_nmos w=3u l=0.5u ng=2")
    # X1 is flipped, so its source area lands on the drain (a) and its drain area on the source
    assert "ad=8p as=8p pd=10u ps=10u" in first
    assert "C0 a vss 1f" in merged and merged[-1] == ".ends amp"


def test_passives_are_kept():
    lines = HEAD + ["X3 a c cap_cmim l=23.1u w=23.1u", "X4 b c vss rppd w=1u l=5u"] + TAIL
    merged, count = merge_fingers.merge(lines)
    assert count == 0
    assert lines[1] in merged and lines[2] in merged


def test_merged_netlist_fails():
    lines = HEAD + ["X0 a b c vss sg13_lv_nmos w=3u l=0.5u ng=2 ad=8p as=8p pd=10u ps=10u pre_layout=0"] + TAIL
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(lines)


@pytest.mark.parametrize("line", ["X0 a b c vss sg13_lv_nmos w=1u", "X0 a b sg13_lv_nmos w=1u l=1u", "X0 a b c vss sg13_lv_nmos ad=1q pd=1u as=1p ps=1u w=1u l=1u"])
def test_garbled_devices_fail(line):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(HEAD + [line] + TAIL)


def test_missing_ends_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(HEAD + ["X0 a b c vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u"])
