import math
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import comparator as cells
from .. import numbers, spice
from ..analysis import noise
from ..equations import comparator, comparator_check

ROOT = Path(__file__).resolve().parent.parent.parent
BENCH = ROOT / "benches" / "noise.sp"
LAYOUT = ROOT / "layout" / "comparator.tcl"
LIMITS = ROOT / "signoff" / "sar7.limits.toml"
PORTS = " ".join(cells.PORTS)
RUNS_PER_CORNER = 2  # the noise bench and the energy deck
CAPACITANCE_FREQUENCY = 1e6


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class CornerResult:
    corner: str
    sigma: float  # V, worst over the bench's common modes
    sigma_cm: float
    decision: float  # s, longest over the common modes
    decisions: dict  # s, per common mode
    energy: float  # J per comparison, from VDD and the clock


@dataclass(frozen=True)
class Simulated:
    """An extracted size table through the noise bench and the energy deck at every corner."""
    folder: Path
    netlist: Path  # the extracted comparator
    wiring: dict  # as comparator.read_wiring gives it
    corners: dict  # name to CornerResult
    runs: int

    @property
    def worst_sigma(self):
        return max(result.sigma for result in self.corners.values())

    @property
    def worst_decision(self):
        return max(result.decision for result in self.corners.values())


# LAYOUT AND EXTRACTION

def draw(sizes_path, limits_path, folder):
    """Draws a size table with the layout generator, as make does, into folder/comparator.gds."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / "comparator.gds"
    gds.unlink(missing_ok=True)
    environment = dict(os.environ, SIZES=str(Path(sizes_path).resolve()), LIMITS=str(Path(limits_path).resolve()),
                       CELL="comparator", GDS=str(gds))
    command = ["magic", "-dnull", "-noconsole", "-rcfile",
               str(Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"), str(LAYOUT)]
    try:
        result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("magic is not on PATH") from None
    (folder / "magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not gds.is_file() or gds.stat().st_size == 0:
        raise SimulationError(f"the layout generator failed, see {folder / 'magic.log'}")
    return gds


def extract(gds, schematic, folder):
    """Magic's extraction of the drawn table through signoff extract, matched to its schematic."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "extract.toml"
    config.write_text("\n".join([
        f'include = "{LIMITS.relative_to(ROOT).as_posix()}"',
        "",
        "[library]",
        'cells = ["comparator"]',
        f'layout = "{Path(gds).resolve().as_posix()}"',
        f'schematic = "{Path(schematic).resolve().as_posix()}"',
        "",
        "[[cell]]",
        'name = "comparator"',
        f'ports = "{PORTS}"',
    ]) + "\n")
    command = ["signoff", "extract", str(config), "comparator", "--out", str(folder / "signoff"),
               "--to", str(folder / "extracted")]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("signoff is not on PATH") from None
    (folder / "extract.log").write_text(result.stdout + result.stderr)
    netlist = folder / "extracted" / "comparator.spice"
    if result.returncode != 0 or not netlist.is_file():
        raise SimulationError(f"signoff extract failed, see {folder / 'extract.log'}")
    return netlist


# BENCHES

def _corner(corner, netlist, folder):
    noise_folder = folder / corner.name / "noise"
    spice.run(BENCH.read_text(), corner, netlist, noise_folder)
    figures = noise.analyse(noise_folder, corner.temp)
    points = noise.parse_points((noise_folder / "run.log").read_text())
    log = spice.run(comparator_check.energy_deck(), corner, netlist, folder / corner.name / "energy")
    supply, clock = comparator_check.parse_energy(log)
    return CornerResult(corner.name, figures["sigma_mv"] * 1e-3, figures["sigma_cm_v"], figures["decision_ns"] * 1e-9,
                        {point.cm: point.tdec for point in points}, supply + clock)


def run_benches(netlist, corners, folder, jobs):
    """The noise bench and the energy deck at every corner, at most jobs ngspice processes at once."""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {corner.name: pool.submit(_corner, corner, netlist, folder) for corner in corners}
        results, failures = {}, []
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except (spice.SpiceError, noise.NoiseError, comparator_check.CheckError) as error:
                failures.append(f"{name}: {error}")
    if failures:
        raise SimulationError("; ".join(failures))
    return results


