import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import pexmerge  # noqa: E402

SCHEMATIC = """.subckt core A B VDD VSS
XM A B VSS VSS sg13_hv_nmos w=4u l=1u ng=2
XR B B VSS VSS sg13_hv_nmos w=1u l=2u ng=1 m=3
XH A B VDD VDD half
.ends core
.subckt half D G S W
XP D G S W sg13_hv_pmos w=6u l=0.5u ng=3
.ends half
"""


def finger(name, d, g, s, b, model, w, l, area=1.0):
    return f"{name} {d} {g} {s} {b} {model} ad={area}p pd=5u as={2 * area}p ps=7u w={w} l={l} pre_layout=0"


def extracted(extra=()):
    lines = [".subckt core A B VDD VSS"]
    lines += [finger("X0", "A", "B", "VSS", "VSS", "sg13_hv_nmos", "2u", "1u"),
              finger("X1", "VSS", "B", "A", "VSS", "sg13_hv_nmos", "2u", "1u")]
    lines += [finger(f"X{2 + k}", "B", "B", "VSS", "VSS", "sg13_hv_nmos", "1u", "2u") for k in range(3)]
    lines += [finger(f"X{5 + k}", "A", "B", "VDD", "VDD", "sg13_hv_pmos", "2u", "0.5u") for k in range(3)]
    lines += list(extra) + ["Cw0 A B 1.5e-15", ".ends core"]
    return "\n".join(lines)


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_fingers_come_back_as_schematic_devices():
    merged = devices(pexmerge.merge(SCHEMATIC, extracted()))
    assert set(merged) == {"XM", "XR", "XH_XP"}
    assert "w=4u" in merged["XM"] and "ng=2" in merged["XM"]
    # the second finger was drawn with drain and source swapped
    assert "ad=3p" in merged["XM"] and "as=3p" in merged["XM"]
    assert "m=3" in merged["XR"] and "ad=1p" in merged["XR"]
    assert "w=6u" in merged["XH_XP"] and "ng=3" in merged["XH_XP"]


def test_capacitors_are_kept():
    assert "Cw0 A B 1.5e-15" in pexmerge.merge(SCHEMATIC, extracted())


def test_shorted_dummies_are_kept_as_one_device():
    text = pexmerge.merge(SCHEMATIC, extracted([finger("X9", "VSS", "VSS", "VSS", "VSS", "sg13_hv_nmos", "2u", "1u"),
                                                finger("X10", "VSS", "VSS", "VSS", "VSS", "sg13_hv_nmos", "2u", "1u")]))
    dummy = devices(text)["XDUMMY0"]
    assert "ng=2" in dummy and "w=4u" in dummy


def test_a_missing_finger_fails():
    text = extracted().replace(finger("X1", "VSS", "B", "A", "VSS", "sg13_hv_nmos", "2u", "1u") + "\n", "")
    with pytest.raises(ValueError, match="2 fingers in the schematic, 1 drawn"):
        pexmerge.merge(SCHEMATIC, text)


def test_a_drawn_device_on_signal_nets_that_the_schematic_lacks_fails():
    with pytest.raises(ValueError, match="not in the schematic"):
        pexmerge.merge(SCHEMATIC, extracted([finger("X9", "A", "VSS", "B", "VSS", "sg13_hv_nmos", "2u", "1u")]))


def test_a_garbled_size_fails():
    with pytest.raises(ValueError):
        pexmerge.merge(SCHEMATIC, extracted().replace("w=1u l=2u", "w=wide l=2u", 1))


def test_a_missing_cell_fails():
    with pytest.raises(ValueError):
        pexmerge.merge(SCHEMATIC, extracted().replace("core", "other"))
