"""Stimulus, runs and threshold measurements shared by the UVLO command benches."""

import argparse
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
from model import divider, trim  # noqa: E402

TOP_FILES = ("circuits/ascul_core.spice", "circuits/ascul_uvlo.spice", "circuits/ascul_uvlo2.spice")
TRIM_TEMP = 27
SOURCE_OHMS = 10
PIN_OHMS = "10k"
OPEN_OHMS = "1e12"
LOAD = "2p"

# Every run starts with all nodes at 0 V (uic), which is the power-up state and
# keeps res_xhigh_po away from its false operating points. A threshold ramp
# starts at 2.0 V, below the lowest code-0 threshold of any corner, once the
# bias has had time to start and the bias-good detector to release.
RAMP_START_V = 2.0
RAMP_TOP_V = 4.5
START_EDGE_S = 20e-6
SETTLE_S = 40e-6

# Saved in every run, for the false-solution check and the window proofs
VECTORS = {
    "vbat": "v(vbat)",
    "supply": "i(vsup)",
    "out": "v(out)",
    "vreg": "v(xdut.xcore.vreg)",
    "trip": "v(xdut.xcore.trip)",
    "hyst": "v(xdut.xcore.hyst)",
}
NODES = ("vbat", "out", "vreg", "trip", "hyst")

# The two-cell part also saves the pack top and the string's top, and its
# tap current is read in VTAP.
VECTORS_2CELL = dict(VECTORS, supply="i(vtap)", sense="v(sense)", sense_supply="i(vsup)",
                     top="v(xdut.top)")
NODES_2CELL = NODES + ("top",)

# Quasi-static thresholds
# Halving SLOW_RATE moves both thresholds by 2 mV at most (design notes). The
# time step stays under STEP_V of VBAT on the slow segment, because the output
# edge is fast and a reading can be off by one step.
FAST_RATE = 10e3
SLOW_RATE = 0.5e3
STEP_V = 0.25e-3
WINDOW_BELOW_V = 0.150
WINDOW_BEYOND_V = 0.100
PROOF_V = 0.050
# The coarse pass reads high by the trip stage's lag at FAST_RATE (about
# 25 mV) and by its time step, so the slow window starts this much lower.
COARSE_LAG_V = 0.040


@dataclass(frozen=True)
class Range:
    """Where the stimulus of one range sits.

    The two-cell part is swept on SENSE, the pack top, with the tap at half
    of it plus tap_offset_v. Its levels, rates and windows are the one-cell
    ones times the number of cells, so the trip node sees the same ramps.
    """
    cells: int = 1
    tap_offset_v: float = 0.0

    @property
    def scale(self):
        return float(self.cells)

    @property
    def ramp_start_v(self):
        return RAMP_START_V * self.scale

    @property
    def ramp_top_v(self):
        return RAMP_TOP_V * self.scale

    @property
    def fast_rate(self):
        return FAST_RATE * self.scale

    @property
    def slow_rate(self):
        return SLOW_RATE * self.scale

    @property
    def step_v(self):
        return STEP_V * self.scale

    @property
    def coarse_lag_v(self):
        return COARSE_LAG_V * self.scale

    @property
    def suffix(self):
        return "" if self.cells == 1 else "_2cell"


part = Range()


def select(cells=None, tap_offset_v=0.0):
    """Set the range of this bench, from --cells on its command line unless given."""
    global part
    if cells is None:
        parser = argparse.ArgumentParser()
        parser.add_argument("--cells", type=int, choices=divider.RANGES, default=1)
        cells = parser.parse_args().cells
    part = Range(divider.check_cells(cells), tap_offset_v)
    return part


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def temperature():
    return float(environment()["SIGNOFF_TEMP"])


def pins(code):
    code = divider.check_code(code)
    lines = []
    for bit in range(5):
        level = "VBAT" if code >> bit & 1 else "0"
        lines.append(f"RTRIM{bit} TRIM{bit} {level} {PIN_OHMS}")
    return "\n".join(lines)


def switchable_pins():
    return "\n".join(f"RTRIMHIGH{bit} TRIM{bit} VBAT {PIN_OHMS}\nRTRIMLOW{bit} TRIM{bit} 0 {PIN_OHMS}"
                     for bit in range(5))


def set_code(code):
    """Control lines that set every TRIM pin of switchable_pins() to code."""
    code = divider.check_code(code)
    lines = []
    for bit in range(5):
        high = code >> bit & 1
        lines.append(f"alter rtrimhigh{bit} = {PIN_OHMS if high else OPEN_OHMS}")
        lines.append(f"alter rtrimlow{bit} = {OPEN_OHMS if high else PIN_OHMS}")
    return "\n".join(lines)


