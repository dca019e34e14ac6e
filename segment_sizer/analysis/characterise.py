import argparse
import json
import math
import os
import random
import resource
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from .. import comparator
from . import noise, probes, probit

PERIOD = 14e-9  # s, the noise bench's clock: 4 ns reset, 10 ns evaluation
FIRST_STEP = 1e-9  # s into each period, inside the reset, where the input moves to its next level
TS = 10e-12  # s, trrandom step
GAMMA = 1.3
LEVELS = 9
SPACING = 0.6  # level step in units of the expected sigma
CYCLES = 1440
STAIRCASE = (-4e-3, 4e-3, 33)  # V, the noiseless search for the trip point
NOISY = ("M1", "M2", "M9", "M10", "M11", "M12", "M13", "M14")
STAGE = ("M9", "M10", "M11", "M12", "M13", "M14")

# Each device is sized at the state of its active phase: the pair at mid-integration,
# the pulldowns and the latch p at Ta, where the latch takes the Di split over, and the
# latch n at 5Ta/2, while it regenerates.
PHASE = {"M1": 1, "M2": 1, "M9": 2, "M10": 2, "M13": 2, "M14": 2, "M11": 3, "M12": 3}
MODES = ("devices", "stage", "input")


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(config):
    """The [[corner]] tables of a signoff configuration and of the files it includes."""
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except FileNotFoundError:
        raise CharacteriseError(f"{config} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{config}: {error}") from None
    found = {}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        found.update(corners(name))
    for table in data.get("corner", []):
        try:
            found[table["name"]] = Corner(table["name"], table["process"], float(table["vdd"]), float(table["temp"]))
        except (KeyError, TypeError, ValueError):
            raise CharacteriseError(f"{config}: a corner lacks its name, process, vdd or temp") from None
    return found


def devices(netlist):
    """Extracted instances of each schematic device, found by gate, drain and source nets and type."""
    netlist = Path(netlist)
    try:
        lines = netlist.read_text().splitlines()
    except FileNotFoundError:
        raise CharacteriseError(f"{netlist} is missing; run signoff extract first") from None
    instances = []
    for line in lines:
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "Xx" and "fet_01v8" in fields[5]:
            kind = "pfet" if "pfet" in fields[5] else "nfet"
            instances.append((fields[0], fields[1], fields[2], fields[3], kind, fields[5]))
    found = {}
    for name, group, drain, gate, source, _ in comparator.DEVICES:
        if name not in NOISY:
            continue
        kind = comparator.GROUPS[group]
        fingers = [(instance, model) for instance, d, g, s, k, model in instances
                   if k == kind and g.lower() == gate.lower() and {d.lower(), s.lower()} == {drain.lower(), source.lower()}]
        if not fingers:
            raise CharacteriseError(f"{netlist} has no finger of {name} ({kind}, gate {gate}, {drain} to {source})")
        found[name] = fingers
    return found


def header(corner, netlist):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is not set")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    return (f".lib {library} {corner.process}\n.temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n"
            f".include {Path(netlist).resolve()}\n")


def ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text()
    if result.returncode != 0 or any(line.startswith("Error") for line in text.splitlines()):
        raise CharacteriseError(f"ngspice failed in {folder}, see run.log")
    return text


def bench(corner, cm, netlist, bench_deck, folder):
    """The noise bench at one corner, and its point and parts at the common mode cm."""
    title, body = Path(bench_deck).read_text().split("\n", 1)
    text = ngspice(folder, f"{title}\n{header(corner, netlist)}{body}")
    points = [p for p in noise.parse_points(text) if abs(p.cm - cm) <= 1e-6]
    if not points:
        raise CharacteriseError(f"the noise bench has no point at {cm:g} V")
    point = points[0]
    probe = probes.parse_probes(text).get(point.cm)
    if probe is None:
        raise CharacteriseError(f"the noise bench has no probe line at {cm:g} V")
    return point, probe, noise.load_parts(folder, point, probe, corner.temp)


