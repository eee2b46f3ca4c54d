"""The offset breakdown: group masks on a netlist, and the table from sample logs."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import breakdown  # noqa: E402
import breakdown_table  # noqa: E402
from strain import StrainError  # noqa: E402

NETLIST = """.subckt ota_nboost sense ref out vbp vcn vbn vdd vss
xsink_out fold_out vbn vss vss sg13_lv_nmos w=16u l=1.5u
.ends ota_nboost
.subckt ota inp inn outp outn cmc vbp vcp vcn vbn vdd vss
xinp foldn inp tail tail sg13_lv_pmos w=120u l=0.5u
xinn foldp inn tail tail sg13_lv_pmos w=120u l=0.5u
xsinkp foldp vbn vss vss sg13_lv_nmos w=192u l=1.5u
xcmcp foldp cmc vss vss sg13_lv_nmos w=64u l=1u
xsourcep sourcep vbp vdd vdd sg13_lv_pmos w=128u l=1u
xtail tail vbp vdd vdd sg13_lv_pmos w=768u l=1u
xboostnp foldp refn gatenp vbp vcn vbn vdd vss ota_nboost
.ends ota
.subckt sampler x y vcmi p1e vss
xs2 y p1e vcmi vss sg13_lv_nmos w=6u l=0.13u
.ends sampler
"""


def silenced(text):
    return {line.split()[0] for line in text.splitlines() if line.endswith(" mm_ok=0")}


def test_only_the_chosen_group_keeps_its_draw():
    pair = breakdown.keep_group(NETLIST, "pair")
    assert silenced(pair) == {"xsink_out", "xsinkp", "xcmcp", "xsourcep", "xtail", "xs2"}
    boosters = breakdown.keep_group(NETLIST, "boosters")
    assert "xsink_out" not in silenced(boosters)
    assert {"xinp", "xinn", "xsinkp"} <= silenced(boosters)
    rest = breakdown.keep_group(NETLIST, "rest")
    assert silenced(rest) == {"xsink_out", "xinp", "xinn", "xsinkp", "xcmcp", "xsourcep"}


def test_a_group_without_devices_or_a_preset_mm_ok_fails():
    with pytest.raises(StrainError):
        breakdown.keep_group(NETLIST, "cascodes")
    with pytest.raises(StrainError):
        breakdown.keep_group(NETLIST.replace("xcmcp foldp cmc vss vss sg13_lv_nmos w=64u l=1u\n", ""),
                             "cmc_sinks")
    with pytest.raises(StrainError):
        breakdown.keep_group(NETLIST.replace("l=0.13u", "l=0.13u mm_ok=1"), "pair")


def log(values):
    return "".join(f"offset_{group}_mv = {value}\n" for group, value in values.items())


def sample(pair, boosters):
    values = {group: 0.25 for group in breakdown.GROUPS}
    values["pair"] = pair
    values["boosters"] = boosters
    return values


def test_sigma_and_share_of_a_known_set():
    samples = [sample(1, 2), sample(-1, -2), sample(1, 2), sample(-1, -2)]
    rows = breakdown_table.breakdown(samples)
    assert rows[0][0] == "boosters"
    assert rows[0][1] == pytest.approx((16 / 3) ** 0.5)
    assert rows[0][2] == pytest.approx(0.8)
    assert rows[1][0] == "pair"
    assert rows[1][2] == pytest.approx(0.2)
    swapped = [sample(2, 1), sample(-2, -1), sample(2, 1), sample(-2, -1)]
    assert breakdown_table.breakdown(swapped)[0][0] == "pair"


def test_reading_a_sample_log():
    values = sample(0.5, -1.5)
    assert breakdown_table.read_sample(log(values)) == values


def test_a_missing_or_garbled_figure_fails():
    values = sample(0.5, -1.5)
    text = log(values)
    with pytest.raises(breakdown_table.TableError):
        breakdown_table.read_sample(text.replace("offset_rest_mv", "offset_other_mv"))
    with pytest.raises(breakdown_table.TableError):
        breakdown_table.read_sample(text.replace("= 0.5\n", "= 0.5.1\n"))
    with pytest.raises(breakdown_table.TableError):
        breakdown_table.read_sample(text + "offset_pair_mv = 0.7\n")
    with pytest.raises(breakdown_table.TableError):
        breakdown_table.breakdown([values])
