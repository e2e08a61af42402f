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
