# ============================================================================
# values.py   Reader of signoff's spec/values.csv
# ============================================================================
"""signoff leaves spec/values.csv after each run or sim: one line a printed
value of each row, with the corner, or the corner and mismatch sample, where
it was taken. Its readers in the tool share this one."""

import csv
import math
from pathlib import Path

from figlio import FiglioError

COLUMNS = ("row", "where", "value")


def read_values(path, who, missing):
    """[(row, where, value)] of every line of a values.csv. who opens each
    error line; missing is the message of a missing file. A file without the
    columns, or a value that is not a finite number, fails."""
    path = Path(path)
    if not path.is_file():
        raise FiglioError(f"{who}: {missing}")
    found = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not set(COLUMNS) <= set(reader.fieldnames):
            raise FiglioError(f"{who}: {path} is not signoff's values.csv ({', '.join(COLUMNS)})")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                value = math.nan
            if not math.isfinite(value):
                raise FiglioError(f"{who}: {path}: {record['row']} at {record['where']}: not a number: "
                                  f"{record['value']!r}")
            found.append((record["row"], record["where"] or "", value))
    return found