def run_table(sizes, folder, corners, jobs, limits_path=cells.LIMITS, origin=None):
    """Writes, draws, extracts and simulates one size table in its own folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sizes_path = folder / "comparator.sizes"
    sizes_path.write_text(cells.table_text(sizes, origin))
    schematic = folder / "comparator.spice"
    try:
        cells.write_netlist(sizes_path, schematic, "comparator", limits_path)
    except cells.SizeError as error:
        raise SimulationError(str(error)) from None
    gds = draw(sizes_path, limits_path, folder / "layout")
    netlist = extract(gds, schematic, folder / "extraction")
    try:
        wiring = comparator.read_wiring(netlist.read_text(), str(netlist))
    except comparator.ComparatorError as error:
        raise SimulationError(str(error)) from None
    results = run_benches(netlist, corners, folder / "benches", jobs)
    return Simulated(folder, netlist, wiring, results, RUNS_PER_CORNER * len(results))


# INPUT CAPACITANCE

def capacitance_deck(cm, vmid=None):
    """The gate current of one side under a differential AC input, with CLK low, or with CLK high
    and both Di nodes held at vmid."""
    lines = [
        "* input capacitance of the comparator per side",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"vclk clk 0 {'0' if vmid is None else '{vdd}'}",
        "xdut clk inp inn q qb vdd vss comparator",
        f"vcm cm 0 {cm:g}",
        "vdiff vd 0 dc 0 ac 1",
        "einp inp cm vd 0 0.5",
        "einn inn cm vd 0 -0.5",
    ]
    if vmid is not None:
        lines += [f"vdp xdut.dip 0 {vmid:.6g}", f"vdn xdut.din 0 {vmid:.6g}"]
    lines += [
        ".control",
        "set num_threads=1",
        "op",
        # a vector belongs to the plot of its analysis, so the tail voltage is kept in a variable
        "set tail_v = $&v(xdut.tail)",
        f"ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}",
        f"let cin = -imag(i(einp))/(2*pi*{CAPACITANCE_FREQUENCY:g}*0.5)",
        "echo input_capacitance tail $tail_v cin $&cin",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_capacitance(log_text):
    """Common source (V) and the capacitance of one side (F)."""
    for number, line in enumerate(log_text.splitlines(), 1):
        if line.startswith("input_capacitance"):
            words = line.split()
            if len(words) != 5 or tuple(words[1::2]) != ("tail", "cin"):
                raise SimulationError(f"run.log:{number}: expected tail and cin: {line.strip()}")
            try:
                tail, value = float(words[2]), float(words[4])
            except ValueError:
                raise SimulationError(f"run.log:{number}: a field is not a number: {line.strip()}") from None
            if not (math.isfinite(tail) and math.isfinite(value)) or value <= 0:
                raise SimulationError(f"run.log:{number}: the capacitance must be positive: {line.strip()}")
            return tail, value
    raise SimulationError("run.log holds no input_capacitance line")


def input_wiring(netlist_text, source="netlist"):
    """Extracted wiring on INP as a differential input sees it, the INP to INN part counted twice."""
    total = 0.0
    for number, line in enumerate(netlist_text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc" or "INP" not in fields[1:3]:
            continue
        if len(fields) != 4:
            raise SimulationError(f"{source}:{number}: expected a capacitor with two nets and a value")
        value = numbers.finite(fields[3], f"{source}:{number}", SimulationError)
        if value < 0:
            raise SimulationError(f"{source}:{number}: {fields[3]!r} is not a capacitance")
        total += 2 * value if "INN" in fields[1:3] else value
    if total <= 0:
        raise SimulationError(f"{source} holds no wiring on INP")
    return total


def input_capacitance(netlist, corner, cm, vmid, folder):
    """Both phases of one side's input capacitance from ngspice (F), with CLK low and while evaluating."""
    folder = Path(folder)
    tracking = parse_capacitance(spice.run(capacitance_deck(cm), corner, netlist, folder / "tracking"))
    evaluating = parse_capacitance(spice.run(capacitance_deck(cm, vmid), corner, netlist, folder / "evaluating"))
    return tracking, evaluating
