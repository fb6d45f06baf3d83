"""Estimate of the rising threshold's noise at VBAT, from .noise of the trip chain at its switching point."""

import math
import os
import re
import sys

import numpy as np

import budget
import measure
import uvlo
from model import budget as model_budget

BOLTZMANN = 1.380649e-23

# Resistors checked for thermal noise: one divider unit and one bias strip
RESISTORS = {
    "xhigh": ("sky130_fd_pr__res_xhigh_po_1p41", 17),
    "high": ("sky130_fd_pr__res_high_po_0p35", 91),
}
CHECK_HZ = 1e3
# Below this share of 4kTR a body counts as noiseless, and over it as noisy.
NOISELESS_SHARE = 0.05
NOISY_SHARE = 0.95

SWEEP_HALF_V = 0.020
SWEEP_STEP_V = 0.2e-3
# The flicker noise of the long trip devices keeps rising towards low
# frequencies, so the estimate depends on this lower limit.
NOISE_START_HZ = 1.0
NOISE_STOP_HZ = 1e9

# The tap filter is a copy of the divider's own tap capacitor, and the divider
# is its Thevenin resistance as a plain resistor, which carries 4kTR.
TAP = """\
VTAP TAP 0 DC {level:.9g} AC 1
RTAP TAP TRIP {ohms:.9g}
XTAPC 0 TRIP 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=16 ad=2.9 as=2.9 pd=20.58 ps=20.58"""
NODESET = ".nodeset v(vreg)=2.1 v(nbias)=1.08 v(pbias)=1.0 v(ea)=2.6"
SWEEP_VECTORS = {"vbat": "v(vbat)", "supply": "i(vsup)", "vreg": "v(vreg)", "trip": "v(trip)",
                 "hyst": "v(hyst)", "nbias": "v(nbias)", "pbias": "v(pbias)", "bgok": "v(bgok)"}


def readings(log):
    values = {}
    for name, value in re.findall(r"^reading (\w+) (\S+)", log, re.M):
        values[name] = model_budget.number(value, name)
    return values


def kelvin():
    return float(os.environ["SIGNOFF_TEMP"]) + 273.15


def resistor_check(blocks):
    """Share of 4kTR that ngspice gives each kit resistor body, from its noise and its impedance."""
    lines = []
    for name, (device, length) in RESISTORS.items():
        lines += [f"I{name} 0 N{name} DC 0.1u AC 1", f"XR{name} N{name} 0 0 {device} l={length}"]
    control = ["option sparse", "op", f"ac lin 1 {CHECK_HZ:g} {CHECK_HZ:g}"]
    for name in RESISTORS:
        control += [f"let ohms_{name} = mag(v(n{name}))", f"echo \"reading ohms_{name} $&ohms_{name}\""]
    # A noise analysis of two or more points makes two plots, the spectrum first.
    for index, name in enumerate(RESISTORS):
        control += [f"noise v(n{name}) I{name} lin 2 {CHECK_HZ:g} {2 * CHECK_HZ:g}",
                    f"let density_{name} = noise{2 * index + 1}.onoise_spectrum[0]",
                    f"echo \"reading density_{name} $&density_{name}\""]
    text = blocks.deck("thermal noise of the kit's resistor bodies", "\n".join(lines), "\n".join(control))
    values = readings(budget.ngspice("resistors", text))
    shares = {}
    for name, (device, length) in RESISTORS.items():
        ohms = values[f"ohms_{name}"]
        thermal = 4 * BOLTZMANN * kelvin() * ohms
        shares[name] = values[f"density_{name}"] ** 2 / thermal
        print(f"note: {device} l={length}: {values[f'density_{name}'] * 1e9:.2f} nV/rtHz against "
              f"4kTR {math.sqrt(thermal) * 1e9:.2f} nV/rtHz for {ohms / 1e3:.2f} kohm "
              f"({shares[name] * 100:.1f}% of the power)")
    return shares


def chain(vbat, level, ohms):
    return "\n".join([f"VSUP VSUP 0 DC {vbat}", f"RSUP VSUP VBAT {uvlo.SOURCE_OHMS}", budget.TRIP_CHAIN,
                      TAP.format(level=level, ohms=ohms), NODESET])


