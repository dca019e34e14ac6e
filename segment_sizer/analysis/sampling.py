import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

SCHEMATIC = Path(__file__).resolve().parent.parent.parent / "cells" / "bootstrap.spice"
SAMPLES = 64
SIGNAL_BIN = 31
RATES = {"20n": 20e-9, "16n": 16e-9}  # clock periods of the 5 and 6.25 MS/s runs
BITS = 7
# timing of benches/sampling.sp, in clock periods after the conversion's start
START = 20e-9  # s, the first conversion
SAMPLE_DELAY = 1e-9  # s, after the track control falls at 1.5 periods
HOLD_END = 9.0  # the end of cycle 8, decision 7
PORT_NETS = {"p": {"IN": "inp", "OUT": "outp"}, "n": {"IN": "inn", "OUT": "outn"}}
SHARED_NETS = {"TRK": "trk", "VDD": "vdd", "VSS": "vss"}


class SamplingError(Exception):
    pass


@dataclass(frozen=True)
class Setup:
    vdd: float
    vref: float
    vcm: float
    gain: float  # full-scale gain, mean of the two sides
    amplitude: float  # V, differential peak of the sine
    through: float  # held difference over input difference, switches open
    leak: float  # V/s, difference of the two sides' leakage drifts at the extremes


@dataclass(frozen=True)
class Sample:
    held: float
    high: float
    low: float
    boost: float

    @property
    def drift(self):
        return max(self.high - self.held, self.held - self.low)


