from pathlib import Path

import pytest
from dac_plans import compiled

from segment_sizer.dac import proof

CASES = Path(__file__).parent / "cases" / "dac"
FIXTURES = Path(__file__).parent / "fixtures" / "dac_proof"

# listed on signoff/pending: the 8-bit array's B0 is 3.9 % heavier after extraction than the plan predicts
KNOWN_MISSES = {("cdac8", "B0")}


def _log(bits):
    return (FIXTURES / f"cdac{bits}" / "run_log.txt").read_text()


# EXTRACTED NETLIST

def test_good_netlist_is_read():
    extracted = proof.read_extracted((CASES / "good.spice").read_text(), 5)
    assert extracted.ports == ["TOP", "B3", "B2", "B1", "B0", "SHIELD"]
    # the shield and the substrate, not the bit's 0.4 fF
    assert extracted.top_fixed == pytest.approx(17.5e-15)
    assert extracted.nodes == {"mid"}
    assert "Cw3 mid 0 1e-15" in extracted.lines
    assert not any(line.startswith("R") for line in extracted.lines)


@pytest.mark.parametrize("case, message", [
    ("other_cell", "holds no subcircuit cdac5"),
    ("port_order", "differ from"),
    ("garbled_value", "is not a capacitance"),
    ("unread_line", "unread line"),
    ("no_ends", "has no .ends"),
    ("no_device", "has no MIM unit"),
    ("not_mim", "not a MIM unit"),
])
def test_bad_netlists_fail(case, message):
    with pytest.raises(proof.ProofError, match=message):
        proof.read_extracted((CASES / f"{case}.spice").read_text(), 5)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(proof.ProofError, match="is missing"):
        proof.run(5, tmp_path / "cdac5.spice", tmp_path)


def test_bench_steps_every_bit_and_echoes_the_wiring():
    deck = proof.deck(7, 13.8e-15)
    assert deck.splitlines()[0].startswith("*")
    assert "set num_threads=1" in deck
    assert sum(1 for line in deck.splitlines() if line.startswith("vb")) == 6
    assert "echo top_fixed 0 1.38e-14" in deck


# LOG

def test_recorded_log_by_hand():
    measured = proof.measurement(_log(5), 5)
    # B0 moved the top plate from 0 to 96.46 mV for 1.8 V
    assert measured.weights[0] == pytest.approx(0.0964564 / 1.8, rel=1e-6)
    assert measured.gain == pytest.approx(1 - (8e-15 + 1.2599e-14) / 1.96122e-13, rel=1e-6)


@pytest.mark.parametrize("case, message", [
    ("missing_fixed", "0 top_fixed lines"),
    ("garbled_level", "is not a number"),
    ("negative_total", "must be positive"),
    ("short_levels", "4 top_level lines, not 5"),
    ("fixed_over_total", "not below"),
])
def test_bad_logs_fail(case, message):
    with pytest.raises(proof.ProofError, match=message):
        proof.measurement((CASES / f"{case}.txt").read_text(), 5)


# PREDICTED AGAINST EXTRACTED

@pytest.mark.parametrize("bits", [5, 6, 7, 8])
def test_plan_against_the_recorded_extraction(bits):
    comparisons = proof.comparisons(compiled(bits), proof.measurement(_log(bits), bits))
    assert [c.item for c in comparisons] == ["gain"] + [f"B{bit}" for bit in range(bits - 1)]
    missed = {(c.group, c.item) for c in comparisons if not c.met}
    assert missed == {miss for miss in KNOWN_MISSES if miss[0] == f"cdac{bits}"}
    # the known miss stays within a quarter of a factor of 2
    assert all(abs(c.error) < 0.05 for c in comparisons)


def test_swapped_bits_are_caught():
    measured = proof.measurement(_log(7), 7)
    weights = list(measured.weights)
    weights[2], weights[3] = weights[3], weights[2]
    swapped = proof.Measurement(tuple(weights), measured.total, measured.gain)
    missed = {c.item for c in proof.comparisons(compiled(7), swapped) if not c.met}
    assert missed == {"B2", "B3"}


def test_halved_gain_is_caught():
    measured = proof.measurement(_log(7), 7)
    halved = proof.Measurement(tuple(w / 2 for w in measured.weights), measured.total, measured.gain / 2)
    assert not any(c.met for c in proof.comparisons(compiled(7), halved))
