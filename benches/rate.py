"""Both thresholds at the mid code against the VBAT ramp rate."""

import sys

import uvlo
from model import divider

# The falling window is placed from its own expected reading, because the lag
# moves the two thresholds apart as the rate grows. A fast ramp also gets a
# wider window, so that the lag has settled before the crossing.
RATES = (uvlo.SLOW_RATE, 1e3, 2e3, 5e3, 10e3, 20e3, 50e3, 100e3)
# time at the measured rate before and after the expected crossing
SETTLE_S = 10e-6
BEYOND_S = 5e-6


def label(rate):
    """Figure label of a rate in V/s: 500 gives 0p5, 10e3 gives 10."""
    return f"{rate / 1e3:g}".replace(".", "p")


def windows(rate, rise_expected, fall_expected):
    below = max(uvlo.WINDOW_BELOW_V, rate * SETTLE_S)
    beyond = max(uvlo.WINDOW_BEYOND_V, rate * BEYOND_S)
    low = uvlo.RAMP_START_V + 0.05
    high = uvlo.RAMP_TOP_V
    rise = uvlo.Window("rise", max(rise_expected - below, low), min(rise_expected + beyond, high))
    fall = uvlo.Window("fall", min(fall_expected + below, high), max(fall_expected - beyond, low))
    return [rise, fall]


def thresholds(rate, rise_expected, fall_expected, temp):
    """Rising and falling thresholds at one rate, None for a window that proved nothing."""
    pair = windows(rate, rise_expected, fall_expected)
    points = uvlo.sweep(pair, rate)
    stimulus = f"VSUP VSUP 0 {uvlo.pwl(points)}\n{uvlo.pins(divider.CODE_MID)}"
    analysis = f"{uvlo.transient(points[-1][0], rate)}\n@WRDATA@"
    title = f"thresholds at code {divider.CODE_MID}, {rate / 1e3:g} mV/us, {temp} C"
    wave = uvlo.run(f"rate_{label(rate)}", uvlo.deck(title, stimulus, analysis, temp))
    return tuple(uvlo.read_window(wave, window) for window in pair)


def main():
    temp = uvlo.temperature()
    code = divider.CODE_MID
    coarse = uvlo.coarse_rise("coarse", code, temp)
    if coarse is None:
        raise uvlo.BenchError("no rising threshold on the coarse ramp")
    print(f"note: coarse rising threshold {coarse:.4f} V at code {code}")
    rise_expected = coarse - uvlo.COARSE_LAG_V
    fall_expected = rise_expected * divider.falling_ratio(code) / divider.rising_ratio(code)

    readings = {}
    previous = None
    for rate in RATES:
        if previous is not None:
            # lag scaled from the rate below
            slow_rise, slow_fall = readings[uvlo.SLOW_RATE]
            last_rise, last_fall = readings[previous]
            scale = rate / previous
            rise_expected = slow_rise + max(last_rise - slow_rise, 0.0) * scale
            fall_expected = slow_fall + min(last_fall - slow_fall, 0.0) * scale
        rise, fall = thresholds(rate, rise_expected, fall_expected, temp)
        shown = ", ".join("none" if value is None else f"{value:.5f} V" for value in (rise, fall))
        print(f"note: {rate / 1e3:g} mV/us, rising and falling {shown}")
        if rise is None or fall is None:
            raise uvlo.BenchError(f"a window at {rate / 1e3:g} mV/us proved nothing")
        readings[rate] = (rise, fall)
        previous = rate

    for rate in RATES:
        uvlo.report(f"rise_{label(rate)}_v", readings[rate][0])
        uvlo.report(f"fall_{label(rate)}_v", readings[rate][1])

    ordered = [readings[rate] for rate in RATES]
    rising_grows = all(upper[0] > lower[0] for lower, upper in zip(ordered, ordered[1:]))
    falling_drops = all(upper[1] < lower[1] for lower, upper in zip(ordered, ordered[1:]))
    print(f"note: the rising threshold {'grows' if rising_grows else 'does not grow'} "
          f"with every faster rate")
    print(f"note: the falling threshold {'drops' if falling_drops else 'does not drop'} "
          f"with every faster rate")
    slow, fast = readings[RATES[0]], readings[RATES[-1]]
    print(f"note: from {RATES[0] / 1e3:g} to {RATES[-1] / 1e3:g} mV/us the rising threshold "
          f"moves {(fast[0] - slow[0]) * 1e3:+.1f} mV and the falling one "
          f"{(fast[1] - slow[1]) * 1e3:+.1f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
