"""Thresholds and the power-up ramp on Magic's whole divider against the reduced one.

    python3 scripts/compare_reduced.py [--corner tt,ss_cold] [--out build/compare_reduced] [-j 3]
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

CONFIG = Path("signoff/ascul.toml")
REDUCED_KEY = re.compile(r'(?m)^extracted = "build/reduced/ascul_divider\.spice"\n')
BENCHES = ("threshold", "hysteresis", "ramp")

THRESHOLD_LIMIT_V = 1e-3
RELEASE_LIMIT_S = 0.1e-6
# The ramp bench's supply: 0 to 3.6 V in 100 us
RAMP_SLOPE = 3.6 / 100e-6

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
CODE_THRESHOLDS = re.compile(r"^note: code (\d+) rising ([\d.]+) V, falling ([\d.]+) V$", re.M)
TRIM_CODE = re.compile(r"^note: trim code (\d+)$", re.M)

EXPECTED = ["rise, code 16, coarse placed (V)",
            *(f"{edge}, code {code} (V)" for code in (0, 16, 31) for edge in ("rise", "fall")),
            "ramp trim code", "ramp release (us)", "ramp OUT at 3.3 V (V)"]


def configs(out):
    """The configuration as committed (reduced divider) and a copy that takes Magic's netlist."""
    text = CONFIG.read_text()
    if not REDUCED_KEY.search(text):
        raise SystemExit(f"{CONFIG} does not take the divider from build/reduced")
    out.mkdir(parents=True, exist_ok=True)
    paths = {"full": out / "full.toml", "reduced": out / "reduced.toml"}
    paths["full"].write_text(REDUCED_KEY.sub("", text))
    paths["reduced"].write_text(text)
    return paths


def simulate(config, corners, out, cores):
    command = ["signoff", "sim", str(config), *BENCHES, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(cores), "--out", str(out)]
    print("$", " ".join(command), flush=True)
    subprocess.run(command, check=False)


def readings(out, corner):
    """{quantity: value} of one corner's runs; a run that printed nothing gives nothing."""
    found = {}
    logs = {bench: out / "spec" / bench / corner / "command.log" for bench in BENCHES}
    text = {bench: log.read_text() if log.exists() else "" for bench, log in logs.items()}

    figures = dict(FIGURE.findall(text["threshold"]))
    if "rise_v" in figures:
        found["rise, code 16, coarse placed (V)"] = float(figures["rise_v"])

    for code, rise, fall in CODE_THRESHOLDS.findall(text["hysteresis"]):
        found[f"rise, code {code} (V)"] = float(rise)
        found[f"fall, code {code} (V)"] = float(fall)

    figures = dict(FIGURE.findall(text["ramp"]))
    code = TRIM_CODE.search(text["ramp"])
    if code and float(figures.get("release_v", 0)) > 0:
        found["ramp trim code"] = int(code[1])
        found["ramp release (us)"] = float(figures["release_v"]) / RAMP_SLOPE * 1e6
        found["ramp OUT at 3.3 V (V)"] = float(figures["out_at_3v3_v"])
    return found


def compare(corner, full, reduced):
    """Print one corner's table and return the number of disagreements."""
    print(f"\n{corner}")
    print(f"  {'quantity':34} {'full':>10} {'reduced':>10} {'difference':>12}")
    failures = 0
    for name in dict.fromkeys([*EXPECTED, *full, *reduced]):
        if name not in full or name not in reduced:
            side = " and ".join(kind for kind, found in (("full", full), ("reduced", reduced)) if name not in found)
            print(f"  {name:34} {'missing in ' + side:>34}  FAIL")
            failures += 1
            continue
        one, other = full[name], reduced[name]
        if name.endswith("(V)") and not name.startswith("ramp"):
            difference, shown, bad = other - one, f"{(other - one) * 1e3:+.2f} mV", abs(other - one) > THRESHOLD_LIMIT_V
        elif name == "ramp release (us)":
            difference = other - one
            shown, bad = f"{difference:+.4f} us", abs(difference) * 1e-6 > RELEASE_LIMIT_S
        elif name == "ramp trim code":
            shown, bad = ("same" if one == other else "differs"), one != other
        else:
            shown, bad = f"{(other - one) * 1e3:+.2f} mV", False
        failures += bad
        print(f"  {name:34} {one:>10.5g} {other:>10.5g} {shown:>12}{'  FAIL' if bad else ''}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt,ss_cold")
    parser.add_argument("--out", default="build/compare_reduced")
    parser.add_argument("-j", dest="cores", type=int, default=3)
    args = parser.parse_args(argv)
    corners = args.corner.split(",")
    out = Path(args.out)

    paths = configs(out)
    for kind, config in paths.items():
        simulate(config, corners, out / kind, args.cores)

    failures = 0
    for corner in corners:
        failures += compare(corner, readings(out / "full", corner), readings(out / "reduced", corner))
    limits = f"{THRESHOLD_LIMIT_V * 1e3:g} mV and {RELEASE_LIMIT_S * 1e6:g} us"
    print(f"\n{'agree' if not failures else f'{failures} disagreements'} within {limits}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
