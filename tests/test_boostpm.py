"""The booster loop-gain bench: probe insertion, reading of a run and choice of the worst."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import boostpm  # noqa: E402

NETLIST = """.subckt ota_nboost sense ref out vbp vcn vbn vdd vss
xload out mirror vdd vdd sg13_lv_pmos w=2u l=1u
.ends ota_nboost
.subckt ota inp inn outp outn cmc vbp vcp vcn vbn vdd vss
xcasnp outp gatenp foldp vss sg13_lv_nmos w=64u l=0.18u
xboostnp foldp refn gatenp vbp vcn vbn vdd vss ota_nboost
xboostnn foldn refn gatenn vbp vcn vbn vdd vss ota_nboost
.ends ota
"""


def test_probe_goes_between_the_booster_and_its_gate():
    probed, load = boostpm.insert_probe(NETLIST, "xboostnp")
    assert load == "gatenp"
    lines = probed.splitlines()
    assert "xboostnp foldp refn gatenp_drive vbp vcn vbn vdd vss ota_nboost" in lines
    assert "xboostnn foldn refn gatenn vbp vcn vbn vdd vss ota_nboost" in lines
    assert "xcasnp outp gatenp foldp vss sg13_lv_nmos w=64u l=0.18u" in lines
    ends = lines.index(".ends ota")
    assert lines[ends - 2] == "vprobe gatenp gatenp_drive dc 0 ac 0"
    assert lines[ends - 1] == "iprobe 0 gatenp_drive dc 0 ac 0"


def test_a_missing_booster_or_ota_fails():
    with pytest.raises(boostpm.ProbeError):
        boostpm.insert_probe(NETLIST, "xboostpp")
    with pytest.raises(boostpm.ProbeError):
        boostpm.insert_probe(NETLIST.replace(".subckt ota ", ".subckt amp "), "xboostnp")
    with pytest.raises(boostpm.ProbeError):
        boostpm.insert_probe(NETLIST + NETLIST, "xboostnp")


def test_reading_a_run():
    log = "booster_fc_mhz = 44.75\nbooster_pm_deg = 57.48\nbooster_dc_db = 41.6\n"
    assert boostpm.read_margin(log) == (44.75, 57.48)


def test_a_missing_or_garbled_figure_fails():
    with pytest.raises(boostpm.ProbeError):
        boostpm.read_margin("booster_fc_mhz = 44.75\n")
    with pytest.raises(boostpm.ProbeError):
        boostpm.read_margin("booster_fc_mhz = 44.75\nbooster_pm_deg = nan-ish\n")
    with pytest.raises(boostpm.ProbeError):
        boostpm.read_margin("booster_fc_mhz = 44.75\nbooster_pm_deg = 50\nbooster_pm_deg = 60\n")


def test_worst_is_the_smallest_margin_in_either_order():
    first = {"xboostnp": (40.0, 52.0), "xboostpp": (30.0, 61.0)}
    second = {"xboostpp": (30.0, 61.0), "xboostnp": (40.0, 52.0)}
    assert boostpm.worst(first) == ("xboostnp", (40.0, 52.0))
    assert boostpm.worst(second) == ("xboostnp", (40.0, 52.0))
    with pytest.raises(boostpm.ProbeError):
        boostpm.worst({})
