import os
import re

import pytest

from biasloop import BiasLoopError, probed_bias, read_figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

BIAS = """.subckt other a b
xref_follow a ref_drive b b sg13_lv_nmos w=1u l=1u
.ends other
.subckt bias vdd vss
xbeta_n2 beta_gate_p beta_gate_n beta_source vss sg13_lv_nmos w=8u l=1u
xstart_sense start beta_gate_n vss vss sg13_lv_nmos w=1u l=0.5u
xref_follow vbp ref_drive ref_node vss sg13_lv_nmos w=10u l=0.5u
xref_comp ref_drive vss cap_cmim w=8u l=8u
xvbn_follow vdd vbn_drive vbn vss sg13_lv_nmos w=8u l=1u
xvbn_c vbn_drive vss cap_cmim w=50u l=50u
xcmref_follow vdd cmref_drive vcmref vss sg13_lv_nmos w=2u l=1u
xcmref_c cmref_drive vss cap_cmim w=36u l=36u
.ends bias
"""


def test_only_the_four_gates_move():
    lines = probed_bias(BIAS).splitlines()
    assert lines[1] == "xref_follow a ref_drive b b sg13_lv_nmos w=1u l=1u"
    assert lines[4].split()[:4] == ["xbeta_n2", "beta_gate_p", "beta_n2_gate", "beta_source"]
    assert lines[5].split()[2] == "beta_gate_n"
    assert lines[6].split()[:4] == ["xref_follow", "vbp", "ref_follow_gate", "ref_node"]
    assert lines[7].split()[1] == "ref_drive"
    assert lines[8].split()[:4] == ["xvbn_follow", "vdd", "vbn_follow_gate", "vbn"]
    assert lines[9].split()[1] == "vbn_drive"
    assert lines[10].split()[:4] == ["xcmref_follow", "vdd", "cmref_follow_gate", "vcmref"]
    assert lines[11].split()[1] == "cmref_drive"


def test_the_project_bias_takes_every_break():
    with open(os.path.join(ROOT, "src", "bias.spice")) as handle:
        text = probed_bias(handle.read())
    for moved in ("ref_follow_gate", "beta_n2_gate", "vbn_follow_gate", "cmref_follow_gate"):
        assert len(re.findall(rf"\b{moved}\b", text)) == 1, moved


def test_missing_device_or_moved_gate_fails():
    with pytest.raises(BiasLoopError):
        probed_bias(BIAS.replace("xbeta_n2", "xbeta_n3"))
    with pytest.raises(BiasLoopError):
        probed_bias(BIAS.replace("vbp ref_drive ref_node", "vbp ref_node ref_drive"))
    with pytest.raises(BiasLoopError):
        probed_bias(BIAS.replace(".subckt bias", ".subckt bias_copy"))
    with pytest.raises(BiasLoopError):
        probed_bias(BIAS.replace("xvbn_follow", "xvbn_follower"))
    with pytest.raises(BiasLoopError):
        probed_bias(BIAS.replace("vdd cmref_drive vcmref", "vdd vcmref cmref_drive"))


def test_figures_all_or_none():
    full = ("op_err_mv = 0.5\nref_pm_deg = 91.0\nref_fc_mhz = 32.5\nbeta_margin_db = 7.5\n"
            "vbn_pm_deg = 70.0\nvbn_fc_mhz = 4.5\ncmref_pm_deg = 80.0\ncmref_fc_mhz = 2.5\n")
    assert read_figures(full) == {"op_err_mv": 0.5, "ref_pm_deg": 91.0, "ref_fc_mhz": 32.5,
                                  "beta_margin_db": 7.5, "vbn_pm_deg": 70.0, "vbn_fc_mhz": 4.5,
                                  "cmref_pm_deg": 80.0, "cmref_fc_mhz": 2.5}
    assert read_figures("op_err_mv = 35.0\n") == {"op_err_mv": 35.0}
    with pytest.raises(BiasLoopError):
        read_figures("op_err_mv = 0.5\nref_pm_deg = 91.0\n")
    with pytest.raises(BiasLoopError):
        read_figures(full.replace("op_err_mv = 0.5\n", ""))
    with pytest.raises(BiasLoopError):
        read_figures(full.replace("91.0", "nonsense"))
    with pytest.raises(BiasLoopError):
        read_figures(full + "ref_pm_deg = 80.0\n")
    with pytest.raises(BiasLoopError):
        read_figures(full.replace("vbn_pm_deg = 70.0\n", ""))
