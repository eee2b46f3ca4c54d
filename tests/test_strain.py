import pytest

from strain import (StrainError, read_offset, scale_netlist, width_factor, worst_shift)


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
