import pytest

from merge import MergeError, merge, value

EXTRACTED = """* pair, extracted by Magic
.subckt pair outa outb ina tail vss
X0 tail ina outa tail sg13_lv_pmos ad=1p pd=4u as=2p ps=8u w=4u l=0.5u pre_layout=0
X1 outa ina tail tail sg13_lv_pmos ad=3p pd=12u as=5p ps=20u w=4u l=0.5u pre_layout=0
X2 outb ina tail tail sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=1u pre_layout=0
X3 outb ina tail tail sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
Cw0 outa outb 1.5e-15
.ends pair
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_become_one_device_with_summed_width_and_junctions():
    found = devices(merge(EXTRACTED))
    assert len(found) == 3
    first = dict(word.split("=") for word in found[0][6:])
    assert found[0][1:5] == ["tail", "ina", "outa", "tail"]
    assert value(first["w"]) == pytest.approx(8e-6)
    assert first["ng"] == "2"
    # X1 runs the other way round, so its source area joins X0's drain area
    assert value(first["ad"]) == pytest.approx(1e-12 + 5e-12)
    assert value(first["as"]) == pytest.approx(2e-12 + 3e-12)
    assert value(first["pd"]) == pytest.approx(4e-6 + 20e-6)
    assert first["pre_layout"] == "0"


def test_fingers_of_other_length_or_width_stay_apart():
    found = devices(merge(EXTRACTED))
    assert [dict(word.split("=") for word in device[6:])["ng"] for device in found] == ["2", "1", "1"]


def test_capacitors_and_subcircuit_lines_are_kept():
    text = merge(EXTRACTED)
    assert "Cw0 outa outb 1.5e-15" in text
    assert text.splitlines()[1] == ".subckt pair outa outb ina tail vss"
    assert text.rstrip().endswith(".ends pair")


@pytest.mark.parametrize("broken", [
    EXTRACTED.replace(" w=4u l=0.5u pre_layout=0\nX1", " l=0.5u pre_layout=0\nX1"),
    EXTRACTED.replace("ad=3p", "ad=three"),
    EXTRACTED.replace(".ends pair\n", ""),
])
def test_garbled_netlist_fails(broken):
    with pytest.raises(MergeError):
        merge(broken)
