import math
from dataclasses import replace
from pathlib import Path

import pytest

from segment_sizer.analysis import probes

import latch_model as model

CASES = Path(__file__).parent / "cases" / "noise"


def exact_integral(latch, probe, tobs):
    """Integral of h_out squared from the first kick to tobs, in closed form."""
    start = probe.ts[0]
    flat_end = min(max(start, latch.t_on), tobs)
    total = (flat_end - start) * (latch.growth(tobs) / latch.c_out) ** 2
    if tobs > latch.t_on:
        low = max(start, latch.t_on)
        peak = (latch.growth(tobs) / (latch.c_out * latch.growth(low))) ** 2
        total += peak * latch.tau / 2 * (1 - math.exp(-2 * (tobs - low) / latch.tau))
    return total


def ramp_integral(latch, probe, tobs):
    """The linear rise from the clock edge to the first kick that the analysis assumes."""
    height = latch.h_out(probe.ts[0], tobs)
    return height ** 2 * (probe.ts[0] - probe.t0) / 3


# SENSITIVITIES

def test_sensitivities_of_a_known_latch():
    latch, probe = model.Latch(), model.probe()
    found = probes.sensitivities(probe, model.runs(latch, probe))
    tobs = latch.times()[-1]
    assert found.tobs == pytest.approx(tobs)
    assert found.dydx == pytest.approx(latch.gain * latch.growth(tobs), rel=1e-6)
    assert found.h_dip == pytest.approx(latch.h_dip * latch.growth(tobs), rel=1e-6)
    assert found.c_dip == pytest.approx(latch.c_dip, rel=1e-6)
    assert found.tail == pytest.approx(latch.tau, rel=1e-3)
    for t in (probe.ts[0] + 20e-12, latch.t_on + 30e-12, tobs - 10e-12):
        index = min(range(len(found.times)), key=lambda k: abs(found.times[k] - t))
        assert found.h_out[index] == pytest.approx(latch.h_out(found.times[index], tobs), rel=0.02)


def test_window_and_reset_by_hand():
    sensitivity = probes.Sensitivity(dydx=100.0, h_dip=1e16, c_dip=6e-15, tobs=1e-9, tail=5e-11, times=[], h_out=[])
    # dy/dx / (h gm) = 100 / (1e16 * 1e-3) = 10 ps
    assert probes.integration_window(sensitivity, 1e-3) == pytest.approx(1e-11)
    # sqrt(2 kT C) h / (dy/dx) at 27 C: sqrt(2 * 4.1437e-21 * 6e-15) = 7.052e-18 C, times 1e14
    assert probes.reset_sigma(sensitivity, 27.0) == pytest.approx(7.052e-4, rel=1e-3)


def test_saturating_reference_fails():
    latch, probe = model.Latch(), model.probe()
    runs = model.runs(latch, probe)
    loud = [probes.Run(r.times, [v + 0.3 * (t > model.T0 + 60e-12) for v, t in zip(r.outp, r.times)], r.outn, r.dip, r.din)
            for r in runs]
    with pytest.raises(probes.NoiseError, match="small-signal"):
        probes.sensitivities(probe, loud)


def test_latch_that_does_not_regenerate_fails():
    latch = model.Latch(tau=1.0)
    probe = model.probe()
    with pytest.raises(probes.NoiseError, match="not regenerating"):
        probes.sensitivities(probe, model.runs(latch, probe))


def test_runs_on_other_grids_fail():
    latch, probe = model.Latch(), model.probe()
    runs = model.runs(latch, probe)
    shifted = probes.Run([t + 1e-13 for t in runs[3].times], runs[3].outp, runs[3].outn, runs[3].dip, runs[3].din)
    with pytest.raises(probes.NoiseError, match="time grid"):
        probes.sensitivities(probe, runs[:3] + [shifted] + runs[4:])


def test_missing_run_fails():
    latch, probe = model.Latch(), model.probe()
    with pytest.raises(probes.NoiseError, match="expected 5 probe runs"):
        probes.sensitivities(probe, model.runs(latch, probe)[:4])


def test_dip_kick_that_raises_dip_fails():
    latch, probe = model.Latch(c_dip=-6e-15), model.probe()
    with pytest.raises(probes.NoiseError, match="did not lower dip"):
        probes.sensitivities(probe, model.runs(latch, probe))


# SECOND STAGE

def test_white_second_stage_against_closed_form():
    latch, probe = model.Latch(), model.probe()
    sensitivity = probes.sensitivities(probe, model.runs(latch, probe))
    density = 4e-12
    spectra = [model.spectrum(density)] * probes.STATES
    tobs = sensitivity.tobs
    square = exact_integral(latch, probe, tobs) + ramp_integral(latch, probe, tobs)
    square += latch.h_out(tobs, tobs) ** 2 * latch.tau / 2
    expected = math.sqrt(density ** 2 / 2 * square) / sensitivity.dydx
    assert probes.stage_sigma(probe, sensitivity, spectra) == pytest.approx(expected, rel=0.02)


