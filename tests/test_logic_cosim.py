"""Bit order of the logic's d_cosim instance."""

import re
from pathlib import Path

import pytest

from benches import logic_cosim


def wrapper_fields(vector):
    """(port, msb, lsb) of each slice of a wrapper vector, as wired in the SystemVerilog."""
    text = Path("rtl/cosim/rufous_logic_cosim.sv").read_text()
    found = re.findall(r"\.(\w+)\s*\(" + vector + r"\[(\d+)(?::(\d+))?\]\)", text)
    return sorted(((port, int(msb), int(lsb or msb)) for port, msb, lsb in found), key=lambda f: -f[1])


def test_preset_bits_of_a_known_preset():
    bits = logic_cosim.preset_bits(band=5, code=287.40625, n=16, keeper=9)
    assert len(bits) == 27
    assert bits[:3] == [1, 0, 1]
    assert int("".join(map(str, bits[3:18])), 2) == 287 * 64 + 26
    assert bits[18:23] == [1, 0, 0, 0, 0]
    assert bits[23:] == [1, 0, 0, 1]


@pytest.mark.parametrize("arguments", [
    dict(band=8, code=100, n=16, keeper=0),
    dict(band=0, code=512, n=16, keeper=0),
    dict(band=0, code=-1, n=16, keeper=0),
    dict(band=0, code=100, n=7, keeper=0),
    dict(band=0, code=100, n=17, keeper=0),
    dict(band=0, code=100, n=16, keeper=16),
])
def test_preset_out_of_range_fails(arguments):
    with pytest.raises(ValueError):
        logic_cosim.preset_bits(**arguments)


def test_control_order_follows_the_wrapper():
    fields = wrapper_fields("control")
    names = {"ref_in": ["ref_in"], "rst_n": ["rst_n"], "up": ["up3", "up2", "up1", "up0"],
             "dn": ["dn3", "dn2", "dn1", "dn0"], "hold_acquisition": ["hold_acquisition"],
             "track": ["track"]}
    assert [bit for port, _, _ in fields for bit in names[port]] == logic_cosim.CONTROL


def test_status_order_follows_the_wrapper():
    fields = wrapper_fields("status")
    widths = {port: msb - lsb + 1 for port, msb, lsb in fields}
    assert sum(widths.values()) + 5 == len(logic_cosim.STATUS)
    assert logic_cosim.STATUS.index("code8") == 30 - 27
    assert logic_cosim.STATUS.index("locked") == 30 - 10
    assert logic_cosim.STATUS[-5:] == ["integral8", "integral7", "integral6", "integral5", "integral4"]


def test_filter_vector_follows_the_wrapper():
    text = Path("rtl/cosim/rufous_logic_cosim.sv").read_text()
    assert re.search(r"output\s+logic\s+\[29:0\]\s+filter\b", text)
    assert re.findall(r"assign\s+filter\[(\d+):(\d+)\]", text) == [("29", "15"), ("14", "0")]
    assert len(logic_cosim.FILTER) == 30
    assert logic_cosim.FILTER[0] == "held14" and logic_cosim.FILTER[15] == "word14"


def test_instance_lists_inputs_then_outputs():
    control = {bit: f"d_{bit}" for bit in logic_cosim.CONTROL}
    lines = logic_cosim.instance(control, ["s"] * 16, [f"q{index}" for index in range(27)], {"code0": "c0"}, "x.so")
    vectors = re.findall(r"\[([^\]]*)\]", lines.splitlines()[1])
    assert vectors[0].split()[:2] == ["d_ref_in", "d_rst_n"]
    assert len(vectors[0].split()) == 55
    assert vectors[1].split()[logic_cosim.STATUS.index("code0")] == "c0"
    assert len(vectors[1].split()) == 61


def test_instance_rejects_a_missing_or_unknown_bit():
    control = {bit: bit for bit in logic_cosim.CONTROL[1:]}
    with pytest.raises(ValueError):
        logic_cosim.instance(control, ["s"] * 16, ["q"] * 27, {}, "x.so")
    control = {bit: bit for bit in logic_cosim.CONTROL}
    with pytest.raises(ValueError):
        logic_cosim.instance(control, ["s"] * 16, ["q"] * 27, {"cod0": "c0"}, "x.so")
    with pytest.raises(ValueError):
        logic_cosim.instance(control, ["s"] * 16, ["q"] * 26, {}, "x.so")


def test_slope_bits_of_a_known_slope():
    bits = logic_cosim.slope_bits(9563)
    assert len(bits) == 16 and int("".join(map(str, bits)), 2) == 9563
    assert bits[0] == 0 and bits[-1] == 1
    with pytest.raises(ValueError):
        logic_cosim.slope_bits(65536)
    with pytest.raises(ValueError):
        logic_cosim.slope_bits(-1)


def test_slope_vector_follows_the_wrapper():
    text = Path("rtl/cosim/rufous_logic_cosim.sv").read_text()
    assert re.search(r"input\s+logic\s+\[15:0\]\s+slope\b", text)
    assert re.search(r"\.preset_gain\s*\(slope\)", text)
    lines = logic_cosim.instance({bit: f"n_{bit}" for bit in logic_cosim.CONTROL}, [f"s{bit}" for bit in range(16)],
                                 [f"p{bit}" for bit in range(27)], {}, "lib.so")
    inputs = lines.splitlines()[1].split("[")[1].split("]")[0].split()
    assert inputs[12] == "s0" and inputs[27] == "s15" and inputs[28] == "p0"
    with pytest.raises(ValueError):
        logic_cosim.instance({bit: "n" for bit in logic_cosim.CONTROL}, ["s"] * 15, ["p"] * 27, {}, "lib.so")
