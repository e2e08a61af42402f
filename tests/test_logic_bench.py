"""Parsing of the logic bench's case results."""

from benches import logic

MODEL_PASS = """       expect 400.000 us: locked == 1 (seen 1)
       expect 400.000 us: n == 16 (seen 16)
value first_lock_us = 181.835
expects = 2, failed = 0
"""

MODEL_FAIL = """       expect 400.000 us: locked == 1 (seen 1)
EXPECT FAILED 400.000 us: n == 16 (seen 12)
expects = 2, failed = 1
"""


def test_model_case_that_passes():
    passed, detail = logic.model_result(MODEL_PASS, 0)
    assert passed
    assert "2 expects met" in detail and "first_lock_us 181.835" in detail


def test_model_case_with_a_missed_expect_fails():
    passed, detail = logic.model_result(MODEL_FAIL, 1)
    assert not passed
    assert "1 of 2" in detail and "n == 16 (seen 12)" in detail


def test_model_case_without_summary_or_expects_fails():
    assert not logic.model_result("scenario: cannot open x.case\n", 1)[0]
    assert not logic.model_result("", 0)[0]
    assert not logic.model_result("expects = 0, failed = 0\n", 0)[0]


def test_model_case_whose_summary_disagrees_fails():
    lines = MODEL_PASS.replace("expects = 2", "expects = 3")
    assert not logic.model_result(lines, 0)[0]
    assert not logic.model_result(MODEL_FAIL.replace("failed = 1", "failed = 0"), 1)[0]


def test_model_case_that_crashes_after_its_expects_fails():
    assert not logic.model_result(MODEL_PASS, 134)[0]


def test_unit_and_reset_results():
    assert logic.unit_result("PASS a: x\n12 passed, 0 failed\n", 0) == (True, "12 tests passed")
    assert not logic.unit_result("FAIL a: x\n11 passed, 1 failed\n", 2)[0]
    assert not logic.unit_result("0 passed, 0 failed\n", 0)[0]
    assert not logic.unit_result("", 2)[0]
    assert logic.reset_result("9696 checks, 0 with an unknown output\n", 0)[0]
    assert not logic.reset_result("9696 checks, 3 with an unknown output\n", 1)[0]
    assert not logic.reset_result("0 checks, 0 with an unknown output\n", 0)[0]
    assert not logic.reset_result("garbled\n", 0)[0]


def netlist(flops):
    """A Yosys JSON netlist with count_clk on bit 7 and the given (name, type, clock bit, width)."""
    cells = {f"$driver${name}": {"type": kind, "parameters": {"WIDTH": format(width, "032b")},
                                 "connections": {"CLK": [clock], "D": [1], "Q": [2]}}
             for name, kind, clock, width in flops}
    return {"modules": {"rufous_tick_logic": {"ports": {"count_clk": {"bits": [7]}}, "cells": cells}}}


def test_clock_flops_counts_only_the_output_clock():
    design = netlist([("first", "$aldff", 7, 1), ("sync", "$aldff", 7, 3), ("table", "$dff", 9, 16)])
    assert logic.count_clock_flops(design) == (4, ["first[1]", "sync[3]"])


def test_clock_flops_counts_kit_flops_on_the_output_clock():
    design = netlist([("sync", "$aldff", 7, 2), ("table", "$dff", 9, 16)])
    cells = design["modules"]["rufous_tick_logic"]["cells"]
    cells["u_watchdog.first"] = {"type": "sg13g2_dfrbp_1", "parameters": {}, "connections": {"CLK": [7]}}
    cells["u_counter.first"] = {"type": "sg13g2_dfrbp_1", "parameters": {}, "connections": {"CLK": [8]}}
    cells["u_counter.clock_gate"] = {"type": "sg13g2_lgcp_1", "parameters": {}, "connections": {"CLK": [7]}}
    assert logic.count_clock_flops(design) == (3, ["sync[2]", "u_watchdog.first[1]"])


def test_clock_domain_with_a_synchronous_counter_fails():
    import json
    ripple = netlist([("first", "$aldff", 7, 1), ("gate_sync", "$aldff", 7, 2), ("watch", "$aldff", 7, 5)])
    counter = netlist([("gate_sync", "$aldff", 7, 3), ("edges", "$aldff", 7, 16)])
    assert logic.clock_domain_result(json.dumps(ripple), 0) == (True, "8 flop bits on count_clk: "
                                                                    "first[1], gate_sync[2], watch[5]")
    passed, detail = logic.clock_domain_result(json.dumps(counter), 0)
    assert not passed and "19 flop bits" in detail


def test_clock_domain_garbled_missing_or_empty_fails():
    import json
    assert not logic.clock_domain_result("", 0)[0]
    assert not logic.clock_domain_result("{\"modules\": {}}", 0)[0]
    assert not logic.clock_domain_result(json.dumps(netlist([])), 0)[0]
    assert not logic.clock_domain_result(json.dumps(netlist([("first", "$aldff", 7, 1)])), 1)[0]


def test_tally_counts_passed_cases_and_listed_misses():
    results = [("a", True, "ok"), ("b", False, "missed"), ("c", False, "slow"), ("d", True, "ok")]
    lines, failures, passed = logic.tally(results, {"c": "too slow"})
    assert (failures, passed) == (1, 2)
    assert lines[1].startswith("FAIL b") and lines[2].startswith("MISS c") and "too slow" in lines[2]
    lines, failures, passed = logic.tally(results, {"a": "listed"})
    assert (failures, passed) == (3, 1)
    assert lines[0].startswith("FAIL a: passes, but is listed")


