import cmath
import math
from dataclasses import dataclass
from pathlib import Path

BOLTZMANN = 1.380649e-23
LINEAR_LIMIT = 50e-3  # V of latch split, beyond which a probe is no longer small-signal
PROBE_FIELDS = ("cm", "t0", "w", "q", "dx", "ts1", "ts2", "ts3", "ts4", "d1", "o1", "d2", "o2", "d3", "o3", "d4", "o4")
RUNS = ("reference", "input step", "dip kick", "outp kick 1", "outp kick 2")
KICKS = 2  # on outp, at ts1 and ts2
STATES = 4


class NoiseError(Exception):
    pass


@dataclass(frozen=True)
class Probe:
    cm: float
    t0: float
    w: float
    q: float
    dx: float
    ts: tuple
    states: tuple  # (Di common mode, latch output common mode) at ts1 to ts4


@dataclass(frozen=True)
class Run:
    times: list
    outp: list
    outn: list
    dip: list
    din: list

    def split(self):
        return [p - n for p, n in zip(self.outp, self.outn)]


@dataclass(frozen=True)
class Sensitivity:
    dydx: float  # latch split per volt of input
    h_dip: float  # latch split per coulomb on dip
    c_dip: float  # F
    tobs: float  # s, end of the small-signal observation
    tail: float  # s, regeneration time constant at tobs
    times: list
    h_out: list  # latch split per coulomb on outp, on times


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise NoiseError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise NoiseError(f"{where}: {text!r} is not finite")
    return value


def parse_probes(log_text):
    probes = {}
    for count, line in enumerate(log_text.splitlines(), 1):
        if not line.startswith("noise_probe"):
            continue
        where = f"run.log:{count}"
        fields = line.split()[1:]
        names = fields[0::2]
        if len(fields) != 2 * len(PROBE_FIELDS) or tuple(names) != PROBE_FIELDS:
            raise NoiseError(f"{where}: expected the fields {' '.join(PROBE_FIELDS)}: {line.strip()}")
        values = [number(text, where) for text in fields[1::2]]
        cm, t0, w, q, dx = values[:5]
        ts = tuple(values[5:9])
        states = tuple(zip(values[9::2], values[10::2]))
        if w <= 0 or q <= 0 or dx <= 0 or not (t0 < ts[0] < ts[1] < ts[2] < ts[3]):
            raise NoiseError(f"{where}: the probe times and sizes are out of order: {line.strip()}")
        if cm in probes:
            raise NoiseError(f"{where}: a second probe line for {cm:g} V")
        probes[cm] = Probe(cm, t0, w, q, dx, ts, states)
    return probes


def read_run(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NoiseError(f"{path} is missing") from None
    columns = [[], [], [], [], []]
    for count, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path}:{count}"
        if len(fields) != 8:
            raise NoiseError(f"{where}: expected four time and voltage pairs")
        values = [number(text, where) for text in fields]
        if len({values[0], values[2], values[4], values[6]}) != 1:
            raise NoiseError(f"{where}: the four vectors are not on one time grid")
        if columns[0] and values[0] <= columns[0][-1]:
            raise NoiseError(f"{where}: times must rise")
        for column, value in zip(columns, values[0:1] + values[1::2]):
            column.append(value)
    if len(columns[0]) < 10:
        raise NoiseError(f"{path} holds fewer than ten samples")
    return Run(*columns)


def _first_index_after(times, t):
    for index, time in enumerate(times):
        if time >= t:
            return index
    raise NoiseError(f"the probe runs end before {t:.4g} s")


