"""The loop bench's decks: parameters set by the bench, and the preset bits that the decks derive."""

import math
import re
import subprocess

import pytest

from benches import logic_cosim, loop


def preset_bits(deck_name, band, code, n, keeper):
    """pre26 to pre0 of a deck, evaluated as ngspice would from its .param lines."""
    text = (loop.ROOT / "benches" / f"{deck_name}.sp").read_text()
    values = {"band": band, "code": code, "n": n, "keeper": keeper}
    for name, expression in re.findall(r"\b(code64|pre\d+)=\{([^}]*)\}", text):
        values[name] = eval(expression, {"floor": math.floor}, dict(values))
    return [values[f"pre{index}"] for index in range(26, -1, -1)]


@pytest.mark.parametrize("deck_name", ["loop_transistor", "loop_settling"])
@pytest.mark.parametrize("band, code, n, keeper", [(5, 377.22, 16, 7), (3, 354.0, 16, 6), (7, 0.5, 8, 10),
                                                   (0, 511.984375, 15, 15)])
def test_deck_preset_bits_match_the_logic_port(deck_name, band, code, n, keeper):
    assert preset_bits(deck_name, band, code, n, keeper) == logic_cosim.preset_bits(band, code, n, keeper)


def test_the_code_lsb_source_carries_bit_6_of_the_code():
    ones = preset_bits("loop_transistor", 5, 377.0, 16, 7)
    twos = preset_bits("loop_transistor", 5, 378.0, 16, 7)
    changed = [index for index, (one, two) in enumerate(zip(ones, twos)) if one != two]
    assert 26 - loop.CODE_LSB in changed


