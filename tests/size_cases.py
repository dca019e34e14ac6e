from pathlib import Path

CASES = Path(__file__).parent / "cases" / "sizes"

# table, words of the error that both the netlister and the layout generator give
BAD_TABLES = [
    ("narrow", "outside"),
    ("wide", "outside"),
    ("short_channel", "outside"),
    ("long_channel", "outside"),
    ("off_grid", "grid"),
    ("missing_group", "missing groups latch_n"),
    ("short_line", "expected group"),
    ("garbled_number", "not a number"),
    ("wrong_device", "must be an nfet"),
    ("zero_fingers", "finger count"),
    ("fraction_fingers", "finger count"),
    ("twice", "given twice"),
    ("unknown_group", "unknown group"),
    ("fingered_pulldown", "places it as one"),
    ("absent", "missing"),
]
