"""The pd_offset deck's bisection, run by ngspice on a stand-in whose up0_in flips at a known input time."""

import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "pd_offset.sp"

# acc integrates fb_src over 40 ps either side of an edge at flip, so it passes vdd times 40 ps
# when fb is later than flip; up0_in holds lead_level through its lead-in, then shows the decision
STAND_IN = """\
.param vdd=1.2 edge={first+period+flip+15p}
vwin win 0 pwl(0 0 {edge-40p} 0 {edge-39.99p} 1 {edge+40p} 1 {edge+40.01p} 0)
bint 0 acc i = v(win) * v(fb_src)
cacc acc 0 1p
bup up0_in 0 v = time < {first+period+0.3n} ? {lead_level} : (v(acc) > {vdd*40} ? {end_level} : 0)
"""


def run_bisection(tmp_path, flip, lead_level=0, end_level=1.2, stand_in=STAND_IN):
    """The deck's parameters, fb source and .control block around the stand-in; ngspice's output."""
    text = DECK.read_text()
    lines = [line for line in text.splitlines() if re.match(r"\.(cs)?param\b|vfb\s", line)]
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    deck = "\n".join(["* pd_offset bisection on a stand-in", *lines,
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
    # 0.8 V reads as set, so only the undecided check can void this run
    output = run_bisection(tmp_path, "3.3p", end_level=0.8)
    assert printed(output, r"offset_ps = (\S+)") == []


def test_a_missing_output_node_is_an_ngspice_error_with_no_offset(tmp_path):
    output = run_bisection(tmp_path, "3.3p", stand_in=STAND_IN.replace("up0_in", "up0_other"))
    assert re.search(r"^error", output, re.IGNORECASE | re.MULTILINE)
    assert printed(output, r"offset_ps = (\S+)") == []
