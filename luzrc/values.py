# ==============================================================================
# values.py     one row's value from a signoff values.csv
# ==============================================================================
"""python -m luzrc.values VALUES_CSV ROW LABEL [MIN]

Prints LABEL and the row's value, and exits 1 when the row has no value or,
with MIN, when the value is below it."""

import csv
import sys
from pathlib import Path


def row_value(path, row):
    """The first value printed for ROW, or None when the run left none."""
    path = Path(path)
    if not path.is_file():
        return None
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            if entry.get("row") == row and entry.get("value"):
                return float(entry["value"])
    return None


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit(__doc__)
    path, row, label = argv[:3]
    value = row_value(path, row)
    print(f"{label}: {'not measured' if value is None else f'{value:g}'}")
    if value is None:
        return 1
    return 1 if len(argv) == 4 and value < float(argv[3]) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
