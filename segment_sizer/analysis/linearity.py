import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from ..dac.netlist import cell_body, cell_name, ports
from .. import spice

BITS = 7
LEADING = 2  # bits with Vcm-based switching, the rest switch one side from Vref to ground
POINTS_PER_LSB = 64
REFINE = 24  # halvings of a ramp step, to 1e-9 LSB
MARGIN = 1  # LSB of ramp beyond each end of the full scale
LIMIT = 0.5  # LSB
TOP_LOAD = 8e-15  # comparator input pair and sampling switch on each top plate, as in the plan
STEP = 1e-9  # s per bit of the weight transient
SIDES = ("p", "n")


class LinearityError(Exception):
    pass


@dataclass(frozen=True)
class Result:
    dnl: tuple  # codes 1 to 2^N - 2, LSB
    inl: tuple  # transitions 1 to 2^N - 1, LSB
    transitions: tuple  # V, differential
    lsb: float  # end-point LSB (V)
    gain: float  # full-scale gain, 2^(N-1) times the mean B0 weight

    @property
    def dnl_lsb(self):
        return worst(self.dnl)

    @property
    def inl_lsb(self):
        return worst(self.inl)


def worst(values):
    values = list(values)
    if not values:
        raise LinearityError("no value to take the worst of")
    return max(abs(value) for value in values)


def within(value):
    return 1 if value <= LIMIT else 0


# WEIGHT EXTRACTION

def node(side, net):
    return f"{net.lower()}{side}"


