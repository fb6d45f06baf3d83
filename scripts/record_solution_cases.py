"""Record the false-solution test cases from a run folder of the iq bench.

    python3 scripts/record_solution_cases.py RUN_FOLDER

RUN_FOLDER is one corner's folder of `signoff sim signoff/ascul.toml iq`
(it holds run.sp). The deck is run twice, as it is and with a 2 kohm load
planted on VBAT, and each waveform is cut to about 150 rows in tests/cases/.
"""

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
ROWS = 150
PLANTED = "RPLANTED VBAT 0 2k\n"


def record(folder, name, deck_text):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text.replace("wrdata iq.txt", f"wrdata {name}.txt"))
    subprocess.run(["ngspice", "-b", deck.name], cwd=folder, check=True, capture_output=True)
    table = np.loadtxt(folder / f"{name}.txt")
    # every row near the largest supply current is kept, so the peak survives
    keep = set(np.linspace(0, len(table) - 1, ROWS).astype(int))
    peak = int(np.argmax(np.abs(table[:, 3])))
    keep.update(range(max(peak - 2, 0), min(peak + 3, len(table))))
    rows = table[sorted(keep)]
    np.savetxt(CASES / f"solution_{name}.txt", rows, fmt="%.9e")


def main():
    folder = Path(sys.argv[1]).resolve()
    text = (folder / "run.sp").read_text()
    if "wrdata iq.txt" not in text:
        raise SystemExit(f"{folder}/run.sp is not a run of the iq bench")
    record(folder, "clean", text)
    record(folder, "supply_draw", text.replace("\n.control", "\n" + PLANTED + ".control", 1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
