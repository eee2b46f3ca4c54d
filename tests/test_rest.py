import numpy as np
import pytest

import rest
from records import WaveError

VDD = 1.2
PERIOD = 100e-9


def table(settled_at, clocks=20, en_rise=250e-9):
    """en rises at en_rise, and the output CM is 50 mV off vcm until the clock settled_at."""
    time = np.arange(0, clocks * PERIOD, 0.5e-9)
    clk = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    en = np.where(time > en_rise, VDD, 0.0)
    vcm = np.full_like(time, VDD / 2)
    falls = (np.arange(clocks) + 0.5) * PERIOD
    enabled = falls[falls > en_rise]
    offset = np.zeros_like(time)
    if settled_at is None:
        offset[:] = 0.05
    else:
        offset[time < enabled[settled_at - 1]] = 0.05
    return {"time": time, "clk": clk, "en": en, "outp": vcm + offset, "outn": vcm + offset, "vcm": vcm}


def test_recovery_clock_is_the_first_clock_inside_the_window():
    assert rest.recovery_clock(table(4), VDD) == 4
    assert rest.recovery_clock(table(9), VDD) == 9


def test_never_recovered_reads_none():
    assert rest.recovery_clock(table(None), VDD) is None


def test_worst_clock_in_either_order():
    assert rest.worst_clock([4, 9]) == 9
    assert rest.worst_clock([9, 4]) == 9
    assert rest.worst_clock([None, 4]) is None
    assert rest.worst_clock([4, None]) is None


def test_a_second_enabled_segment_is_refused():
    record = table(4)
    record["en"][record["time"] < 100e-9] = VDD
    with pytest.raises(WaveError):
        rest.recovery_clock(record, VDD)


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr("sys.argv", ["rest.py", str(tmp_path)])
    with pytest.raises(SystemExit) as stop:
        rest.main()
    assert stop.value.code == 1


def test_garbled_record_fails(tmp_path, monkeypatch):
    for rail in rest.RAILS:
        (tmp_path / f"rest_{rail}.txt").write_text("time clk en outp outn vcm\n0 1.2 0 x 0.6 0.6\n")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr("sys.argv", ["rest.py", str(tmp_path)])
    with pytest.raises(SystemExit) as stop:
        rest.main()
    assert stop.value.code == 1
