"""Model thresholds from block curves against quasi-static thresholds of the whole circuit."""

import subprocess
import sys
from pathlib import Path

import numpy as np

import measure
import uvlo
from model import divider, threshold

# block curves
POWER_S = 20e-6
HOLD_S = 100e-6
TRIP_LOW_V = 0.85
TRIP_HIGH_V = 1.35
TRIP_RATE = 0.2e3
HYST_HIGH_V = 2.6
HYST_RATE = 1e3
STEP_S = 1e-6
BENCH_OHMS = "10k"

# Rough thresholds that place the block curves before the model gives its own,
# for one cell (twice these for two)
FIRST_RISE_V = 3.00
FIRST_FALL_V = 2.70


def block_deck(title, body, stop, temp):
    env = uvlo.environment()
    return "\n".join([
        f"* {title}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        body,
        ".control",
        "set num_threads=1",
        f"set temp={temp}",
        f"tran {STEP_S / 20:.4g} {stop:.9g} 0 {STEP_S:.4g} uic",
        "@WRDATA@",
        ".endc",
        ".end",
        "",
    ])


def run_block(name, text, vectors):
    """Run one block deck and return its waveforms, checked for false solutions."""
    folder = Path(uvlo.environment()["SIGNOFF_DIR"])
    path = folder / f"{name}.txt"
    if path.exists():
        path.unlink()
    text = text.replace("@WRDATA@", f"wrdata {path} {' '.join(vectors.values())}")
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder,
                            capture_output=True, text=True, timeout=3600)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        raise uvlo.BenchError(f"ngspice failed on {deck_path}, see {name}.log")
    wave = measure.read_wrdata(path, list(vectors))
    nodes = {key: wave[key] for key in vectors if key not in ("vbat", "supply", "sense", "sense_supply")}
    measure.check_solution(wave["time"], wave["vbat"], nodes, wave["supply"], sense=wave.get("sense"),
                           sense_current=wave.get("sense_supply"))
    return wave


def up_and_down(low, high, rate, start):
    """PWL points held at 0 V until start, fast to low, slowly to high and back."""
    fast = start + low / uvlo.FAST_RATE
    top = fast + (high - low) / rate
    end = top + (high - low) / rate
    return [(0, 0), (start, 0), (fast, low), (top, high), (end, low)], fast, top, end


def averaged(x, y, first, second, name):
    """A curve read on the way up and on the way down, averaged so that the first-order lag cancels."""
    up = threshold.monotonic(x[first], y[first], f"{name}, up")
    down = threshold.monotonic(x[second], y[second], f"{name}, down")
    low, high = max(up[0][0], down[0][0]), min(up[0][-1], down[0][-1])
    grid = np.linspace(low, high, 2000)
    return grid, (np.interp(grid, *up) + np.interp(grid, *down)) / 2


def trip_curve(name, vbat, temp):
    """TRIP against HYST for the first inverter, with the real bias and VREG at VBAT."""
    points, fast, top, end = up_and_down(TRIP_LOW_V, TRIP_HIGH_V, TRIP_RATE, HOLD_S)
    body = "\n".join([
        f"VSUP VSUP 0 PWL(0 0 {POWER_S:.9g} {vbat:.6g})",
        f"RSUP VSUP VBAT {uvlo.SOURCE_OHMS}",
        "XSTART VBAT 0 VREG NBIAS PBIAS PG ascul_startup",
        "XBIAS VREG 0 NBIAS PBIAS ascul_bias",
        "XPRE VBAT 0 VREG PG PG NBIAS ascul_prereg",
        "XBGOOD VREG 0 PBIAS BG BGOK BGB ascul_bgood",
        "XTRIP VBAT VREG 0 TRIP HYST OUT NBIAS PBIAS BGOK BGB ascul_trip",
        f"VDRIVE DRIVE 0 {uvlo.pwl(points)}",
        f"RDRIVE DRIVE TRIP {BENCH_OHMS}",
        f"CLOAD OUT 0 {uvlo.LOAD}",
    ])
    vectors = {"vbat": "v(vbat)", "supply": "i(vsup)", "trip": "v(trip)", "hyst": "v(hyst)",
               "vreg": "v(vreg)", "out": "v(out)"}
    wave = run_block(name, block_deck(f"trip stage curve at VBAT = {vbat:.4f} V", body, end, temp), vectors)
    time = wave["time"]
    rising = (time >= fast) & (time <= top)
    falling = time > top
    hyst, trip = averaged(wave["hyst"], wave["trip"], rising, falling, "trip stage")
    vreg = float(measure.value_at(time, wave["vreg"], top))
    return (hyst, trip), vreg


