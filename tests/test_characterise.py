import json
import math
from pathlib import Path

import pytest

from segment_sizer.analysis import characterise, noise

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "characterise"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


# CORNERS

def test_corners_come_from_the_config_and_its_includes():
    table = characterise.corners(CASES / "corners.toml")
    assert table["hot"] == characterise.Corner("hot", "ss", 1.62, 125.0)
    assert table["cold"] == characterise.Corner("cold", "ff", 1.98, -40.0)


def test_project_corners_hold_both_points():
    table = characterise.corners("signoff/sar7.toml")
    assert table["tt"].temp == 27 and table["ss_125_1v62"].vdd == 1.62


@pytest.mark.parametrize(
    "case, message",
    [("corner_no_vdd.toml", "lacks"), ("corner_garbled.toml", "corner_garbled"), ("absent.toml", "missing")],
)
def test_bad_corner_files_fail(case, message):
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.corners(CASES / case)


# DEVICES

def test_fingers_are_found_by_their_nets():
    found = characterise.devices(CASES / "comparator.spice")
    assert [name for name, _ in found["M1"]] == ["X1", "X2"]
    assert [name for name, _ in found["M2"]] == ["X3"]
    assert [name for name, _ in found["M10"]] == ["X5"]
    assert [name for name, _ in found["M11"]] == ["X6"]
    assert [name for name, _ in found["M14"]] == ["X9"]
    assert found["M9"][0][1] == "sky130_fd_pr__pfet_01v8"


@pytest.mark.parametrize(
    "case, message",
    [("comparator_no_m14.spice", "no finger of M14"), ("comparator_latch_n_as_pfet.spice", "no finger of M11"),
     ("absent.spice", "signoff extract")],
)
def test_missing_devices_fail(case, message):
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.devices(CASES / case)


def test_gm_adds_up_the_fingers():
    fingers = characterise.devices(CASES / "comparator.spice")
    gm = characterise.parse_gm((CASES / "gm_run.txt").read_text(), fingers)
    assert gm["M1"] == pytest.approx(3e-4)
    assert gm["M2"] == pytest.approx(3e-4)
    assert gm["M12"] == pytest.approx(9.5e-5)


@pytest.mark.parametrize("case, message", [("gm_missing.txt", "no gm printed for M12"), ("gm_negative.txt", "M12 has no gm")])
def test_bad_gm_fails(case, message):
    fingers = characterise.devices(CASES / "comparator.spice")
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.parse_gm((CASES / case).read_text(), fingers)


def test_gm_deck_sizes_each_device_at_its_phase():
    fingers = characterise.devices(CASES / "comparator.spice")
    corner = characterise.Corner("hot", "ss", 1.62, 125.0)
    point = noise.Point(0.9, 1.62, 1e-10, 1.0, 6.0, 0.0, 5e-4, 4e-5, 5e-10)
    probe = noise.probes.Probe(0.9, 3e-10, 5e-12, 5e-18, 2e-5, (3.5e-10, 4e-10, 4.5e-10, 5.5e-10),
                               ((1.6, 0.0), (1.0, 0.15), (0.5, 0.4), (0.05, 0.75)))
    deck = characterise.gm_deck(corner, CASES / "comparator.spice", 0.9, point, probe, fingers)
    phases = deck.split("echo phase")
    assert "alter vdq dc = 1.31" in phases[0]
    assert "alter voq dc = 0.15" in phases[1] and "alter vdq dc = 1\n" in phases[1]
    assert "alter voq dc = 0.75" in phases[2] and "alter vdq dc = 0.05" in phases[2]
    assert "x1.msky130_fd_pr__nfet_01v8[gm]" in phases[1]
    assert "x8.msky130_fd_pr__nfet_01v8[gm]" in phases[2]
    assert "x6.msky130_fd_pr__nfet_01v8[gm]" in phases[3]
    assert "set num_threads=1" in deck


# SOURCES AND DECKS

def test_sources_by_mode():
    gm = {name: 1e-4 * (k + 1) for k, name in enumerate(characterise.NOISY)}
    corner = characterise.Corner("tt", "tt", 1.8, 27.0)
    everything = characterise.sources(gm, corner, "devices")
    stage = characterise.sources(gm, corner, "stage")
    assert "gm_m1=0.0001 " in everything and "gm_m1=0 " in stage
    assert "gm_m14=0.0008 " in stage and "temp=27" in stage
    assert characterise.sources(gm, corner, "input") == ""


def test_levels_move_inside_the_reset():
    pwl = characterise.levels_pwl([1e-3, 2e-3, 3e-3])
    assert pwl.startswith("pwl(0 0.001")
    assert "1.5e-08 0.001 1.505e-08 0.002" in pwl
    assert "2.9e-08 0.002 2.905e-08 0.003" in pwl


