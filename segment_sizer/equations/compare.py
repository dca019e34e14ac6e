import math
from dataclasses import dataclass
from pathlib import Path


class CompareError(Exception):
    pass


@dataclass(frozen=True)
class Comparison:
    equation: str
    group: str  # one pending row covers an equation's group at a corner
    corner: str
    item: str
    predicted: float
    simulated: float
    tolerance: float  # relative to the prediction
    unit: str = ""

    def __post_init__(self):
        where = f"{self.equation} {self.group} {self.item} at {self.corner}"
        if not (math.isfinite(self.predicted) and math.isfinite(self.simulated)) or self.predicted == 0:
            raise CompareError(f"{where}: prediction {self.predicted} and ngspice {self.simulated} "
                               "must be finite, the prediction nonzero")
        if self.tolerance <= 0:
            raise CompareError(f"{where}: a tolerance must be positive")

    @property
    def error(self):
        return self.simulated / self.predicted - 1

    @property
    def met(self):
        return abs(self.error) <= self.tolerance

    @property
    def key(self):
        return f"model:{self.equation}:{self.group}:{self.corner}"

    def words(self):
        return (f"{self.item} predicted {self.predicted:.4g}{self.unit}, ngspice {self.simulated:.4g}{self.unit} "
                f"({self.error * 100:+.1f} %, tolerance {self.tolerance * 100:g} %)")


def worst(comparisons):
    """The comparison furthest outside, or least inside, its tolerance."""
    comparisons = list(comparisons)
    if not comparisons:
        raise CompareError("nothing to compare")
    return max(comparisons, key=lambda c: abs(c.error) / c.tolerance)


def pending_rows(comparisons):
    """One row for each equation group and corner with a miss, naming its worst item with both numbers."""
    missed = {}
    for comparison in comparisons:
        if not comparison.met:
            missed.setdefault(comparison.key, []).append(comparison)
    return [f"{key}  {worst(found).words()}" for key, found in missed.items()]


def listed_keys(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CompareError(f"{path} is missing") from None
    return {line.split()[0] for line in text.splitlines() if line.strip()}


def problems(comparisons, listed=None):
    """What fails a check: a miss that is not listed and, given the list, a listed row that now meets."""
    found = []
    rows = pending_rows(comparisons)
    missed = {row.split()[0] for row in rows}
    for row in rows:
        if listed is None or row.split()[0] not in listed:
            found.append(f"missed and not on the pending list: {row}")
    if listed is not None:
        for key in sorted({c.key for c in comparisons}):
            if key in listed and key not in missed:
                found.append(f"{key} is listed but every item met, so the row must go")
    return found


def table(comparisons):
    lines = ["| Equation | Group | Corner | Item | Predicted | ngspice | Error | Tolerance |",
             "|---|---|---|---|---|---|---|---|"]
    for c in comparisons:
        lines.append(f"| {c.equation} | {c.group} | {c.corner} | {c.item} | {c.predicted:.4g}{c.unit} "
                     f"| {c.simulated:.4g}{c.unit} | {c.error * 100:+.2f} % | {c.tolerance * 100:g} % |")
    return "\n".join(lines) + "\n"
