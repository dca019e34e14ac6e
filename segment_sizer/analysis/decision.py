import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import spice

BENCH = Path(__file__).resolve().parent.parent.parent / "benches" / "decision.sp"
STEP_FIELDS = ("vdd", "ta", "vtrip", "split", "imbalance", "latch_half", "chain", "decision")
LATCH_FIELDS = ("resistance", "fcut", "vmeta")
TOLERANCE = 0.25  # relative, a factor of 2 either way lies far outside


class DecisionError(Exception):
    pass


@dataclass(frozen=True)
class Step:
    vdd: float
    ta: float
    vtrip: float
    split: float
    imbalance: float  # latch output split at Ta
    latch_half: float
    chain: float
    decision: float


@dataclass(frozen=True)
class Latch:
    resistance: float  # 1/gm of the released latch, differential
    fcut: float
    vmeta: float

    @property
    def tau(self):
        return 1 / (2 * math.pi * self.fcut)

    @property
    def gm(self):
        return 1 / self.resistance

    @property
    def capacitance(self):
        return self.tau * self.gm


def _value(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DecisionError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DecisionError(f"{where}: {text!r} is not finite")
    return value


def _record(log_text, key, fields):
    found = None
    for number, line in enumerate(log_text.splitlines(), 1):
        if not line.startswith(key + " "):
            continue
        where = f"run.log:{number}"
        if found is not None:
            raise DecisionError(f"{where}: a second {key} line")
        words = line.split()[1:]
        if tuple(words[0::2]) != fields or len(words) != 2 * len(fields):
            raise DecisionError(f"{where}: expected the fields {' '.join(fields)}: {line.strip()}")
        found = [_value(text, where) for text in words[1::2]]
    if found is None:
        raise DecisionError(f"run.log holds no {key} line")
    return found


def parse(log_text):
    step = Step(*_record(log_text, "decision_step", STEP_FIELDS))
    latch = Latch(*_record(log_text, "decision_latch", LATCH_FIELDS))
    if min(step.vdd, step.ta, step.latch_half, step.chain, step.decision) <= 0:
        raise DecisionError("supply, Ta and the step's times must be positive")
    if not step.ta < step.latch_half < step.decision:
        raise DecisionError("the latch output must reach half the supply after Ta and before Q does")
    if latch.resistance <= 0 or latch.fcut <= 0 or step.imbalance == 0:
        raise DecisionError("the latch resistance, its cut-off and the latch split at Ta must be nonzero")
    return step, latch


def regeneration(step, latch):
    """tau ln(VDD/2 over the latch's starting imbalance), zero once the split is already that large."""
    return latch.tau * max(0.0, math.log(step.vdd / 2 / abs(step.imbalance)))


def hand_latch(step, latch):
    return step.ta + regeneration(step, latch)


def hand_decision(step, latch):
    """Ta, the regeneration to VDD/2 and the output inverter and set-reset latch delay."""
    return hand_latch(step, latch) + step.chain


def within(measured, hand, tolerance=TOLERANCE):
    if hand <= 0 or measured <= 0:
        raise DecisionError("times must be positive")
    return abs(measured / hand - 1) <= tolerance


def characterise(corner_name, netlist, folder):
    body = BENCH.read_text()
    log = spice.run(body, spice.corner(corner_name), netlist, folder)
    step, latch = parse(log)
    lines = [
        f"corner = {corner_name}",
        f"ta_ns = {step.ta * 1e9:.4g}",
        f"tau_ps = {latch.tau * 1e12:.4g}",
        f"latch_gm_us = {latch.gm * 1e6:.4g}",
        f"latch_c_ff = {latch.capacitance * 1e15:.4g}",
        f"imbalance_mv = {abs(step.imbalance) * 1e3:.4g}",
        f"regeneration_ns = {regeneration(step, latch) * 1e9:.4g}",
        f"hand_latch_ns = {hand_latch(step, latch) * 1e9:.4g}",
        f"latch_half_ns = {step.latch_half * 1e9:.4g}",
        f"chain_ns = {step.chain * 1e9:.4g}",
        f"hand_decision_ns = {hand_decision(step, latch) * 1e9:.4g}",
        f"decision_ns = {step.decision * 1e9:.4g}",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m segment_sizer.analysis.decision")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", default="build/extracted/comparator.spice")
    parser.add_argument("--folder", default="build/characterise/decision_tt")
    arguments = parser.parse_args(argv)
    try:
        text = characterise(arguments.corner, arguments.netlist, arguments.folder)
    except (spice.SpiceError, DecisionError) as error:
        print(f"decision: {error}", file=sys.stderr)
        return 1
    Path(arguments.folder, "figures.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
