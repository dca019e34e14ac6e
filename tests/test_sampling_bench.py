import math
import re
from pathlib import Path

import numpy
import pytest

from segment_sizer.analysis import sampling

ROOT = Path(__file__).parent.parent
FIXTURES = Path(__file__).parent / "fixtures"
# the design of commit d55d9ba, and the same switch re-sized for the optimised comparator
RECORDED = ("sampling_tt", "sampling_tt_resized")
# recorded runs whose hold error lies outside the hand band, each listed on signoff/pending
HOLD_MISSES = {"sampling_tt_resized": "miss:hold_hand_band"}

SCHEMATIC = """* two devices
.subckt pair IN OUT VDD VSS
XM1 OUT gate IN well sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
XC1 top bot sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=1
.ends pair
"""


def sine(count=64, amplitude=1.0, harmonic=0.0, offset=0.0):
    k = numpy.arange(count)
    return offset + amplitude * numpy.sin(2 * math.pi * 31 * k / count + 0.3) + \
        harmonic * numpy.sin(2 * math.pi * 29 * k / count + 1.1)


def log_text(samples=None, gain=0.9, through=1e-3, leaks=(1000.0, -500.0), rons=(800.0, 780.0), stress=None,
             drop=None, extra=""):
    lines = [f"sampling_setup vdd 1.8 vref 1.8 vcm 0.9 gain {gain} gainn {gain} amp 1.44"]
    values = samples if samples is not None else sine(amplitude=1.44, harmonic=1e-3)
    for rate in ("20n", "16n"):
        for k, held in enumerate(values):
            lines.append(f"sampling_sample {rate} {k} {held} {held + 1e-4} {held - 2e-4} 1.7")
    lines.append(f"sampling_through {through}")
    for (first, second), value in (stress or {("inp", "outp"): 1.5, ("xp.gate", "inp"): 1.7,
                                               ("inn", "outn"): 1.5, ("xn.gate", "inn"): 1.72}).items():
        side = "p" if first.endswith("p") or second.endswith("p") else "n"
        lines.append(f"sampling_stress 16n {side} {first} {second} {value}")
    lines.append(f"sampling_ron high 1.6 {rons[0]}")
    lines.append(f"sampling_ron low 0.2 {rons[1]}")
    lines.append(f"sampling_leak high {leaks[0]}")
    lines.append(f"sampling_leak low {leaks[1]}")
    text = "\n".join(lines) + "\n" + extra
    if drop:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(drop)) + "\n"
    return text


PAIRS = [("XM1", "IN", "OUT"), ("XM1", "gate", "IN")]


# SNDR

def test_sndr_by_hand():
    # a harmonic at a thousandth of the signal is 60 dB down
    assert sampling.sndr_db(sine(harmonic=1e-3)) == pytest.approx(60.0, abs=0.01)


def test_sndr_leaves_out_the_offset():
    assert sampling.sndr_db(sine(harmonic=1e-3, offset=0.9)) == pytest.approx(60.0, abs=0.01)


def test_fitted_sndr_agrees_with_the_spectrum():
    record = sine(harmonic=3e-3) + 1e-4 * numpy.cos(numpy.arange(64) * 2.0)
    assert sampling.fitted_sndr_db(record) == pytest.approx(sampling.sndr_db(record), abs=0.05)


def test_sndr_counts_the_nyquist_bin_once():
    record = sine() + 1e-3 * numpy.cos(math.pi * numpy.arange(64))
    # a cosine at Nyquist keeps its whole amplitude: 1/sqrt(2) against 1e-3
    assert sampling.sndr_db(record) == pytest.approx(20 * math.log10(1 / math.sqrt(2) / 1e-3), abs=0.01)


