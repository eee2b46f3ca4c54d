import pytest

from devices import Finger
from netlists import NetlistError, subcircuits
from merge import merge
from placement import extracted_devices, place

SCHEMATIC = """
.subckt pair outa outb ina inb tail
xa outa ina tail tail sg13_lv_pmos w=8u l=0.5u ng=2
xb outb inb tail tail sg13_lv_pmos w=8u l=0.5u ng=2
.ends
.subckt core outa outb ina inb vdd vss
xpair outa outb ina inb tail pair
xtail tail vss vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
.ends
"""

EXTRACTED = """* core, extracted by Magic
.subckt core outa outb ina inb vdd vss
X0 tail inb outb tail sg13_lv_pmos w=4u l=0.5u ad=1p as=1p pd=4u ps=4u
X1 outa ina tail tail sg13_lv_pmos w=4u l=0.5u ad=1p as=1p pd=4u ps=4u
X2 vdd vdd vdd vdd sg13_lv_pmos w=4u l=0.5u ad=1p as=1p pd=4u ps=4u
X3 tail vss vdd vdd sg13_lv_pmos w=4u l=0.5u ad=1p as=1p pd=4u ps=4u
X4 outb inb tail tail sg13_lv_pmos w=4u l=0.5u ad=1p as=1p pd=4u ps=4u
X5 tail ina outa tail sg13_lv_pmos w=4u l=0.5u ad=1p as=1p pd=4u ps=4u
.ends core
"""


def finger(device, x, kind="p"):
    return Finger(device, kind, 0.5, 4.0, x, 0.0, "x")


def fingers():
    return [finger("xpair.xa", 1.0), finger("xpair.xb", 2.0), finger("xpair.xb", 3.0),
            finger("xpair.xa", 4.0), finger("xtail", 6.0), finger("dummy", 0.0)]


def test_every_extracted_device_gets_a_finger_of_its_schematic_device():
    extracted = extracted_devices(EXTRACTED, "core")
    placed = place(extracted, subcircuits(SCHEMATIC), "core", fingers())
    assert sorted(placed) == ["x0", "x1", "x2", "x3", "x4", "x5"]
    assert {placed["x1"][0].x, placed["x5"][0].x} == {1.0, 4.0}
    assert {placed["x0"][0].x, placed["x4"][0].x} == {2.0, 3.0}
    assert placed["x3"][0].x == 6.0
    assert placed["x2"][0].device == "dummy"


def test_a_merged_device_takes_all_its_fingers():
    merged = merge(EXTRACTED)
    placed = place(extracted_devices(merged, "core"), subcircuits(SCHEMATIC), "core", fingers())
    assert len(placed) == 4
    assert sorted(len(found) for found in placed.values()) == [1, 1, 2, 2]
    pair = [found for found in placed.values() if found[0].device == "xpair.xa"][0]
    assert sorted(f.x for f in pair) == [1.0, 4.0]


def test_a_finger_count_that_differs_fails():
    extracted = extracted_devices(EXTRACTED.replace("X5 tail ina outa tail sg13_lv_pmos w=4u l=0.5u ad=1p as=1p pd=4u ps=4u\n", ""), "core")
    with pytest.raises(NetlistError):
        place(extracted, subcircuits(SCHEMATIC), "core", fingers())


def test_a_device_the_schematic_lacks_fails():
    extracted = extracted_devices(EXTRACTED, "core")
    with pytest.raises(NetlistError):
        place(extracted, subcircuits(SCHEMATIC), "core", fingers()[:-1] + [finger("xpair.xc", 9.0)])


def test_a_missing_cell_fails():
    with pytest.raises(NetlistError):
        extracted_devices(EXTRACTED, "other")


def test_a_braced_expression_with_spaces_is_one_parameter():
    cells = subcircuits(".subckt sw a b g vss wsw=14u\n"
                        "xswitch b g a vss sg13_lv_nmos w={wsw} l=0.13u ng={fsw} ad={nd*wf*0.3u}"
                        " pd={nd*2*(wf + 0.3u)}\n.ends\n"
                        ".subckt core a b g vss\nxs a b g vss sw\n.ends\n")
    from netlists import flatten
    devices = flatten(cells, "core")
    assert [d.path for d in devices] == ["xs.xswitch"]
    assert devices[0].parameters["pd"] == "{nd*2*(wf + 0.3u)}"
