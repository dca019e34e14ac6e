import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import spice
from ..equations.compare import CompareError, Comparison, listed_keys, pending_rows, problems, table
from . import plan as planner
from .floorplan import SHIELD, TOP, bit_net
from .netlist import cell_name, ports

VREF = 1.8
PROBE = 1e6  # Hz, for the total top-plate capacitance
SUBSTRATE = ("untied_substrate", "VSUBS", "0")
WEIGHT_TOLERANCE = 0.03  # a swapped neighbour is off by a factor of 2
GAIN_TOLERANCE = 0.02  # the gain's parasitic part is 12 %, half of it wrong moves the gain by 6 %


class ProofError(Exception):
    pass


@dataclass(frozen=True)
class Extracted:
    ports: list
    lines: list  # devices and capacitors, flat, the substrate on node 0
    nodes: set  # inner nets that need a DC path
    top_fixed: float  # wiring capacitance from the top plate to the shield and the substrate (F)


def _value(text, where):
    scale = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}
    found = re.fullmatch(r"([-+0-9.eE]+)([afpn]?)", text)
    if not found:
        raise ProofError(f"{where}: {text!r} is not a capacitance")
    value = float(found.group(1)) * scale.get(found.group(2), 1.0)
    if not math.isfinite(value) or value < 0:
        raise ProofError(f"{where}: {text!r} is not a capacitance")
    return value


