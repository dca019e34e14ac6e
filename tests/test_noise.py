import math
from pathlib import Path

import pytest

from segment_sizer.analysis import noise, probes

import latch_model as model

CASES = Path(__file__).parent / "cases" / "noise"
FIXTURES = Path(__file__).parent / "fixtures" / "noise_tt"


def white(density, per_decade=20):
    decades = math.log10(noise.F_HIGH / noise.F_LOW)
    count = int(round(decades * per_decade)) + 1
    frequencies = [noise.F_LOW * 10 ** (k / per_decade) for k in range(count)]
    return frequencies, [density] * count


def point(**values):
    fields = dict(cm=0.9, vdd=1.8, ta=1e-10, vtrip=0.8, gain=10.0, offset=0.0, gm=1e-3, id=5e-5, tdec=5e-10)
    fields.update(values)
    return noise.Point(**fields)


def point_line(p):
    return "noise_point " + " ".join(f"{name} {getattr(p, name)!r}" for name in noise.POINT_FIELDS)


def parts_of(total, stage=0.0, reset=0.0):
    preamp = math.sqrt(total ** 2 - stage ** 2 - reset ** 2)
    return noise.Parts(preamp=preamp, reset=reset, stage=stage, window=1e-10)


# INTEGRATION

def test_white_noise_over_integration_window():
    frequencies, densities = white(10e-9)
    sigma = noise.integrated_sigma(frequencies, densities, 1e-10)
    assert sigma == pytest.approx(10e-9 / math.sqrt(2 * 1e-10), rel=0.02)


def test_longer_window_integrates_less_noise():
    frequencies, densities = white(10e-9)
    short = noise.integrated_sigma(frequencies, densities, 1e-10)
    long = noise.integrated_sigma(frequencies, densities, 4e-10)
    assert short / long == pytest.approx(2.0, rel=0.02)


def test_sinc_envelope_is_continuous_at_first_null():
    ta = 1e-10
    below = noise.sinc_squared(0.999 / ta, ta)
    above = noise.sinc_squared(1.001 / ta, ta)
    assert below < 1e-5
    assert above == pytest.approx(0.5 / math.pi ** 2, rel=0.01)


def test_hand_sigma_by_hand():
    # 8 kT / gm / (2 Ta) = 8 * 4.144e-21 / 1e-3 / 2e-10 = 1.658e-7 V^2
    assert noise.hand_sigma(point(), 27.0) == pytest.approx(4.072e-4, rel=0.005)


def test_hotter_is_noisier():
    assert noise.hand_sigma(point(), 125.0) > noise.hand_sigma(point(), -40.0)


# WORST OVER THE SWEEP

@pytest.mark.parametrize("order", [1, -1])
def test_worst_sigma_in_both_orders(order):
    points = [
        point(cm=0.6525, offset=1e-3, gain=12.0, tdec=4e-9),
        point(cm=0.9, offset=-2e-3, gain=9.0, tdec=1e-9),
        point(cm=0.925, offset=0.0, gain=9.5, tdec=1e-9),
    ][::order]
    parts = [parts_of(0.9e-3), parts_of(1.01e-3, stage=0.5e-3), parts_of(0.95e-3)][::order]
    figures = noise.summarise(points, parts)
    assert figures["sigma_mv"] == pytest.approx(1.01)
    assert figures["sigma_cm_v"] == 0.9
    assert figures["sigma_stage2_mv"] == pytest.approx(0.5)
    assert figures["dyn_offset_mv"] == pytest.approx(3.0)
    assert figures["offset_mv"] == pytest.approx(-2.0)
    assert figures["gain"] == 9.0
    assert figures["decision_ns"] == pytest.approx(4.0)


def test_sweep_without_sampled_point_fails():
    points = [point(cm=0.6525), point(cm=0.925)]
    with pytest.raises(noise.NoiseError, match="no point at 0.9 V"):
        noise.summarise(points, [parts_of(1e-3)] * 2)


