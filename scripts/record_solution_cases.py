"""Record the false-solution test cases from a run folder of the iq or the function_2cell bench.

    python3 scripts/record_solution_cases.py RUN_FOLDER
    python3 scripts/record_solution_cases.py --two-cell RUN_FOLDER

RUN_FOLDER is one corner's folder of `signoff sim signoff/ascul.toml iq`
(it holds run.sp). The deck is run twice, as it is and with a 2 kohm load
planted on VBAT. With --two-cell it is a folder of `signoff sim
signoff/ascul.toml function_2cell` (it holds edges_tap_low.sp, the triangle
with the tap 0.2 V below half of SENSE). That deck is run at code 31, where
TOP rises about 0.5 V above the tap, as it is and with OUT planted 0.5 V
above SENSE. Each waveform is cut to about 150 rows in tests/cases/.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
ROWS = 150

# deliberate faults in the recorded decks only
PLANTED = "RPLANTED VBAT 0 2k\n"
PLANTED_2CELL = "BPLANT PLANTED 0 V=v(sense)+0.5\nRPLANT PLANTED OUT 1\n"
DECK_2CELL = "edges_tap_low.sp"


def record(folder, name, deck_text, peak_of):
    """Run the deck and keep about ROWS rows, and every row near the peak of peak_of(table)."""
    deck = folder / f"{name}.sp"
    deck.write_text(re.sub(r"wrdata \S+", f"wrdata {name}.txt", deck_text, count=1))
    subprocess.run(["ngspice", "-b", deck.name], cwd=folder, check=True, capture_output=True)
    table = np.loadtxt(folder / f"{name}.txt")
    keep = set(np.linspace(0, len(table) - 1, ROWS).astype(int))
    peak = int(np.argmax(peak_of(table)))
    keep.update(range(max(peak - 2, 0), min(peak + 3, len(table))))
    rows = table[sorted(keep)]
    np.savetxt(CASES / f"solution_{name}.txt", rows, fmt="%.9e")


def one_cell(folder):
    text = (folder / "run.sp").read_text()
    if "wrdata iq.txt" not in text:
        raise SystemExit(f"{folder}/run.sp is not a run of the iq bench")
    # the largest supply current
    peak = lambda table: np.abs(table[:, 3])  # noqa: E731
    record(folder, "clean", text, peak)
    record(folder, "supply_draw", text.replace("\n.control", "\n" + PLANTED + ".control", 1), peak)


def two_cell(folder):
    text = (folder / DECK_2CELL).read_text()
    if "ascul_uvlo2" not in text or "wrdata" not in text:
        raise SystemExit(f"{folder}/{DECK_2CELL} is not a run of the function_2cell bench")
    text = re.sub(r"(?m)^(RTRIM\d TRIM\d) 0 ", r"\1 VBAT ", text)
    if "RTRIM0 TRIM0 VBAT" not in text:
        raise SystemExit(f"{folder}/{DECK_2CELL} has no TRIM pins to set to code 31")
    # TOP furthest above the tap
    peak = lambda table: table[:, 17] - table[:, 1]  # noqa: E731
    record(folder, "2cell_clean", text, peak)
    record(folder, "2cell_above_sense", text.replace("\n.control", "\n" + PLANTED_2CELL + ".control", 1),
           peak)


def main():
    parser = argparse.ArgumentParser(prog="python3 scripts/record_solution_cases.py")
    parser.add_argument("--two-cell", action="store_true")
    parser.add_argument("folder", type=Path)
    args = parser.parse_args()
    (two_cell if args.two_cell else one_cell)(args.folder.resolve())
    return 0


if __name__ == "__main__":
    sys.exit(main())