def read_extracted(text, bits, source="extracted netlist"):
    name = cell_name(bits)
    header = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    if not header:
        raise ProofError(f"{source} holds no subcircuit {name}")
    found_ports = header.group(1).split()
    if found_ports != ports(bits):
        raise ProofError(f"{source}: ports {' '.join(found_ports)} differ from {' '.join(ports(bits))}")
    body = text[header.end():]
    end = re.search(rf"^\.ends\b", body, re.M | re.I)
    if not end:
        raise ProofError(f"{source}: {name} has no .ends")
    lines, nodes = [], set()
    top_fixed = 0.0
    devices = 0
    for number, line in enumerate(body[:end.start()].splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        where = f"{source}, line {number} of {name}"
        if fields[0][0] in "Xx":
            if len(fields) < 4 or not fields[3].startswith("sky130_fd_pr__cap_mim_m3_1"):
                raise ProofError(f"{where}: not a MIM unit: {line}")
            devices += 1
            terminals = [("0" if node in SUBSTRATE else node) for node in fields[1:3]]
            lines.append(" ".join([fields[0]] + terminals + fields[3:]))
        elif fields[0][0] in "Cc":
            if len(fields) != 4:
                raise ProofError(f"{where}: expected a capacitor with two nodes and a value: {line}")
            value = _value(fields[3], where)
            terminals = [("0" if node in SUBSTRATE else node) for node in fields[1:3]]
            if TOP in terminals and ({SHIELD, "0"} & set(terminals)):
                top_fixed += value
            lines.append(" ".join([fields[0]] + terminals + [f"{value:.6g}"]))
        elif fields[0][0] in "Rr" and len(fields) == 4 and {fields[1], fields[2]} <= set(SUBSTRATE):
            continue  # the substrate's tie to ground
        else:
            raise ProofError(f"{where}: unread line: {line}")
        nodes.update(node for node in terminals if node not in found_ports and node != "0")
    if not devices:
        raise ProofError(f"{source}: {name} has no MIM unit")
    return Extracted(found_ports, lines, nodes, top_fixed)


# BENCH

def netlist_file(extracted):
    """The flat array with its ports driven as the bench needs: one deck body for ngspice."""
    lines = ["* extracted array, flat, substrate grounded"] + extracted.lines
    lines.append(f"cload {TOP} 0 {planner.EXTERNAL_LOAD:g}")
    for node in sorted(extracted.nodes | {TOP}):
        lines.append(f"rdc_{node} {node} 0 1e15")
    return "\n".join(lines) + "\n"


def deck(bits, top_fixed):
    """Steps each bottom plate in turn from 0 to VREF, B0 first, and probes the top plate's total capacitance.

    The fixed wiring capacitance read from the netlist is echoed into the log, so the log alone holds the result.
    """
    lines = [f"* top-plate weights of the extracted {cell_name(bits)}", f"vshield {SHIELD} 0 dc 0"]
    for bit in range(bits - 1):
        lines.append(f"vb{bit} {bit_net(bit)} 0 pwl(0 0 {bit + 1}n 0 {bit + 1}.01n {VREF:g})")
    lines.append(f"iprobe 0 {TOP} dc 0 ac 1")
    lines += [".control", "set num_threads=1", f"tran 10p {bits}n 0 10p uic"]
    for step in range(bits):
        lines += [f"meas tran v{step} find v({TOP}) at={step + 0.5}n", f"echo top_level {step} $&v{step}"]
    lines += [f"ac lin 1 {PROBE:g} {PROBE:g}", f"let total = 1/(2*pi*{PROBE:g}*abs(v({TOP})))",
              "echo top_total 0 $&total", f"echo top_fixed 0 {top_fixed:.6g}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _records(log_text, key, count):
    values = []
    for number, line in enumerate(log_text.splitlines(), 1):
        if not line.startswith(key + " "):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise ProofError(f"run.log:{number}: expected {key}, an index and a value: {line.strip()}")
        try:
            value = float(fields[2])
        except ValueError:
            raise ProofError(f"run.log:{number}: {fields[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise ProofError(f"run.log:{number}: {fields[2]!r} is not finite")
        values.append(value)
    if len(values) != count:
        raise ProofError(f"run.log holds {len(values)} {key} lines, not {count}")
    return values


@dataclass(frozen=True)
class Measurement:
    weights: tuple  # B0 first
    total: float  # top-plate capacitance with the external load (F)
    gain: float


def measurement(log_text, bits):
    levels = _records(log_text, "top_level", bits)
    total = _records(log_text, "top_total", 1)[0]
    top_fixed = _records(log_text, "top_fixed", 1)[0]
    if total <= 0 or top_fixed < 0:
        raise ProofError("the top plate's total capacitance must be positive and its wiring not negative")
    weights = tuple((high - low) / VREF for low, high in zip(levels, levels[1:]))
    fixed = planner.EXTERNAL_LOAD + top_fixed
    if fixed >= total:
        raise ProofError("the fixed capacitance is not below the top plate's total")
    return Measurement(weights, total, 1 - fixed / total)


def comparisons(chosen, measured, corner="tt"):
    name = cell_name(chosen.bits)
    found = [Comparison("dac", name, corner, "gain", chosen.gain, measured.gain, GAIN_TOLERANCE)]
    for bit, (predicted, simulated) in enumerate(zip(chosen.weights, measured.weights)):
        found.append(Comparison("dac", name, corner, f"B{bit}", predicted, simulated, WEIGHT_TOLERANCE))
    return found


def run(bits, extracted_path, folder, corner="tt"):
    extracted_path = Path(extracted_path)
    try:
        text = extracted_path.read_text()
    except FileNotFoundError:
        raise ProofError(f"{extracted_path} is missing") from None
    extracted = read_extracted(text, bits, str(extracted_path))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    flat = folder / "array.spice"
    flat.write_text(netlist_file(extracted))
    log = spice.run(deck(bits, extracted.top_fixed), spice.corner(corner), flat, folder)
    return measurement(log, bits)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m segment_sizer.dac.proof")
    parser.add_argument("--bits", type=int, action="append", required=True)
    parser.add_argument("--extracted", default="build/extracted", help="folder of signoff extract's netlists")
    parser.add_argument("--folder", default="build/dac/proof")
    parser.add_argument("--pending", help="the open rows, such as signoff/pending; a listed miss does not fail")
    arguments = parser.parse_args(argv)
    found = []
    try:
        listed = listed_keys(arguments.pending) if arguments.pending else None
        for bits in arguments.bits:
            chosen = planner.plan(bits)
            name = cell_name(bits)
            measured = run(bits, Path(arguments.extracted) / f"{name}.spice", Path(arguments.folder) / name)
            found += comparisons(chosen, measured)
    except (planner.PlanError, ProofError, spice.SpiceError, CompareError) as error:
        print(f"dac proof: {error}", file=sys.stderr)
        return 1
    text = table(found)
    for row in pending_rows(found):
        text += f"missed = {row}\n"
    Path(arguments.folder, "table.md").write_text(text)
    print(text, end="")
    trouble = problems(found, listed)
    for problem in trouble:
        print(f"dac proof: {problem}", file=sys.stderr)
    return 3 if trouble else 0


if __name__ == "__main__":
    sys.exit(main())
