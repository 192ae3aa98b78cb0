# ==============================================================================
# records.py  Reading of simulator and model records
# ==============================================================================

import math
from pathlib import Path


class RecordError(ValueError):
    pass


def read_columns(path, columns=2):
    """Rows of an ngspice wrdata file (time, value, ...), as float tuples."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}")
        if len(values) < columns or any(math.isnan(value) or math.isinf(value) for value in values):
            raise RecordError(f"{path}:{number}: expected {columns} finite columns")
        rows.append(values)

    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two rows")
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise RecordError(f"{path}: time does not increase")
    return rows


def waveform(path, column=1):
    """Time and one value column of a wrdata file."""
    rows = read_columns(path, column + 1)
    return [row[0] for row in rows], [row[column] for row in rows]