def switching_point(blocks, guess, ohms):
    """TRIP where HYST passes VREG/2 in a DC sweep, with the bias and the hold checked."""
    low, high = guess - SWEEP_HALF_V, guess + SWEEP_HALF_V
    control = f"option sparse\ndc vtap {low:.6g} {high:.6g} {SWEEP_STEP_V:g}\n@WRDATA@"
    text = blocks.deck("switching point of the trip chain", chain(budget.VBAT_V, low, ohms), control)
    wave = budget.simulate("sweep", text, SWEEP_VECTORS, (), sweep=True)
    level = wave["time"]
    for node in ("vreg", "trip", "hyst", "nbias", "pbias", "bgok"):
        if np.any(wave[node] < -0.3) or np.any(wave[node] > budget.VBAT_V + 0.3):
            raise uvlo.BenchError(f"{node} leaves the rails in the DC sweep, a false solution")
    if np.any(wave["nbias"] < 0.5) or np.any(wave["bgok"] < wave["vreg"] / 2):
        raise uvlo.BenchError("the bias is not running or the hold is on in the DC sweep")
    edge = measure.crossing(level, wave["hyst"] - wave["vreg"] / 2, 0.0, "fall")
    if edge is None:
        raise uvlo.BenchError(f"HYST never passes VREG/2 between {low:.4f} and {high:.4f} V")
    return edge


def noise(blocks, level, ohms):
    """Gain, bandwidth and integrated output noise at HYST, with and without the divider's 4kTR."""
    control = "\n".join([
        "option sparse",
        "op",
        *[f"let op_{node} = v({node})\necho \"reading {node} $&op_{node}\"" for node in ("hyst", "vreg", "nbias")],
        "let op_bgok = v(bgok)",
        "echo \"reading bgok $&op_bgok\"",
        f"ac dec 20 {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
        "let gain = mag(v(hyst))",
        f"wrdata {budget.folder() / 'gain.txt'} gain",
        f"noise v(hyst) vtap dec 20 {NOISE_START_HZ:g} {NOISE_STOP_HZ:g} 1",
        "echo \"reading with_divider $&onoise_total\"",
        f"print all > {budget.folder() / 'contributions.txt'}",
        f"wrdata {budget.folder() / 'spectrum.txt'} noise1.onoise_spectrum",
        "alter rtap noisy = 0",
        f"noise v(hyst) vtap dec 20 {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
        "echo \"reading trip_only $&onoise_total\"",
    ])
    text = blocks.deck("noise of the trip chain at its switching point", chain(budget.VBAT_V, level, ohms),
                       control)
    values = readings(budget.ngspice("noise", text))
    for name in ("hyst", "vreg", "nbias", "bgok", "with_divider", "trip_only"):
        if name not in values:
            raise uvlo.BenchError(f"the noise run gave no {name}")
    if not 0.25 < values["hyst"] / values["vreg"] < 0.75:
        raise uvlo.BenchError(f"HYST {values['hyst']:.3f} V is not near VREG/2 at the switching point")
    if values["nbias"] < 0.5 or values["bgok"] < values["vreg"] / 2:
        raise uvlo.BenchError("the bias is not running or the hold is on at the switching point")

    gain = np.loadtxt(budget.folder() / "gain.txt")
    spectrum = np.loadtxt(budget.folder() / "spectrum.txt")
    if not (np.all(np.isfinite(gain)) and np.all(np.isfinite(spectrum)) and np.all(spectrum[:, 1] >= 0)):
        raise uvlo.BenchError("the gain or the noise spectrum holds a non-finite or negative value")
    frequency, magnitude = gain[:, 0], gain[:, 1]
    corner = measure.crossing(frequency, magnitude, magnitude[0] / math.sqrt(2), "fall")
    if corner is None:
        raise uvlo.BenchError("the trip stage's gain never falls by 3 dB")
    return values, magnitude[0], corner