@pytest.mark.parametrize("ends", [(0.6525, 0.9), (0.7, 0.925), (0.9, 0.92)])
def test_sweep_short_of_either_end_fails(ends):
    # second review case 2: a sweep that stops short of 0.925 V misses the noisiest point
    points = [point(cm=ends[0]), point(cm=0.9), point(cm=ends[1])]
    with pytest.raises(noise.NoiseError, match="end of the common-mode range"):
        noise.summarise(points, [parts_of(1e-3)] * 3)


def test_unpaired_sigmas_fail():
    with pytest.raises(noise.NoiseError, match="pair"):
        noise.summarise([point()], [parts_of(1e-3), parts_of(2e-3)])


# RUN LOG AND SPECTRA

def test_missing_decision_counts_as_the_window():
    points = noise.parse_points((CASES / "log_no_decision.txt").read_text())
    assert points[0].tdec == noise.DECISION_WINDOW
    figures = noise.summarise(points, [parts_of(1e-3)] * 3)
    assert figures["decision_ns"] == pytest.approx(10.0)


@pytest.mark.parametrize(
    "case, message",
    [
        ("garbled_number", "not a number"),
        ("missing_field", "expected 9"),
        ("wrong_order", "are not"),
        ("not_finite", "not finite"),
        ("negative_gain", "must be positive"),
        ("no_points", "no noise_point"),
    ],
)
def test_bad_run_logs_fail(case, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.parse_points((CASES / f"log_{case}.txt").read_text())


@pytest.mark.parametrize(
    "case, message",
    [
        ("short_span", "does not span"),
        ("late_start", "does not span"),
        ("early_stop", "does not span"),
        ("garbled", "not a number"),
        ("falling", "must rise"),
        ("one_column", "expected frequency"),
        ("negative", "negative"),
        ("absent", "missing"),
    ],
)
def test_bad_spectra_fail(case, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_spectrum(CASES / f"{case}.txt")


STAGE_DENSITY = 4e-12  # A/sqrt(Hz)


def write_run(folder, points, density):
    folder.mkdir(exist_ok=True)
    latch = model.Latch()
    lines = []
    for p in points:
        probe = model.probe(cm=p.cm)
        lines += [model.probe_line(probe), point_line(p)]
        name = f"{p.cm:g}"
        (folder / f"noise_{name}").write_text(model.spectrum_text(*white(density)))
        for k in range(1, probes.STATES + 1):
            (folder / f"noise_{name}_s{k}").write_text(model.spectrum_text(*model.spectrum(STAGE_DENSITY)))
        for k, run in enumerate(model.runs(latch, probe)):
            (folder / f"probe_{name}_{k}").write_text(model.run_text(run))
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_analyse_end_to_end(tmp_path):
    # every point gives the same sensitivity, so the pair with the most gm integrates the
    # shortest time and, with the same spectrum, is the noisiest
    write_run(tmp_path, [point(cm=0.6525, gm=0.5e-3), point(cm=0.9), point(cm=0.925, gm=2e-3)], 10e-9)
    figures = noise.analyse(tmp_path, 27.0)
    latch, probe = model.Latch(), model.probe(cm=0.925)
    sensitivity = probes.sensitivities(probe, model.runs(latch, probe))
    window = latch.gain / (latch.h_dip * 2e-3)
    preamp = 10e-9 / math.sqrt(2 * window)
    reset = math.sqrt(2 * 1.380649e-23 * 300.15 * latch.c_dip) * latch.h_dip / latch.gain
    stage = probes.stage_sigma(probe, sensitivity, [model.spectrum(STAGE_DENSITY)] * probes.STATES)
    assert figures["window_ps"] == pytest.approx(window * 1e12, rel=1e-6)
    assert figures["sigma_reset_mv"] == pytest.approx(reset * 1e3, rel=1e-3)
    assert figures["sigma_preamp_mv"] == pytest.approx(preamp * 1e3, rel=0.02)
    assert figures["sigma_mv"] == pytest.approx(math.sqrt(preamp ** 2 + reset ** 2 + stage ** 2) * 1e3, rel=0.02)
    assert figures["sigma_cm_v"] == 0.925


def test_analyse_without_probe_line_fails(tmp_path):
    write_run(tmp_path, [point(cm=0.6525), point(cm=0.9), point(cm=0.925)], 10e-9)
    log = tmp_path / "run.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "cm 0.9 " not in line or "noise_point" in line) + "\n")
    with pytest.raises(noise.NoiseError, match="no noise_probe line for 0.9 V"):
        noise.analyse(tmp_path, 27.0)


def test_analyse_missing_probe_run_fails(tmp_path):
    write_run(tmp_path, [point(cm=0.6525), point(cm=0.9), point(cm=0.925)], 10e-9)
    (tmp_path / "probe_0.9_4").unlink()
    with pytest.raises(noise.NoiseError, match="missing"):
        noise.analyse(tmp_path, 27.0)


def test_analyse_missing_spectrum_fails(tmp_path):
    write_run(tmp_path, [point(cm=0.6525), point(cm=0.9), point(cm=0.925)], 10e-9)
    (tmp_path / "noise_0.9").unlink()
    with pytest.raises(noise.NoiseError, match="missing"):
        noise.analyse(tmp_path, 27.0)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [point(cm=0.6525), point(cm=0.9), point(cm=0.925)], 10e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert any(line.startswith("sigma_mv = ") for line in lines)


def test_main_fails_without_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise.main() == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert noise.main() == 2


# HAND CALCULATION AGAINST THE BENCH

def recorded_tt():
    text = (FIXTURES / "run_log.txt").read_text()
    sampled = next(p for p in noise.parse_points(text) if p.cm == noise.SAMPLED_CM)
    probe = probes.parse_probes(text)[sampled.cm]
    return sampled, probe, noise.load_parts(FIXTURES, sampled, probe, 27.0)


def test_bench_against_hand_calculation_at_tt():
    # The recorded tt run's preamplifier figure at 0.9 V must agree with equations (2) and (3)
    # (gamma = 1, gm from the same run) over the same window closely enough to expose a factor of 2.
    sampled, _, parts = recorded_tt()
    hand = math.sqrt(8 * probes.BOLTZMANN * 300.15 / sampled.gm / (2 * parts.window))
    assert 0.75 < parts.preamp / hand < 1.6


def test_window_against_discharge_time_at_tt():
    # The hand value is the time the pair's mid-integration current takes to carry the
    # measured dip capacitance from VDD to the trip point. The window goes on past the trip
    # point while the pulldowns hand the split over, so it is longer (1.41 times on the
    # recorded run), and the band still catches a factor of 2 either way.
    sampled, probe, parts = recorded_tt()
    runs = [probes.read_run(FIXTURES / f"probe_0.9_{k}") for k in range(len(probes.RUNS))]
    sensitivity = probes.sensitivities(probe, runs)
    discharge = sensitivity.c_dip * (sampled.vdd - sampled.vtrip) / sampled.id
    assert 0.85 < parts.window / discharge < 2.4


def test_gain_against_hand_calculation_at_tt():
    # gm Ta / C with Ta = C dV / Id is (gm/Id) dV; gm and Id come from the DC sweep and
    # the gain from the Di split in the transient, so a factor of 2 or a lost sign shows
    sampled, _, _ = recorded_tt()
    hand = sampled.gm / sampled.id * (sampled.vdd - sampled.vtrip)
    assert 0.6 < sampled.gain / hand < 1.4


def test_reset_against_hand_calculation_at_tt():
    # sqrt(2kT/C) over the transient's gain, with C the measured dip capacitance. The split
    # keeps growing after Ta, so the bench's referral is stronger and its figure lower
    # (0.59 times on the recorded run); the band still catches a factor of 2 either way.
    sampled, probe, parts = recorded_tt()
    runs = [probes.read_run(FIXTURES / f"probe_0.9_{k}") for k in range(len(probes.RUNS))]
    sensitivity = probes.sensitivities(probe, runs)
    hand = math.sqrt(2 * probes.BOLTZMANN * 300.15 / sensitivity.c_dip) / sampled.gain
    assert 0.35 < parts.reset / hand < 1.1