def tap_curve(name, level, temp, code):
    """TRIP over the divider's input against the hysteresis switch's gate.

    The input is VBAT, or for two cells SENSE with TOP left inside and the
    trim pins and RANGE at the tap, half of SENSE.
    """
    points, fast, top, end = up_and_down(0.0, HYST_HIGH_V, HYST_RATE, HOLD_S)
    if uvlo.part.cells == 1:
        divider_lines = [f"RSUP VSUP VBAT {uvlo.SOURCE_OHMS}",
                         "XDIV VBAT VBAT 0 TRIP HYST 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ascul_divider"]
        vectors = {"vbat": "v(vbat)", "supply": "i(vsup)", "trip": "v(trip)", "hyst": "v(hyst)"}
    else:
        divider_lines = uvlo.supplies()[:-1] + [
            "XDIV SENSE TOP 0 TRIP HYST VBAT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ascul_divider"]
        vectors = {"vbat": "v(vbat)", "supply": "i(vtap)", "sense": "v(sense)", "sense_supply": "i(vsup)",
                   "trip": "v(trip)", "hyst": "v(hyst)", "top": "v(top)"}
    body = "\n".join([
        f"VSUP VSUP 0 PWL(0 0 {POWER_S:.9g} {level:.6g})",
        *divider_lines,
        uvlo.pins(code),
        f"VDRIVE DRIVE 0 {uvlo.pwl(points)}",
        f"RDRIVE DRIVE HYST {BENCH_OHMS}",
    ])
    wave = run_block(name, block_deck(f"divider tap at code {code}, input {level:.4f} V", body, end, temp),
                     vectors)
    time = wave["time"]
    rising = (time >= fast) & (time <= top)
    falling = time > top
    level_wave = wave["sense"] if uvlo.part.cells == 2 else wave["vbat"]
    return averaged(wave["hyst"], wave["trip"] / level_wave, rising, falling, "divider")


def switch_level(tap):
    """HYST halfway through the hysteresis switch's turn-on, which splits the two branches."""
    hyst, fraction = tap
    middle = (fraction.max() + fraction.min()) / 2
    return float(hyst[np.argmin(np.abs(fraction - middle))])


def model_edge(edge, level, code, temp):
    """One edge's model threshold, with the block curves taken at the input level.

    The trip stage runs from VBAT, which is the tap, half of SENSE, for two cells.
    """
    vbat = level / uvlo.part.cells
    trip, vreg = trip_curve(f"trip_{edge}", vbat, temp)
    tap = tap_curve(f"divider_{edge}", level, temp, code)
    value, hyst, trip_at_fold, fraction = threshold.thresholds(trip, tap, edge, switch_level(tap))
    print(f"note: model {edge} {value:.5f} V from curves at an input of {level:.4f} V: the loop turns at "
          f"HYST = {hyst:.3f} V, TRIP = {trip_at_fold:.5f} V, ratio {1 / fraction:.5f}, VREG = {vreg:.4f} V")
    return value


def model_thresholds(code, temp):
    """Both model thresholds, the block curves taken again at the first estimates."""
    cells = uvlo.part.cells
    rise = model_edge("rise", FIRST_RISE_V * cells, code, temp)
    fall = model_edge("fall", FIRST_FALL_V * cells, code, temp)
    return model_edge("rise", rise, code, temp), model_edge("fall", fall, code, temp)


def transistor_thresholds(code, temp):
    """Quasi-static thresholds of the whole circuit at two slow rates, taken to zero rate."""
    coarse = uvlo.coarse_rise("coarse", code, temp)
    if coarse is None:
        raise uvlo.BenchError("no rising threshold on the coarse ramp")
    readings = {}
    slow = uvlo.part.slow_rate
    for rate in (slow, slow / 2):
        rise, fall, _ = uvlo.windowed(f"rate_{rate:g}", code, temp, coarse - uvlo.part.coarse_lag_v, rate=rate)
        if rise is None or fall is None:
            raise uvlo.BenchError(f"a window at {rate / 1e3:g} mV/us proved nothing")
        readings[rate] = (rise, fall)
        print(f"note: transistors at {rate / 1e3:g} mV/us, rising {rise:.5f} V, falling {fall:.5f} V")
    (rise_a, fall_a), (rise_b, fall_b) = readings.values()
    rates = list(readings)
    rise = threshold.zero_rate(rates[0], rise_a, rates[1], rise_b)
    fall = threshold.zero_rate(rates[0], fall_a, rates[1], fall_b)
    print(f"note: transistors at zero rate, rising {rise:.5f} V, falling {fall:.5f} V")
    return rise, fall


def main():
    uvlo.select()
    temp = uvlo.temperature()
    code = divider.CODE_MID
    try:
        model_rise, model_fall = model_thresholds(code, temp)
        part_rise, part_fall = transistor_thresholds(code, temp)
    except (uvlo.BenchError, measure.FalseSolution, threshold.CurveError) as error:
        print(f"note: {error}")
        uvlo.report("error_mv", None, missing=1000.0)
        return 1

    gaps = (model_rise - part_rise, model_fall - part_fall)
    print(f"note: model minus transistors, rising {gaps[0] * 1e3:+.2f} mV, falling {gaps[1] * 1e3:+.2f} mV")
    uvlo.report("error_mv", max(abs(gap) for gap in gaps), unit_scale=1e3)
    uvlo.report("rise_v", model_rise)
    uvlo.report("fall_v", model_fall)
    return 0


if __name__ == "__main__":
    sys.exit(main())
