"""Power-up ramp of a trimmed part: 0 to 3.6 V in 100 us."""

import sys

import uvlo
import measure
from model import divider

RAMP_S = 100e-6
RAMP_V = 3.6
# Bias current from the voltage across the bias resistor, over its typical value.
BIAS_OHMS = 458e3


def main():
    code, _ = uvlo.trimmed_code()
    trimmed = code is not None
    if not trimmed:
        code = divider.CODE_MID
    temp = uvlo.temperature()
    stop = RAMP_S + 20e-6
    stimulus = f"VSUP VSUP 0 PWL(0 0 {RAMP_S:.9g} {RAMP_V} {stop:.9g} {RAMP_V})\n{uvlo.pins(code)}"
    analysis = (f"tran 0.05u {stop:.9g} 0 0.2u uic\n@WRDATA@")
    waves = uvlo.run("ramp", uvlo.deck(f"power-up ramp at code {code}", stimulus, analysis, temp),
                     extra={"nr": "v(xdut.xcore.xbias.nr)"})
    time, vbat, out = waves["time"], waves["vbat"], waves["out"]

    # The output rows hold for a trimmed part only, so an untrimmed run fails them.
    release = measure.crossing(time, out, 0.3, "rise")
    at_3v3 = measure.crossing(time, vbat, 3.3, "rise")
    if not trimmed:
        release = at_3v3 = None
    uvlo.report("release_v", None if release is None else measure.value_at(time, vbat, release),
                missing=0.0)
    uvlo.report("out_at_3v3_v", None if at_3v3 is None else measure.value_at(time, out, at_3v3),
                missing=0.0)
    uvlo.report("bias_ua", waves["nr"][-1] / BIAS_OHMS, unit_scale=1e6)
    print(f"note: trim code {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