def deck(header, netlist, bits=BITS, vref=1.8):
    """Steps every bottom plate of both sides from 0 to vref in turn, B0 first, and echoes each top-plate step."""
    name = cell_name(bits)
    lines = [f"* bit weights of both sides of the extracted {name}",
             f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    # rshunt puts 1e15 ohm on every node, which gives the top plates, the bridge
    # nodes and the series nodes inside the arrays the DC path that they lack.
    lines.append(".option rshunt=1e15")
    for side in SIDES:
        nets = [node(side, net) if net != "SHIELD" else "0" for net in ports(bits)]
        lines.append(f"x{side} {' '.join(nets)} {name}")
        lines.append(f"cload{side} {node(side, 'TOP')} 0 {TOP_LOAD:g}")
        for bit in range(bits - 1):
            start = (bit + 1) * STEP
            lines.append(f"v{side}{bit} {node(side, f'B{bit}')} 0 "
                         f"pwl(0 0 {start:g} 0 {start + STEP / 100:g} {vref:g})")
    lines += [".control", "set num_threads=1", f"tran 10p {bits * STEP:g} 0 10p uic"]
    for level in range(bits):
        at = (level + 0.5) * STEP
        lines += [f"meas tran {side}{level} find v({node(side, 'TOP')}) at={at:g}" for side in SIDES]

    # echo prints six digits, so the steps are taken here rather than from echoed levels
    for bit in range(bits - 1):
        lines += [f"let d{side}{bit} = {side}{bit + 1} - {side}{bit}" for side in SIDES]
        lines.append(f"echo top_step {bit} " + " ".join(f"$&d{side}{bit}" for side in SIDES))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_netlist(path, bits=BITS):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LinearityError(f"netlist {path} is missing") from None
    except OSError as error:
        raise LinearityError(f"netlist {path} cannot be read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise LinearityError(f"netlist {path} is not text") from None
    cell_body(text, bits, f"netlist {path}", LinearityError)


def steps(log_text, bits=BITS):
    """Top-plate step of both sides for each bit, B0 first: [(p, n), ...] (V)."""
    found = {}
    for number, line in enumerate(log_text.splitlines(), 1):
        if not line.startswith("top_step"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise LinearityError(f"log line {number}: expected a bit and two steps: {line.strip()}")
        try:
            bit = int(fields[1])
            values = tuple(float(text) for text in fields[2:])
        except ValueError:
            raise LinearityError(f"log line {number}: unread numbers: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise LinearityError(f"log line {number}: a step is not finite: {line.strip()}")
        if not 0 <= bit < bits - 1:
            raise LinearityError(f"log line {number}: bit {bit} is out of 0 to {bits - 2}")
        if bit in found:
            raise LinearityError(f"log line {number}: bit {bit} is repeated")
        found[bit] = values
    if len(found) != bits - 1:
        raise LinearityError(f"the log holds {len(found)} top_step lines, not {bits - 1}")
    return [found[bit] for bit in range(bits - 1)]


def weights(found, vref=1.8):
    """Top-plate step per bottom-plate volt of each side, B0 first."""
    sides = []
    for index, side in enumerate(SIDES):
        side_weights = tuple(pair[index] / vref for pair in found)
        for bit, weight in enumerate(side_weights):
            if weight <= 0:
                raise LinearityError(f"B{bit} of side {side} moves its top plate by {weight * vref:.4g} V, "
                                     "not up")
        sides.append(side_weights)
    return tuple(sides)


def run_ngspice(deck_text, folder):
    try:
        return spice.run_deck(deck_text, folder, "weights")
    except spice.SpiceError as error:
        raise LinearityError(str(error)) from None


# BEHAVIOURAL SAR LOOP

def convert(difference, sides, vref=1.8, vcm=0.9):
    """Code of one conversion of a differential input (V), with each side's weights B0 first."""
    positive, negative = sides
    bits = len(positive) + 1
    residue = difference
    code = 0
    for step in range(bits):
        decision = residue > 0
        code = code << 1 | decision
        bit = bits - 2 - step
        if bit < 0:
            break
        if step < LEADING:
            # the high side's plate goes from Vcm to ground, the other side's from Vcm to Vref
            if decision:
                residue -= vcm * positive[bit] + (vref - vcm) * negative[bit]
            else:
                residue += (vref - vcm) * positive[bit] + vcm * negative[bit]
        elif decision:
            residue -= vref * positive[bit]
        else:
            residue += vref * negative[bit]
    return code


def ramp(sides, vref=1.8, points_per_lsb=POINTS_PER_LSB):
    """Differential inputs at points_per_lsb per LSB of the full scale that the B0 weights give.

    The ramp runs MARGIN LSB beyond each end of that full scale, and further where a wrong
    bridge puts an end transition outside it (no transition lies beyond the sum of every
    bit's larger step). The points sit half a step off the ideal transitions.
    """
    bits = len(sides[0]) + 1
    lsb = vref * sum(side[0] for side in sides) / len(sides)
    step = lsb / points_per_lsb
    reach = vref * sum(max(pair) for pair in zip(*sides))
    half = max(2 ** (bits - 1) + MARGIN, math.ceil(reach / lsb) + MARGIN)
    count = 2 * half * points_per_lsb
    return [-half * lsb + (index + 0.5) * step for index in range(count)], step


def transitions(inputs, codes, code_of, bits):
    """Input of each transition from code k - 1 to k, k = 1 to 2^N - 1 (V).

    The ramp brackets each transition, and halving the bracket REFINE times places it, so
    that the figures are not rounded to the ramp's step.
    """
    if any(later < earlier for earlier, later in zip(codes, codes[1:])):
        raise LinearityError("the codes fall somewhere along the rising ramp")
    found = []
    index = 0
    for code in range(1, 2 ** bits):
        while index < len(codes) and codes[index] < code:
            index += 1
        if index == 0:
            raise LinearityError(f"the ramp starts above the transition to code {code}")
        if index == len(codes):
            raise LinearityError(f"the ramp ends below the transition to code {code}")
        low, high = inputs[index - 1], inputs[index]
        for _ in range(REFINE):
            middle = (low + high) / 2
            if code_of(middle) >= code:
                high = middle
            else:
                low = middle
        found.append((low + high) / 2)
    return found


def end_point(found):
    """DNL of each inner code and INL at each transition (LSB), against the line through the end transitions."""
    lsb = (found[-1] - found[0]) / (len(found) - 1)
    if not lsb > 0:
        raise LinearityError("the end transitions do not rise")
    dnl = [(later - earlier) / lsb - 1 for earlier, later in zip(found, found[1:])]
    inl = [(value - found[0]) / lsb - index for index, value in enumerate(found)]
    return dnl, inl, lsb


def analyse(sides, vref=1.8, vcm=0.9, points_per_lsb=POINTS_PER_LSB):
    if len(sides) != 2 or len(sides[0]) != len(sides[1]) or len(sides[0]) < LEADING + 1:
        raise LinearityError("two sides with the same count of at least three weights are needed")
    bits = len(sides[0]) + 1
    inputs, _ = ramp(sides, vref, points_per_lsb)
    codes = [convert(value, sides, vref, vcm) for value in inputs]
    found = transitions(inputs, codes, lambda value: convert(value, sides, vref, vcm), bits)
    dnl, inl, lsb = end_point(found)
    gain = 2 ** (bits - 1) * sum(side[0] for side in sides) / len(sides)
    return Result(tuple(dnl), tuple(inl), tuple(found), lsb, gain)


def figures(result):
    return {
        "dnl_lsb": result.dnl_lsb,
        "inl_lsb": result.inl_lsb,
        "dnl_ok": within(result.dnl_lsb),
        "inl_ok": within(result.inl_lsb),
        "gain": result.gain,
    }


def transfer_table(sides, result):
    lines = ["# bit  weight_p  weight_n"]
    lines += [f"B{bit} {p:.6g} {n:.6g}" for bit, (p, n) in enumerate(zip(*sides))]
    lines.append("# code  transition_v  dnl_lsb  inl_lsb")
    for code, value in enumerate(result.transitions, 1):
        dnl = f"{result.dnl[code - 1]:.4f}" if code <= len(result.dnl) else "-"
        lines.append(f"{code} {value:.6g} {dnl} {result.inl[code - 1]:.4f}")
    return "\n".join(lines) + "\n"


# COMMAND

def _level(text, name):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise LinearityError(f"{name} {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise LinearityError(f"{name} {text!r} is not a positive level")
    return value


def measure(header, netlist, folder, vref, vcm):
    header = Path(header)
    if not header.is_file():
        raise LinearityError(f"header {header} is missing")
    check_netlist(netlist)
    log = run_ngspice(deck(header, netlist, BITS, vref), folder)
    sides = weights(steps(log), vref)
    result = analyse(sides, vref, vcm)
    Path(folder, "transfer.txt").write_text(transfer_table(sides, result))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m segment_sizer.analysis.linearity")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vref", default=os.environ.get("SIGNOFF_VREF"))
    parser.add_argument("--vcm", default=os.environ.get("SIGNOFF_VCM"))
    arguments = parser.parse_args(argv)
    try:
        for name in ("header", "netlist", "folder", "vref", "vcm"):
            if getattr(arguments, name) is None:
                raise LinearityError(f"--{name} is not given and its SIGNOFF_ variable is not set")
        vref = _level(arguments.vref, "vref")
        vcm = _level(arguments.vcm, "vcm")
        if vcm >= vref:
            raise LinearityError(f"vcm {vcm:g} V is not below vref {vref:g} V")
        result = measure(arguments.header, arguments.netlist, arguments.folder, vref, vcm)
    except LinearityError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    for name, value in figures(result).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
