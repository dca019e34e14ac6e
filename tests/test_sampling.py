import math
from pathlib import Path

import pytest
import sympy

from segment_sizer.equations import kitdata, sampling, sampling_check

CASES = Path(__file__).parent / "cases"
NOMINAL_MIM = {"area": 2e-15, "growth": 0.15, "pelgrom": 0.0047}


# KT/C

def test_ktc_derivation_is_kt_over_c():
    k, t, c = sympy.symbols("k T C", positive=True)
    assert sympy.simplify(sampling.ktc_derivation() - k * t / c) == 0


def test_ktc_by_hand():
    # sqrt(1.380649e-23 x 300.15 / 140e-15) = 172.0 uV
    assert sampling.ktc_sigma(140e-15, 27.0) == pytest.approx(172.05e-6, rel=1e-3)
    # 0.2 mV per side at 125 C needs 137.4 fF
    assert sampling.ktc_capacitance(0.2e-3, 125.0) == pytest.approx(137.43e-15, rel=1e-3)


def test_ktc_refuses_nonpositive_inputs():
    with pytest.raises(sampling.SamplingError):
        sampling.ktc_sigma(0.0, 27.0)
    with pytest.raises(sampling.SamplingError):
        sampling.ktc_capacitance(-1e-3, 27.0)


# MATCHING

def test_matching_derivation():
    n = sympy.symbols("n", positive=True)
    assert sympy.simplify(sampling.matching_derivation() - 1 / (2 * sympy.sqrt(2 ** n - 1))) == 0


def test_paper_sigma_c_limit_for_seven_bits():
    # Section II of the partial Vcm-switching paper gives 4.4 % for 7 bits
    assert round(sampling.sigma_unit_limit(7) * 100, 1) == 4.4
    assert sampling.sigma_unit_limit(8) < sampling.sigma_unit_limit(7)


def test_mim_unit_by_hand():
    # 2 x 2 um draws 2.15 x 2.15 um at 2 fF/um2: 9.245 fF, 0.47 %/2.15 of mismatch
    capacitance, sigma = sampling.mim_unit(2.0, 2.0, NOMINAL_MIM)
    assert capacitance == pytest.approx(9.245e-15, rel=1e-4)
    assert sigma == pytest.approx(0.0047 / 2.15, rel=1e-6)


# TOP-PLATE GAIN

def test_review_finding_three_gain():
    # Cp/Ct = 0.15 leaves 0.87 of 2 Vref
    plate = sampling.top_plate([140e-15], parasitic=21e-15)
    assert plate.gain == pytest.approx(1 / 1.15, rel=1e-9)


def test_binary_weights_without_parasitic():
    plate = sampling.top_plate([4.0, 2.0, 1.0, 1.0])
    assert plate.weights == pytest.approx([0.5, 0.25, 0.125, 0.125])
    assert plate.gain == 1.0


def test_bridge_of_eight_sevenths_is_binary():
    # LSB section total 8 units, so 8/7 of a unit carries its 4 at half the MSB section's 1
    plate = sampling.top_plate([4.0, 2.0, 1.0], [4.0, 2.0, 1.0, 1.0], bridge=8 / 7)
    weights = plate.weights[:6]
    assert [a / b for a, b in zip(weights, weights[1:])] == pytest.approx([2.0] * 5)


def test_bridge_node_parasitic_shrinks_the_lsb_section():
    clean = sampling.top_plate([4.0, 2.0, 1.0], [4.0, 2.0, 1.0, 1.0], bridge=8 / 7)
    loaded = sampling.top_plate([4.0, 2.0, 1.0], [4.0, 2.0, 1.0, 1.0], bridge=8 / 7, bridge_parasitic=0.5)
    assert loaded.weights[3] < clean.weights[3]
    assert loaded.weights[0] == pytest.approx(clean.weights[0], rel=0.01)


def test_swapped_bits_show():
    plate = sampling.top_plate([32.0, 16.0, 8.0, 4.0, 2.0, 1.0, 1.0])
    swapped = sampling.top_plate([16.0, 32.0, 8.0, 4.0, 2.0, 1.0, 1.0])
    assert plate.weights[0] == pytest.approx(2 * swapped.weights[0])


@pytest.mark.parametrize("msb, lsb, parasitic", [([0.0, 1.0], (), 0.0), ([1.0], (1.0,), 0.0), ([1.0], (), -1.0)])
def test_bad_arrays_fail(msb, lsb, parasitic):
    with pytest.raises(sampling.SamplingError):
        sampling.top_plate(msb, lsb, parasitic=parasitic)


def test_full_scale_and_half_lsb_of_the_noise_bench():
    scale, lsb = sampling.full_scale(0.85, 1.8, 7)
    assert scale == pytest.approx(3.06)
    assert lsb / 2 == pytest.approx(0.85 * 1.8 / 128)
    with pytest.raises(sampling.SamplingError):
        sampling.full_scale(1.2, 1.8, 7)


# KIT DATA

def test_kit_parameter_at_its_corner_value():
    path = CASES / "kitdata" / "parameters_cap_good.spice"
    assert kitdata.parameter("sw_cap_mim_ca", path) == pytest.approx(2.23e-15)
    assert kitdata.parameter("sw_cap_mim_dw", path) == pytest.approx(1.5e-7)


@pytest.mark.parametrize("case, message", [("garbled", "plain arithmetic"), ("call", "plain arithmetic"),
                                           ("no_area", "does not set"), ("absent", "missing")])
def test_bad_kit_files_fail(case, message):
    with pytest.raises(kitdata.KitDataError, match=message):
        kitdata.parameter("sw_cap_mim_ca", CASES / "kitdata" / f"parameters_cap_{case}.spice")


def test_missing_kit_fails(tmp_path):
    with pytest.raises(kitdata.KitDataError, match="missing"):
        kitdata.mim(tmp_path)


# CHECK LOGS

def test_records_must_count_and_parse():
    assert sampling_check._records("mim_unit 0 1e-15\nmim_unit 1 2e-15\n", "mim_unit", 2) == [1e-15, 2e-15]
    with pytest.raises(sampling_check.CheckError, match="not 3"):
        sampling_check._records("mim_unit 0 1e-15\n", "mim_unit", 3)
    with pytest.raises(sampling_check.CheckError, match="not a number"):
        sampling_check._records("mim_unit 0 1e-1S\n", "mim_unit", 1)
    with pytest.raises(sampling_check.CheckError, match="not finite"):
        sampling_check._records("mim_unit 0 inf\n", "mim_unit", 1)
    with pytest.raises(sampling_check.CheckError, match="expected"):
        sampling_check._records("mim_unit 1e-15\n", "mim_unit", 1)


def test_ktc_log_without_capacitance_fails():
    with pytest.raises(sampling_check.CheckError, match="ktc_cap"):
        sampling_check.ktc_result("ktc_noise 0 1.7e-4\n")


def test_spread_by_hand():
    assert sampling_check.spread([0.9, 1.1]) == pytest.approx(math.sqrt(0.02) / 1.0)
    with pytest.raises(sampling_check.CheckError):
        sampling_check.spread([1.0])


def test_array_deck_multiplies_with_m():
    deck = sampling_check.array_deck(sampling_check.ARRAYS["binary"])
    assert "m=32" in deck and "mult" not in deck
    assert deck.count("pwl(") == 6
