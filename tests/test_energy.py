from fractions import Fraction
from functools import lru_cache
from pathlib import Path

import pytest
import sympy

from segment_sizer import spice
from segment_sizer.equations import energy, energy_check
from segment_sizer.equations.compare import pending_rows, problems

CASES = Path(__file__).parent / "cases" / "energy"
n = energy.n


@lru_cache(maxsize=None)
def model_log(scale=1.0, unit=9.245e-15, vref=1.8, vcm=0.9, bits=7):
    """A run log as the bench prints it, with charges from the exact model times scale."""
    lines = [f"energy_run unit {unit!r} vref {vref!r} vcm {vcm!r}"]
    for code in range(2 ** bits):
        fields = [f"code {code}"]
        for scheme in energy.SCHEMES:
            charges = energy.code_energy(scheme, bits, code)
            volts = unit * vref / energy_check.INTEGRATOR * scale
            ref = float(charges.conversion_ref + charges.reset_ref) * volts
            cm = float(charges.conversion_cm + charges.reset_cm) * volts
            residue = float(energy.schedule(scheme, bits, code).residue) * vref
            fields.append(f"{scheme}_ref {ref!r} {scheme}_cm {cm!r} {scheme}_residue {residue!r}")
        lines.append("energy_code " + " ".join(fields))
    return "\n".join(lines) + "\n"


# SYMPY AGAINST THE CLOSED FORMS

@pytest.mark.parametrize("scheme", energy.SCHEMES)
@pytest.mark.parametrize("name", energy.CLASSES)
def test_derivation_gives_the_closed_form(scheme, name):
    assert sympy.simplify(energy.derived_class(scheme, name) - energy.closed_class(scheme, name)) == 0


@pytest.mark.parametrize("scheme", energy.SCHEMES)
def test_derived_average_gives_the_closed_form(scheme):
    assert sympy.simplify(energy.derived_average(scheme) - energy.closed_average(scheme)) == 0


@pytest.mark.parametrize("scheme", energy.SCHEMES)
def test_reset_does_not_depend_on_the_code(scheme):
    ref, cm = energy._reset(scheme)
    assert (ref + cm).free_symbols <= {n}
    assert sympy.simplify(ref + cm / 2 - energy.closed_reset(scheme)) == 0


# EXACT CHARGES AGAINST THE CLOSED FORMS

@pytest.mark.parametrize("bits", range(3, 9))
@pytest.mark.parametrize("scheme", energy.SCHEMES)
def test_code_by_code_sums_to_the_closed_forms(scheme, bits):
    for name in energy.CLASSES:
        assert energy.exact_class_average(scheme, bits, name) == energy.closed_class(scheme, name).subs(n, bits)
    assert energy.exact_average(scheme, bits) == energy.closed_average(scheme).subs(n, bits)


def test_one_code_by_hand():
    # 3 bits, units 2, 1 and the dummy 1 per side, monotonic, code 0 (input -7/8 Vref):
    # the 2 on side n grounds with 2 of 4 units left at VREF, 2 x 2/4 = 1, the input
    # is still below, so the 1 on side n grounds with 1 unit left, 1 x 1/4
    charges = energy.code_energy("monotonic", 3, 0)
    assert charges.conversion == Fraction(5, 4)
    assert charges.reset == 0
    assert energy.schedule("monotonic", 3, 0).decisions == (0, 0, 0)


def test_charge_of_a_single_step_by_hand():
    # 64 units, 32 grounded from VREF with the other 32 still there: each
    # keeps a Vref/2 step, so 32 x 1/2 C Vref flows from VREF
    assert energy.charge_step(64, [(32, -1, "ground")], 32, 0) == (16, 0)


@pytest.mark.parametrize("scheme", energy.SCHEMES)
def test_decisions_are_the_code(scheme):
    for code in range(128):
        plan = energy.schedule(scheme, 7, code)
        assert int("".join(map(str, plan.decisions)), 2) == code
        assert abs(plan.residue) == Fraction(1, 128)


def test_partial_vcm_draws_nothing_from_vcm_while_converting():
    assert all(energy.code_energy("partial_vcm", 7, code).conversion_cm == 0 for code in range(128))


def test_common_mode_excursion_as_in_the_paper():
    # Section III-A and III-B of the partial Vcm-switching paper: switchback moves the
    # common mode by Vref/4 at most, partial Vcm by Vref/8, half as much again
    assert energy.common_mode_excursion("switchback", 7) == Fraction(1, 4)
    assert energy.common_mode_excursion("partial_vcm", 7) == Fraction(15, 128)
    assert energy.common_mode_excursion("partial_vcm", 10) < Fraction(1, 8)
    assert energy.common_mode_excursion("monotonic", 7) == Fraction(63, 128)