@pytest.mark.parametrize("record, bin_, message", [
    (sine(count=63), 31, "too short or odd"),
    (sine(), 32, "between DC and Nyquist"),
    (sine(), 0, "between DC and Nyquist"),
    (sine(), 31, "nothing but the signal"),
])
def test_sndr_refuses_bad_records(record, bin_, message):
    with pytest.raises(sampling.SamplingError, match=message):
        sampling.sndr_db(record, bin_)


# LOG

def test_log_parses():
    setup, samples, stresses, rons = sampling.parse(log_text())
    assert setup.gain == 0.9 and setup.amplitude == 1.44 and setup.through == 1e-3
    assert setup.leak == pytest.approx(1500.0)  # 1000 and -500 V/s move the difference by 1500 V/s
    assert [len(record) for record in samples.values()] == [64, 64]
    assert rons == {"high": (1.6, 800.0), "low": (0.2, 780.0)}
    assert stresses[("p", frozenset(("xp.gate", "inp")))] == 1.7


def test_gain_at_one_passes_and_just_past_fails():
    sampling.parse(log_text(gain=1.0))
    with pytest.raises(sampling.SamplingError, match="not in \\(0, 1\\]"):
        sampling.parse(log_text(gain=1.0001))


@pytest.mark.parametrize("text, message", [
    (log_text(drop="sampling_setup"), "0 sampling_setup lines"),
    (log_text(extra="sampling_setup vdd 1.8 vref 1.8 vcm 0.9 gain 0.9 gainn 0.9 amp 1.4\n"), "2 sampling_setup lines"),
    (log_text().replace("gainn 0.9", "gainn x"), "'x' is not a number"),
    (log_text().replace("gainn 0.9", "gainm 0.9"), "expected vdd vref vcm gain gainn amp"),
    (log_text().replace("sampling_sample 16n 63 ", "sampling_sample 16n 64 "), "not one of 0 to 63"),
    (log_text().replace("sampling_sample 16n 63 ", "sampling_sample 16n 62 "), "given twice"),
    (log_text().replace("sampling_sample 16n 63 ", "sampling_sample 12n 63 "), "expected a clock period"),
    (log_text(drop="sampling_sample 20n 5 "), "the 20n run has 63 samples"),
    (log_text(drop="sampling_ron low"), "lacks the low or the high on-resistance"),
    (log_text(rons=(800.0, 0.0)), "is not positive"),
    (log_text(through=1.0), "not in \\[0, 1\\)"),
    (log_text(drop="sampling_through"), "0 sampling_through lines"),
    (log_text(drop="sampling_leak high"), "lacks the low or the high leakage"),
    (log_text().replace("sampling_leak high 1000.0", "sampling_leak high nan"), "is not finite"),
])
def test_log_refuses_missing_or_garbled_lines(text, message):
    with pytest.raises(sampling.SamplingError, match=message):
        sampling.parse(text)


def test_sample_index_63_passes():
    sampling.parse(log_text())


# STRESS

def test_device_pairs_of_a_schematic():
    pairs = sampling.device_pairs(SCHEMATIC)
    assert ("XM1", "OUT", "gate") in pairs and ("XM1", "gate", "well") in pairs
    assert ("XC1", "top", "bot") in pairs
    assert len(pairs) == 6 + 1


@pytest.mark.parametrize("text, message", [
    (".subckt pair A\n.ends\n", "no device"),
    (".subckt pair A\nXM1 A sky130_fd_pr__nfet_01v8 w=1\n.ends\n", "fewer than two terminals"),
])
def test_device_pairs_refuse_an_empty_or_broken_schematic(text, message):
    with pytest.raises(sampling.SamplingError, match=message):
        sampling.device_pairs(text)


@pytest.mark.parametrize("first, second", [(1.5, 1.7), (1.7, 1.5)])
def test_worst_stress_in_both_orders(first, second):
    stresses = {
        ("p", frozenset(("inp", "outp"))): first, ("p", frozenset(("xp.gate", "inp"))): second,
        ("n", frozenset(("inn", "outn"))): 1.0, ("n", frozenset(("xn.gate", "inn"))): 1.1,
    }
    worst = sampling.worst_stress(PAIRS, stresses)
    assert worst[0] == 1.7
    assert worst[2:] == (("XM1", "IN", "OUT") if first > second else ("XM1", "gate", "IN"))


