"""Fast edges into the hysteresis band: a trimmed part must stay low at 2.85 V."""

import sys

import numpy as np

import uvlo

BAND_V = 2.85
DIP_V = 1.0
EDGE_S = 1e-6

# From 0 V straight to 2.85 V, and from 2.85 V down to 1 V for 5 us and back
PATHS = {
    "from_zero": [(0, 0), (EDGE_S, BAND_V), (200e-6, BAND_V)],
    "after_dip": [(0, 0), (EDGE_S, BAND_V), (100e-6, BAND_V), (101e-6, DIP_V),
                  (106e-6, DIP_V), (107e-6, BAND_V), (300e-6, BAND_V)],
}


def main():
    code, _ = uvlo.trimmed_code()
    if code is None:
        uvlo.report("out_max_v", None, missing=9.0)
        return 0
    temp = uvlo.temperature()
    highest = 0.0
    for name, points in PATHS.items():
        stimulus = f"VSUP VSUP 0 {uvlo.pwl(points)}\n{uvlo.pins(code)}"
        analysis = f"tran 0.02u {points[-1][0]:.9g} 0 0.2u uic\n@WRDATA@"
        waves = uvlo.run(name, uvlo.deck(f"fast edge {name} at code {code}", stimulus, analysis, temp))
        peak = float(np.max(waves["out"]))
        print(f"note: {name} highest output {peak:.4f} V")
        highest = max(highest, peak)
    uvlo.report("out_max_v", highest)
    return 0


if __name__ == "__main__":
    sys.exit(main())
