import pytest

from devices import Finger
from netlists import subcircuits
from strain import (StrainError, deck_devices, drawn_instances, drawn_widths, flatten_paths, is_extracted,
                    local_strain, mobility_factors, with_alters,
                    read_offset, scale_netlist, width_factor, worst_shift)


def test_table_entries_for_a_channel_along_x():
    assert width_factor("n", "uniaxial_x", "tensile") == pytest.approx(1.108)
    assert width_factor("p", "uniaxial_x", "tensile") == pytest.approx(0.912)
    assert width_factor("p", "uniaxial_y", "compressive") == pytest.approx(0.932)
    assert width_factor("n", "biaxial", "tensile", strain=0.03) == pytest.approx(1.0435)


def test_widths_are_scaled_by_device_type():
    text = ("xm1 d g s b sg13_lv_nmos w=2u l=0.5u ng=1\n"
            "xm2 d g s b sg13_lv_pmos l=0.5u\n+ w={wsw} ng=2\n"
            "xc1 a b cap_cmim w=10u l=10u\n")
    lines = scale_netlist(text, "uniaxial_x", "tensile").splitlines()
    assert "w={(2u)*1.108000}" in lines[0]
    assert "w={(wsw)*0.912000}" in lines[1]
    assert lines[2] == "xc1 a b cap_cmim w=10u l=10u"


def test_netlist_without_devices_fails():
    with pytest.raises(StrainError):
        scale_netlist("xc1 a b cap_cmim w=10u l=10u\n", "biaxial", "tensile")


def test_worst_shift_in_either_order():
    assert worst_shift(1.0, {"a": 1.05, "b": 0.88}) == (pytest.approx(0.12), "b")
    assert worst_shift(1.0, {"a": 0.88, "b": 1.05}) == (pytest.approx(0.12), "a")


@pytest.mark.parametrize("log", ["", "offset_mv = x\n", "offset_mv = 1\noffset_mv = 2\n"])
def test_garbled_offset_fails(log):
    with pytest.raises(StrainError):
        read_offset(log)


def test_offset_is_read():
    assert read_offset("noise\n offset_mv = -1.25\n") == pytest.approx(-1.25)


def test_a_channel_along_y_takes_the_perpendicular_entry():
    assert width_factor("n", "uniaxial_x", "tensile", along="y") == pytest.approx(1.025)
    assert width_factor("p", "uniaxial_y", "tensile", along="y") == pytest.approx(0.912)
    assert width_factor("p", "biaxial", "compressive", along="y") == pytest.approx(1.003)


@pytest.mark.parametrize("profile, strain", [
    (None, 0.06), ("x_from_left", 0.015), ("x_from_right", 0.045),
    ("y_from_bottom", 0.03), ("y_from_top", 0.03)])
def test_local_strain_across_the_box(profile, strain):
    assert local_strain(profile, 2.5, 10.0, (0.0, 0.0, 10.0, 20.0)) == pytest.approx(strain)


def test_a_finger_outside_the_box_fails():
    with pytest.raises(StrainError):
        local_strain("x_from_left", 12.0, 0.0, (0.0, 0.0, 10.0, 20.0))


def test_drawn_width_strains_each_finger_where_it_lies():
    near = Finger("xa", "n", 0.5, 2.0, 0.0, 5.0, "x")
    far = Finger("xa", "n", 0.5, 2.0, 10.0, 5.0, "x")
    widths = drawn_widths({"x1": [near, far]}, "uniaxial_x", "tensile", "x_from_left", (0, 0, 10, 10))
    assert widths["x1"] == pytest.approx(2.0 + 2.0 * 1.108)
    widths = drawn_widths({"x1": [near, far]}, "uniaxial_x", "tensile", "x_from_right", (0, 0, 10, 10))
    assert widths["x1"] == pytest.approx(2.0 * 1.108 + 2.0)


NETLIST = """.subckt th_core a b vss
X0 a b vss vss sg13_lv_nmos w=4u l=0.5u ng=2
.ends th_core
.subckt bias a vss
xm a a vss vss sg13_lv_pmos w=2u l=1u
.ends bias
"""


def test_drawn_widths_go_to_the_core_and_the_centre_strain_elsewhere():
    lines = scale_netlist(NETLIST, "uniaxial_x", "tensile", strain=0.03, widths={"X0": 4.5},
                          cell="th_core").splitlines()
    assert "w=4.500000u" in lines[1]
    assert "w={(2u)*0.956000}" in lines[4]


def test_a_placed_device_missing_from_the_core_fails():
    with pytest.raises(StrainError):
        scale_netlist(NETLIST, "biaxial", "tensile", widths={"X7": 1.0}, cell="th_core")


DECK = """.include src/th_core.spice
xcore a b vss th_core
spreset xcore.xcmfb.refresh_outp level preset 0 switch
.save v(xcore.yp) v(xbed.xdut.node)
"""


def test_inner_paths_of_a_drawn_instance_are_flattened():
    body = flatten_paths(DECK, drawn_instances(DECK))
    assert "xcore.xcmfb_refresh_outp" in body
    assert "v(xcore.yp)" in body
    assert "xbed.xdut.node" in body


def test_a_flat_core_counts_as_extracted_and_a_hierarchical_one_does_not():
    flat = subcircuits(".subckt th_core a vss\nX0 a a vss vss sg13_lv_nmos w=1u l=1u\n.ends\n")
    hierarchical = subcircuits(".subckt ota a vss\nxm a a vss vss sg13_lv_nmos w=1u l=1u\n.ends\n"
                               ".subckt th_core a vss\nxota a vss ota\n.ends\n")
    assert is_extracted(flat)
    assert not is_extracted(hierarchical)
    assert not is_extracted(subcircuits(".subckt ota a\n.ends\n"))


DECK_CELLS = """
.subckt pair a b vdd vss
xn a b vss vss sg13_lv_nmos w=2u l=0.5u
xp a b vdd vdd sg13_lv_pmos w=4u l=0.5u
.ends
.subckt core a b vdd vss
x12 a b vss vss sg13_lv_nmos w=8u l=1u ng=2
.ends
"""

DECK_BODY = """
.subckt bed a vdd vss
xinner a a vdd vss pair
.ends
xbed a vdd vss bed
xcore a b vdd vss core
.control
tran 1n 10n
.endc
"""


def test_every_device_of_the_deck_is_found_with_its_path():
    assert deck_devices(DECK_CELLS, DECK_BODY) == {"xbed.xinner.xn": "n", "xbed.xinner.xp": "p", "xcore.x12": "n"}


def test_mobility_factors_of_drawn_and_other_devices():
    devices = {"xcore.x12": "n", "xbed.xinner.xp": "p"}
    factors = mobility_factors(devices, "uniaxial_x", "tensile", 0.03, {"x12": (8.4, 8.0)}, ["xcore"])
    assert factors["xcore.x12"] == pytest.approx(1.05)
    # PMOS along x under tensile uniaxial x, half the table's strain: -8.8 % / 2
    assert factors["xbed.xinner.xp"] == pytest.approx(1 - 0.044)


def test_alters_go_ahead_of_the_analysis():
    body = with_alters(DECK_BODY, {"xcore.x12": 1.05}, {"xcore.x12": "n"})
    lines = body.splitlines()
    alter = lines.index("alter @n.xcore.x12.nsg13_lv_nmos[factuo] = 1.050000")
    assert lines[alter + 1] == "tran 1n 10n"


def test_a_deck_without_an_analysis_cannot_be_altered():
    with pytest.raises(StrainError):
        with_alters(".control\nop\n.endc\n", {"xcore.x12": 1.05}, {"xcore.x12": "n"})