def test_bad_arguments_fail():
    with pytest.raises(energy.EnergyError, match="no scheme"):
        energy.sampling_levels("nokit_scheme", 7)
    with pytest.raises(energy.EnergyError, match="at least 3"):
        energy.sampling_levels("monotonic", 2)
    with pytest.raises(energy.EnergyError, match="no code class"):
        energy.class_codes(7, "12")
    with pytest.raises(energy.EnergyError, match="outside"):
        energy.code_centre(7, 128)


# THE PAPER'S 10-BIT FIGURES

def test_monotonic_and_switchback_at_10_bits():
    assert energy.closed_average("monotonic").subs(n, 10) == Fraction(511, 2)
    assert energy.closed_average("switchback").subs(n, 10) == 383
    assert energy.exact_average("monotonic", 10) == Fraction(511, 2)
    assert energy.exact_average("switchback", 10) == 383


def test_equation_1_is_the_partial_vcm_conversion():
    assert energy.paper_equation_1().subs(n, 10) == Fraction(351, 2)
    conversion = sum(energy.derived("partial_vcm", name)[0] + energy.derived("partial_vcm", name)[1]
                     for name in energy.CLASSES) / 4
    assert sympy.simplify(conversion - energy.paper_equation_1()) == 0


def test_partial_vcm_at_10_bits_differs_by_the_dummy():
    # The paper gives 223.5 C Vref^2, 48 of it from VCM during sampling. We find
    # 175.5 for the conversion, as equation (1), and 47.625 for the reset: the paper's
    # 48 is 3/8 of the 2^(n-3) units below the leading bits, but the dummy among them
    # never switches, so only 127 of 128 units return. The reset draws 95.25 from VREF
    # and returns 47.625 into VCM; the paper books its 48 to VCM.
    assert energy.paper_sampling().subs(n, 10) == 48
    assert energy.closed_reset("partial_vcm").subs(n, 10) == Fraction(381, 8)
    assert sympy.simplify(energy.paper_sampling() - energy.closed_reset("partial_vcm")) == Fraction(3, 8)
    assert energy.exact_average("partial_vcm", 10) == Fraction(447, 2) - Fraction(3, 8)
    reset_ref = sum(energy.code_energy("partial_vcm", 10, code).reset_ref for code in (0, 300, 700, 1023))
    reset_cm = sum(energy.code_energy("partial_vcm", 10, code).reset_cm for code in (0, 300, 700, 1023))
    assert reset_ref / 4 == Fraction(381, 4)
    assert reset_cm / 4 / 2 == -Fraction(381, 8)


# COMPARISON

def test_comparisons_carry_scheme_and_class():
    predictions = energy.predictions(7)
    found = energy_check.compare(predictions, predictions, "tt")
    assert len(found) == 12 and all(c.met for c in found)
    assert {c.key for c in found} == {f"model:energy:{scheme}:tt" for scheme in energy.SCHEMES}
    assert found[0].item.startswith("class ")


def test_missing_or_bad_figure_fails():
    predictions = energy.predictions(7)
    simulations = {scheme: dict(classes) for scheme, classes in predictions.items()}
    del simulations["switchback"]["01"]
    with pytest.raises(energy_check.CheckError, match="switchback class 01"):
        energy_check.compare(predictions, simulations, "tt")
    simulations = {scheme: dict(classes) for scheme, classes in predictions.items()}
    simulations["monotonic"]["11"] = float("nan")
    with pytest.raises(energy_check.CheckError, match="finite"):
        energy_check.compare(predictions, simulations, "tt")


def test_a_missed_class_fails_until_listed():
    predictions = energy.predictions(7)
    simulations = {scheme: dict(classes) for scheme, classes in predictions.items()}
    simulations["partial_vcm"]["10"] *= 1.101
    found = energy_check.compare(predictions, simulations, "tt")
    assert problems(found) == [f"missed and not on the pending list: {pending_rows(found)[0]}"]
    assert problems(found, {"model:energy:partial_vcm:tt"}) == []


# RUN LOGS

def test_model_log_meets_every_prediction():
    run = energy_check.parse(model_log())
    energy_check.check_residues(run)
    simulations = energy_check.simulated(run)
    for scheme, classes in simulations.items():
        for name, figure in classes.items():
            assert figure.total == pytest.approx(float(energy.closed_class(scheme, name).subs(n, 7)), rel=1e-9)
    assert simulations["partial_vcm"]["11"].cm == pytest.approx(-5.625)


def test_unit_read_from_the_run_sets_the_scale():
    # the same charges read against a unit twice as large are half the energy
    run = energy_check.parse(model_log(unit=9.245e-15).replace("unit 9.245e-15", "unit 1.849e-14", 1))
    assert energy_check.simulated(run)["monotonic"]["11"].total == pytest.approx(13.75)