def supplies(rng=None):
    """Source network from VSUP: the cell, or the pack with its tap."""
    rng = rng or part
    if rng.cells == 1:
        return [f"RSUP VSUP VBAT {SOURCE_OHMS}",
                "XDUT VBAT 0 OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ascul_uvlo"]
    # Each cell stays between 0 V and the pack when the two are unequal.
    tap = f"min(max(v(VSUP)/2 + {rng.tap_offset_v:.6g}, 0), v(VSUP))"
    return [f"RSUP VSUP SENSE {SOURCE_OHMS}",
            f"BTAP TAPSOURCE 0 V={tap}",
            "VTAP TAPSOURCE TAPIN 0",
            f"RTAP TAPIN VBAT {SOURCE_OHMS}",
            "XDUT VBAT SENSE 0 OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ascul_uvlo2"]


def deck(title, stimulus, analysis, temp):
    env = environment()
    includes = [env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]]
    includes += [str(ROOT / name) for name in TOP_FILES]
    return "\n".join(
        [f"* {title}"]
        + [f".include {path}" for path in includes]
        + [stimulus]
        + supplies()
        + [
            f"CLOAD OUT 0 {LOAD}",
            ".control",
            "set num_threads=1",
            f"set temp={temp}",
            analysis,
            ".endc",
            ".end",
            "",
        ]
    )


def run(name, text, keys=None, extra=None, memory_s=20e-6):
    """Run one deck in the bench's folder and return its checked waveforms.

    The deck writes with @WRDATA@, or with keys @WRDATA_key@ after each
    analysis, and gets back the waveforms of VECTORS and extra, one set for
    each key.
    The swept input (VBAT, or SENSE for two cells) is also given as
    "input". A run that left the rails raises measure.FalseSolution.
    """
    folder = Path(environment()["SIGNOFF_DIR"])
    deck_path = folder / f"{name}.sp"
    paths = {key: folder / f"{name}_{key}.txt" for key in keys} if keys else {None: folder / f"{name}.txt"}
    two_cell = part.cells == 2
    vectors = dict(VECTORS_2CELL if two_cell else VECTORS, **(extra or {}))
    nodes = NODES_2CELL if two_cell else NODES
    saved = " ".join(vectors.values())
    for key, path in paths.items():
        if path.exists():
            path.unlink()
        marker = "@WRDATA@" if key is None else f"@WRDATA_{key}@"
        if marker not in text:
            raise BenchError(f"deck {name} has no {marker}")
        text = text.replace(marker, f"wrdata {path} {saved}")
    deck_path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder,
                            capture_output=True, text=True, timeout=3600)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        raise BenchError(f"ngspice failed on {deck_path}, see {name}.log")

    waves = {}
    for key, path in paths.items():
        wave = measure.read_wrdata(path, list(vectors))
        measure.check_solution(wave["time"], wave["vbat"], {node: wave[node] for node in nodes},
                               wave["supply"], sense=wave.get("sense"),
                               sense_current=wave.get("sense_supply"), memory_s=memory_s)
        wave["input"] = wave["sense"] if two_cell else wave["vbat"]
        waves[key] = wave
    return waves if keys else waves[None]


def pwl(points):
    return "PWL(" + " ".join(f"{time:.9g} {volts:.6g}" for time, volts in points) + ")"


def power_up():
    """Points from 0 V to the ramp start, held while the bias starts."""
    start = part.ramp_start_v
    return [(0.0, 0.0), (START_EDGE_S, start), (START_EDGE_S + SETTLE_S, start)]


# Windowed ramps

@dataclass
class Window:
    direction: str
    start_v: float
    end_v: float
    fast_start: float = 0.0
    slow_start: float = 0.0
    slow_end: float = 0.0


def rising_window(expected_v):
    return Window("rise", expected_v - WINDOW_BELOW_V * part.scale,
                  expected_v + WINDOW_BEYOND_V * part.scale)


def falling_window(expected_v):
    return Window("fall", expected_v + WINDOW_BELOW_V * part.scale,
                  expected_v - WINDOW_BEYOND_V * part.scale)


def sweep(windows, rate=None):
    """PWL points through each window: fast to its start, then slow at rate to its end.

    Fills in each window's segment times and returns the points.
    """
    rate = rate or part.slow_rate
    points = power_up()
    for window in windows:
        time, volts = points[-1]
        window.fast_start = time
        time += abs(window.start_v - volts) / part.fast_rate
        points.append((time, window.start_v))
        window.slow_start = time
        time += abs(window.end_v - window.start_v) / rate
        points.append((time, window.end_v))
        window.slow_end = time
    return points


def read_window(wave, window):
    """Threshold of one window, or None with a note when it proves nothing."""
    try:
        return measure.window_threshold(wave["time"], wave["input"], wave["out"], wave["hyst"],
                                        wave["vreg"], window.fast_start, window.slow_start,
                                        window.slow_end, window.direction, proof_v=PROOF_V,
                                        rail=wave["vbat"])
    except measure.WindowError as error:
        print(f"note: {window.direction} window {window.start_v:.3f} to {window.end_v:.3f} V: {error}")
        return None


