"""The loop-gain bench must print no margin when its floating nodes have no DC path."""

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_pm_without_dc_paths_prints_no_margin(tmp_path):
    assert shutil.which("signoff"), "signoff is needed for this test"
    for folder in ("src", "benches", "signoff"):
        shutil.copytree(os.path.join(ROOT, folder), tmp_path / folder)
    bench = tmp_path / "benches" / "loopbench.spice"
    lines = bench.read_text().splitlines()
    kept = [line for line in lines if not re.match(r"^rdc\w+ ", line)]
    assert len(lines) - len(kept) == 8
    bench.write_text("\n".join(kept) + "\n")
    # the mid-scale case alone, on the schematic core, since the check is the bench's own
    deck = tmp_path / "benches" / "pm.sp"
    text = deck.read_text()
    assert "set cases = 2" in text
    deck.write_text(text.replace("set cases = 2", "set cases = 1"))

    subprocess.run(["signoff", "sim", "signoff/boosh.toml", "pm", "--corner", "typ", "-j", "1", "--schematic"],
                   cwd=tmp_path, capture_output=True, text=True)
    log = (tmp_path / "build/signoff/boosh.sim.pm/spec/pm/typ/run.log").read_text()
    assert re.search(r"^op_err_mv\s*=", log, re.MULTILINE), "the check itself did not run"
    assert not re.search(r"^pm_deg\s*=", log, re.MULTILINE)


def test_tian_formula_on_a_loop_of_known_gain(tmp_path):
    case = os.path.join(ROOT, "tests", "cases", "tian_loop.sp")
    run = subprocess.run(["ngspice", "-b", case], cwd=tmp_path, capture_output=True, text=True)
    found = re.findall(r"^loop_gain\s*=\s*(\S+)", run.stdout, re.MULTILINE)
    assert len(found) == 1
    assert float(found[0]) == pytest.approx(10 / 3, rel=1e-3)
