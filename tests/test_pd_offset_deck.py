"""The pd_offset deck's bisection, run by ngspice on a stand-in whose up0_in flips at a known input time."""

import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "pd_offset.sp"

# up0_in holds lead_level through the lead-in, then settles to end_level if fb is later than flip
STAND_IN = """\
vup up0_in 0 pwl(0 {lead_level} {first+period} {lead_level} {first+period+0.5n} {tin > flip ? end_level : 0})
rup up0_in 0 1k
"""


def run_bisection(tmp_path, flip, lead_level=0, end_level=1.2, stand_in=STAND_IN):
    """The deck's .param lines and .control block around the stand-in; ngspice's output."""
    text = DECK.read_text()
    params = [line for line in text.splitlines() if re.match(r"\.(cs)?param\b", line)]
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    deck = "\n".join(["* pd_offset bisection on a stand-in", *params,
                      f".param flip={flip} lead_level={lead_level} end_level={end_level}",
                      stand_in, control, ".end", ""])
    (tmp_path / "bisection.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "bisection.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)
    return done.stdout + done.stderr


def printed(output, pattern):
    found = re.findall(pattern, output)
    return [float(value) for value in found]


@pytest.mark.parametrize("flip, expected", [("3.3p", 3.3), ("-5.1p", -5.1), ("0.6p", 0.6), ("-11.9p", -11.9)])
def test_bisection_finds_the_flip_and_its_sign(tmp_path, flip, expected):
    output = run_bisection(tmp_path, flip)
    assert "error" not in output.lower()
    (sign_flip,) = printed(output, r"sign flip at (\S+) ps")
    (offset,) = printed(output, r"offset_ps = (\S+)")
    assert abs(sign_flip - expected) <= 0.125
    assert offset == pytest.approx(abs(sign_flip))


@pytest.mark.parametrize("flip", ["20p", "-20p", "15.9p"])
def test_a_flip_outside_the_span_prints_no_offset(tmp_path, flip):
    output = run_bisection(tmp_path, flip)
    assert printed(output, r"offset_ps = (\S+)") == []
    assert "no offset" in output


def test_a_lead_in_that_sets_up0_prints_no_offset(tmp_path):
    output = run_bisection(tmp_path, "3.3p", lead_level=1.2)
    assert printed(output, r"offset_ps = (\S+)") == []


def test_an_undecided_output_prints_no_offset(tmp_path):
    output = run_bisection(tmp_path, "3.3p", end_level=0.6)
    assert printed(output, r"offset_ps = (\S+)") == []


def test_a_missing_output_node_is_an_ngspice_error_with_no_offset(tmp_path):
    output = run_bisection(tmp_path, "3.3p", stand_in=STAND_IN.replace("up0_in", "up0_other"))
    assert re.search(r"^error", output, re.IGNORECASE | re.MULTILINE)
    assert printed(output, r"offset_ps = (\S+)") == []