def test_each_state_acts_on_its_own_stretch():
    latch, probe = model.Latch(), model.probe()
    sensitivity = probes.sensitivities(probe, model.runs(latch, probe))
    quiet = model.spectrum(1e-12)
    loud = model.spectrum(4e-12)
    early = probes.stage_sigma(probe, sensitivity, [loud, quiet, quiet, quiet])
    late = probes.stage_sigma(probe, sensitivity, [quiet, quiet, quiet, loud])
    everywhere = probes.stage_sigma(probe, sensitivity, [loud] * 4)
    nowhere = probes.stage_sigma(probe, sensitivity, [quiet] * 4)
    assert nowhere < early < everywhere
    assert nowhere < late < everywhere


def test_largest_flicker_excess_is_taken_in_both_orders():
    latch, probe = model.Latch(), model.probe()
    sensitivity = probes.sensitivities(probe, model.runs(latch, probe))
    flat = model.spectrum(4e-12)
    strong = model.spectrum(4e-12, flicker_corner=1e8)
    weak = model.spectrum(4e-12, flicker_corner=1e6)
    forward = probes.stage_sigma(probe, sensitivity, [strong, weak, flat, flat])
    backward = probes.stage_sigma(probe, sensitivity, [weak, strong, flat, flat])
    weakest = probes.stage_sigma(probe, sensitivity, [weak, weak, flat, flat])
    assert forward == pytest.approx(backward, rel=1e-3)
    assert forward > 1.1 * weakest


def test_flicker_acts_through_the_whole_sensitivity():
    # S0 fc / f sees the area of h up to about 1/(2 pi L), with L the area over the peak,
    # so its share is near S0 fc ln(1/(2 pi L f_low)) area^2
    latch, probe = model.Latch(), model.probe()
    sensitivity = probes.sensitivities(probe, model.runs(latch, probe))
    white = probes.stage_sigma(probe, sensitivity, [model.spectrum(4e-12)] * 4)
    corner = 1e6
    both = probes.stage_sigma(probe, sensitivity, [model.spectrum(4e-12, flicker_corner=corner)] * 4)
    times, h = sensitivity.times, sensitivity.h_out
    area = sum(0.5 * (h[k] + h[k + 1]) * (times[k + 1] - times[k]) for k in range(len(times) - 1))
    area += h[-1] * sensitivity.tail
    length = area / max(abs(v) for v in h)
    flicker = (4e-12) ** 2 * corner * math.log(1 / (2 * math.pi * length * 1e4)) * area ** 2 / sensitivity.dydx ** 2
    assert both ** 2 - white ** 2 == pytest.approx(flicker, rel=0.1)


def test_spectra_on_other_grids_fail():
    latch, probe = model.Latch(), model.probe()
    sensitivity = probes.sensitivities(probe, model.runs(latch, probe))
    spectra = [model.spectrum(4e-12)] * 3 + [model.spectrum(4e-12, per_decade=10)]
    with pytest.raises(probes.NoiseError, match="frequency grid"):
        probes.stage_sigma(probe, sensitivity, spectra)
    with pytest.raises(probes.NoiseError, match="expected 4"):
        probes.stage_sigma(probe, sensitivity, spectra[:3])


# FILES

def test_probe_line_round_trip():
    probe = model.probe()
    assert probes.parse_probes(model.probe_line(probe) + "\n")[0.9] == probe


@pytest.mark.parametrize(
    "case, message",
    [
        ("probe_missing_field", "expected the fields"),
        ("probe_garbled", "not a number"),
        ("probe_times_out_of_order", "out of order"),
        ("probe_twice", "second probe line"),
    ],
)
def test_bad_probe_lines_fail(case, message):
    with pytest.raises(probes.NoiseError, match=message):
        probes.parse_probes((CASES / f"{case}.txt").read_text())


def test_run_file_round_trip(tmp_path):
    latch, probe = model.Latch(), model.probe()
    run = model.runs(latch, probe)[3]
    (tmp_path / "run").write_text(model.run_text(run))
    read = probes.read_run(tmp_path / "run")
    assert read.times == pytest.approx(run.times)
    assert read.split() == pytest.approx(run.split(), abs=1e-9)


@pytest.mark.parametrize(
    "case, message",
    [
        ("run_six_columns", "four time and voltage pairs"),
        ("run_garbled", "not a number"),
        ("run_two_grids", "one time grid"),
        ("run_falling", "times must rise"),
        ("run_short", "fewer than ten"),
        ("run_absent", "missing"),
    ],
)
def test_bad_run_files_fail(case, message):
    with pytest.raises(probes.NoiseError, match=message):
        probes.read_run(CASES / f"{case}.txt")
