"""Quiescent current: average VBAT current once settled at 3.6 V with the output high."""

import os
import sys
from pathlib import Path

import uvlo
import measure

WINDOW_S = (300e-6, 400e-6)
OUT_HIGH_V = 3.3


def main():
    wave = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "iq.txt", list(uvlo.VECTORS))
    measure.check_solution(wave["time"], wave["vbat"], {node: wave[node] for node in uvlo.NODES},
                           wave["supply"])
    time = wave["time"]
    out_end = measure.value_at(time, wave["out"], WINDOW_S[1])
    print(f"note: output at the end of the run {out_end:.4f} V")
    if out_end < OUT_HIGH_V:
        print("note: the output is not high, so the current is not the specified one")
        uvlo.report("current_ua", None, missing=1000.0)
        return 0
    uvlo.report("current_ua", -measure.average(time, wave["supply"], *WINDOW_S), unit_scale=1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
