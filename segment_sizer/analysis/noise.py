import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import probes
from .probes import NoiseError

F_LOW = 1e4  # Hz, takes in the flicker noise of records up to 100 us
F_HIGH = 1e11
SAMPLED_CM = 0.9
CM_RANGE = (0.6525, 0.925)  # V, both ends must be simulated
DECISION_WINDOW = 10e-9  # s, reported for a step that brought no decision within the window
GAMMA_HAND = 1.0
POINT_FIELDS = ("cm", "vdd", "ta", "vtrip", "gain", "offset", "gm", "id", "tdec")


@dataclass(frozen=True)
class Point:
    cm: float
    vdd: float
    ta: float
    vtrip: float
    gain: float
    offset: float
    gm: float
    id: float
    tdec: float


def parse_points(log_text):
    points = []
    for number, line in enumerate(log_text.splitlines(), 1):
        if not line.startswith("noise_point"):
            continue
        where = f"run.log:{number}"
        fields = line.split()[1:]
        if len(fields) != 2 * len(POINT_FIELDS):
            raise NoiseError(f"{where}: expected {len(POINT_FIELDS)} name and value pairs: {line.strip()}")
        names = fields[0::2]
        if tuple(names) != POINT_FIELDS:
            raise NoiseError(f"{where}: fields {' '.join(names)} are not {' '.join(POINT_FIELDS)}")
        texts = fields[1::2]
        values = [probes.number(text, where) for text in texts[:-1]]
        tdec = DECISION_WINDOW if texts[-1] == "none" else probes.number(texts[-1], where)
        point = Point(*values, tdec)
        if point.ta <= 0 or point.gm <= 0 or point.gain <= 0 or point.tdec <= 0:
            raise NoiseError(f"{where}: Ta, gm, gain and decision time must be positive: {line.strip()}")
        points.append(point)
    if not points:
        raise NoiseError("run.log holds no noise_point line")
    return points


