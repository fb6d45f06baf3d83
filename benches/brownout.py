"""OUT on the return from a brown-out, on the flat drawn top.

    python3 benches/brownout.py [--cells 2]

The part is trimmed at 27 C, powered to 3.6 V and settled at 3.2 V with OUT
high. VBAT then falls in 1 us to 0 or 0.4 V, stays there 50 us, and comes
back to 3.6 V at 36 mV/us or in 1 us. The two-cell part runs on the pack at
twice these levels with the tap at half of it, and is read on the tap.
Prints out_peak_v, the highest OUT while VBAT climbs from 1.2 to 2.80 V in
any of the four runs, and out_bottom_v, the highest OUT at the end of a
bottom.
"""

import sys

import measure
import uvlo
from top_threshold import use_flat_top

POWER_V = 3.6
SETTLED_V = 3.2
DIPS_V = (0.0, 0.4)
EDGE_S = 1e-6
BOTTOM_S = 50e-6
RAMP_RATE = 36e3
RETURNS = ("ramp", "edge")
WINDOW_V = (1.2, 2.80)
AFTER_S = 20e-6

# Through the bottom and the slow return the core's nodes keep their charge
# a junction above VBAT, so the false-solution check remembers VBAT that long.
MEMORY_S = 150e-6


def stimulus(dip_v, back, scale):
    settled = 110e-6
    fall = settled + 90e-6
    bottom = fall + EDGE_S
    rise = bottom + BOTTOM_S
    top = rise + ((POWER_V - dip_v) / RAMP_RATE if back == "ramp" else EDGE_S)
    points = [(0, 0), (20e-6, POWER_V), (100e-6, POWER_V), (settled, SETTLED_V), (fall, SETTLED_V),
              (bottom, dip_v), (rise, dip_v), (top, POWER_V), (top + AFTER_S, POWER_V)]
    return [(time, volts * scale) for time, volts in points], fall, rise


def main():
    part = uvlo.select()
    use_flat_top(part)
    code, _ = uvlo.trimmed_code()
    if code is None:
        uvlo.report("out_peak_v", None, missing=9.0)
        uvlo.report("out_bottom_v", None, missing=9.0)
        return 0
    temp = uvlo.temperature()

    peaks, bottoms = [], []
    for dip in DIPS_V:
        for back in RETURNS:
            points, fall, rise = stimulus(dip, back, part.scale)
            name = f"dip_{dip:g}_{back}"
            text = uvlo.deck(f"brown-out to {dip:g} V, {back} return, code {code}",
                             f"VSUP VSUP 0 {uvlo.pwl(points)}\n{uvlo.pins(code)}",
                             f"tran 0.02u {points[-1][0]:.9g} 0 0.1u uic\n@WRDATA@", temp)
            wave = uvlo.run(name, text, memory_s=MEMORY_S)
            time, vbat, out = wave["time"], wave["vbat"], wave["out"]
            if measure.value_at(time, out, fall) < measure.value_at(time, vbat, fall) - 0.3:
                print(f"note: {name}: the output was not high before the fall")
                peaks.append(None)
                continue
            peak = measure.peak_while_rising(time, vbat, out, *WINDOW_V, after=fall)
            bottom = measure.value_at(time, out, rise)
            peaks.append(peak)
            bottoms.append(bottom)
            shown = "no window" if peak is None else f"{peak:.4f} V"
            print(f"note: {name}: highest output {shown} on the return, {bottom:.4f} V at the end of the bottom")

    uvlo.report("out_peak_v", None if None in peaks else max(peaks), missing=9.0)
    uvlo.report("out_bottom_v", max(bottoms) if len(bottoms) == len(peaks) else None, missing=9.0)
    return 0


if __name__ == "__main__":
    sys.exit(main())
