from pathlib import Path

from . import kit


def on_grid(value):
    steps = value / kit.GRID
    return abs(steps - round(steps)) < 1e-6


def rows(text, source, columns, groups, error):
    """The lines of a table with one row a group, as (where, fields), comments and blank lines left out."""
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        where = f"{source}:{number}"
        fields = line.split()
        if len(fields) != len(columns):
            raise error(f"{where}: expected {', '.join(columns[:-1])} and {columns[-1]}, got {len(fields)} fields")
        if fields[0] not in groups:
            raise error(f"{where}: unknown group {fields[0]!r}")
        yield where, fields


def check_groups(found, groups, source, error):
    missing = [group for group in groups if group not in found]
    if missing:
        raise error(f"{source}: missing groups {', '.join(missing)}")


def text_of(path, error, what=""):
    """A table file's text, or the given error when it is missing."""
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise error(f"{what}{path} is missing") from None
