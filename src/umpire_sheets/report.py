import csv
from pathlib import Path


def write_rows(path, rows):
    """Rows of dicts as a CSV file, the columns in the first row's order."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return path
