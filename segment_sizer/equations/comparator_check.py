import argparse
import math
import resource
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from .. import comparator as cells
from .. import kit, spice
from ..analysis import noise, probes
from . import comparator, devices, kitdata
from .compare import Comparison, CompareError, finish, listed_keys, table

ROOT = Path(__file__).resolve().parent.parent.parent
BENCH = ROOT / "benches" / "noise.sp"
NETLIST = Path("build") / "extracted" / "comparator.spice"
SIZES = ROOT / "cells" / "comparator.sizes"
FOLDER = Path("build") / "equations" / "comparator"
CHECK_CM = (0.6525, 0.8, 0.925)  # V, both ends of the range and its middle
TOLERANCE = 0.20
OFFSET_COPIES = 60  # the spread of 60 draws is known to about 9 %
OFFSET_SEED = 1
OFFSET_GAIN = 1e7  # V/A, servo on the input until the Di currents balance
ENERGY_CYCLES = 8
ENERGY_CM = 0.9


class CheckError(Exception):
    pass


# NOISE BENCH

@dataclass(frozen=True)
class Measured:
    """What the noise bench gives at one common mode."""
    cm: float
    gain: float
    sigma: float  # V, as sigma_mv counts it
    preamp: float  # V, its three parts
    reset: float
    stage: float
    window: float  # s, the bench's preamplifier window
    ta: float
    vtrip: float
    gm: float
    id: float


def bench_points(folder, temp, cms=CHECK_CM):
    """The bench's figures at each of cms, through the noise post's own functions."""
    folder = Path(folder)
    try:
        log_text = (folder / "run.log").read_text()
    except FileNotFoundError:
        raise CheckError(f"{folder / 'run.log'} is missing") from None
    try:
        points = {round(point.cm, 6): point for point in noise.parse_points(log_text)}
        found_probes = probes.parse_probes(log_text)
        found = {}
        for cm in cms:
            point = points.get(round(cm, 6))
            if point is None:
                raise CheckError(f"the noise bench has no point at {cm:g} V")
            if point.cm not in found_probes:
                raise CheckError(f"the noise bench has no probe line at {cm:g} V")
            parts = noise.load_parts(folder, point, found_probes[point.cm], temp)
            found[cm] = Measured(cm, point.gain, parts.total, parts.preamp, parts.reset, parts.stage, parts.window,
                                 point.ta, point.vtrip, point.gm, point.id)
    except noise.NoiseError as error:
        raise CheckError(f"noise bench in {folder}: {error}") from None
    return found


# OFFSET BENCH

