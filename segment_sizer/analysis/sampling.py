import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

SCHEMATIC = Path(__file__).resolve().parent.parent.parent / "cells" / "bootstrap.spice"
SAMPLES = 64
SIGNAL_BIN = 31
RATES = ("20n", "16n")  # clock periods of the 5 and 6.25 MS/s runs
BITS = 7
PORT_NETS = {"p": {"IN": "inp", "OUT": "outp"}, "n": {"IN": "inn", "OUT": "outn"}}
SHARED_NETS = {"TRK": "trk", "VDD": "vdd", "VSS": "vss"}


class SamplingError(Exception):
    pass


@dataclass(frozen=True)
class Setup:
    vdd: float
    vref: float
    vcm: float
    gain: float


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
    names = ("vdd", "vref", "vcm", "gain", "gainn")
    if len(fields) != 2 * len(names) or tuple(fields[0::2]) != names:
        raise SamplingError(f"{where}: expected {' '.join(names)} with their values")
    vdd, vref, vcm, gain, gainn = (_value(text, where) for text in fields[1::2])
    if not 0 < gain <= 1 or not 0 < gainn <= 1:
        raise SamplingError(f"{where}: a top-plate gain of {gain:g} or {gainn:g} is not in (0, 1]")
    if vdd <= 0 or vref <= 0:
        raise SamplingError(f"{where}: VDD and Vref must be positive")

    samples = {rate: {} for rate in RATES}
    for where, fields in _lines(log_text, "sampling_sample"):
        if len(fields) != 6 or fields[0] not in samples:
            raise SamplingError(f"{where}: expected a rate of {' or '.join(RATES)}, an index and four values")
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

    setup = Setup(vdd, vref, vcm, min(gain, gainn))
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
    hold = {rate: max(s.drift for s in record) / lsb for rate, record in samples.items()}
    boost = [s.boost / setup.vdd for record in samples.values() for s in record]
    stress = worst_stress(pairs, stresses)
    return {
        "sndr_db": min(sndr.values()),
        "hold_error_lsb": max(hold.values()),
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
