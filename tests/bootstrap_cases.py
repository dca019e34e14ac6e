from pathlib import Path

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "bootstrap"
SIZES = ROOT / "cells" / "bootstrap.sizes"

# table, words of the error that both the netlister and the layout generator give
BAD_TABLES = [
    ("missing_group", "missing groups pass"),
    ("short_line", "expected group, device, w, l and nf"),
    ("garbled_number", "'1.1x' is not a number"),
    ("wrong_device", "group 'switch' must be an nfet, not 'pfet'"),
    ("two_fingers", "has '2' fingers; the layout draws exactly 1"),
    ("twice", "group 'switch' is given twice"),
    ("unknown_group", "unknown group 'boost2'"),
    ("off_grid", "must lie on the 0.005 um grid"),
    ("absent", "is missing"),
]

# group, column, value just past a limit, value at the limit, words of the error
PAST_LIMITS = [
    ("switch", 2, "0.415", "0.42", "w = 0.415 um of group 'switch' is outside 0.42 to 4 um"),
    ("switch", 2, "4.005", "4.00", "w = 4.005 um of group 'switch' is outside 0.42 to 4 um"),
    ("ramp", 3, "0.145", "0.15", "l = 0.145 um of group 'ramp' is outside 0.15 to 4 um"),
    ("ramp", 3, "4.005", "4.00", "l = 4.005 um of group 'ramp' is outside 0.15 to 4 um"),
    ("boost", 2, "5.995", "6.00", "w = 5.995 um of the boost capacitor is outside 6 to 20 um"),
    ("boost", 3, "20.005", "20.00", "l = 20.005 um of the boost capacitor is outside 6 to 20 um"),
]


def changed_table(group, column, value, folder):
    """The committed table with one field of one row replaced."""
    lines = []
    for line in SIZES.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == group:
            fields[column] = value
            line = "  ".join(fields)
        lines.append(line)
    path = Path(folder) / f"{group}_{column}_{value}.sizes"
    path.write_text("\n".join(lines) + "\n")
    return path