def offset_deck(sizes, copies=OFFSET_COPIES, cms=CHECK_CM):
    """Copies of the input pair and its tail with the Di nodes held at 0.75 VDD, under mismatch.

    Every finger is its own instance, as Magic extracts them. A servo moves each copy's
    differential input until its two drain currents are equal, so one operating point per
    common mode gives the static offset of every copy.
    """
    pair, tail = sizes["input"], sizes["tail"]
    lines = [
        "* static offset of the comparator's input pair under device mismatch",
        "vdd vdd 0 {vdd}",
        "vcm cm 0 0.9",
        "vhold hold 0 {0.75*vdd}",
    ]
    for copy in range(copies):
        lines.append(f"xtail{copy} tail{copy} vdd 0 0 {kit.DEVICES[tail.device]} w={tail.w:g} l={tail.l:g} "
                     f"m={tail.nf}")
        for finger in range(pair.nf):
            lines += [
                f"xp{copy}_{finger} dp{copy} inp{copy} tail{copy} 0 {kit.DEVICES[pair.device]} w={pair.w:g} "
                f"l={pair.l:g}",
                f"xn{copy}_{finger} dn{copy} inn{copy} tail{copy} 0 {kit.DEVICES[pair.device]} w={pair.w:g} "
                f"l={pair.l:g}",
            ]
        lines += [
            f"vp{copy} hold dp{copy} 0",
            f"vn{copy} hold dn{copy} 0",
            f"hp{copy} half{copy} 0 vp{copy} {OFFSET_GAIN:g}",
            f"hn{copy} vd{copy} half{copy} vn{copy} {-OFFSET_GAIN:g}",
            f"einp{copy} inp{copy} cm vd{copy} 0 0.5",
            f"einn{copy} inn{copy} cm vd{copy} 0 -0.5",
        ]
    lines += [".control", "set num_threads=1", f"foreach cmv {' '.join(f'{cm:g}' for cm in cms)}",
              "alter vcm dc = $cmv", "op"]
    lines += [f"echo offset_copy cm $cmv copy {copy} offset $&v(vd{copy})" for copy in range(copies)]
    lines += ["end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_offsets(log_text, copies=OFFSET_COPIES, cms=CHECK_CM):
    """Offsets (V) by common mode, one per copy."""
    found = {round(cm, 6): {} for cm in cms}
    for number, line in enumerate(log_text.splitlines(), 1):
        if not line.startswith("offset_copy"):
            continue
        where = f"run.log:{number}"
        words = line.split()
        if len(words) != 7 or tuple(words[1::2]) != ("cm", "copy", "offset"):
            raise CheckError(f"{where}: expected cm, copy and offset: {line.strip()}")
        try:
            cm, copy, value = float(words[2]), int(words[4]), float(words[6])
        except ValueError:
            raise CheckError(f"{where}: a field is not a number: {line.strip()}") from None
        if not math.isfinite(value) or abs(value) >= 1.0:
            raise CheckError(f"{where}: offset {words[6]} is not a finite value within 1 V")
        copies_found = found.get(round(cm, 6))
        if copies_found is None:
            raise CheckError(f"{where}: common mode {cm:g} V was not asked for")
        if copy in copies_found:
            raise CheckError(f"{where}: a second line for copy {copy} at {cm:g} V")
        copies_found[copy] = value
    result = {}
    for cm in cms:
        values = found[round(cm, 6)]
        if len(values) != copies:
            raise CheckError(f"run.log holds {len(values)} of {copies} offsets at {cm:g} V")
        result[cm] = [values[copy] for copy in range(copies)]
    return result


# ENERGY BENCH

def energy_deck(cycles=ENERGY_CYCLES, cm=ENERGY_CM):
    """Comparisons of half-LSB inputs of alternating sign, with the energy drawn from VDD and
    delivered by the clock source over all cycles but the first."""
    period = 14e-9
    points = ["0 {vhalf}"]
    for cycle in range(cycles):
        edge = cycle * period + 12e-9  # while CLK is low
        before, after = ("{vhalf}", "{-vhalf}") if cycle % 2 == 0 else ("{-vhalf}", "{vhalf}")
        points.append(f"{edge:.6g} {before} {edge + 50e-12:.6g} {after}")
    stop = cycles * period
    return "\n".join([
        "* energy per comparison of the comparator",
        f".param vhalf={comparator.HALF_LSB:.6g}",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vclk clk 0 pulse(0 {vdd} 0.2n 50p 50p 9.9n 14n)",
        "xdut clk inp inn q qb vdd vss comparator",
        f"vcm cm 0 {cm:g}",
        "vdiff vd 0 pwl(" + " ".join(points) + ")",
        "einp inp cm vd 0 0.5",
        "einn inn cm vd 0 -0.5",
        ".control",
        "set num_threads=1",
        f"tran 5p {stop:.6g} 0 5p",
        "let supply_power = -v(vdd)*i(vdd)",
        "let clock_power = -v(clk)*i(vclk)",
        f"meas tran supply integ supply_power from={period:.6g} to={stop:.6g}",
        f"meas tran clock integ clock_power from={period:.6g} to={stop:.6g}",
        "echo energy_run supply $&supply clock $&clock",
        ".endc",
        ".end",
    ]) + "\n"


def parse_energy(log_text, cycles=ENERGY_CYCLES):
    """Energy per comparison (J) from VDD and from the clock source."""
    for number, line in enumerate(log_text.splitlines(), 1):
        if line.startswith("energy_run"):
            words = line.split()
            if len(words) != 5 or tuple(words[1::2]) != ("supply", "clock"):
                raise CheckError(f"run.log:{number}: expected supply and clock: {line.strip()}")
            try:
                supply, clock = (float(word) for word in words[2::2])
            except ValueError:
                raise CheckError(f"run.log:{number}: a field is not a number: {line.strip()}") from None
            if not (math.isfinite(supply) and math.isfinite(clock)) or supply <= 0 or clock <= 0:
                raise CheckError(f"run.log:{number}: energies must be positive: {line.strip()}")
            return supply / (cycles - 1), clock / (cycles - 1)
    raise CheckError("run.log holds no energy_run line")


# CHECK

@dataclass
class CornerResult:
    corner: str
    amplifier: comparator.Preamp
    measured: dict
    offsets: dict
    pair_offset: float
    second_offset: numpy.ndarray
    energy: tuple  # total and shares (J)
    comparisons: list


def check(corner_name, folder, netlist=NETLIST, sizes_path=SIZES, gamma=comparator.GAMMA):
    corner = spice.corner(corner_name)
    folder = Path(folder)
    if not Path(netlist).is_file():
        raise CheckError(f"{netlist} is missing; signoff extract signoff/sar7.toml comparator writes it")
    try:
        sizes = cells.read_sizes(sizes_path)
    except cells.SizeError as error:
        raise CheckError(str(error)) from None
    model = devices.build(corner_name)
    # the model takes its wiring from the netlist it is held against
    wiring = comparator.read_wiring(Path(netlist).read_text(), str(netlist))
    parts = comparator.sized(model, sizes, wiring)
    amplifier = comparator.preamp(parts, CHECK_CM, corner.vdd, corner.temp, gamma)

    spice.run(BENCH.read_text(), corner, netlist, folder / "noise")
    measured = bench_points(folder / "noise", corner.temp)

    empty = folder / "offset" / "empty.spice"
    empty.parent.mkdir(parents=True, exist_ok=True)
    empty.write_text("* no cells\n")
    log = spice.run(offset_deck(sizes), corner, empty, folder / "offset", seed=OFFSET_SEED, mismatch=True)
    offsets = parse_offsets(log)
    pair_offset = comparator.pair_offset(parts)
    _, with_second = comparator.offset(parts, amplifier)
    energy = comparator.energy(parts, comparator.preamp(parts, [ENERGY_CM], corner.vdd, corner.temp, gamma))

    comparisons = []
    for index, cm in enumerate(CHECK_CM):
        item = f"{cm:g} V"
        comparisons += [
            Comparison("gain", "preamp", corner_name, item, float(amplifier.gain[index]), measured[cm].gain,
                       TOLERANCE),
            Comparison("noise", "comparator", corner_name, item, float(amplifier.sigma[index]) * 1e3,
                       measured[cm].sigma * 1e3, TOLERANCE, " mV"),
            Comparison("offset", "pair", corner_name, item, pair_offset * 1e3,
                       statistics.stdev(offsets[cm]) * 1e3, TOLERANCE, " mV"),
        ]
    return CornerResult(corner_name, amplifier, measured, offsets, pair_offset, with_second, energy, comparisons)


# REPORT

def details(results):
    """The model's intermediate figures beside the bench's (model / bench), for reading, not gated."""
    lines = [
        "| Corner | Input CM (V) | Ta from CLK (ps) | Trip point (V) | Id (uA) | gm (uS) | (gm/Id) dV "
        "| Node-equation gain | Offset with second stage (mV) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        amplifier = result.amplifier
        for index, cm in enumerate(CHECK_CM):
            bench = result.measured[cm]
            lines.append(
                f"| {result.corner} | {cm:g} | {amplifier.window[index] * 1e12:.0f} / {bench.ta * 1e12:.0f} "
                f"| {amplifier.vtrip[index]:.3f} / {bench.vtrip:.3f} "
                f"| {amplifier.id[index] * 1e6:.2f} / {bench.id * 1e6:.2f} "
                f"| {amplifier.gm[index] * 1e6:.0f} / {bench.gm * 1e6:.0f} | {amplifier.gain_ideal[index]:.2f} "
                f"| {amplifier.gain_transient[index]:.2f} | {result.second_offset[index] * 1e3:.2f} |")
    lines += [
        "",
        "| Corner | Input CM (V) | Window T (ps) | Pair (mV) | Reset (mV) | Second stage (mV) |",
        "|---|---|---|---|---|---|",
    ]
    for result in results:
        amplifier = result.amplifier
        for index, cm in enumerate(CHECK_CM):
            bench = result.measured[cm]
            lines.append(
                f"| {result.corner} | {cm:g} | {amplifier.noise_window[index] * 1e12:.0f} / {bench.window * 1e12:.0f} "
                f"| {amplifier.sigma_thermal[index] * 1e3:.3f} / {bench.preamp * 1e3:.3f} "
                f"| {amplifier.sigma_reset[index] * 1e3:.3f} / {bench.reset * 1e3:.3f} "
                f"| {amplifier.sigma_stage[index] * 1e3:.3f} / {bench.stage * 1e3:.3f} |")
    lines += [
        "",
        "| Corner | Input CM (V) | Vstart (V) | Static trip point (V) | C (fF) | C_dm (fF) | C dV / Id (ps) |",
        "|---|---|---|---|---|---|---|",
    ]
    for result in results:
        amplifier = result.amplifier
        for index, cm in enumerate(CHECK_CM):
            lines.append(
                f"| {result.corner} | {cm:g} | {amplifier.vstart[index]:.3f} | {amplifier.static_trip:.3f} "
                f"| {amplifier.c_di[index] * 1e15:.2f} | {amplifier.c_dm[index] * 1e15:.2f} "
                f"| {amplifier.ta[index] * 1e12:.0f} |")
    return "\n".join(lines) + "\n"


def fit(results):
    """gamma fitted to the total noise of every corner given, meant for tt alone, and beside it
    the gamma at which the pair's part alone matches the bench's preamplifier part."""
    fitted = {}
    for result in results:
        amplifier = result.amplifier
        total = [result.measured[cm].sigma for cm in CHECK_CM]
        pair = numpy.array([result.measured[cm].preamp for cm in CHECK_CM])
        ratio = numpy.mean(numpy.log(pair / amplifier.sigma_thermal))
        fitted[result.corner] = (comparator.fit_gamma(amplifier, total),
                                 amplifier.gamma * float(numpy.exp(2 * ratio)))
    return fitted


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m segment_sizer.equations.comparator_check")
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--netlist", default=str(NETLIST), help="the extracted comparator")
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--pending", help="the open rows, such as signoff/pending; a listed miss does not fail")
    parser.add_argument("--fit-gamma", action="store_true", help="print the gamma that fits each corner's noise")
    parser.add_argument("--energy", action="store_true", help="also simulate the energy per comparison")
    arguments = parser.parse_args(argv)
    results = []
    text = ""
    try:
        listed = listed_keys(arguments.pending) if arguments.pending else None
        for name in arguments.corner:
            folder = Path(arguments.folder) / name
            result = check(name, folder, arguments.netlist, arguments.sizes)
            results.append(result)
            total, shares = result.energy
            text += (f"energy {name} at {ENERGY_CM:g} V = predicted {total * 1e15:.1f} fJ ("
                     + ", ".join(f"{part} {value * 1e15:.1f}" for part, value in shares.items()) + ")")
            if arguments.energy:
                log = spice.run(energy_deck(), spice.corner(name), arguments.netlist, folder / "energy")
                supply, clock = parse_energy(log)
                text += f", ngspice {supply * 1e15:.1f} fJ from VDD and {clock * 1e15:.1f} fJ from the clock"
            text += "\n"
        gammas = fit(results) if arguments.fit_gamma else {}
    except (spice.SpiceError, CheckError, CompareError, devices.DeviceError, comparator.ComparatorError,
            kitdata.KitDataError) as error:
        print(f"comparator check: {error}", file=sys.stderr)
        return 1
    comparisons = [c for result in results for c in result.comparisons]
    text = table(comparisons) + "\n" + details(results) + "\n" + text
    for name, (gamma, pair) in gammas.items():
        text += f"gamma {name} = {gamma:.4g} (the pair's part alone {pair:.4g})\n"
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    tail = f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.1f}\n"
    return finish(text, comparisons, listed, "comparator check", arguments.folder, tail)


if __name__ == "__main__":
    sys.exit(main())
