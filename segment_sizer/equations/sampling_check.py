import argparse
import math
import statistics
import sys
from pathlib import Path

from .. import spice
from . import kitdata, sampling
from .compare import Comparison, CompareError, listed_keys, pending_rows, problems, table

KTC_TOLERANCE = 0.05
MISMATCH_TOLERANCE = 0.10  # the spread of 1,000 draws is known to about 2 %
WEIGHT_TOLERANCE = 0.01
MISMATCH_COUNT = 1000
MISMATCH_UNITS = (2.0, 4.0, 8.0)  # um, square units the compiler may draw
PROBE_FREQUENCY = 1e6
VREF = 1.8

# binary 6-bit side with its dummy, and a 3 + 3 bridge split, in units
ARRAYS = {
    "binary": {"msb": (32, 16, 8, 4, 2, 1, 1), "lsb": (), "bridge": None, "parasitic": 40e-15, "bridge_parasitic": 0.0},
    "bridge": {"msb": (4, 2, 1), "lsb": (4, 2, 1, 1), "bridge": 8 / 7, "parasitic": 6e-15, "bridge_parasitic": 1.5e-15},
}
UNIT = 4.0


class CheckError(Exception):
    pass


def _records(log_text, key, count):
    values = []
    for number, line in enumerate(log_text.splitlines(), 1):
        if not line.startswith(key + " "):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise CheckError(f"run.log:{number}: expected {key}, an index and a value: {line.strip()}")
        try:
            value = float(fields[2])
        except ValueError:
            raise CheckError(f"run.log:{number}: {fields[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise CheckError(f"run.log:{number}: {fields[2]!r} is not finite")
        values.append(value)
    if len(values) != count:
        raise CheckError(f"run.log holds {len(values)} {key} lines, not {count}")
    return values


# KT/C

KTC_DECK = """* sampled noise of a kit resistor and a MIM capacitor
vin in 0 dc 0.9 ac 1
xr in top 0 sky130_fd_pr__res_high_po w=0.35 l=2
xc top 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=4
iprobe 0 top dc 0 ac 0
.control
set num_threads=1
noise v(top) vin dec 20 1 1e13
setplot noise2
echo ktc_noise 0 $&onoise_total
setplot const
alter vin acmag = 0
alter iprobe acmag = 1
ac lin 1 1e11 1e11
let cap = 1/(2*pi*1e11*abs(v(top)))
echo ktc_cap 0 $&cap
.endc
.end
"""


def ktc_result(log_text):
    noise = _records(log_text, "ktc_noise", 1)[0]
    capacitance = _records(log_text, "ktc_cap", 1)[0]
    if noise <= 0 or capacitance <= 0:
        raise CheckError("the noise and the capacitance must be positive")
    return noise, capacitance


def ktc_comparison(corner, log_text):
    noise, capacitance = ktc_result(log_text)
    predicted = sampling.ktc_sigma(capacitance, corner.temp)
    return Comparison("ktc", "resistor", corner.name, f"{capacitance * 1e15:.0f} fF", predicted * 1e6, noise * 1e6,
                      KTC_TOLERANCE, " uV")


# UNIT MISMATCH

def mismatch_deck(unit, count=MISMATCH_COUNT):
    lines = ["* unit capacitor mismatch of cap_mim_m3_1"]
    for k in range(count):
        lines.append(f"v{k} n{k} 0 dc 0 ac 1")
        lines.append(f"x{k} n{k} 0 sky130_fd_pr__cap_mim_m3_1 w={unit:g} l={unit:g}")
    lines += [".control", "set num_threads=1", f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}"]
    for k in range(count):
        lines += [f"let c{k} = abs(i(v{k}))/(2*pi*{PROBE_FREQUENCY:g})", f"echo mim_unit {k} $&c{k}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def spread(values):
    if len(values) < 2:
        raise CheckError("a spread needs at least two values")
    mean = statistics.fmean(values)
    if mean <= 0:
        raise CheckError("capacitances must be positive")
    return statistics.stdev(values) / mean


def mismatch_comparison(corner, unit, log_text, mim):
    measured = spread(_records(log_text, "mim_unit", MISMATCH_COUNT))
    _, predicted = sampling.mim_unit(unit, unit, mim)
    return Comparison("matching", "mim", corner.name, f"{unit:g} um unit", predicted * 100, measured * 100,
                      MISMATCH_TOLERANCE, " %")


# TOP-PLATE WEIGHTS

def bridge_side(array, unit=UNIT, growth=0.15):
    """Drawn side (um) of a square capacitor of the bridge's share of a unit, at nominal growth."""
    return math.sqrt(array["bridge"]) * (unit + growth) - growth


def array_capacitors(array, mim, unit=UNIT):
    unit_capacitance, _ = sampling.mim_unit(unit, unit, mim)
    msb = [n * unit_capacitance for n in array["msb"]]
    lsb = [n * unit_capacitance for n in array["lsb"]]
    bridge = None
    if array["bridge"]:
        side = round(bridge_side(array, unit), 4)
        bridge, _ = sampling.mim_unit(side, side, mim)
    return msb, lsb, bridge


def switched_bits(array):
    """Indices of the switched capacitors: all but the last of the last section (its dummy)."""
    total = len(array["msb"]) + len(array["lsb"])
    return list(range(total - 1))


def array_deck(array, unit=UNIT):
    lines = ["* top-plate bit weights of a capacitor array", "rtop top 0 1e15"]
    names = [("top", n) for n in array["msb"]] + [("mid", n) for n in array["lsb"]]
    bits = switched_bits(array)
    for k, (plate, units) in enumerate(names):
        bottom = f"b{k}" if k in bits else "0"
        lines.append(f"xc{k} {plate} {bottom} sky130_fd_pr__cap_mim_m3_1 w={unit:g} l={unit:g} m={units}")
    if array["lsb"]:
        # the bridge is a fraction of a unit, drawn here as one capacitor of that area
        side = bridge_side(array, unit)
        lines.append(f"xbridge top mid sky130_fd_pr__cap_mim_m3_1 w={side:.4f} l={side:.4f}")
        lines.append("rmid mid 0 1e15")
        lines.append(f"cmid mid 0 {array['bridge_parasitic']:g}")
    lines.append(f"ctop top 0 {array['parasitic']:g}")
    for k in bits:
        lines.append(f"vb{k} b{k} 0 pwl(0 0 {k + 1}n 0 {k + 1}.01n {VREF:g})")
    lines += [".control", "set num_threads=1", f"tran 10p {len(bits) + 1}n 0 10p uic"]
    for k in range(len(bits) + 1):
        lines += [f"meas tran v{k} find v(top) at={k + 0.5}n", f"echo top_level {k} $&v{k}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def array_comparisons(corner, name, log_text, mim):
    array = ARRAYS[name]
    bits = switched_bits(array)
    levels = _records(log_text, "top_level", len(bits) + 1)
    msb, lsb, bridge = array_capacitors(array, mim)
    plate = sampling.top_plate(msb, lsb, bridge, array["parasitic"], array["bridge_parasitic"])
    comparisons = []
    for k, (low, high) in zip(bits, zip(levels, levels[1:])):
        comparisons.append(Comparison("top_plate", name, corner.name, f"bit {k}", plate.weights[k],
                                      (high - low) / VREF, WEIGHT_TOLERANCE))
    return comparisons


# RUN

def check(corner_name, folder):
    corner = spice.corner(corner_name)
    folder = Path(folder)
    cap = {"high": "high", "low": "low"}.get(corner.cap, "nom")
    mim = kitdata.mim(cap=cap)
    empty = folder / "empty.spice"
    folder.mkdir(parents=True, exist_ok=True)
    empty.write_text("* no cells\n")
    comparisons = [ktc_comparison(corner, spice.run(KTC_DECK, corner, empty, folder / "ktc"))]
    for unit in MISMATCH_UNITS:
        log = spice.run(mismatch_deck(unit), corner, empty, folder / f"mismatch_{unit:g}", seed=1, mismatch=True)
        comparisons.append(mismatch_comparison(corner, unit, log, mim))
    for name, array in ARRAYS.items():
        log = spice.run(array_deck(array), corner, empty, folder / f"array_{name}")
        comparisons += array_comparisons(corner, name, log, mim)
    return comparisons


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m segment_sizer.equations.sampling_check")
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--folder", default="build/equations/sampling")
    parser.add_argument("--pending", help="the open rows, such as signoff/pending; a listed miss does not fail")
    arguments = parser.parse_args(argv)
    comparisons = []
    try:
        listed = listed_keys(arguments.pending) if arguments.pending else None
        for name in arguments.corner:
            comparisons += check(name, Path(arguments.folder) / name)
    except (spice.SpiceError, CheckError, CompareError, kitdata.KitDataError, sampling.SamplingError) as error:
        print(f"sampling check: {error}", file=sys.stderr)
        return 1
    text = table(comparisons)
    for row in pending_rows(comparisons):
        text += f"missed = {row}\n"
    Path(arguments.folder, "table.md").write_text(text)
    print(text, end="")
    found = problems(comparisons, listed)
    for problem in found:
        print(f"sampling check: {problem}", file=sys.stderr)
    return 3 if found else 0


if __name__ == "__main__":
    sys.exit(main())
