import random
import re
from pathlib import Path

import pytest

from segment_sizer.analysis import linearity
from segment_sizer.dac import plan, proof

CASES = Path(__file__).parent / "cases" / "linearity"
FIXTURES = Path(__file__).parent / "fixtures"
VREF, VCM = 1.8, 0.9
UNIT = 0.01  # B0 weight of the hand arrays, so that one LSB is VREF * UNIT


def binary(bits, wrong=None):
    """Weights of one side of an N-bit converter, B0 first, with {bit: weight in units} set by hand."""
    weights = [2 ** bit * UNIT for bit in range(bits - 1)]
    for bit, units in (wrong or {}).items():
        weights[bit] = units * UNIT
    return tuple(weights)


def in_lsb(values):
    return [value / (VREF * UNIT) for value in values]


# HAND CALCULATION

def test_ideal_array_is_linear():
    weights = binary(7)
    result = linearity.analyse((weights, weights), VREF, VCM)
    assert in_lsb(result.transitions) == pytest.approx(list(range(-63, 64)), abs=1e-6)
    assert result.dnl_lsb == pytest.approx(0, abs=1e-6)
    assert result.inl_lsb == pytest.approx(0, abs=1e-6)
    assert result.gain == pytest.approx(64 * UNIT)


def test_wrong_weight_by_hand():
    # 4 bits, B1 weighs 2.5 units on both sides. The Vcm-based steps are 4 and 2.5 LSB and
    # B0 steps 1 LSB, which puts the transitions at 0, +-0.5, 1.5, 2.5, 4, 5.5, 6.5 and 7.5 LSB.
    weights = binary(4, {1: 2.5})
    result = linearity.analyse((weights, weights), VREF, VCM)
    positive = [0.5, 1.5, 2.5, 4, 5.5, 6.5, 7.5]
    assert in_lsb(result.transitions) == pytest.approx([-t for t in reversed(positive)] + [0] + positive, abs=1e-6)

    # end-point LSB 15/14, code widths 1, 1, 1.5, 1.5, 1, 1, 0.5, 0.5, 1, 1, 1.5, 1.5, 1, 1
    widths = [1, 1, 1.5, 1.5, 1, 1, 0.5, 0.5, 1, 1, 1.5, 1.5, 1, 1]
    assert list(result.dnl) == pytest.approx([w * 14 / 15 - 1 for w in widths], abs=1e-6)
    assert result.dnl_lsb == pytest.approx(8 / 15, abs=1e-6)
    # INL at code 5: 5 LSB of input above the first transition is 14/3 end-point LSB, 2/3 above 4
    assert result.inl[4] == pytest.approx(2 / 3, abs=1e-6)
    assert result.inl_lsb == pytest.approx(2 / 3, abs=1e-6)
    assert linearity.figures(result)["dnl_ok"] == 0
    assert linearity.figures(result)["inl_ok"] == 0


def test_one_side_wrong_moves_only_its_decisions():
    # A heavy B0 on side n (1.25 units) moves every transition that follows a 0 in decision 3 down by a
    # quarter LSB (to -7.25, -3.25, 0.75 and 4.75). On side p it moves those after a 1 up.
    positive = binary(4)
    negative = binary(4, {0: 1.25})
    result = linearity.analyse((positive, negative), VREF, VCM)
    mirrored = linearity.analyse((negative, positive), VREF, VCM)
    assert result.transitions[0] == pytest.approx(-7.25 * VREF * UNIT, abs=1e-9)
    assert result.transitions[-1] == pytest.approx(7 * VREF * UNIT, abs=1e-9)
    assert mirrored.transitions[0] == pytest.approx(-7 * VREF * UNIT, abs=1e-9)
    assert mirrored.transitions[-1] == pytest.approx(7.25 * VREF * UNIT, abs=1e-9)
    assert in_lsb(result.transitions[0::2]) == pytest.approx([-7.25, -5, -3.25, -1, 0.75, 3, 4.75, 7], abs=1e-6)
    assert result.dnl_lsb == pytest.approx(mirrored.dnl_lsb, abs=1e-6)


def test_equal_sides_against_one_sides_levels():
    # With equal sides every odd transition is a level of one side's bit sum at twice its
    # spacing, and every even one halves the gap. The DNL is that of one side's levels and
    # the INL twice theirs, in the plan's end-point calculation.
    generator = random.Random(5)
    for _ in range(4):
        weights = tuple(2 ** bit * UNIT * (1 + generator.gauss(0, 0.005)) for bit in range(6))
        result = linearity.analyse((weights, weights), VREF, VCM)
        dnl, inl = plan.linearity(weights)
        assert result.dnl_lsb == pytest.approx(dnl, abs=1e-6)
        assert result.inl_lsb == pytest.approx(2 * inl, abs=1e-6)


def test_converter_takes_a_wrong_bridge_outside_the_full_scale():
    # light LSB-section bits put the end transitions beyond 2^(N-1) B0 weights
    weights = binary(7, {0: 0.9, 1: 1.8})
    result = linearity.analyse((weights, weights), VREF, VCM)
    assert len(result.transitions) == 127
    assert result.transitions[0] < -64 * VREF * weights[0]


