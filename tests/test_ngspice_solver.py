import pytest

from measure import ngspice

DECK = "* deck\nr1 a 0 1k\n.option method=trap klu\n.tran 1p 1n\n.end\n"


def test_without_klu_keeps_the_rest_of_the_option_line():
    assert ngspice.without_klu(DECK) == DECK.replace(" klu", "")
    assert ngspice.without_klu("* d\n.option klu\n.end\n") == "* d\n* klu dropped\n.end\n"
    assert ngspice.without_klu("* d\n.OPTIONS reltol=1e-4 KLU\n.end\n") == "* d\n.OPTIONS reltol=1e-4\n.end\n"


def test_without_klu_fails_on_a_deck_without_it_or_with_two():
    with pytest.raises(ValueError):
        ngspice.without_klu(DECK.replace(" klu", ""))
    with pytest.raises(ValueError):
        ngspice.without_klu(DECK + ".option klu\n")
    with pytest.raises(ValueError):
        ngspice.without_klu("* d\n* .option klu in a comment\n.end\n")


def runner(outcomes, calls):
    def run_once(text, folder, name):
        calls.append((text, name))
        outcome = outcomes.pop(0)
        if isinstance(outcome, Exception):
            raise outcome
        return outcome
    return run_once


def test_an_operating_point_missed_on_klu_runs_again_on_the_default_solver(monkeypatch, tmp_path):
    calls = []
    failure = RuntimeError("ngspice failed on d.sp: Error: Transient op failed, timestep too small (see d.log)")
    monkeypatch.setattr(ngspice, "run_once", runner([failure, "second log"], calls))
    assert ngspice.run(DECK, tmp_path, "d") == "second log"
    assert calls == [(DECK, "d"), (DECK.replace(" klu", ""), "d_sparse")]


def test_other_failures_and_decks_without_klu_are_not_run_again(monkeypatch, tmp_path):
    for deck, message in ((DECK, "ngspice failed on d.sp: doAnalyses: TRAN: timestep too small at 3.2 ns"),
                          (DECK.replace(" klu", ""), "ngspice failed on d.sp: Error: Transient op failed")):
        calls = []
        monkeypatch.setattr(ngspice, "run_once", runner([RuntimeError(message), "unused"], calls))
        with pytest.raises(RuntimeError, match="failed on d.sp"):
            ngspice.run(deck, tmp_path, "d")
        assert len(calls) == 1


def test_a_second_miss_on_the_default_solver_is_raised(monkeypatch, tmp_path):
    calls = []
    first = RuntimeError("ngspice failed on d.sp: Error: Transient op failed")
    second = RuntimeError("ngspice failed on d_sparse.sp: Error: Transient op failed")
    monkeypatch.setattr(ngspice, "run_once", runner([first, second], calls))
    with pytest.raises(RuntimeError, match="d_sparse.sp"):
        ngspice.run(DECK, tmp_path, "d")
    assert len(calls) == 2
