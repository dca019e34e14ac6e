import math
from dataclasses import dataclass

from segment_sizer.analysis import probes

T0 = 0.3e-9
TA = 100e-12
WIDTH = 5e-12
KICK = 1e-19
STEP = 20e-6
STEP_TIME = 1e-12


@dataclass(frozen=True)
class Latch:
    """A scalar latch that holds still until t_on and then regenerates with tau.

    Its exact sensitivities are known, so the probe analysis can be checked against them.
    """

    tau: float = 50e-12
    t_on: float = T0 + 80e-12
    gain: float = 10.0  # latch split per volt of input before regeneration
    h_dip: float = 2e12  # latch split per coulomb on dip before regeneration
    c_dip: float = 6e-15
    c_out: float = 5e-15
    stop: float = T0 + 300e-12
    dt: float = 1e-12

    def growth(self, t):
        return math.exp((t - self.t_on) / self.tau) if t > self.t_on else 1.0

    def h_out(self, t, tobs):
        return self.growth(tobs) / (self.c_out * self.growth(t))

    def times(self):
        count = int(round(self.stop / self.dt)) + 1
        return [k * self.dt for k in range(count)]


def probe(ts=(T0 + TA / 2, T0 + TA, T0 + 1.5 * TA, T0 + 2.5 * TA), cm=0.9):
    states = ((1.6, 0.0), (1.0, 0.15), (0.5, 0.4), (0.05, 0.75))
    return probes.Probe(cm, T0, WIDTH, KICK, STEP, tuple(ts), states)


def runs(latch, probe_):
    """The five probe runs of the bench for this latch."""
    times = latch.times()
    reference = [1e-7 * latch.growth(t) for t in times]
    settle = [ts + probe_.w + probe_.w / 10 for ts in probe_.ts]

    def after(start, scale, base=None):
        base = base or latch.growth(start)
        return [scale * latch.growth(t) / base if t >= start else 0.0 for t in times]

    step = after(T0 + STEP_TIME, probe_.dx * latch.gain, 1.0)
    dip_kick = after(settle[0], probe_.q * latch.h_dip, 1.0)
    kicks = [after(settle[k], probe_.q / latch.c_out) for k in range(probes.KICKS)]
    dip_step = [-probe_.q / latch.c_dip if t >= settle[0] else 0.0 for t in times]

    def run(extra, dip_extra=None):
        outp = [0.6 + (r + e) / 2 for r, e in zip(reference, extra)]
        outn = [0.6 - (r + e) / 2 for r, e in zip(reference, extra)]
        dip = [1.2 + d for d in (dip_extra or [0.0] * len(times))]
        return probes.Run(times, outp, outn, dip, [1.2] * len(times))

    zero = [0.0] * len(times)
    return [run(zero), run(step), run(dip_kick, dip_step)] + [run(kick) for kick in kicks]


def run_text(run):
    rows = []
    for values in zip(run.times, run.outp, run.outn, run.dip, run.din):
        t = values[0]
        rows.append(" ".join(f"{t:.10e} {v:.10e}" for v in values[1:]))
    return "\n".join(rows) + "\n"


def probe_line(probe_):
    fields = [("cm", probe_.cm), ("t0", probe_.t0), ("w", probe_.w), ("q", probe_.q), ("dx", probe_.dx)]
    fields += [(f"ts{k + 1}", t) for k, t in enumerate(probe_.ts)]
    for k, (d, o) in enumerate(probe_.states):
        fields += [(f"d{k + 1}", d), (f"o{k + 1}", o)]
    return "noise_probe " + " ".join(f"{name} {value!r}" for name, value in fields)


def spectrum(density, flicker_corner=0.0, per_decade=20, low=1e4, high=1e11):
    decades = math.log10(high / low)
    count = int(round(decades * per_decade)) + 1
    frequencies = [low * 10 ** (k / per_decade) for k in range(count)]
    densities = [density * math.sqrt(1 + flicker_corner / f) for f in frequencies]
    return frequencies, densities


def spectrum_text(frequencies, densities):
    return "\n".join(f"{f:.8e} {d:.8e}" for f, d in zip(frequencies, densities)) + "\n"