TRACE_HEADER = "cycle,time_ns,phase_error_ps,band,code,code_fraction,locked,gear,state,saturated"


def trace(rows):
    """Trace text from (time_us, error_ps, locked, state) rows."""
    lines = [TRACE_HEADER]
    for cycle, (time_us, error_ps, locked, state) in enumerate(rows):
        lines.append(f"{cycle},{time_us * 1000.0:.4f},{error_ps:.3f},6,200,0.5,{locked},1,{state},0")
    return "\n".join(lines) + "\n"


# locked before the window, a move at 251 us relocked at 264, a loss at 300 relocked at 305
MOVE_TRACE = [
    (249.0, 90.0, 1, 11), (250.0, 5.0, 1, 11), (251.0, -24.5, 0, 14), (252.0, 900.0, 0, 5),
    (264.0, 8.0, 1, 11), (270.0, 3.0, 1, 11), (300.0, 12.0, 0, 2), (305.0, 6.0, 1, 11),
]


def test_lock_record_counts_moves_and_reads_the_window():
    moves, worst, longest, low_run = logic.lock_record(trace(MOVE_TRACE), 250.0)
    assert moves == 1
    assert worst == 8.0                       # 90 ps lies before the window, 900 and -24.5 unlocked
    assert abs(longest - 13.0) < 1e-9         # 251 to 264 us, against 5 us for the loss
    assert low_run == 0


def test_lock_record_takes_either_sign_and_either_order():
    rows = [(0.0, -31.0, 1, 11), (1.0, 20.0, 1, 11), (2.0, 0.0, 0, 14), (3.0, 0.0, 1, 11),
            (4.0, 0.0, 0, 14), (7.0, 0.0, 1, 11)]
    moves, worst, longest, _ = logic.lock_record(trace(rows), 0.0)
    assert (moves, worst) == (2, 31.0)
    assert abs(longest - 3.0) < 1e-9
    rows = [(0.0, 20.0, 1, 11), (1.0, -31.0, 1, 11), (2.0, 0.0, 0, 14), (5.0, 0.0, 1, 11),
            (6.0, 0.0, 0, 14), (7.0, 0.0, 1, 11)]
    assert logic.lock_record(trace(rows), 0.0)[1:3] == (31.0, 3.0)


def test_lock_record_runs_an_open_stretch_to_the_end_and_counts_only_moves_from_lock():
    rows = [(0.0, 2.0, 1, 11), (1.0, 0.0, 0, 2), (2.0, 0.0, 0, 14), (9.5, 0.0, 0, 5)]
    moves, worst, longest, _ = logic.lock_record(trace(rows), 0.0)
    assert (moves, worst) == (0, 2.0)
    assert abs(longest - 8.5) < 1e-9


def test_lock_record_counts_the_longest_run_in_the_locked_state_with_locked_low():
    rows = [(0.0, 0.0, 1, 11), (1.0, 0.0, 0, 11), (2.0, 0.0, 0, 14), (3.0, 0.0, 0, 8), (4.0, 0.0, 0, 11),
            (5.0, 0.0, 0, 11), (6.0, 0.0, 0, 11), (7.0, 0.0, 1, 11), (8.0, 0.0, 0, 11)]
    assert logic.lock_record(trace(rows), 0.0)[3] == 3
    assert logic.lock_record(trace(rows[:5] + rows[7:]), 0.0)[3] == 1


def test_lock_record_fails_on_a_bad_trace():
    import pytest
    good = trace(MOVE_TRACE)
    for text in ["", good.replace("locked,", "lock,"), good.replace(",900.000,", ",9x0,"),
                 good.replace(",264000.0000,8.000,", ",264000.0000,"), good.replace(",1,1,11,", ",2,1,11,")]:
        with pytest.raises(ValueError):
            logic.lock_record(text, 250.0)
    with pytest.raises(ValueError):
        logic.lock_record(good, 400.0)


def test_move_result_holds_each_limit():
    assert logic.move_result(trace(MOVE_TRACE), 250.0, 1)[0]
    assert not logic.move_result(trace(MOVE_TRACE), 250.0, 2)[0]
    slip = [row if row[0] != 270.0 else (270.0, -640.0, 1, 11) for row in MOVE_TRACE]
    passed, detail = logic.move_result(trace(slip), 250.0, 1)
    assert not passed and "640.0 ps" in detail
    later = {264.0: 272.0, 270.0: 280.0}
    long_relock = [(later.get(time, time), error, locked, state) for time, error, locked, state in MOVE_TRACE]
    passed, detail = logic.move_result(trace(long_relock), 250.0, 1)
    assert not passed and "21.00 us" in detail
    pull_in = [(time, error, 0 if 264.0 <= time < 270.0 else locked, state)
               for time, error, locked, state in MOVE_TRACE]
    pull_in[5:5] = [(264.0 + step, 0.0, 0, 11) for step in (0.01, 0.02)]
    passed, detail = logic.move_result(trace(pull_in), 250.0, 1)
    assert not passed and "3 cycles in the locked state" in detail
    never = [(time, error, 0, state) for time, error, _, state in MOVE_TRACE]
    assert not logic.move_result(trace(never), 250.0, 1)[0]
    assert not logic.move_result("", 250.0, 1)[0]
