import math

import pytest
from dac_plans import compiled

from segment_sizer.cli import main
from segment_sizer.dac import floorplan as fp
from segment_sizer.dac import plan
from segment_sizer.equations import kitdata, sampling

KTC_LIMIT = 137.43e-15


# LIMITS

@pytest.mark.parametrize("bits", [4, 9])
def test_bits_just_outside_are_refused(bits):
    with pytest.raises(plan.PlanError, match="outside the compiler's 5 to 8"):
        plan.check_bits(bits)


@pytest.mark.parametrize("bits", [5, 8])
def test_end_sizes_are_accepted(bits):
    plan.check_bits(bits)


def test_other_kit_is_refused():
    with pytest.raises(plan.PlanError, match="kit 'nokit' is not supported"):
        plan.plan(7, "nokit")


@pytest.mark.parametrize("arguments, message", [
    (["--bits", "9"], "9 bits is outside"),
    (["--bits", "4"], "4 bits is outside"),
    (["--bits", "7", "--kit", "nokit"], "kit 'nokit' is not supported"),
])
def test_command_refuses_and_writes_nothing(tmp_path, capsys, arguments, message):
    out = tmp_path / "dac"
    assert main(["dac", *arguments, "--out-dir", str(out)]) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_missing_kit_fails(tmp_path):
    with pytest.raises(plan.PlanError, match="missing"):
        plan.plan(7, pdk_root=str(tmp_path))


# PLAN BY HAND AT 7 BITS

def test_unit_by_hand():
    # 16 MSB units at the low corner: 1.78 fF/um2 x (2.15 + 0.055)^2 x 16 = 138.5 fF, 2.14 um gives 137.2 fF
    low = kitdata.mim(cap="low")
    nominal = kitdata.mim()
    limit = sampling.ktc_capacitance(plan.KTC_SIGMA, plan.HOT)
    assert limit == pytest.approx(KTC_LIMIT, rel=1e-3)
    assert plan.least_unit(4, 2, low, nominal, limit) == 2.15
    assert 16 * sampling.mim_unit(2.14, 2.14, low)[0] < limit <= 16 * sampling.mim_unit(2.15, 2.15, low)[0]


def test_matching_limit_by_hand():
    # 4 + 2 bits: 0.5 / sqrt(2 (15 x 16 + 3)) = 2.27 %, against 4.4 % for a plain 7-bit array
    assert plan.sigma_limit(4, 2) == pytest.approx(0.5 / math.sqrt(2 * (15 * 16 + 3)), rel=1e-9)
    # without a bridge it is the binary limit, 126 against 127 unit variances
    assert plan.sigma_limit(6, 0) == pytest.approx(sampling.sigma_unit_limit(7) * math.sqrt(127 / 126), rel=1e-9)


def test_seven_bit_plan_by_hand():
    chosen = compiled(7)
    assert (chosen.msb_bits, chosen.lsb_bits, chosen.unit) == (4, 2, 2.15)
    # 2 fF/um2 x 2.3^2
    assert chosen.unit_capacitance == pytest.approx(10.58e-15, rel=1e-9)
    assert chosen.sampled_low >= KTC_LIMIT
    assert chosen.sigma_unit < chosen.sigma_limit
    counts = {bit: sum(1 for s in chosen.floorplan.slots if s.bit == bit) for bit in range(6)}
    assert counts == {0: 1, 1: 2, 2: 1, 3: 2, 4: 4, 5: 8}
    # each weight within 2 % of twice the one below, and the gain about 0.85 to 0.9
    for low, high in zip(chosen.weights, chosen.weights[1:]):
        assert high / low == pytest.approx(2.0, rel=0.02)
    assert 0.85 < chosen.gain < 0.9
    assert chosen.full_scale_gain == pytest.approx(chosen.weights[0] * 64, rel=1e-12)
    assert chosen.dnl < 0.5