def contributions(total):
    """Integrated output noise of each block's devices, and the devices whose noise is not a number.

    ngspice itemises no resistor, so what the devices leave of the total is
    the resistors' share.
    """
    pattern = re.compile(r"^onoise_total\.m\.(x[^.\s]+)(?:\.(\S+?))?\.msky130_fd_pr__\w+(\.\w+)? = (\S+)$",
                         re.M)
    text = (budget.folder() / "contributions.txt").read_text()
    blocks, broken = {}, []
    for block, device, part, value in pattern.findall(text):
        value = float(value)
        name = f"{block}.{device}" if device else block
        if not math.isfinite(value) or value < 0:
            broken.append(f"{name}{part}")
        elif not part:
            blocks[block] = blocks.get(block, 0.0) + value ** 2
    if not blocks:
        raise uvlo.BenchError("the noise run itemised no device")
    resistors = total ** 2 - sum(blocks.values())
    if resistors < 0:
        raise uvlo.BenchError("the devices' noise exceeds the total")
    blocks["resistors"] = resistors
    return {block: math.sqrt(power) for block, power in blocks.items()}, broken


def main():
    blocks = budget.Blocks()
    shares = resistor_check(blocks)
    if not abs(shares["high"] - 1) < 1 - NOISY_SHARE:
        raise uvlo.BenchError("res_high_po does not give its 4kTR, so the bias resistor's noise is missing")
    if shares["xhigh"] < NOISELESS_SHARE:
        print("note: res_xhigh_po bodies make no noise in ngspice, so the divider's 4kTR is added by hand")
    elif shares["xhigh"] > NOISY_SHARE:
        print("note: res_xhigh_po bodies make their own noise, and the divider still enters as its "
              "Thevenin resistance")
    else:
        raise uvlo.BenchError(f"res_xhigh_po gives {shares['xhigh'] * 100:.1f}% of 4kTR, neither none nor all")

    trip = budget.trip_run(blocks, "transient_trip")
    string = budget.divider_run(blocks, "transient_divider", trip["vreg"])
    ratio = string["ratio"]
    thevenin = string["ohms"] * (ratio - 1) / ratio ** 2
    level = switching_point(blocks, trip["vtrip"], thevenin)
    values, gain, bandwidth = noise(blocks, level, thevenin)

    by_block, broken = contributions(values["with_divider"])
    trip_rms = values["trip_only"] / gain
    total_rms = values["with_divider"] / gain
    divider_rms = math.sqrt(max(total_rms ** 2 - trip_rms ** 2, 0.0))
    jitter = total_rms * ratio
    print(f"note: estimate from .noise, not a measured jitter: switching point {level * 1e3:.2f} mV "
          f"(slow transient {trip['vtrip'] * 1e3:.2f} mV), gain {gain:.1f} from TRIP to HYST, "
          f"3 dB at {bandwidth / 1e3:.1f} kHz")
    print(f"note: estimate from .noise: divider as {thevenin / 1e3:.1f} kohm with its 4kTR added by hand, "
          f"ratio {ratio:.5f}, output noise integrated from {NOISE_START_HZ:g} Hz to "
          f"{NOISE_STOP_HZ:g} Hz and divided by the gain")
    print(f"note: estimate from .noise at TRIP: trip chain {trip_rms * 1e6:.1f} uV rms, divider "
          f"{divider_rms * 1e6:.1f} uV rms, together {total_rms * 1e6:.1f} uV rms, so "
          f"{jitter * 1e3:.3f} mV rms at VBAT")
    print("note: estimate from .noise, referred to TRIP by block: "
          + ", ".join(f"{block} {rms / gain * 1e6:.1f} uV" for block, rms in
                      sorted(by_block.items(), key=lambda item: -item[1])))
    if broken:
        # ngspice gave the output NMOS, on with no drain current, a negative thermal noise
        print(f"note: noise that is not a number or negative in {', '.join(broken)}, while the totals and "
              f"the spectrum at HYST stay finite and positive")

    print(f"xhigh_noise_pct = {shares['xhigh'] * 100:.4g}")
    print(f"high_noise_pct = {shares['high'] * 100:.4g}")
    print(f"gain = {gain:.4g}")
    print(f"bandwidth_khz = {bandwidth / 1e3:.4g}")
    print(f"divider_kohm = {thevenin / 1e3:.4g}")
    print(f"trip_rms_uv = {trip_rms * 1e6:.4g}")
    print(f"divider_rms_uv = {divider_rms * 1e6:.4g}")
    print(f"total_rms_uv = {total_rms * 1e6:.4g}")
    print(f"jitter_rms_mv = {jitter * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (uvlo.BenchError, measure.FalseSolution, model_budget.BudgetError, ValueError) as error:
        print(f"note: {error}")
        sys.exit(1)
