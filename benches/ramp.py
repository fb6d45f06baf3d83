"""Power-up ramp of a trimmed part: 0 to 3.6 V in 100 us, or 0 to 7.2 V for two cells."""

import sys

import uvlo
import measure
from model import divider

RAMP_S = 100e-6
# ramp top and the level where the output must be high, by the number of cells
RAMP_V = {1: 3.6, 2: 7.2}
HIGH_BY_V = {1: 3.3, 2: 6.6}
# Bias current from the voltage across the bias resistor, over its typical value.
BIAS_OHMS = 458e3


def main():
    part = uvlo.select()
    ramp_v, high_by_v = RAMP_V[part.cells], HIGH_BY_V[part.cells]
    code, _ = uvlo.trimmed_code()
    trimmed = code is not None
    if not trimmed:
        code = divider.CODE_MID
    temp = uvlo.temperature()
    stop = RAMP_S + 20e-6
    stimulus = f"VSUP VSUP 0 PWL(0 0 {RAMP_S:.9g} {ramp_v} {stop:.9g} {ramp_v})\n{uvlo.pins(code)}"
    analysis = (f"tran 0.05u {stop:.9g} 0 0.2u uic\n@WRDATA@")
    waves = uvlo.run("ramp", uvlo.deck(f"power-up ramp at code {code}", stimulus, analysis, temp),
                     extra={"nr": "v(xdut.xcore.xbias.nr)"})
    time, level, out = waves["time"], waves["input"], waves["out"]

    # The output rows hold for a trimmed part only, so an untrimmed run fails them.
    release = measure.crossing(time, out, 0.3, "rise")
    high_by = measure.crossing(time, level, high_by_v, "rise")
    if not trimmed:
        release = high_by = None
    uvlo.report("release_v", None if release is None else measure.value_at(time, level, release),
                missing=0.0)
    if part.cells == 1:
        uvlo.report("out_at_3v3_v", None if high_by is None else measure.value_at(time, out, high_by),
                    missing=0.0)
    elif high_by is not None:
        print(f"note: output {measure.value_at(time, out, high_by):.3f} V when SENSE passes "
              f"{high_by_v} V, tap {measure.value_at(time, waves['vbat'], high_by):.3f} V")
    uvlo.report("bias_ua", waves["nr"][-1] / BIAS_OHMS, unit_scale=1e6)
    print(f"note: trim code {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