def test_gain_by_hand_from_the_plan_capacitors():
    # two-node balance, written out: Ct = msb + b (lsb + p)/(lsb + p + b)
    chosen = compiled(7)
    msb = sum(chosen.capacitors[bit] for bit in range(2, 6))
    lsb = chosen.capacitors[0] + chosen.capacitors[1] + chosen.capacitors["termination"]
    b, p = chosen.bridge_capacitance, chosen.bridge_parasitic
    array = msb + b * (lsb + p) / (lsb + p + b)
    assert chosen.gain == pytest.approx(array / (array + chosen.top_parasitic), rel=1e-9)


def test_bridge_value_from_rows():
    assert plan.bridge_value((1, 4, 0)) == pytest.approx(1.25)
    assert plan.bridge_value((1, 5, 5, 6, 0)) == pytest.approx(1 + 0.2 + 0.2 + 1 / 6)


@pytest.mark.parametrize("bits", [5, 6, 7, 8])
def test_every_size_meets_ktc_and_is_binary(bits):
    chosen = compiled(bits)
    assert chosen.sampled_low >= KTC_LIMIT
    assert len(chosen.weights) == bits - 1
    assert chosen.dnl < 0.2


# LINEARITY

def test_linearity_by_hand_with_one_wrong_weight():
    # levels 0 1 2 3 4.5 5.5 6.5 7.5, step 7.5/7: code 4 steps by 1.5/step - 1 = 0.4
    dnl, inl = plan.linearity([1.0, 2.0, 4.5])
    assert dnl == pytest.approx(1.5 / (7.5 / 7) - 1, rel=1e-9)
    assert inl == pytest.approx(abs(3 / (7.5 / 7) - 3), rel=1e-9)


def test_linearity_worst_in_both_orders():
    # error on the first bit: steps 1.2 and 0.8 against 7.2/7, the short step is the worst
    assert plan.linearity([1.2, 2.0, 4.0])[0] == pytest.approx(1 - 0.8 / (7.2 / 7), rel=1e-9)
    # error on the last bit: its carry of 1.8 against 7.8/7 is the worst
    assert plan.linearity([1.0, 2.0, 4.8])[0] == pytest.approx(1.8 / (7.8 / 7) - 1, rel=1e-9)


def test_ideal_weights_are_linear():
    assert plan.linearity([1, 2, 4, 8]) == pytest.approx((0.0, 0.0), abs=1e-12)


# FLOORPLAN

def test_even_bits_keep_the_centroid():
    cells = fp.msb_block(4, 0, 3, 5)
    for bit in range(1, 4):
        places = [rc for rc, (role, b) in cells.items() if b == bit]
        assert sum(r for r, _ in places) / len(places) == pytest.approx(1.0)
        assert sum(c for _, c in places) / len(places) == pytest.approx(2.0)
    assert cells[(1, 2)] == ("bit", 0)


def test_lsb_fillers_sit_in_the_top_rows():
    cells = fp.lsb_block(2, 3, 2)
    fillers = sorted(rc for rc, (role, _) in cells.items() if role == "filler")
    assert fillers == [(2, 0), (2, 1)]


@pytest.mark.parametrize("bridge, message", [
    ((1, 2), "lists 2 rows"),
    ((0, 0, 0), "no unit"),
    ((1, -1, 0), "fewer than no units"),
])
def test_bad_bridges_fail(bridge, message):
    with pytest.raises(fp.FloorplanError, match=message):
        fp.build(4, 2, 3, 5, 2, bridge)


def test_block_too_small_fails():
    with pytest.raises(fp.FloorplanError, match="cannot hold 15 MSB units"):
        fp.msb_block(4, 2, 2, 7)


@pytest.mark.parametrize("unit, message", [(1.99, "below"), (2.155, "off the 0.01 um grid"), (math.nan, "below")])
def test_bad_units_fail(unit, message):
    with pytest.raises(fp.FloorplanError, match=message):
        fp.check_unit(unit)


def test_track_count_at_its_limit():
    # (side + 0.3 - 0.3) / 0.5 + 1 tracks under one plate: 2.49 um holds 5, 2.5 um holds 6
    assert fp.tracks_per_column(2.49) == 5
    assert fp.tracks_per_column(2.5) == 6