@pytest.mark.parametrize(
    "case, message",
    [
        ("empty", "no energy_run"),
        ("no_run", "no energy_run"),
        ("twice", "second energy_run"),
        ("garbled", "not a number"),
        ("not_finite", "not finite"),
        ("missing_field", "expected the fields"),
        ("failed_measure", "expected the fields"),
        ("outside", "outside 7 bits"),
        ("short", "lacks 127 of 128 codes"),
        ("negative_unit", "positive"),
    ],
)
def test_bad_logs_fail(case, message):
    with pytest.raises(energy_check.CheckError, match=message):
        energy_check.parse((CASES / f"{case}.txt").read_text())


def test_a_second_line_for_a_code_fails():
    text = model_log()
    line = text.splitlines()[5]
    with pytest.raises(energy_check.CheckError, match="second line for code 4"):
        energy_check.parse(text + line + "\n")


def test_residue_off_by_an_lsb_fails():
    # a plate that switched on the wrong decision leaves the residue a whole LSB away
    lines = model_log().splitlines()
    words = lines[11].split()
    place = words.index("switchback_residue") + 1
    words[place] = repr(float(words[place]) + 2 * 1.8 / 128)
    lines[11] = " ".join(words)
    run = energy_check.parse("\n".join(lines))
    with pytest.raises(energy_check.CheckError, match="switchback code 10: residue"):
        energy_check.check_residues(run)


# DECK

def test_deck_uses_m_and_one_thread():
    netlist = energy_check.array_netlist()
    assert "mult" not in netlist
    units = [int(line.split("m=")[1]) for line in netlist.splitlines() if line.startswith("x")]
    assert sum(units) == 64 and units[0] == 32
    deck = energy_check.deck()
    assert deck.startswith("* ")
    assert "set num_threads=1" in deck
    for scheme in energy.SCHEMES:
        assert f"x_{scheme}_p " in deck and f"x_{scheme}_n " in deck


def test_partial_vcm_plates_have_a_vcm_switch_only_for_the_leading_bits():
    deck = energy_check.deck()
    assert "s_partial_vcm_p1_cm " in deck and "s_partial_vcm_n2_cm " in deck
    assert "s_partial_vcm_p3_cm " not in deck
    assert "_cm " not in "\n".join(line for line in deck.splitlines() if line.startswith("s_monotonic"))


# COMMAND LINE

def run_with(monkeypatch, log=None, error=None):
    def fake(body, corner, netlist, folder, seed=1, pdk_root=None):
        if error:
            raise spice.SpiceError(error)
        return log
    monkeypatch.setattr(spice, "run", fake)


def test_command_passes_a_good_run(monkeypatch, tmp_path, capsys):
    run_with(monkeypatch, model_log())
    assert energy_check.main(["--corner", "tt", "--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "| partial_vcm | 11 | 23.125 | 23.125 | 28.750 | -5.625 | +0.000 % | met |" in out
    assert "missed" not in out


def test_command_fails_a_run_that_fails(monkeypatch, tmp_path, capsys):
    run_with(monkeypatch, error="ngspice ended with 1")
    assert energy_check.main(["--folder", str(tmp_path)]) == 1
    assert "ngspice ended with 1" in capsys.readouterr().err


def test_command_fails_a_garbled_run(monkeypatch, tmp_path, capsys):
    run_with(monkeypatch, (CASES / "garbled.txt").read_text())
    assert energy_check.main(["--folder", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "not a number" in captured.err and "met" not in captured.out


def test_command_fails_an_empty_run(monkeypatch, tmp_path, capsys):
    run_with(monkeypatch, "")
    assert energy_check.main(["--folder", str(tmp_path)]) == 1
    assert "no energy_run" in capsys.readouterr().err


def test_command_fails_a_miss_unless_listed(monkeypatch, tmp_path, capsys):
    run_with(monkeypatch, model_log(scale=1.101))
    assert energy_check.main(["--corner", "ss_125_1v62", "--folder", str(tmp_path)]) == 3
    err = capsys.readouterr().err
    assert "model:energy:monotonic:ss_125_1v62  class 11" in err
    pending = tmp_path / "pending"
    pending.write_text("".join(f"model:energy:{scheme}:ss_125_1v62  reason\n" for scheme in energy.SCHEMES))
    assert energy_check.main(["--corner", "ss_125_1v62", "--folder", str(tmp_path), "--pending", str(pending)]) == 0


def test_command_fails_a_missing_pending_list(monkeypatch, tmp_path, capsys):
    run_with(monkeypatch, model_log())
    assert energy_check.main(["--folder", str(tmp_path), "--pending", str(tmp_path / "absent")]) == 1
    assert "missing" in capsys.readouterr().err


def test_command_refuses_an_unknown_corner(monkeypatch, tmp_path, capsys):
    run_with(monkeypatch, model_log())
    assert energy_check.main(["--corner", "nokit_corner", "--folder", str(tmp_path)]) == 1
    assert "no corner" in capsys.readouterr().err