def read_spectrum(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NoiseError(f"{path} is missing") from None
    frequencies, densities = [], []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise NoiseError(f"{path}:{number}: expected frequency and density")
        frequency = probes.number(fields[0], f"{path}:{number}")
        density = probes.number(fields[1], f"{path}:{number}")
        if frequencies and frequency <= frequencies[-1]:
            raise NoiseError(f"{path}:{number}: frequencies must rise")
        if density < 0:
            raise NoiseError(f"{path}:{number}: negative noise density")
        frequencies.append(frequency)
        densities.append(density)
    if len(frequencies) < 2:
        raise NoiseError(f"{path} holds fewer than two points")
    if frequencies[0] > F_LOW * 1.001 or frequencies[-1] < F_HIGH * 0.999:
        raise NoiseError(f"{path} does not span {F_LOW:g} to {F_HIGH:g} Hz")
    return frequencies, densities


def sinc_squared(frequency, ta):
    # Above the first null the mean of sin^2, 1/2, stands in for the ripple that the
    # logarithmic frequency grid cannot resolve.
    x = math.pi * frequency * ta
    if x < 1e-9:
        return 1.0
    if x > math.pi:
        return 0.5 / (x * x)
    return (math.sin(x) / x) ** 2


def integrated_sigma(frequencies, densities, ta):
    """Input-referred sigma of an integrate-and-dump preamplifier over a window ta."""
    total = 0.0
    previous = None
    for frequency, density in zip(frequencies, densities):
        power = density * density * sinc_squared(frequency, ta)
        if previous is not None:
            total += 0.5 * (power + previous[1]) * (frequency - previous[0])
        previous = (frequency, power)
    return math.sqrt(total)


def hand_sigma(point, temp_c, gamma=GAMMA_HAND):
    """Equations (2) and (3) of the partial Vcm-switching paper: 8kT gamma/gm over NBW = 1/(2 Ta)."""
    kelvin = temp_c + 273.15
    return math.sqrt(8 * probes.BOLTZMANN * kelvin * gamma / point.gm / (2 * point.ta))


@dataclass(frozen=True)
class Parts:
    preamp: float  # V, the pair's spectrum through the measured window
    reset: float  # V, kT/C of the Di nodes
    stage: float  # V, the second stage
    window: float  # s

    @property
    def total(self):
        return math.sqrt(self.preamp ** 2 + self.reset ** 2 + self.stage ** 2)


def point_parts(point, probe, runs, spectrum, stage_spectra, temp_c):
    sensitivity = probes.sensitivities(probe, runs)
    window = probes.integration_window(sensitivity, point.gm)
    frequencies, densities = spectrum
    return Parts(
        preamp=integrated_sigma(frequencies, densities, window),
        reset=probes.reset_sigma(sensitivity, temp_c),
        stage=probes.stage_sigma(probe, sensitivity, stage_spectra),
        window=window,
    )


def load_parts(folder, point, probe, temp_c):
    folder = Path(folder)
    name = f"{point.cm:g}"
    runs = [probes.read_run(folder / f"probe_{name}_{k}") for k in range(len(probes.RUNS))]
    stage_spectra = [read_spectrum(folder / f"noise_{name}_s{k}") for k in range(1, probes.STATES + 1)]
    return point_parts(point, probe, runs, read_spectrum(folder / f"noise_{name}"), stage_spectra, temp_c)


def summarise(points, parts):
    """Figures over the common-mode sweep, from one Parts for each point."""
    if not points or len(points) != len(parts):
        raise NoiseError("points and sigmas do not pair up")
    sigmas = [part.total for part in parts]
    for end in CM_RANGE:
        if not any(abs(p.cm - end) <= 1e-6 for p in points):
            raise NoiseError(f"the sweep has no point at {end} V, an end of the common-mode range")
    offsets = [p.offset for p in points]
    worst = max(range(len(points)), key=lambda k: sigmas[k])
    sampled = min(range(len(points)), key=lambda k: abs(points[k].cm - SAMPLED_CM))
    if abs(points[sampled].cm - SAMPLED_CM) > 1e-6:
        raise NoiseError(f"the sweep has no point at {SAMPLED_CM} V")
    return {
        "sigma_mv": sigmas[worst] * 1e3,
        "sigma_cm_v": points[worst].cm,
        "sigma_preamp_mv": parts[worst].preamp * 1e3,
        "sigma_reset_mv": parts[worst].reset * 1e3,
        "sigma_stage2_mv": parts[worst].stage * 1e3,
        "window_ps": parts[worst].window * 1e12,
        "offset_mv": points[sampled].offset * 1e3,
        "dyn_offset_mv": (max(offsets) - min(offsets)) * 1e3,
        "gain": min(p.gain for p in points),
        "ta_ns": min(p.ta for p in points) * 1e9,
        "decision_ns": max(p.tdec for p in points) * 1e9,
        "sigma_09_mv": parts[sampled].preamp * 1e3,
    }


def analyse(folder, temp_c):
    folder = Path(folder)
    try:
        log_text = (folder / "run.log").read_text()
    except FileNotFoundError:
        raise NoiseError(f"{folder / 'run.log'} is missing") from None
    points = parse_points(log_text)
    found = probes.parse_probes(log_text)
    parts = []
    for point in points:
        if point.cm not in found:
            raise NoiseError(f"run.log holds no noise_probe line for {point.cm:g} V")
        parts.append(load_parts(folder, point, found[point.cm], temp_c))
    figures = summarise(points, parts)
    sampled = next(p for p in points if abs(p.cm - SAMPLED_CM) <= 1e-6)
    figures["sigma_hand_mv"] = hand_sigma(sampled, temp_c) * 1e3
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not folder or temp is None:
        print("noise post: SIGNOFF_DIR and SIGNOFF_TEMP must be set", file=sys.stderr)
        return 2
    try:
        figures = analyse(folder, probes.number(temp, "SIGNOFF_TEMP"))
    except NoiseError as error:
        print(f"noise post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