def sensitivities(probe, runs):
    """Small-signal sensitivities of the latch split to the input, to charge on dip and to charge on outp.

    The charge kicks on outp give the sensitivity exactly at the kick times. Between kicks it
    follows from the kick's own decay and growth, which is the homogeneous response of the
    latch, so that h(t) = h(kick) * dy(just after the kick) / dy(t).
    """
    if len(runs) != len(RUNS):
        raise NoiseError(f"expected {len(RUNS)} probe runs, got {len(runs)}")
    times = runs[0].times
    for name, run in zip(RUNS, runs):
        if len(run.times) != len(times) or any(abs(a - b) > 1e-15 for a, b in zip(run.times, times)):
            raise NoiseError(f"the {name} run is not on the reference's time grid")
    splits = [run.split() for run in runs]
    reference = splits[0]
    ramp = probe.w / 10
    last_kick_end = probe.ts[KICKS - 1] + probe.w + ramp

    start = _first_index_after(times, probe.ts[0])
    end = len(times) - 1
    for index in range(start, len(times)):
        if max(abs(split[index]) for split in splits) >= LINEAR_LIMIT:
            end = index - 1
            break
    tobs = times[end]
    if tobs <= last_kick_end + probe.w:
        raise NoiseError(
            f"{probe.cm:g} V: the latch split left the small-signal range at {tobs:.4g} s, "
            f"before the last kick at {probe.ts[KICKS - 1]:.4g} s could be observed"
        )

    def response(run_index):
        return [a - b for a, b in zip(splits[run_index], reference)]

    dydx = response(1)[end] / probe.dx
    h_dip = response(2)[end] / probe.q
    if dydx == 0 or h_dip == 0:
        raise NoiseError(f"{probe.cm:g} V: the input step or the dip kick left the latch split unchanged")
    after = _first_index_after(times, probe.ts[0] + probe.w + ramp)
    dip_step = runs[2].dip[after] - runs[0].dip[after]
    if dip_step >= 0:
        raise NoiseError(f"{probe.cm:g} V: the dip kick did not lower dip")
    c_dip = probe.q / -dip_step

    h_out = [0.0] * (end + 1)
    kick_starts = [_first_index_after(times, t) for t in probe.ts[:KICKS]]
    for kick in range(KICKS):
        delta = response(3 + kick)
        at_kick = delta[end] / probe.q
        settled = _first_index_after(times, probe.ts[kick] + probe.w + ramp)
        stop = kick_starts[kick + 1] if kick < KICKS - 1 else end + 1
        for index in range(kick_starts[kick], min(stop, end + 1)):
            if index < settled:
                h_out[index] = at_kick
            elif delta[index] == 0:
                raise NoiseError(f"{probe.cm:g} V: outp kick {kick + 1} left no trace at {times[index]:.4g} s")
            else:
                h_out[index] = at_kick * delta[settled] / delta[index]
    first = kick_starts[0]
    for index in range(first):
        if times[index] > probe.t0:
            h_out[index] = h_out[first] * (times[index] - probe.t0) / (times[first] - probe.t0)

    # regeneration time constant from the growth of the input-step response just before tobs
    step = response(1)
    back = _first_index_after(times, tobs - (probe.ts[1] - probe.t0) / 2)
    growth = step[end] / step[back] if step[back] != 0 else 0
    tail = (times[end] - times[back]) / math.log(growth) if growth > 1 else math.inf
    if tail > tobs - probe.t0:
        raise NoiseError(f"{probe.cm:g} V: the latch is not regenerating at {tobs:.4g} s")
    return Sensitivity(dydx, h_dip, c_dip, tobs, tail, times[: end + 1], h_out)


def integration_window(sensitivity, gm):
    """Time over which the pair, at its mid-integration gm, gives the measured input sensitivity."""
    if gm <= 0:
        raise NoiseError("gm must be positive")
    return abs(sensitivity.dydx / (sensitivity.h_dip * gm))


def reset_sigma(sensitivity, temp_c):
    """kT/C charge frozen on both Di nodes at the end of reset, referred to the input."""
    kelvin = temp_c + 273.15
    charge = math.sqrt(2 * BOLTZMANN * kelvin * sensitivity.c_dip)
    return abs(charge * sensitivity.h_dip / sensitivity.dydx)


def _transform(times, values, frequency):
    total = 0j
    for index in range(len(times) - 1):
        step = times[index + 1] - times[index]
        middle = 0.5 * (times[index] + times[index + 1])
        total += 0.5 * (values[index] + values[index + 1]) * step * cmath.exp(-2j * math.pi * frequency * middle)
    return total


def stage_sigma(probe, sensitivity, spectra):
    """Second stage referred to the input, from its noise current at outp along the evaluation.

    spectra holds one (frequencies, densities in A/sqrt(Hz)) pair for each state the .noise
    analyses held: Ta/2, Ta, 3Ta/2 and 5Ta/2. Each state's white floor acts on its own stretch
    of the sensitivity. The excess over the floor, flicker noise, is slow against the
    evaluation, so it acts on the whole sensitivity at the largest excess of any state.
    """
    if len(spectra) != STATES:
        raise NoiseError(f"expected {STATES} second-stage spectra, got {len(spectra)}")
    frequencies = spectra[0][0]
    for other, _ in spectra[1:]:
        if len(other) != len(frequencies) or any(abs(a - b) > 1e-6 * a for a, b in zip(other, frequencies)):
            raise NoiseError("the second-stage spectra are not on one frequency grid")
    powers = [[d * d for d in densities] for _, densities in spectra]
    floors = [min(power) for power in powers]

    ts = probe.ts
    edges = [(ts[0] + ts[1]) / 2, (ts[1] + ts[2]) / 2, (ts[2] + ts[3]) / 2]
    times, h = sensitivity.times, sensitivity.h_out
    white = 0.0
    for index in range(len(times) - 1):
        middle = 0.5 * (times[index] + times[index + 1])
        state = sum(middle >= edge for edge in edges)
        square = 0.5 * (h[index] ** 2 + h[index + 1] ** 2)
        white += floors[state] * square * (times[index + 1] - times[index])
    last = h[-1]
    white += floors[sum(sensitivity.tobs >= edge for edge in edges)] * last * last * sensitivity.tail / 2
    white *= 0.5

    # one-sided white noise S through h gives S/2 * integral of h^2
    limit = 1 / (4 * (times[1] - times[0]))
    excess = 0.0
    previous = None
    for k, frequency in enumerate(frequencies):
        extra = max(power[k] - floor for power, floor in zip(powers, floors))
        if frequency > limit:
            break
        shape = _transform(times, h, frequency)
        shape += last * sensitivity.tail / (1 + 2j * math.pi * frequency * sensitivity.tail) * cmath.exp(
            -2j * math.pi * frequency * sensitivity.tobs)
        value = extra * abs(shape) ** 2
        if previous is not None:
            excess += 0.5 * (value + previous[1]) * (frequency - previous[0])
        previous = (frequency, value)
    return math.sqrt(white + excess) / abs(sensitivity.dydx)
