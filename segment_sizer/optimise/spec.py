import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import comparator as cells

FIELDS = ("w", "l", "nf")
SECTIONS = {
    "noise": ("limit_mv", "margin", "aim", "common_modes_v"),
    "decision": ("limit_ns", "margin", "aim"),
    "energy": ("corner", "common_mode_v"),
    "variables": None,  # group = list of fields
    "fingers": None,  # group = step of the finger count
    "count": ("model", "ngspice"),
}


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Spec:
    noise_limit: float  # V
    noise_margin: tuple  # least and most, as fractions of the limit
    noise_aim: float
    common_modes: tuple  # V
    decision_limit: float  # s
    decision_margin: float
    decision_aim: float
    energy_corner: str
    energy_cm: float
    variables: dict  # group to the fields that vary
    fingers: dict  # group to the step of its finger count
    model_count: int  # fast-model evaluations of a size table
    ngspice_count: int  # ngspice runs, every bench at every corner counted
    source: str = "spec"

    @property
    def noise_accept(self):
        """Highest noise that a simulated table may show."""
        return self.noise_limit * (1 - self.noise_margin[0])

    @property
    def noise_floor(self):
        """Below this the table carries more margin than we size to."""
        return self.noise_limit * (1 - self.noise_margin[1])

    @property
    def noise_target(self):
        return self.noise_limit * (1 - self.noise_aim)

    @property
    def decision_accept(self):
        return self.decision_limit * (1 - self.decision_margin)

    @property
    def decision_target(self):
        return self.decision_limit * (1 - self.decision_aim)


def _number(value, where, low=None, high=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where} must be a number, not {value!r}")
    if (low is not None and value <= low) or (high is not None and value >= high):
        bounds = " and ".join(text for text in (f"above {low:g}" if low is not None else "",
                                                 f"below {high:g}" if high is not None else "") if text)
        raise SpecError(f"{where} = {value:g} must lie {bounds}")
    return float(value)


def _count(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SpecError(f"{where} must be a whole number of at least 1, not {value!r}")
    return value


def _section(table, name, source):
    if name not in table:
        raise SpecError(f"{source} has no [{name}] section")
    section = table[name]
    if not isinstance(section, dict):
        raise SpecError(f"{source}: {name} must be a section")
    keys = SECTIONS[name]
    if keys is not None:
        unknown = [key for key in section if key not in keys]
        if unknown:
            raise SpecError(f"{source}: unknown key {unknown[0]!r} in [{name}]")
        missing = [key for key in keys if key not in section]
        if missing:
            raise SpecError(f"{source}: [{name}] lacks {missing[0]!r}")
    return section


def _noise_margins(section, source):
    margin = section["margin"]
    if not isinstance(margin, list) or len(margin) != 2:
        raise SpecError(f"{source}: noise.margin must be a list of the least and the most margin")
    low, high = (_number(value, f"{source}: noise.margin", 0, 1) for value in margin)
    if not low < high:
        raise SpecError(f"{source}: noise.margin must rise from the least to the most")
    aim = _number(section["aim"], f"{source}: noise.aim", 0, 1)
    if not low <= aim <= high:
        raise SpecError(f"{source}: noise.aim = {aim:g} must lie within the margin")
    return (low, high), aim


def _decision_margins(section, source):
    margin = _number(section["margin"], f"{source}: decision.margin", None, 1)
    if margin < 0:
        raise SpecError(f"{source}: decision.margin must not be negative")
    aim = _number(section["aim"], f"{source}: decision.aim", None, 1)
    if aim < margin:
        raise SpecError(f"{source}: decision.aim = {aim:g} must be at least its margin")
    return margin, aim


def parse(text, corners, source="spec"):
    """A spec from its TOML text, checked against the corner names of the specification."""
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{source}: {error}") from None
    unknown = [name for name in table if name not in SECTIONS]
    if unknown:
        raise SpecError(f"{source}: unknown section [{unknown[0]}]")

    noise = _section(table, "noise", source)
    limit = _number(noise["limit_mv"], f"{source}: noise.limit_mv", 0) * 1e-3
    noise_margin, noise_aim = _noise_margins(noise, source)
    modes = noise["common_modes_v"]
    if not isinstance(modes, list) or not modes:
        raise SpecError(f"{source}: noise.common_modes_v must be a list of common modes")
    modes = tuple(_number(value, f"{source}: noise.common_modes_v", 0) for value in modes)
    if list(modes) != sorted(set(modes)):
        raise SpecError(f"{source}: noise.common_modes_v must rise, each once")

    decision = _section(table, "decision", source)
    decision_limit = _number(decision["limit_ns"], f"{source}: decision.limit_ns", 0) * 1e-9
    decision_margin, decision_aim = _decision_margins(decision, source)

    energy = _section(table, "energy", source)
    if energy["corner"] not in corners:
        raise SpecError(f"{source}: energy.corner {energy['corner']!r} is not a corner of the specification")
    energy_cm = _number(energy["common_mode_v"], f"{source}: energy.common_mode_v", 0)

    variables = {}
    for group, fields in _section(table, "variables", source).items():
        if group not in cells.GROUPS:
            raise SpecError(f"{source}: unknown group {group!r} in [variables]")
        if not isinstance(fields, list) or not fields or any(field not in FIELDS for field in fields):
            raise SpecError(f"{source}: variables.{group} must list some of {', '.join(FIELDS)}")
        variables[group] = tuple(dict.fromkeys(fields))
    if not variables:
        raise SpecError(f"{source}: [variables] names no group")

    fingers = {}
    for group, step in _section(table, "fingers", source).items():
        if group not in cells.GROUPS:
            raise SpecError(f"{source}: unknown group {group!r} in [fingers]")
        fingers[group] = _count(step, f"{source}: fingers.{group}")

    count = _section(table, "count", source)
    return Spec(limit, noise_margin, noise_aim, modes, decision_limit, decision_margin, decision_aim,
                energy["corner"], energy_cm, variables, fingers, _count(count["model"], f"{source}: count.model"),
                _count(count["ngspice"], f"{source}: count.ngspice"), source)


def read(path, corners):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SpecError(f"spec file {path} is missing") from None
    except (IsADirectoryError, UnicodeDecodeError) as error:
        raise SpecError(f"spec file {path} cannot be read: {error}") from None
    return parse(text, corners, str(path))
