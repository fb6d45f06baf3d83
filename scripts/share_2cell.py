"""Share of mismatch samples whose two-cell untrimmed threshold the two-cell trim reaches, by corner.

    python3 scripts/share_2cell.py FOLDER CORNER...

FOLDER holds one run of `signoff sim signoff/ascul.toml threshold_2cell
--corner CORNER --samples 30` in each FOLDER/CORNER. A sample that gave no
reading is printed as its failing stand-in and counts as out of reach.
"""

import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import trim  # noqa: E402

ROW = "rise_untrimmed_2cell_mismatch"
SAMPLES = 30


def readings(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"no values in {path}")
    with path.open() as stream:
        values = [float(row["value"]) for row in csv.DictReader(stream)
                  if row["row"] == ROW and "sample" in row["where"]]
    if len(values) != SAMPLES:
        raise SystemExit(f"{path} holds {len(values)} samples of {ROW}, not {SAMPLES}")
    return values


def main(argv):
    if len(argv) < 2:
        raise SystemExit(__doc__)
    folder, corners = Path(argv[0]), argv[1:]
    low, high = trim.reading_band(2)
    print(f"| Corner | Least (V) | Greatest (V) | Inside {low:.4f} to {high:.4f} V |")
    print("|---|---|---|---|")
    for corner in corners:
        values = readings(folder / corner)
        inside = sum(low <= value <= high for value in values)
        print(f"| {corner} | {min(values):.4f} | {max(values):.4f} | {inside} of {len(values)} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
