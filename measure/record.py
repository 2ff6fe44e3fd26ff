# ---------------------------------------------------------------------------
# record.py : reading and checking simulation records
# ---------------------------------------------------------------------------
import numpy as np


class RecordError(ValueError):
    """A record that is missing, empty or garbled."""


def as_samples(values, name="record", minimum=2):
    """A finite 1-D float array of at least `minimum` samples."""
    try:
        samples = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise RecordError(f"{name}: not numeric ({error})") from None
    if samples.ndim != 1:
        raise RecordError(f"{name}: expected one column, got shape {samples.shape}")
    if samples.size < minimum:
        raise RecordError(f"{name}: {samples.size} samples, at least {minimum} needed")
    if not np.all(np.isfinite(samples)):
        raise RecordError(f"{name}: holds NaN or infinite values")
    return samples


def read_columns(path, columns):
    """Columns of a whitespace table written by ngspice's wrdata.

    Every line must hold exactly `columns` numbers; a short, long or
    unparsable line is an error, never skipped.
    """
    rows = []
    try:
        handle = open(path)
    except OSError as error:
        raise RecordError(f"{path}: cannot be read ({error.strerror})") from None
    with handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise RecordError(f"{path}:{number}: {len(fields)} fields, {columns} expected")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise RecordError(f"{path}:{number}: not a number: {line.strip()}") from None
    if not rows:
        raise RecordError(f"{path}: empty")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: holds NaN or infinite values")
    return table.T


def worst(values, key=abs):
    """The value whose `key` is largest; the first one on a tie."""
    values = list(values)
    if not values:
        raise RecordError("no values to pick the worst from")
    return max(values, key=key)
