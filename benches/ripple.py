"""Ripple immunity of a trimmed part: 200 mV peak to peak at 1 MHz around 2.85 V."""

import sys

import numpy as np

import uvlo
import measure

CENTRE_V = 2.85
AMPLITUDE_V = 0.1
FREQUENCY_HZ = 1e6
CYCLES = 20

# The low state is reached by rising to the centre, the high state by going
# above the rising threshold first and coming back down.
PATHS = {
    "from_low": [(0, 0), (30e-6, CENTRE_V), (80e-6, CENTRE_V)],
    "from_high": [(0, 0), (100e-6, 3.6), (130e-6, 3.6), (150e-6, CENTRE_V), (200e-6, CENTRE_V)],
}


def toggles(name, points, code, temp):
    start = points[-1][0]
    stop = start + CYCLES / FREQUENCY_HZ
    points = points + [(stop, CENTRE_V)]
    stimulus = (f"VSUP VSUP VRIPPLE {uvlo.pwl(points)}\n"
                f"VRIP VRIPPLE 0 SIN(0 {AMPLITUDE_V} {FREQUENCY_HZ:g} {start:.9g})\n"
                f"{uvlo.pins(code)}")
    analysis = f"tran 5n {stop:.9g} 0 20n uic\n@WRDATA@"
    waves = uvlo.run(name, uvlo.deck(f"ripple {name} at code {code}", stimulus, analysis, temp))
    window = waves["time"] >= start
    time, out = waves["time"][window], waves["out"][window]
    level = "high" if out[0] > CENTRE_V / 2 else "low"
    print(f"note: {name} starts {level}, output {np.min(out):.3f} to {np.max(out):.3f} V")
    return measure.count_edges(time, out, 0.5, 1.5), level


def main():
    code, _ = uvlo.trimmed_code()
    if code is None:
        print("note: untrimmed part, counted as one toggle")
        print("toggles = 1")
        return 0
    temp = uvlo.temperature()
    total = 0
    for name, points in PATHS.items():
        edges, level = toggles(name, points, code, temp)
        expected = "low" if name == "from_low" else "high"
        if level != expected:
            print(f"note: {name} did not reach the {expected} state, counted as one toggle")
            edges += 1
        total += edges
    print(f"toggles = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
