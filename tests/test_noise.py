import os
import shutil
import subprocess

import pytest

from noise import held_noise_uvrms, read_powers

CASE = os.path.join(os.path.dirname(__file__), "cases", "noise_network.sp")


def test_sampled_noise_of_a_known_network(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    subprocess.run(["ngspice", "-b", CASE], cwd=tmp_path, check=True, capture_output=True)
    sampled_v2, hold_v2 = read_powers(str(tmp_path / "noise.txt"))
    assert held_noise_uvrms(sampled_v2, hold_v2) == pytest.approx(101.8, rel=0.02)


def test_phases_add_in_power():
    assert held_noise_uvrms(9e-9, 16e-9) == pytest.approx(158.11, abs=0.01)
    assert held_noise_uvrms(16e-9, 9e-9) == pytest.approx(158.11, abs=0.01)


@pytest.mark.parametrize("text", ["", "sampled_v2 = 1e-9\n", "sampled_v2 = x\nhold_v2 = 1e-9\n",
                                  "sampled_v2 = 1e-9\nsampled_v2 = 2e-9\nhold_v2 = 0\n"])
def test_garbled_powers_fail(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_powers(str(path))


def test_negative_power_fails():
    with pytest.raises(ValueError):
        held_noise_uvrms(-1e-9, 1e-9)