# LIMITS

def test_within_limit():
    assert linearity.within(0.5) == 1
    assert linearity.within(0.5 + 1e-9) == 0


def test_dnl_of_half_an_lsb_and_just_above():
    exact = [0, 1, 2.5, 3, 4]
    dnl, inl, lsb = linearity.end_point(exact)
    assert lsb == 1
    assert dnl == [0, 0.5, -0.5, 0]
    assert linearity.within(linearity.worst(dnl)) == 1
    above = [0, 1, 2.5 + 1 / 64, 3, 4]
    dnl, _, _ = linearity.end_point(above)
    assert linearity.worst(dnl) == pytest.approx(0.5 + 1 / 64)
    assert linearity.within(linearity.worst(dnl)) == 0


@pytest.mark.parametrize("shift, ok", [(-1e-4, 1), (1e-4, 0)])
def test_loop_dnl_either_side_of_the_limit(shift, ok):
    # B1 light by e units gives a worst DNL of 8e / (7 - e), half an LSB at e = 7/17
    light = 7 / 17 + shift
    weights = binary(4, {1: 2 - light})
    result = linearity.analyse((weights, weights), VREF, VCM)
    assert result.dnl_lsb == pytest.approx(8 * light / (7 - light), abs=1e-6)
    assert linearity.figures(result)["dnl_ok"] == ok


@pytest.mark.parametrize("shift, ok", [(-1e-4, 1), (1e-4, 0)])
def test_loop_inl_either_side_of_the_limit(shift, ok):
    # the same array has its worst INL, 10e / (7 - e), at code 11, half an LSB at e = 1/3
    light = 1 / 3 + shift
    weights = binary(4, {1: 2 - light})
    result = linearity.analyse((weights, weights), VREF, VCM)
    assert result.inl_lsb == pytest.approx(10 * light / (7 - light), abs=1e-6)
    assert linearity.figures(result)["inl_ok"] == ok
    assert linearity.figures(result)["dnl_ok"] == 1


@pytest.mark.parametrize("values", [[0.3, -0.45], [-0.45, 0.3], [0.45, -0.3], [-0.3, 0.45]])
def test_worst_is_the_largest_magnitude_in_either_order(values):
    assert linearity.worst(values) == 0.45


def test_worst_of_nothing_fails():
    with pytest.raises(linearity.LinearityError, match="no value"):
        linearity.worst([])


@pytest.mark.parametrize("sides", [(binary(7),), (binary(7), binary(6)), (binary(3), binary(3))])
def test_unequal_or_short_sides_fail(sides):
    with pytest.raises(linearity.LinearityError, match="two sides"):
        linearity.analyse(sides, VREF, VCM)


def test_falling_codes_fail():
    with pytest.raises(linearity.LinearityError, match="codes fall"):
        linearity.transitions([0.0, 0.1, 0.2], [0, 2, 1], lambda value: 0, 2)


def test_ramp_short_of_a_transition_fails():
    with pytest.raises(linearity.LinearityError, match="ends below the transition to code 3"):
        linearity.transitions([0.0, 0.1, 0.2], [0, 1, 2], lambda value: 0, 2)
    with pytest.raises(linearity.LinearityError, match="starts above the transition to code 1"):
        linearity.transitions([0.0, 0.1, 0.2], [1, 2, 3], lambda value: 0, 2)


def test_ramp_density():
    weights = binary(7)
    inputs, step = linearity.ramp((weights, weights), VREF)
    assert step == pytest.approx(VREF * UNIT / linearity.POINTS_PER_LSB)
    assert linearity.POINTS_PER_LSB >= 16
    assert inputs[0] < -64 * VREF * UNIT and inputs[-1] > 64 * VREF * UNIT


# DECK AND LOG

def test_deck_steps_both_sides():
    deck = linearity.deck("header.spice", "cells.spice")
    lines = deck.splitlines()
    assert lines[0].startswith("*")
    assert "set num_threads=1" in lines
    assert any(line.startswith("tran ") and line.endswith("uic") for line in lines)
    assert ".option rshunt=1e15" in lines
    assert "xp topp b5p b4p b3p b2p b1p b0p 0 cdac7" in lines
    assert "xn topn b5n b4n b3n b2n b1n b0n 0 cdac7" in lines
    assert sum(1 for line in lines if line.startswith(("vp", "vn"))) == 12
    assert sum(1 for line in lines if line.startswith("meas tran")) == 14
    assert sum(1 for line in lines if line.startswith("echo top_step")) == 6


def test_load_is_the_plans():
    assert linearity.TOP_LOAD == plan.EXTERNAL_LOAD


def test_good_log_by_hand():
    positive, negative = linearity.weights(linearity.steps((CASES / "good_log.txt").read_text()), VREF)
    assert positive[0] == pytest.approx(0.0248354 / 1.8)
    assert negative[5] == pytest.approx(0.786993 / 1.8)