def _value(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SamplingError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SamplingError(f"{where}: {text!r} is not finite")
    return value


def _lines(log_text, key):
    for number, line in enumerate(log_text.splitlines(), 1):
        if line.startswith(key + " "):
            yield f"run.log:{number}", line.split()[1:]


# LOG

def parse(log_text):
    """Setup, samples by rate, pair stresses by side and on-resistances from the deck's log."""
    setups = list(_lines(log_text, "sampling_setup"))
    if len(setups) != 1:
        raise SamplingError(f"run.log holds {len(setups)} sampling_setup lines, not one")
    where, fields = setups[0]
    names = ("vdd", "vref", "vcm", "gain", "gainn", "amp")
    if len(fields) != 2 * len(names) or tuple(fields[0::2]) != names:
        raise SamplingError(f"{where}: expected {' '.join(names)} with their values")
    vdd, vref, vcm, gain, gainn, amplitude = (_value(text, where) for text in fields[1::2])
    if not 0 < gain <= 1 or not 0 < gainn <= 1:
        raise SamplingError(f"{where}: a top-plate gain of {gain:g} or {gainn:g} is not in (0, 1]")
    if vdd <= 0 or vref <= 0 or amplitude <= 0:
        raise SamplingError(f"{where}: VDD, Vref and the amplitude must be positive")

    samples = {rate: {} for rate in RATES}
    for where, fields in _lines(log_text, "sampling_sample"):
        if len(fields) != 6 or fields[0] not in samples:
            raise SamplingError(f"{where}: expected a clock period of {' or '.join(RATES)}, an index and four values")
        index = _value(fields[1], where)
        if index != int(index) or not 0 <= index < SAMPLES:
            raise SamplingError(f"{where}: sample index {fields[1]} is not one of 0 to {SAMPLES - 1}")
        if int(index) in samples[fields[0]]:
            raise SamplingError(f"{where}: sample {int(index)} of the {fields[0]} run is given twice")
        samples[fields[0]][int(index)] = Sample(*(_value(text, where) for text in fields[2:]))
    for rate, found in samples.items():
        if len(found) != SAMPLES:
            raise SamplingError(f"the {rate} run has {len(found)} samples, not {SAMPLES}")

    stresses = {}
    for where, fields in _lines(log_text, "sampling_stress"):
        if len(fields) != 5 or fields[0] not in RATES or fields[1] not in PORT_NETS:
            raise SamplingError(f"{where}: expected a rate, a side, two nets and a value")
        value = _value(fields[4], where)
        key = (fields[1], frozenset((fields[2].lower(), fields[3].lower())))
        stresses[key] = max(stresses.get(key, 0.0), value)

    rons = {}
    for where, fields in _lines(log_text, "sampling_ron"):
        if len(fields) != 3 or fields[0] not in ("low", "high"):
            raise SamplingError(f"{where}: expected low or high, the input and the on-resistance")
        if fields[0] in rons:
            raise SamplingError(f"{where}: the {fields[0]} on-resistance is given twice")
        ron = _value(fields[2], where)
        if ron <= 0:
            raise SamplingError(f"{where}: an on-resistance of {ron:g} ohm is not positive")
        rons[fields[0]] = (_value(fields[1], where), ron)
    if set(rons) != {"low", "high"}:
        raise SamplingError("run.log lacks the low or the high on-resistance")

    throughs = list(_lines(log_text, "sampling_through"))
    if len(throughs) != 1 or len(throughs[0][1]) != 1:
        raise SamplingError(f"run.log holds {len(throughs)} sampling_through lines, not one with a value")
    through = _value(throughs[0][1][0], throughs[0][0])
    if not 0 <= through < 1:
        raise SamplingError(f"{throughs[0][0]}: a feed-through of {through:g} is not in [0, 1)")

    leaks = {}
    for where, fields in _lines(log_text, "sampling_leak"):
        if len(fields) != 2 or fields[0] not in ("low", "high") or fields[0] in leaks:
            raise SamplingError(f"{where}: expected low or high, once each, and the drift in V/s")
        leaks[fields[0]] = _value(fields[1], where)
    if set(leaks) != {"low", "high"}:
        raise SamplingError("run.log lacks the low or the high leakage drift")

    # The two sides hold opposite drain-source voltages in the leakage run,
    # as they do in the worst hold, and what moves both alike leaves the
    # difference alone.
    setup = Setup(vdd, vref, vcm, (gain + gainn) / 2, amplitude, through, abs(leaks['high'] - leaks['low']))
    return setup, {rate: [found[k] for k in range(SAMPLES)] for rate, found in samples.items()}, stresses, rons


# FIGURES

def sndr_db(values, signal_bin=SIGNAL_BIN):
    """SNDR of a coherent record, DC left out."""
    record = numpy.asarray(values, dtype=float)
    count = len(record)
    if count < 4 or count % 2:
        raise SamplingError(f"a record of {count} samples is too short or odd")
    if not 0 < signal_bin < count // 2:
        raise SamplingError(f"signal bin {signal_bin} is not between DC and Nyquist of {count} samples")
    power = numpy.abs(numpy.fft.rfft(record)) ** 2
    weight = numpy.full(len(power), 2.0)
    weight[0] = weight[-1] = 1.0  # DC and Nyquist appear once
    power = power * weight
    signal = power[signal_bin]
    rest = power[1:].sum() - signal
    if rest <= 0:
        raise SamplingError("the record holds nothing but the signal")
    return 10 * math.log10(signal / rest)


def fitted_sndr_db(values, signal_bin=SIGNAL_BIN):
    """The same SNDR from a least-squares sine fit in time, as a second reading."""
    record = numpy.asarray(values, dtype=float)
    count = len(record)
    phase = 2 * math.pi * signal_bin * numpy.arange(count) / count
    basis = numpy.column_stack([numpy.ones(count), numpy.cos(phase), numpy.sin(phase)])
    coefficients, *_ = numpy.linalg.lstsq(basis, record, rcond=None)
    residual = record - basis @ coefficients
    signal = (coefficients[1] ** 2 + coefficients[2] ** 2) / 2
    return 10 * math.log10(signal / numpy.mean(residual ** 2))


def input_swing(amplitude, period, grid=400):
    """Largest change of the differential input from each sampling instant to the end of its hold, worst sample (V)."""
    cycle = 10 * period
    frequency = SIGNAL_BIN / (SAMPLES * cycle)
    worst = 0.0
    for k in range(SAMPLES):
        start = START + k * cycle
        sampled = start + 1.5 * period + SAMPLE_DELAY
        end = start + HOLD_END * period
        times = numpy.linspace(sampled, end, grid)
        wave = amplitude * numpy.sin(2 * math.pi * frequency * (times - START))
        worst = max(worst, float(numpy.max(numpy.abs(wave - wave[0]))))
    return worst


def hand_hold_lsb(setup, period):
    """Hold drift by hand, in LSB: the input's feed-through through the open switches, and the
    difference of the two sides' leakage at the extremes over the whole hold, which may add to it
    or take from it."""
    lsb = 2 * setup.vref * setup.gain / 2 ** BITS
    hold = (HOLD_END - 1.5) * period - SAMPLE_DELAY
    return setup.through * input_swing(setup.amplitude, period) / lsb, setup.leak * hold / lsb


def device_pairs(schematic_text):
    """Nets of every terminal pair of every device of the schematic, with the device's name."""
    pairs = []
    inside = False
    for number, line in enumerate(schematic_text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            inside = True
            continue
        if fields[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not fields[0].upper().startswith("X"):
            continue
        nets = [field for field in fields[1:] if "=" not in field][:-1]
        if len(nets) < 2:
            raise SamplingError(f"schematic line {number}: a device with fewer than two terminals: {line.strip()}")
        for i in range(len(nets)):
            for j in range(i + 1, len(nets)):
                if nets[i] != nets[j]:
                    pairs.append((fields[0], nets[i], nets[j]))
    if not pairs:
        raise SamplingError("the schematic holds no device")
    return pairs


def _bench_net(side, net):
    if net in PORT_NETS[side]:
        return PORT_NETS[side][net]
    if net in SHARED_NETS:
        return SHARED_NETS[net]
    return f"x{side}.{net}".lower()


def worst_stress(pairs, stresses):
    """Largest voltage across a device's terminals over both switches, with where it was."""
    worst = None
    for side in PORT_NETS:
        for device, first, second in pairs:
            key = (side, frozenset((_bench_net(side, first), _bench_net(side, second))))
            if key not in stresses:
                raise SamplingError(f"the run measured no stress between {first} and {second} of {device} "
                                    f"on the {side} side")
            if worst is None or stresses[key] > worst[0]:
                worst = (stresses[key], side, device, first, second)
    return worst


def figures(setup, samples, stresses, rons, pairs):
    lsb = 2 * setup.vref * setup.gain / 2 ** BITS
    sndr = {rate: sndr_db([s.held for s in record]) for rate, record in samples.items()}
    fitted = {rate: fitted_sndr_db([s.held for s in record]) for rate, record in samples.items()}
    hold = {rate: max(s.drift for s in record) / lsb for rate, record in samples.items()}
    hand = {rate: hand_hold_lsb(setup, RATES[rate]) for rate in samples}
    boost = [s.boost / setup.vdd for record in samples.values() for s in record]
    stress = worst_stress(pairs, stresses)
    return {
        "sndr_db": min(sndr.values()),
        "sndr_fit_db": min(fitted.values()),
        "hold_error_lsb": max(hold.values()),
        "hold_through_lsb": max(through for through, _ in hand.values()),
        "hold_leak_lsb": max(leak for _, leak in hand.values()),
        "stress_v": stress[0],
        "ron_ohm": max(ron for _, ron in rons.values()),
        "ron_low_ohm": rons["low"][1],
        "ron_high_ohm": rons["high"][1],
        "boost_ratio": min(boost),
        "boost_ratio_max": max(boost),
        "gain": setup.gain,
    }, {"sndr": sndr, "hold": hold, "stress": stress}


def analyse(folder, schematic=SCHEMATIC):
    folder = Path(folder)
    try:
        log_text = (folder / "run.log").read_text()
    except FileNotFoundError:
        raise SamplingError(f"{folder / 'run.log'} is missing") from None
    try:
        schematic_text = Path(schematic).read_text()
    except FileNotFoundError:
        raise SamplingError(f"{schematic} is missing") from None
    setup, samples, stresses, rons = parse(log_text)
    return figures(setup, samples, stresses, rons, device_pairs(schematic_text))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("sampling post: SIGNOFF_DIR must be set", file=sys.stderr)
        return 2
    try:
        values, detail = analyse(folder)
    except SamplingError as error:
        print(f"sampling post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    stress, side, device, first, second = detail["stress"]
    rates = ", ".join(f"{rate} {detail['sndr'][rate]:.2f} dB {detail['hold'][rate]:.4f} LSB" for rate in RATES)
    print(f"sampling detail: by clock period {rates}; stress {stress:.4f} V on {device} {first}-{second} ({side} side)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