def gm_deck(corner, netlist, cm, point, probe, fingers):
    states = {1: ((corner.vdd + point.vtrip) / 2, None), 2: probe.states[1], 3: probe.states[3]}
    lines = ["* operating points of the noisy devices", header(corner, netlist).rstrip(),
             "vdd vdd 0 {vdd}", "vss vss 0 0", "vclk clk 0 {vdd}",
             "xdut clk inp inn q qb vdd vss comparator",
             f"vinp inp 0 {cm + point.offset / 2:.9g}", f"vinn inn 0 {cm - point.offset / 2:.9g}",
             "rdp xdut.dip dq 1", "rdn xdut.din dq 1", "vdq dq 0 1",
             "rop xdut.outp oq 1e13", "ron xdut.outn oq 1e13", "voq oq 0 0",
             ".control", "set num_threads=1"]
    for phase, (di, out) in states.items():
        lines += [f"alter vdq dc = {di:.9g}"]
        if out is None:
            lines += ["alter rop = 1e13", "alter ron = 1e13"]
        else:
            lines += [f"alter voq dc = {out:.9g}", "alter rop = 1", "alter ron = 1"]
        lines += ["op", f"echo phase {phase}"]
        for name, instances in fingers.items():
            if PHASE[name] != phase:
                continue
            for instance, model in instances:
                lines.append(f"print @m.xdut.{instance.lower()}.m{model}[gm]")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_gm(text, fingers):
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=" and fields[0].startswith("@m.xdut."):
            values[fields[0].split(".")[2]] = probes.number(fields[2], "gm")
    gm = {}
    for name, instances in fingers.items():
        missing = [i for i, _ in instances if i.lower() not in values]
        if missing:
            raise CharacteriseError(f"no gm printed for {name} finger {missing[0]}")
        gm[name] = sum(values[i.lower()] for i, _ in instances)
        if gm[name] <= 0:
            raise CharacteriseError(f"{name} has no gm in its active phase")
    return gm


def sources(gm, corner, mode):
    """The comparator_noise instance for a mode: all devices, the second stage alone, or none."""
    if mode == "input":
        return ""
    used = NOISY if mode == "devices" else STAGE
    parameters = " ".join(f"gm_{name.lower()}={gm[name] if name in used else 0:.6g}" for name in NOISY)
    return ("xnoise clk vdd xdut.dip xdut.din xdut.tail xdut.outp xdut.outn xdut.lt vss comparator_noise\n"
            f"+ {parameters} gamma={GAMMA} temp={corner.temp:g} ts={TS:g}\n")


def levels_pwl(sequence):
    points = [f"0 {sequence[0]:.9g}"]
    for k in range(1, len(sequence)):
        t = k * PERIOD + FIRST_STEP
        points.append(f"{t:.9g} {sequence[k - 1]:.9g} {t + 50e-12:.9g} {sequence[k]:.9g}")
    return "pwl(" + "\n+ ".join(points) + ")"


def cycles_deck(corner, netlist, include, cm, sequence, seed, noise_lines, input_sigma=0.0, tmax=TS):
    input_source = "einp inp cm vd 0 0.5\neinn inn cm vd 0 -0.5"
    if input_sigma:
        input_source = (f"vknown vd vn dc 0 trrandom(2 {TS:g} {TS / 3:g} {input_sigma:.6g} 0)\n"
                        "einp inp cm vn 0 0.5\neinn inn cm vn 0 -0.5")
    stop = len(sequence) * PERIOD
    return "\n".join([
        "* probability of one, sign-off clock",
        header(corner, netlist).rstrip(),
        f".include {Path(include).resolve()}",
        "vdd vdd 0 {vdd}", "vss vss 0 0",
        "vclk clk 0 pulse({vdd} 0 0.2n 50p 50p 4n 14n)",
        "xdut clk inp inn q qb vdd vss comparator",
        f"vcm cm 0 {cm:g}",
        f"vlevel vd 0 {levels_pwl(sequence)}",
        input_source,
        noise_lines.rstrip(),
        f".option seed={seed}",
        ".control", "set num_threads=1", "save v(q)",
        f"tran {PERIOD:g} {stop:g} 0 {tmax:g}",
        "linearize v(q)", "wrdata decisions v(q)", ".endc", ".end",
    ]) + "\n"


def read_decisions(path, count, vdd):
    path = Path(path)
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise CharacteriseError(f"{path} is missing") from None
    samples = {}
    for row in rows:
        if len(row) != 2:
            raise CharacteriseError(f"{path}: expected time and v(q)")
        samples[round(probes.number(row[0], str(path)) / PERIOD)] = probes.number(row[1], str(path))
    decisions = []
    for k in range(1, count + 1):
        if k not in samples:
            raise CharacteriseError(f"{path} holds no sample at the end of cycle {k}")
        decisions.append(1 if samples[k] > vdd / 2 else 0)
    return decisions


def trip_point(corner, netlist, include, cm, folder):
    """Noiseless staircase: the midpoint of the last low and first high decision."""
    low, high, count = STAIRCASE
    sequence = [low + k * (high - low) / (count - 1) for k in range(count)]
    ngspice(folder, cycles_deck(corner, netlist, include, cm, sequence, 1, "", tmax=4 * TS))
    decisions = read_decisions(folder / "decisions", count, corner.vdd)
    if decisions[0] != 0 or decisions[-1] != 1:
        raise CharacteriseError(f"the trip point at {cm:g} V lies outside {low * 1e3:g} to {high * 1e3:g} mV")
    first = decisions.index(1)
    return 0.5 * (sequence[first - 1] + sequence[first])