@pytest.mark.parametrize("case, message", [
    ("log_short", "5 top_step lines, not 6"),
    ("log_garbled", "unread numbers"),
    ("log_repeated", "bit 3 is repeated"),
    ("log_fields", "expected a bit and two steps"),
    ("log_not_finite", "not finite"),
    ("log_out_of_range", "bit 6 is out of 0 to 5"),
])
def test_bad_logs_fail(case, message):
    with pytest.raises(linearity.LinearityError, match=message):
        linearity.steps((CASES / f"{case}.txt").read_text())


def test_falling_step_fails():
    found = linearity.steps((CASES / "log_falling.txt").read_text())
    with pytest.raises(linearity.LinearityError, match="B2 of side n moves its top plate by -0.0041 V, not up"):
        linearity.weights(found, VREF)


@pytest.mark.parametrize("case, message", [
    ("other_cell", "holds no subcircuit cdac7"),
    ("port_order", "differ from"),
    ("no_ends", "has no .ends"),
    ("missing", "is missing"),
])
def test_bad_netlists_fail(case, message):
    with pytest.raises(linearity.LinearityError, match=message):
        linearity.check_netlist(CASES / f"{case}.spice")


def test_folder_for_a_netlist_fails():
    with pytest.raises(linearity.LinearityError, match="cannot be read"):
        linearity.check_netlist(CASES)


# RECORDED RUNS

def _recorded(name):
    found = linearity.steps((FIXTURES / "linearity" / name / "run_log.txt").read_text())
    return linearity.weights(found, VREF)


def test_recorded_tt_run():
    result = linearity.analyse(_recorded("tt"), VREF, VCM)
    # printed by that run
    assert result.dnl_lsb == pytest.approx(0.0927672, abs=1e-6)
    assert result.inl_lsb == pytest.approx(0.141373, abs=1e-6)
    assert result.gain == pytest.approx(0.883036, abs=1e-6)


def test_recorded_sample_has_its_own_mismatch_on_each_side():
    positive, negative = _recorded("tt_sample_1")
    assert all(abs(p / n - 1) > 1e-5 for p, n in zip(positive, negative))
    result = linearity.analyse((positive, negative), VREF, VCM)
    assert (result.dnl_lsb, result.inl_lsb) == pytest.approx((0.125453, 0.159283), abs=1e-6)


def test_weights_agree_with_the_proof_deck():
    # the proof's deck steps one side of the same extraction at tt with the same load
    recorded = proof.measurement((FIXTURES / "dac_proof" / "cdac7" / "run_log.txt").read_text(), 7)
    positive, negative = _recorded("tt")
    assert positive == negative
    assert list(positive) == pytest.approx(list(recorded.weights), rel=1e-4)


# COMMAND

def _run(tmp_path, netlist, **changes):
    arguments = {"header": CASES / "header.spice", "netlist": CASES / netlist, "folder": tmp_path / "run",
                 "vref": "1.8", "vcm": "0.9"}
    arguments.update(changes)
    return linearity.main([f"--{name}={value}" for name, value in arguments.items() if value is not None])


def test_ideal_netlist_through_ngspice(tmp_path, capsys):
    assert _run(tmp_path, "ideal_cdac7.spice") == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # ngspice echoes six digits
    assert float(printed["dnl_lsb"]) < 1e-4
    assert float(printed["inl_lsb"]) < 1e-4
    assert printed["dnl_ok"] == printed["inl_ok"] == "1"
    # B0 on the bridge node: 3 fF through a quarter, over 45 + 3 fF of array and 8 fF of load
    assert float(printed["gain"]) == pytest.approx(64 * 0.75 / 56, rel=1e-4)
    assert (tmp_path / "run" / "transfer.txt").is_file()


def test_garbled_netlist_fails_in_ngspice(tmp_path, capsys):
    assert _run(tmp_path, "unknown_cell_cdac7.spice") == 1
    assert "linearity: ngspice ended with 1" in capsys.readouterr().err


def test_capacitor_without_value_fails(tmp_path, capsys):
    assert _run(tmp_path, "valueless_cdac7.spice") == 1
    assert "B0 of side p moves its top plate by 0 V, not up" in capsys.readouterr().err


@pytest.mark.parametrize("changes, message", [
    ({"netlist": "missing.spice"}, "is missing"),
    ({"header": CASES / "none.spice"}, "header .* is missing"),
    ({"vref": "1.8V"}, "vref '1.8V' is not a number"),
    ({"vcm": "-0.9"}, "not a positive level"),
    ({"vcm": "1.8"}, "is not below vref"),
    ({"folder": None}, "--folder is not given"),
])
def test_bad_command_fails(tmp_path, capsys, monkeypatch, changes, message):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    netlist = changes.pop("netlist", "ideal_cdac7.spice")
    assert _run(tmp_path, netlist, **changes) == 1
    assert re.search(message, capsys.readouterr().err)