def test_cycles_deck_runs_one_thread_with_its_seed():
    corner = characterise.Corner("tt", "tt", 1.8, 27.0)
    deck = characterise.cycles_deck(corner, CASES / "comparator.spice", ROOT / "benches" / "comparator_noise.inc",
                                    0.9, [0.0] * 3, 17, "", input_sigma=1e-3)
    assert ".option seed=17" in deck and "set num_threads=1" in deck
    assert "vknown vd vn dc 0 trrandom(2 1e-11 3.33333e-12 0.001 0)" in deck
    assert "tran 1.4e-08 4.2e-08 0 1e-11" in deck


def test_decisions_are_read_at_the_end_of_each_evaluation():
    assert characterise.read_decisions(CASES / "decisions.txt", 10, 1.8) == [0, 0, 1, 0, 0, 1, 0, 0, 1, 0]


@pytest.mark.parametrize(
    "case, message",
    [("decisions_short.txt", "end of cycle 6"), ("decisions_garbled.txt", "expected time"), ("absent.txt", "missing")],
)
def test_bad_decisions_fail(case, message):
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.read_decisions(CASES / case, 10, 1.8)


def test_held_prediction_by_hand():
    # white e through a window T gives e / sqrt(2 T); holding for 10 ps takes off a little
    density, window = 1.5e-8, 115e-12
    predicted = characterise.held_prediction(density, window)
    assert predicted == pytest.approx(density / math.sqrt(2 * window), rel=0.03)
    assert predicted < density / math.sqrt(2 * window)


def test_point_argument():
    assert characterise.point_argument("tt:devices:0.9") == ("tt", "devices", 0.9)
    with pytest.raises(Exception, match="CORNER:MODE:CM"):
        characterise.point_argument("tt:0.9")


def test_unknown_mode_fails(tmp_path):
    corner = characterise.Corner("tt", "tt", 1.8, 27.0)
    with pytest.raises(characterise.CharacteriseError, match="mode 'quiet'"):
        characterise.characterise(corner, 0.9, "quiet", "n", "i", "b", tmp_path)


def test_too_few_cycles_fail(tmp_path):
    corner = characterise.Corner("tt", "tt", 1.8, 27.0)
    with pytest.raises(characterise.CharacteriseError, match="cannot be shared"):
        characterise.characterise(corner, 0.9, "devices", "n", "i", "b", tmp_path, cycles=30, jobs=4)


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(characterise.CharacteriseError, match="PDK_ROOT"):
        characterise.header(characterise.Corner("tt", "tt", 1.8, 27.0), "n")


def test_sources_match_the_include():
    # every parameter that the characterisation sets is one that the include declares
    text = (ROOT / "benches" / "comparator_noise.inc").read_text()
    declared = set()
    for line in text.split(".param")[0].splitlines():
        if line.startswith((".subckt", "+")):
            declared |= {field.split("=")[0] for field in line.split() if "=" in field}
    gm = {name: 1e-4 for name in characterise.NOISY}
    instance = characterise.sources(gm, characterise.Corner("tt", "tt", 1.8, 27.0), "devices")
    used = {field.split("=")[0] for field in instance.split() if "=" in field}
    assert used <= declared
    ports = text.splitlines()[0].split()[2:]
    assert instance.split("\n")[0].split()[1:-1] == [
        "clk", "vdd", "xdut.dip", "xdut.din", "xdut.tail", "xdut.outp", "xdut.outn", "xdut.lt", "vss"]
    assert len(ports) == 9


# RECORDED RUNS AGAINST THE BENCH

RECORDED = Path(__file__).parent / "fixtures" / "characterise"


def recorded(name):
    return json.loads((RECORDED / f"{name}.json").read_text())


@pytest.mark.parametrize("name", ["tt_devices_0.9", "ss_125_1v62_devices_0.6525"])
def test_bench_against_transient_noise(name):
    # the bench's figure at the point against the probability-of-one run of the same netlist
    report = recorded(name)
    assert 0.6 < report["bench"]["sigma"] / report["fit"]["sigma"] < 1.6


def test_second_stage_against_transient_noise_at_tt():
    # sources on the pulldowns and the latch only, against the bench's second-stage part
    # of the recorded sign-off run (1.16 times); the band catches a factor of 2 either way
    report = recorded("tt_stage_0.9")
    text = (Path(__file__).parent / "fixtures" / "noise_tt" / "run_log.txt").read_text()
    sampled = next(p for p in noise.parse_points(text) if p.cm == 0.9)
    probe = noise.probes.parse_probes(text)[0.9]
    parts = noise.load_parts(Path(__file__).parent / "fixtures" / "noise_tt", sampled, probe, 27.0)
    assert parts.stage == pytest.approx(report["bench"]["stage"], rel=1e-3)
    assert 0.65 < parts.stage / report["fit"]["sigma"] < 2.0


def test_window_against_known_input_at_tt():
    # white input noise through the bench's window against the same noise in transient
    # (0.93 times); a window off by a factor of 2 moves the ratio outside the band
    report = recorded("tt_input_0.9")
    assert 0.75 < report["fit"]["sigma"] / report["predicted"]["window"] < 1.2