def held_prediction(density, window):
    """Sigma that the bench's window gives for white input noise held for TS, as trrandom makes it."""
    frequencies = [noise.F_LOW * 10 ** (k / 20) for k in range(141)]
    densities = [density * abs(math.sin(math.pi * f * TS) / (math.pi * f * TS)) for f in frequencies]
    return noise.integrated_sigma(frequencies, densities, window)


def characterise(corner, cm, mode, netlist, include, bench_deck, folder, cycles=CYCLES, jobs=4, seed=1):
    if mode not in MODES:
        raise CharacteriseError(f"mode {mode!r} is not one of {', '.join(MODES)}")
    if jobs < 1 or cycles < LEVELS * jobs:
        raise CharacteriseError(f"{cycles} cycles cannot be shared by {jobs} jobs over {LEVELS} levels")
    folder = Path(folder)
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    point, probe, parts = bench(corner, cm, netlist, bench_deck, folder / "bench")
    fingers = devices(netlist)
    gm = parse_gm(ngspice(folder / "gm", gm_deck(corner, netlist, cm, point, probe, fingers)), fingers)

    expected = parts.total
    input_sigma = 0.0
    report = {"corner": corner.name, "cm": cm, "mode": mode, "gamma": GAMMA, "ts": TS, "gm": gm,
              "bench": {"sigma": parts.total, "preamp": parts.preamp, "reset": parts.reset,
                        "stage": parts.stage, "window": parts.window, "ta": point.ta}}
    if mode == "input":
        # a white input density that the bench's measured window turns into 1 mV
        density = 1e-3 * math.sqrt(2 * parts.window)
        input_sigma = density / math.sqrt(2 * TS)
        expected = 1e-3
        report["input_density"] = density
        report["predicted"] = {"window": held_prediction(density, parts.window), "ta": held_prediction(density, point.ta)}
    elif mode == "stage":
        expected = parts.stage

    trip = trip_point(corner, netlist, include, cm, folder / "trip")
    step = SPACING * expected
    levels = [trip + (k - (LEVELS - 1) / 2) * step for k in range(LEVELS)]
    noise_lines = sources(gm, corner, mode)
    share = cycles // jobs

    def job(index):
        order = random.Random(seed * 1000 + index)
        sequence = [levels[k % LEVELS] for k in range(share)]
        order.shuffle(sequence)
        run = folder / f"job{index}"
        ngspice(run, cycles_deck(corner, netlist, include, cm, sequence, seed * 1000 + index, noise_lines, input_sigma))
        return list(zip(sequence, read_decisions(run / "decisions", share, corner.vdd)))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(job, range(jobs)))
    decisions = [pair for result in results for pair in result]
    counts = probit.tally(decisions)
    fit = probit.fit(*counts)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    report.update({
        "trip": trip, "cycles": len(decisions), "jobs": jobs, "seed": seed,
        "tally": {"levels": counts[0], "ones": counts[1], "trials": counts[2]},
        "fit": asdict(fit),
        "cpu_s": (used.ru_utime - start.ru_utime) + (used.ru_stime - start.ru_stime),
    })
    (folder / "report.json").write_text(json.dumps(report, indent=2) + "\n")
    return report


def point_argument(text):
    try:
        corner, mode, cm = text.split(":")
        return corner, mode, float(cm)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER:MODE:CM") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="characterise",
                                     description="probability-of-one transient noise of the extracted comparator")
    parser.add_argument("points", nargs="+", type=point_argument, help="CORNER:MODE:CM, mode one of " + ", ".join(MODES))
    parser.add_argument("--config", default="signoff/sar7.toml")
    parser.add_argument("--netlist", default="build/extracted/comparator.spice")
    parser.add_argument("--include", default="benches/comparator_noise.inc")
    parser.add_argument("--bench", default="benches/noise.sp")
    parser.add_argument("--out", default="build/characterise")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)
    try:
        table = corners(arguments.config)
        for name, mode, cm in arguments.points:
            if name not in table:
                raise CharacteriseError(f"{arguments.config} has no corner {name}")
            folder = Path(arguments.out) / f"{name}_{mode}_{cm:g}"
            report = characterise(table[name], cm, mode, arguments.netlist, arguments.include, arguments.bench,
                                  folder, arguments.cycles, arguments.jobs, arguments.seed)
            fit = report["fit"]
            print(f"{name} {cm:g} V {mode}: sigma {fit['sigma'] * 1e3:.3f} mV "
                  f"(95 % {fit['sigma_low'] * 1e3:.3f} to {fit['sigma_high'] * 1e3:.3f}), "
                  f"bench {report['bench']['sigma'] * 1e3:.3f} mV, {report['cycles']} cycles, "
                  f"{report['cpu_s'] / 60:.1f} CPU-minutes, {folder / 'report.json'}", flush=True)
    except (CharacteriseError, noise.NoiseError, probit.FitError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
