import math


def finite(text, where, error):
    """A finite number read from text, or the given error naming where it was read."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise error(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise error(f"{where}: {text!r} is not finite")
    return value


def records(log_text, key, count, error, source="run.log"):
    """The values of the COUNT lines 'KEY index value' of a log, or the given error."""
    values = []
    for number, line in enumerate(log_text.splitlines(), 1):
        if not line.startswith(key + " "):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise error(f"{source}:{number}: expected {key}, an index and a value: {line.strip()}")
        values.append(finite(fields[2], f"{source}:{number}", error))
    if len(values) != count:
        raise error(f"{source} holds {len(values)} {key} lines, not {count}")
    return values