def test_deck_sets_a_parameter_and_includes_the_corner(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = loop.deck("loop_settling", "/corner/header.spice", "/corner/cells.spice", {"band": 3, "slope": "1e6"})
    lines = text.splitlines()
    assert lines[1:3] == [".include /corner/header.spice", ".include /corner/cells.spice"]
    assert ".param band=3 code=377.22 n=16 keeper=7" in lines
    assert ".param slope=1e6 offset=-9e8 start_error=50p" in lines
    assert "$ROOT" not in text and "$PDK_ROOT" not in text


def test_deck_replaces_a_source_and_its_continuation_lines(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = loop.deck("loop_transistor", "h", "c", sources={"bref": "bref ref_src 0 v=0"})
    assert "bref ref_src 0 v=0\nrref" in text


def test_deck_refuses_an_unknown_parameter_or_source(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    with pytest.raises(RuntimeError, match="no .param bogus"):
        loop.deck("loop_settling", "h", "c", {"bogus": 1})
    with pytest.raises(RuntimeError, match="no source vbogus"):
        loop.deck("loop_settling", "h", "c", sources={"vbogus": "vbogus a 0 0"})


def bank_start(band, code, vdd=1.2):
    """Band and integer code that the transistor deck's .ic lines put in the DAC's register bank."""
    text = (loop.ROOT / "benches" / "loop_transistor.sp").read_text()
    values = {"band": band, "code": code, "n": 16, "keeper": 7, "vdd": vdd}
    for name, expression in re.findall(r"\b(code64|pre\d+)=\{([^}]*)\}", text):
        values[name] = eval(expression, {"floor": math.floor}, dict(values))
    levels = {}
    for cell, node, expression in re.findall(r"v\(xtop\.xdco\.(xr[bc]\d)\.(net5|net2)\)=\{([^}]*)\}", text):
        levels[(cell, node)] = eval(expression, {}, dict(values)) / vdd
    cells = [f"xrb{bit}" for bit in range(3)] + [f"xrc{bit}" for bit in range(9)]
    if sorted({cell for cell, _ in levels}) != sorted(cells) or len(levels) != 2 * len(cells):
        raise ValueError("the deck does not set every bank flip-flop's slave and feedback node")
    for cell in cells:
        assert levels[(cell, "net2")] == 1 - levels[(cell, "net5")]
    start_band = sum(int(levels[(f"xrb{bit}", "net5")]) << bit for bit in range(3))
    start_code = sum(int(levels[(f"xrc{bit}", "net5")]) << bit for bit in range(9))
    return start_band, start_code


@pytest.mark.parametrize("band, code", [(5, 377.22), (3, 354.0), (6, 256.5), (0, 511.984375), (7, 1.0)])
def test_register_bank_starts_at_the_preset_band_and_integer_code(band, code):
    assert bank_start(band, code) == (band, int(code))


def logic_outputs(deck_name):
    """The output vector of the deck's alogic instance, with continuation lines joined."""
    text = (loop.ROOT / "benches" / f"{deck_name}.sp").read_text().replace("\n+", " ")
    line = next(line for line in text.splitlines() if line.startswith("alogic "))
    return re.findall(r"\[([^\]]*)\]", line)[1].split()


@pytest.mark.parametrize("deck_name", ["loop_transistor", "loop_settling"])
def test_deck_logic_outputs_follow_the_wrapper(deck_name):
    outputs = logic_outputs(deck_name)
    assert len(outputs) == len(logic_cosim.STATUS) + len(logic_cosim.FILTER)
    names = [name.removeprefix("dig_") for name in outputs]
    assert names[:len(logic_cosim.STATUS)] == logic_cosim.STATUS
    assert names[len(logic_cosim.STATUS):] == logic_cosim.FILTER


def test_transistor_deck_writes_the_columns_that_the_bench_reads():
    text = (loop.ROOT / "benches" / "loop_transistor.sp").read_text()
    line = next(line for line in text.splitlines() if line.startswith("wrdata transistor.dat"))
    vectors = line.split()[2:]
    column = {vector: 2 * index + 1 for index, vector in enumerate(vectors)}
    assert column["v(ref_in)"] == 1 and column["v(fb)"] == 3 and column["v(clk_out)"] == 5
    assert column["i(vsupply)"] == 7 and column["i(vsupply_cml)"] == 9
    assert [column[f"v(st_d{bit})"] for bit in (3, 2, 1, 0)] == [15, 17, 19, 21]
    assert column["v(first_edge)"] == 23 and column["v(held)"] == 25
    assert column["v(code)"] == 27 and column["v(word)"] == 29 and column["v(held_word)"] == 31


def test_transistor_deck_decodes_the_filter_and_the_code_in_codes(tmp_path):
    # ngspice puts a braced parameter into a B source's expression without brackets, so /{64*vdd}
    # once read as /64*vdd; the decoding lines run here as ngspice reads them
    text = (loop.ROOT / "benches" / "loop_transistor.sp").read_text()
    lines = ["* decoding of the logic's outputs", ".param vdd=1.2"]
    values = {"st_word": (10674, 15), "st_held": (10659, 15), "l_code": (167, 9)}
    for node, (value, width) in values.items():
        lines += [f"v{node}{bit} {node}{bit} 0 {1.2 * ((value >> bit) & 1)}" for bit in range(width)]
    for source in ("bword", "bheld_word", "bcode"):
        found = re.search(rf"^{source} .*(\n\+.*)*", text, re.MULTILINE)
        assert found, f"no source {source} in the deck"
        lines.append(found.group(0))
    lines += [".control", "op", "print v(word) v(held_word) v(code)", ".endc", ".end"]
    (tmp_path / "decode.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "decode.sp"], cwd=tmp_path, capture_output=True, text=True)
    printed = dict(re.findall(r"^(v\(\w+\)) = (\S+)", done.stdout, re.MULTILINE))
    assert float(printed["v(word)"]) == pytest.approx(10674 / 64)
    assert float(printed["v(held_word)"]) == pytest.approx(10659 / 64)
    assert float(printed["v(code)"]) == pytest.approx(167)


def slope_bits(deck_name, gain):
    """sl15 to sl0 of a deck, evaluated as ngspice would from its .param lines."""
    text = (loop.ROOT / "benches" / f"{deck_name}.sp").read_text()
    values = {"gain": gain}
    for name, expression in re.findall(r"\b(sl\d+)=\{([^}]*)\}", text):
        values[name] = eval(expression, {"floor": math.floor}, dict(values))
    return [values[f"sl{index}"] for index in range(15, -1, -1)]


@pytest.mark.parametrize("deck_name", ["loop_transistor", "loop_settling"])
@pytest.mark.parametrize("gain", [9563, 8926, 1, 65535, 0])
def test_deck_slope_bits_match_the_logic_port(deck_name, gain):
    assert slope_bits(deck_name, gain) == logic_cosim.slope_bits(gain)


@pytest.mark.parametrize("deck_name", ["loop_transistor", "loop_settling"])
def test_deck_wires_the_slope_between_control_and_preset(deck_name):
    text = (loop.ROOT / "benches" / f"{deck_name}.sp").read_text()
    found = re.search(r"^alogic \[(.*?)\]", text, re.MULTILINE | re.DOTALL)
    inputs = found.group(1).replace("\n+", " ").split()
    assert inputs[12:28] == [f"dsl{bit}" for bit in range(15, -1, -1)]
    assert inputs[28] == "dpre26" and inputs[-1] == "dpre0"


def test_table_gain_is_the_fraction_a_code_in_2_to_the_minus_24():
    assert loop.table_gain(0.851e6) == round(0.851e6 / 1.6e9 * 2 ** 24)
    assert loop.table_gain(0.851e6) == pytest.approx(8924, abs=1)
    assert abs(loop.table_gain(1.702e6) - 2 * loop.table_gain(0.851e6)) <= 1
    with pytest.raises(ValueError):
        loop.table_gain(-0.8e6)
    with pytest.raises(ValueError):
        loop.table_gain(7e6)


def test_start_values_from_written_operating_point():
    written = ("* Intermediate Transient Solution\n* Circuit: loop\n* Recorded at simulation time: 0\n"
               ".ic v(xtop.vstat) = 0.4801\n.ic v(held) = 0\n.ic v(xtop.xdco.xrb0.net5) = 1.2\n")
    deck_text = ".ic v(held)=0\n.ic v(xtop.xdco.xrb0.net5)={pre24*vdd} v(xtop.xdco.xrb0.net2)={(1-pre24)*vdd}\n"
    assert loop.start_values(written, deck_text) == [".nodeset v(xtop.vstat)=0.4801"]


def test_start_values_fail_on_a_garbled_or_empty_file():
    with pytest.raises(RuntimeError):
        loop.start_values(".ic v(a) = 1\nv(b) 0.5\n", "")
    with pytest.raises(RuntimeError):
        loop.start_values("* Recorded at simulation time: 0\n", "")
