"""The jitter bench's reading of the loop filter's tracking gains from the RTL."""

from pathlib import Path

import pytest

from benches import jitter

CASES = Path(__file__).parent / "cases"


def test_tracking_gains_of_the_logic():
    kp, ki, lsb = jitter.rtl_gains()
    assert kp == 1408 * 8000 // 5700
    assert ki == 30 * 8000 // 5700
    assert lsb == pytest.approx(8e-12)


def test_integer_division_as_in_systemverilog():
    kp, ki, _ = jitter.rtl_gains()
    assert kp == 1976
    assert ki == 42


def test_unreadable_or_missing_gain_fails():
    with pytest.raises(ValueError):
        jitter.rtl_gains(CASES / "jitter_rtl_garbled.sv")
    with pytest.raises(ValueError):
        jitter.rtl_gains(CASES / "jitter_rtl_missing.sv")
    with pytest.raises(OSError):
        jitter.rtl_gains(CASES / "no_such_file.sv")