def test_worst_stress_refuses_a_pair_the_run_did_not_measure():
    stresses = {("p", frozenset(("inp", "outp"))): 1.5, ("p", frozenset(("xp.gate", "inp"))): 1.7,
                ("n", frozenset(("inn", "outn"))): 1.5}
    with pytest.raises(sampling.SamplingError, match="no stress between gate and IN of XM1 on the n side"):
        sampling.worst_stress(PAIRS, stresses)


# HOLD

@pytest.mark.parametrize("high, low, drift", [(1e-3, -2e-3, 2e-3), (3e-3, -1e-3, 3e-3)])
def test_drift_takes_the_larger_side_in_both_orders(high, low, drift):
    assert sampling.Sample(0.0, high, low, 1.7).drift == pytest.approx(drift)


def test_hold_error_in_lsb_by_hand():
    # gain 0.9 and Vref 1.8: an LSB is 2 x 1.8 x 0.9 / 128 = 25.3125 mV
    drift = 0.25 * 25.3125e-3
    text = log_text()
    text = re.sub(r"^(sampling_sample 16n 7 \S+) \S+ \S+", lambda m: f"{m.group(1)} {float(m.group(1).split()[3]) + drift} "
                  f"{float(m.group(1).split()[3])}", text, flags=re.M)
    values, _ = sampling.figures(*sampling.parse(text), PAIRS)
    assert values["hold_error_lsb"] == pytest.approx(0.25, rel=1e-6)


def test_input_swing_against_a_dense_sweep():
    period, amplitude = 16e-9, 1.4
    cycle = 10 * period
    frequency = 31 / (64 * cycle)
    worst = 0.0
    for k in range(64):
        sampled = sampling.START + k * cycle + 1.5 * period + sampling.SAMPLE_DELAY
        end = sampling.START + k * cycle + 9 * period
        times = numpy.linspace(sampled, end, 4001)
        wave = amplitude * numpy.sin(2 * math.pi * frequency * (times - sampling.START))
        worst = max(worst, numpy.max(numpy.abs(wave - wave[0])))
    assert sampling.input_swing(amplitude, period) == pytest.approx(worst, rel=1e-3)


def test_deck_timing_matches_the_post_script():
    deck = (ROOT / "benches" / "sampling.sp").read_text()
    assert ".param tstart=20n" in deck
    assert "let tsample = tconv + 1.5*tcycle + 1n" in deck
    assert "let tend = tconv + 9*tcycle" in deck
    assert sampling.START == 20e-9 and sampling.SAMPLE_DELAY == 1e-9 and sampling.HOLD_END == 9.0
    assert set(re.search(r"^foreach period (.*)$", deck, flags=re.M).group(1).split()) == set(sampling.RATES)


def test_missing_files_fail_clearly(tmp_path):
    with pytest.raises(sampling.SamplingError, match="run.log is missing"):
        sampling.analyse(tmp_path)
    (tmp_path / "run.log").write_text(log_text())
    with pytest.raises(sampling.SamplingError, match="nothing.spice is missing"):
        sampling.analyse(tmp_path, tmp_path / "nothing.spice")


# RECORDED RUN

@pytest.fixture(scope="module", params=RECORDED)
def recorded(request, tmp_path_factory):
    source = FIXTURES / request.param
    folder = tmp_path_factory.mktemp(request.param)
    (folder / "run.log").write_text((source / "run_log.txt").read_text())
    values, details = sampling.analyse(folder, source / "bootstrap.spice")
    return values, details, source


def test_recorded_figures_as_printed(recorded):
    values, _, source = recorded
    printed = {}
    for line in (source / "post_log.txt").read_text().splitlines():
        name, _, value = line.partition(" = ")
        if value:
            printed[name] = float(value)
    for name, value in values.items():
        assert value == pytest.approx(printed[name], rel=1e-5), name


