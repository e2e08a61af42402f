"""The output path bench's decks as the bench fills them."""

import pytest

from measure import ngspice


def test_clock_deck_takes_the_period_and_the_corner(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = ngspice.deck("output_path_clock", "/corner/header.spice", "/corner/cells.spice",
                        {"period": "625p", "tstep": "12.5p", "stop": "24n", "settle": "6n"})
    lines = text.splitlines()
    assert lines[1:3] == [".include /corner/header.spice", ".include /corner/cells.spice"]
    assert ".param period=625p tstep=12.5p stop=24n settle=6n" in lines
    assert ".tran {tstep} {stop}" in lines


def test_startup_deck_keeps_its_own_values(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    assert ".param ramp=5u stop=10u" in ngspice.deck("output_path_startup", "h", "c").splitlines()


def test_an_unknown_parameter_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    with pytest.raises(RuntimeError, match="no .param frequency"):
        ngspice.deck("output_path_clock", "h", "c", {"frequency": "1.6g"})
