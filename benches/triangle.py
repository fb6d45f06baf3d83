"""Output edges of the two-cell part on a SENSE triangle, with the cells equal and 0.4 V apart."""

import sys

import measure
import uvlo
from model import divider

TOP_V = 8.4
HALF_S = 500e-6
LOW_V = 0.5
HIGH_V = 1.5

# tap above half of SENSE, by figure
OFFSETS_V = {"edges": 0.0, "edges_tap_high": 0.2, "edges_tap_low": -0.2}

# On the way down nothing conducts below about 0.9 V of the tap, so the
# check remembers the supplies as long as the one-cell function bench does.
MEMORY_S = 120e-6


def edges(name, offset_v, temp):
    uvlo.select(2, tap_offset_v=offset_v)
    stimulus = (f"VSUP VSUP 0 PWL(0 0 {HALF_S:.9g} {TOP_V} {2 * HALF_S:.9g} 0)\n"
                f"{uvlo.pins(divider.CODE_MID)}")
    analysis = f"tran 0.1u {2 * HALF_S:.9g} 0 1u uic\n@WRDATA@"
    title = f"two-cell triangle, tap {offset_v:+.1f} V off half of SENSE, {temp} C"
    wave = uvlo.run(name, uvlo.deck(title, stimulus, analysis, temp), memory_s=MEMORY_S)
    count = measure.count_edges(wave["time"], wave["out"], LOW_V, HIGH_V)
    rise, fall = measure.thresholds(wave["time"], wave["sense"], wave["out"], rail=wave["vbat"])
    shown = ", ".join(f"{label} {value:.3f} V" for label, value in (("rising", rise), ("falling", fall))
                      if value is not None)
    print(f"note: {name}: {count} edges, {shown or 'no threshold'} of SENSE")
    return count, rise


def main():
    temp = uvlo.temperature()
    for name, offset_v in OFFSETS_V.items():
        count, rise = edges(name, offset_v, temp)
        print(f"{name} = {count}")
        # the rising threshold on the triangle, so that mismatch shows beside the count
        uvlo.report(name.replace("edges", "rise") + "_v", rise, missing=0.0)
    return 0


if __name__ == "__main__":
    sys.exit(main())