def transient(stop, rate=None):
    step = part.step_v / (rate or part.slow_rate)
    return f"tran {step / 20:.4g} {stop:.9g} 0 {step:.4g} uic"


def coarse_rise(name, code, temp):
    """Rising threshold on a fast ramp to the top of the range, the prior of a slow reading.

    The ramp runs at 10 mV/us to 4.5 V for one cell.
    """
    points = power_up()
    points.append((points[-1][0] + (part.ramp_top_v - part.ramp_start_v) / part.fast_rate,
                   part.ramp_top_v))
    stimulus = f"VSUP VSUP 0 {pwl(points)}\n{pins(code)}"
    analysis = f"tran 0.05u {points[-1][0]:.9g} 0 0.1u uic\n@WRDATA@"
    wave = run(name, deck(f"coarse rising threshold at code {code}, {temp} C", stimulus, analysis, temp))
    rise, _ = measure.thresholds(wave["time"], wave["input"], wave["out"], after=points[2][0],
                                 rail=wave["vbat"])
    return rise


def windowed(name, code, temp, rise_expected, fall=True, rate=None):
    """Quasi-static rising and falling thresholds at one code.

    The windows are placed from rise_expected, and the falling one from the
    divider's nominal ratio. Returns (rise, fall, rising window).
    """
    windows = [rising_window(rise_expected)]
    if fall:
        ratio = divider.falling_ratio(code, part.cells) / divider.rising_ratio(code, part.cells)
        windows.append(falling_window(rise_expected * ratio))
    points = sweep(windows, rate)
    stimulus = f"VSUP VSUP 0 {pwl(points)}\n{pins(code)}"
    analysis = f"{transient(points[-1][0], rate)}\n@WRDATA@"
    wave = run(name, deck(f"quasi-static thresholds at code {code}, {temp} C", stimulus, analysis, temp))
    readings = [read_window(wave, window) for window in windows]
    return readings[0], readings[1] if fall else None, windows[0]


def untrimmed(name, code, temp, fall=False):
    """Quasi-static thresholds with no prior: a coarse pass places the window.

    Returns (rise, fall, rising window), with None for a reading that failed.
    """
    coarse = coarse_rise(f"{name}_coarse", code, temp)
    if coarse is None:
        print(f"note: no rising threshold on the coarse ramp at code {code}")
        return None, None, None
    print(f"note: coarse rising threshold {coarse:.4f} V at code {code}")
    return windowed(name, code, temp, coarse - part.coarse_lag_v, fall)


def rising_at_codes(name, codes, temp, expected):
    """Quasi-static rising threshold at each code, all codes in one ngspice run.

    expected maps each code to the threshold its window is placed from. Each
    TRIM pin has a 10 kohm resistor to VBAT and one to VSS, and the one that
    is not wanted is set open before each ramp.
    """
    windows = {code: rising_window(expected[code]) for code in codes}
    steps = []
    for code in codes:
        points = sweep([windows[code]])
        steps += [f"alter @vsup[pwl] = [ {' '.join(f'{t:.9g} {v:.6g}' for t, v in points)} ]",
                  set_code(code), transient(points[-1][0]), f"@WRDATA_{code}@", "destroy all"]
    first = sweep([rising_window(expected[codes[0]])])
    stimulus = f"VSUP VSUP 0 {pwl(first)}\n{switchable_pins()}"
    text = deck(f"rising thresholds at codes {codes[0]} to {codes[-1]}, {temp} C",
                stimulus, "\n".join(steps), temp)
    waves = run(name, text, keys=list(codes))
    return {code: read_window(waves[code], windows[code]) for code in codes}


def trimmed_code(name="trim_search"):
    """Read the untrimmed quasi-static threshold at 27 C and pick the production code.

    Returns (None, reading) when no code can be chosen, so that the bench
    goes on and prints failing figures instead of stopping.
    """
    rise, _, window = untrimmed(name, divider.CODE_MID, TRIM_TEMP)
    if rise is None:
        print("note: no quasi-static rising threshold at the mid code, so the part is not trimmed")
        return None, None
    try:
        return trim.choose_code(rise, window_start_v=window.start_v, cells=part.cells), rise
    except trim.TrimError as error:
        print(f"note: {error}, so the part is not trimmed")
        return None, rise


def report(name, value, unit_scale=1.0, missing=None):
    """Print a figure for signoff; a missing value prints its failing stand-in."""
    if value is None:
        print(f"{name} = {missing}")
        print(f"note: {name} was not measured, printed as {missing} so that its row fails")
    else:
        print(f"{name} = {value * unit_scale:.6g}")