def test_recorded_sndr_by_the_sine_fit(recorded):
    values, _, source = recorded
    assert values["sndr_fit_db"] == pytest.approx(values["sndr_db"], abs=0.1)


def test_recorded_sndr_is_not_set_by_the_on_resistance(recorded):
    # The tracking lag R C dv/dt differs between the sides by the on-resistance
    # change over the swing. With the loaded top plate of about 200 fF that
    # distortion stays far below what the run shows, so this is a bound and
    # not a match: the on-resistance does not set the held samples' error.
    values, _, source = recorded
    setup, *_ = sampling.parse((source / "run_log.txt").read_text())
    frequency = 31 / (64 * 10 * 16e-9)
    change = abs(values["ron_high_ohm"] - values["ron_low_ohm"])
    distortion = 2 * math.pi * frequency * setup.amplitude / 2 * change * 200e-15
    predicted = 20 * math.log10(setup.amplitude / 2 / distortion)
    assert predicted > values["sndr_db"] + 10


def test_recorded_error_is_mostly_the_third_harmonic(recorded):
    # No hand value stands behind this harmonic. The doc reads it as the
    # opening instant moving with the input, traced by run at ss_n40_1v62 only.
    _, _, source = recorded
    _, samples, *_ = sampling.parse((source / "run_log.txt").read_text())
    record = numpy.array([s.held for s in samples["16n"]])
    power = numpy.abs(numpy.fft.rfft(record)) ** 2
    error = power[1:].sum() - power[31]
    assert power[29] > 0.5 * error
    assert power[29] == max(power[k] for k in range(1, 33) if k != 31)


def test_recorded_hold_error_by_feed_through_and_leakage(recorded):
    values, _, source = recorded
    through, leak = values["hold_through_lsb"], values["hold_leak_lsb"]
    inside = through - leak - 0.1 * through <= values["hold_error_lsb"] <= through + leak + 0.1 * through
    if source.name in HOLD_MISSES:
        # a known miss: it stays outside the band until the hand value improves, and it is listed
        assert not inside
        assert HOLD_MISSES[source.name] in (ROOT / "signoff" / "pending").read_text().split()
    else:
        assert inside


def test_recorded_stress_against_the_boosted_phase_by_hand(recorded):
    # While tracking, the gate and the top plate stand the boost above the
    # input, and the bottom plate, the pass device's gate, the well and the
    # output sit at the input; track2 to track6 are at VDD, the hold nets at
    # VSS. Across the devices on the two boosted nets that leaves the boost
    # itself, which the whole cycle may only exceed by its transients.
    values, _, source = recorded
    setup, _, stresses, _ = sampling.parse((source / "run_log.txt").read_text())
    boost = values["boost_ratio_max"] * setup.vdd
    pairs = [pair for pair in sampling.device_pairs((source / "bootstrap.spice").read_text())
             if {"gate", "top"} & set(pair[1:])]
    hand = 0.0
    for level in (setup.vcm - setup.amplitude / 2, setup.vcm + setup.amplitude / 2):
        nets = {"gate": level + boost, "top": level + boost, "bot": level, "pgate": level, "well": level,
                "IN": level, "OUT": level, "VDD": setup.vdd, "VSS": 0.0, "TRK": setup.vdd}
        nets.update({f"track{k}": setup.vdd for k in (2, 4, 6)})
        nets.update({f"hold{k}": 0.0 for k in (1, 3, 5, 7)})
        hand = max([hand] + [abs(nets[first] - nets[second]) for _, first, second in pairs])
    assert hand == pytest.approx(boost)
    measured = sampling.worst_stress(pairs, stresses)[0]
    assert hand <= measured <= hand + 0.2
    assert values["stress_v"] >= max(measured, setup.vdd)
