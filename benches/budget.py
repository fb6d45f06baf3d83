"""Error budget of the untrimmed rising threshold, from runs of the trip chain and the divider alone."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import measure
import uvlo
from model import budget, divider

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

# VBAT at the threshold
VBAT_V = 3.0
SUPPLY_EDGE_S = 20e-6

# trip chain, TRIP held at 0 V while the bias starts
TRIP_HOLD_S = 60e-6
TRIP_FAST_S = 10e-6
TRIP_START_V = 0.90
TRIP_END_V = 1.30
TRIP_RATE = 0.2e3
TRIP_STEP_V = 0.25e-3
TRIP_PROOF_V = 0.030

TRIP_CHAIN = """\
XSTART VBAT 0 VREG NBIAS PBIAS EA ascul_startup
XBIAS VREG 0 NBIAS PBIAS ascul_bias
XPRE VBAT 0 VREG EA EA NBIAS ascul_prereg
XBGOOD VREG 0 PBIAS BG BGOK BGB ascul_bgood
XTRIP VBAT VREG 0 TRIP HYST OUT NBIAS PBIAS BGOK BGB ascul_trip
CLOAD OUT 0 2p"""
TRIP_VECTORS = {"vbat": "v(vbat)", "supply": "i(vsup)", "vreg": "v(vreg)", "trip": "v(trip)",
                "hyst": "v(hyst)", "nbias": "v(nbias)", "pbias": "v(pbias)", "out": "v(out)",
                "bgok": "v(bgok)"}
TRIP_NODES = ("vreg", "trip", "hyst", "nbias", "pbias", "out", "bgok")

# divider at the mid code, hysteresis section shorted
DIVIDER_STOP_S = 50e-6
DIVIDER_SETTLED_S = 40e-6
DIVIDER = "XDIV VBAT VBAT 0 TRIP HYST 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ascul_divider"
DIVIDER_VECTORS = {"vbat": "v(vbat)", "supply": "i(vsup)", "trip": "v(trip)", "hyst": "v(hyst)"}
DIVIDER_NODES = ("trip", "hyst")

MISMATCH_SAMPLES = 30

# Measured by `signoff run signoff/ascul.toml` on 2026-12-25 at the mid code,
# bias, pre-regulator and divider extracted
MEASURED_CORNERS_V = {"sf": 2.853, "tt": 3.006, "fs": 3.159}
MEASURED_SAMPLES_V = (2.881, 3.180)
MEASURED_SIGMA_MV = 67.9

# In ngspice the kit's sf and fs corners differ from tt only in the two
# threshold voltages, because their mobility settings go unused, so the
# budget can rebuild them from tt.
SKEWED_MOVES = {"sf": "minus", "fs": "plus"}
SKEWED_SOURCES = ("nmos_vt", "pmos_vt")


@dataclass(frozen=True)
class Move:
    """One quantity moved: kit parameters offset from the corner's value, or mobility scaled."""

    offsets: dict = field(default_factory=dict)
    mobility: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Source:
    name: str
    label: str
    plus: Move
    minus: Move


def offset(name, plus, minus):
    return Move(offsets={name: plus}), Move(offsets={name: minus})


def scaled(device, plus, minus):
    return Move(mobility={device: plus}), Move(mobility={device: minus})


# Each source moves by the widest value that the kit's corner files give it.
# The corner files set sw_u0 for mobility, but the kit's MOS subcircuits have
# mulu0 commented out, so no corner moves mobility. Here it is moved by
# altering mulu0 on every instance instead.
SOURCES = (
    Source("nmos_vt", "NMOS Vt +-45 mV", *offset(f"sw_vth0_{NFET}_mc", 0.045, -0.045)),
    Source("pmos_vt", "PMOS delvto +-80 mV", *offset(f"sw_vth0_{PFET}_mc", 0.080, -0.080)),
    Source("nmos_mobility", "NMOS mobility +-5%", *scaled(NFET, 1.05, 0.95)),
    Source("pmos_mobility", "PMOS mobility +-10%", *scaled(PFET, 1.10, 0.90)),
    Source("divider_sheet", "res_xhigh_po +-300 ohm/sq", *offset("sw_sky130_fd_pr__res_xhigh_po_rs", 300, -300)),
    Source("poly_heads", "poly heads +-12.5%", *offset("sw_poly_head_res", 0.125, -0.125)),
    Source("bias_resistor", "res_high_po +45/-48 ohm/sq",
           *offset("sw_sky130_fd_pr__res_high_po_rs", 45, -48)),
)


# Runs

def folder():
    return Path(uvlo.environment()["SIGNOFF_DIR"])


def simulate(name, text, vectors, nodes, sweep=False):
    """Run one deck in the bench's folder and return its saved vectors.

    The deck writes them where it says @WRDATA@. A transient that left the
    rails raises measure.FalseSolution.
    """
    path = folder() / f"{name}.txt"
    if path.exists():
        path.unlink()
    if "@WRDATA@" not in text:
        raise uvlo.BenchError(f"deck {name} has no @WRDATA@")
    text = text.replace("@WRDATA@", f"wrdata {path} {' '.join(vectors.values())}")
    log = ngspice(name, text)
    wave = measure.read_wrdata(path, list(vectors))
    if not sweep:
        measure.check_solution(wave["time"], wave["vbat"], {node: wave[node] for node in nodes},
                               wave["supply"])
    wave["log"] = log
    return wave


def ngspice(name, text):
    deck_path = folder() / f"{name}.sp"
    deck_path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder(),
                            capture_output=True, text=True, timeout=3600)
    log = result.stdout + result.stderr
    (folder() / f"{name}.log").write_text(log)
    if result.returncode != 0 or "Error" in log:
        raise uvlo.BenchError(f"ngspice failed on {deck_path}, see {name}.log")
    return log


# Kit parameters and instances

def subcircuits(netlist):
    """Instances of every subcircuit in a netlist, as (name, subcircuit) pairs."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, current = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            cells[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            cells[current].append(instance(words))
    return cells


def instance(words):
    plain = [word for word in words if "=" not in word]
    return plain[0].lower(), plain[-1].lower()


def devices(netlist, top, device):
    """ngspice names of every instance of a kit device below the top-level instances."""
    cells = subcircuits(netlist)
    found = []

    def walk(path, cell):
        for name, child in cells.get(cell, []):
            if child == device:
                found.append(f"m.{path}.{name}.m{device}")
            else:
                walk(f"{path}.{name}", child)

    for line in top.splitlines():
        if line[:1].lower() == "x":
            name, cell = instance(line.split())
            if cell == device:
                found.append(f"m.{name}.m{device}")
            else:
                walk(name, cell)
    return found


class Blocks:
    """Deck text for the blocks of one corner, with any move applied."""

    def __init__(self):
        env = uvlo.environment()
        self.header_path = Path(env["SIGNOFF_HEADER"])
        self.netlist_path = Path(env["SIGNOFF_NETLIST"])
        self.header = self.header_path.read_text()
        self.netlist = self.netlist_path.read_text()

    def sample_header(self, seed):
        """A copy of the corner's header with the kit's mismatch on and a fixed seed."""
        text, switches = re.subn(r"^\.param MC_MM_SWITCH=\d+", ".param MC_MM_SWITCH=1", self.header,
                                 flags=re.M)
        text, seeds = re.subn(r"\bseed=\d+", f"seed={seed}", text)
        if switches != 1 or seeds != 1:
            raise uvlo.BenchError("header has no MC_MM_SWITCH or seed to set for a mismatch sample")
        path = folder() / f"header_seed{seed}.spice"
        path.write_text(text)
        return path

    def moved_header(self, name, move):
        """A copy of the corner's header that includes moved copies of the kit's parameter files.

        A later .param does not override the kit's resistor parameters in
        ngspice, so each parameter is moved where the kit defines it.
        """
        header = self.header
        files = {}
        for parameter, delta in move.offsets.items():
            pattern = re.compile(rf"^((?:\.param|\+)\s+{re.escape(parameter)}\s*=\s*)(\{{([^}}]*)\}}|[-+\d.eE]+)",
                                 re.M | re.I)
            found = []
            for include in re.findall(r"^\.include\s+(\S+)", header, re.M):
                path = Path(include.strip("'\""))
                text = files.get(path) or path.read_text(errors="replace")
                if pattern.search(text):
                    found.append((path, text))
            if len(found) != 1:
                raise uvlo.BenchError(f"{parameter} is defined in {len(found)} of the header's files, not one")
            path, text = found[0]

            def shift(match):
                value = match.group(3) if match.group(3) is not None else match.group(2)
                return f"{match.group(1)}{{{value}+({delta:.9g})}}"

            files[path] = pattern.sub(shift, text)
        for path, text in files.items():
            copy = folder() / f"{name}_{path.name}"
            copy.write_text(text)
            header = header.replace(str(path), str(copy))
        moved = folder() / f"{name}_header.spice"
        moved.write_text(header)
        return moved

    def deck(self, title, circuit, control, move=Move(), header=None, name="deck"):
        if move.offsets:
            if header is not None:
                raise uvlo.BenchError("a mismatch sample takes no parameter move")
            header = self.moved_header(name, move)
        alters = []
        for device, scale in move.mobility.items():
            found = devices(self.netlist, circuit, device)
            if not found:
                raise uvlo.BenchError(f"no {device} below {title}")
            alters += [f"alter @{path}[mulu0] = {scale:.6g}" for path in found]
        return "\n".join([f"* {title}",
                          f".include {header or self.header_path}",
                          f".include {self.netlist_path}",
                          circuit,
                          ".control",
                          "set num_threads=1",
                          *alters,
                          control,
                          ".endc",
                          ".end",
                          ""])


# Block readings

def trip_points():
    slow_start = TRIP_HOLD_S + TRIP_FAST_S
    slow_end = slow_start + (TRIP_END_V - TRIP_START_V) / TRIP_RATE
    points = [(0.0, 0.0), (TRIP_HOLD_S, 0.0), (slow_start, TRIP_START_V), (slow_end, TRIP_END_V)]
    return points, slow_start, slow_end


def trip_run(blocks, name, move=Move(), header=None):
    """VTRIP: TRIP where HYST passes VREG/2 on a slow rising ramp of TRIP."""
    points, slow_start, slow_end = trip_points()
    circuit = "\n".join([f"VSUP VSUP 0 PWL(0 0 {SUPPLY_EDGE_S:.9g} {VBAT_V})",
                         f"RSUP VSUP VBAT {uvlo.SOURCE_OHMS}",
                         TRIP_CHAIN,
                         f"VTRIP TRIP 0 {uvlo.pwl(points)}"])
    step = TRIP_STEP_V / TRIP_RATE
    control = f"tran {step / 20:.4g} {slow_end:.9g} 0 {step:.4g} uic\n@WRDATA@"
    text = blocks.deck(f"VTRIP of the trip chain alone, {name}", circuit, control, move, header,
                       name)
    wave = simulate(name, text, TRIP_VECTORS, TRIP_NODES)
    return read_trip(wave, slow_start, slow_end)


def read_trip(wave, slow_start, slow_end):
    time = wave["time"]
    margin = wave["hyst"] - wave["vreg"] / 2
    if measure.value_at(time, margin, slow_start) <= 0:
        raise uvlo.BenchError("HYST is not high where the slow TRIP ramp starts")
    released = wave["bgok"] - wave["vreg"] / 2
    if measure.value_at(time, released, slow_start) <= 0:
        raise uvlo.BenchError("the bias-good hold has not released where the slow TRIP ramp starts")
    edge = measure.crossing(time, margin, 0.0, "fall", after=slow_start)
    if edge is None or edge > slow_end:
        raise uvlo.BenchError(f"HYST never passes VREG/2 on the TRIP ramp to {TRIP_END_V} V")
    vtrip = measure.value_at(time, wave["trip"], edge)
    if vtrip - TRIP_START_V < TRIP_PROOF_V:
        raise uvlo.BenchError(f"VTRIP {vtrip:.4f} V lies within {TRIP_PROOF_V * 1e3:g} mV of the ramp's start")
    return {"vtrip": vtrip,
            "nbias": measure.value_at(time, wave["nbias"], edge),
            "vreg": measure.value_at(time, wave["vreg"], edge)}


def divider_run(blocks, name, hyst_v, move=Move(), header=None):
    """Settled VBAT/TRIP at the mid code with HYST high, and the string's resistance."""
    circuit = "\n".join([f"VSUP VSUP 0 PWL(0 0 {SUPPLY_EDGE_S:.9g} {VBAT_V})",
                         f"RSUP VSUP VBAT {uvlo.SOURCE_OHMS}",
                         uvlo.pins(divider.CODE_MID),
                         f"VHYST HYST 0 PWL(0 0 {SUPPLY_EDGE_S:.9g} {hyst_v:.6g})",
                         DIVIDER])
    control = f"tran 0.1u {DIVIDER_STOP_S:.9g} 0 0.25u uic\n@WRDATA@"
    text = blocks.deck(f"tap ratio of the divider alone, {name}", circuit, control, move, header,
                       name)
    wave = simulate(name, text, DIVIDER_VECTORS, DIVIDER_NODES)
    return read_divider(wave)


def read_divider(wave):
    time = wave["time"]
    middle = (DIVIDER_SETTLED_S + DIVIDER_STOP_S) / 2
    ratios = []
    for start, stop in ((DIVIDER_SETTLED_S, middle), (middle, DIVIDER_STOP_S)):
        ratios.append(measure.average(time, wave["vbat"], start, stop)
                      / measure.average(time, wave["trip"], start, stop))
    if abs(ratios[1] - ratios[0]) > 1e-6 * ratios[1]:
        raise uvlo.BenchError(f"tap ratio still moving at {DIVIDER_STOP_S * 1e6:g} us: "
                              f"{ratios[0]:.7f} then {ratios[1]:.7f}")
    current = -measure.average(time, wave["supply"], middle, DIVIDER_STOP_S)
    vbat = measure.average(time, wave["vbat"], middle, DIVIDER_STOP_S)
    if current <= 0:
        raise uvlo.BenchError(f"the divider draws {current:.4g} A")
    return {"ratio": ratios[1], "ohms": vbat / current}


def both(blocks, name, move=Move(), header=None, hyst_v=None):
    trip = trip_run(blocks, f"{name}_trip", move, header)
    string = divider_run(blocks, f"{name}_divider", trip["vreg"] if hyst_v is None else hyst_v,
                         move, header)
    return budget.Block.read({"vtrip": trip["vtrip"], "ratio": string["ratio"]}, name), trip, string


# Table

def main():
    blocks = Blocks()
    corner = os.environ.get("SIGNOFF_CORNER", "this corner")
    nominal, trip, string = both(blocks, "nominal")
    hyst_v = trip["vreg"]
    print(f"note: nominal VTRIP {nominal.vtrip * 1e3:.2f} mV (NBIAS {trip['nbias'] * 1e3:.2f} mV, "
          f"VREG {trip['vreg']:.4f} V) x ratio {nominal.ratio:.5f} = {nominal.threshold:.4f} V")

    contributions = []
    moves = {}
    for source in SOURCES:
        plus, _, _ = both(blocks, f"{source.name}_plus", source.plus, hyst_v=hyst_v)
        minus, _, _ = both(blocks, f"{source.name}_minus", source.minus, hyst_v=hyst_v)
        moves[source.name] = {"plus": plus, "minus": minus}
        contributions.append(budget.moved(source.name, nominal, plus, minus))
        for label, block in (("plus", plus), ("minus", minus)):
            print(f"note: {source.name} {label}: VTRIP {block.vtrip * 1e3:.2f} mV, "
                  f"ratio {block.ratio:.6f}, threshold {block.threshold:.4f} V")

    vtrips, ratios, nbiases = [], [], []
    for seed in range(1, MISMATCH_SAMPLES + 1):
        header = blocks.sample_header(seed)
        sample, sample_trip, _ = both(blocks, f"seed{seed}", header=header, hyst_v=hyst_v)
        vtrips.append(sample.vtrip)
        ratios.append(sample.ratio)
        nbiases.append(sample_trip["nbias"])
    random, spread = budget.mismatch("mismatch", nominal, vtrips, ratios)
    contributions.append(random)
    products = np.array(vtrips) * np.array(ratios)
    print(f"note: mismatch over seeds 1 to {MISMATCH_SAMPLES}: VTRIP sigma "
          f"{spread.sigma_vtrip * 1e3:.2f} mV, ratio sigma {spread.sigma_ratio / nominal.ratio * 1e6:.0f} ppm, "
          f"VTRIP x ratio {products.min():.4f} to {products.max():.4f} V "
          f"(sigma {np.std(products, ddof=1) * 1e3:.1f} mV)")
    offsets = np.array(vtrips) - np.array(nbiases)
    print(f"note: of the VTRIP sigma, NBIAS alone has {np.std(nbiases, ddof=1) * 1e3:.2f} mV and "
          f"VTRIP - NBIAS {np.std(offsets, ddof=1) * 1e3:.2f} mV")

    table = budget.budget(nominal, contributions)
    labels = {source.name: source.label for source in SOURCES}
    labels["mismatch"] = f"{budget.MISMATCH_SIGMAS} sigma, {spread.samples} seeds"
    print(f"note: threshold error budget at {corner}, code {divider.CODE_MID}, in mV at VBAT")
    print(f"note: {'source':<14} {'move':<28} {'ratio x dVTRIP':>14} {'VTRIP x dratio':>14} "
          f"{'high':>8} {'low':>8}")
    for item in table.contributions:
        print(f"note: {item.name:<14} {labels[item.name]:<28} {item.from_vtrip * 1e3:>14.2f} "
              f"{item.from_ratio * 1e3:>14.2f} {item.high * 1e3:>+8.2f} {item.low * 1e3:>+8.2f}")
    print(f"note: worst-case sum +-{table.worst * 1e3:.1f} mV, root-sum-square +-{table.rss * 1e3:.1f} mV")
    print(f"note: predicted untrimmed threshold {table.low:.3f} to {table.high:.3f} V worst case, "
          f"{nominal.threshold - table.rss:.3f} to {nominal.threshold + table.rss:.3f} V root-sum-square, "
          f"around {nominal.threshold:.3f} V")
    systematic = table.only([source.name for source in SOURCES])
    print(f"note: without mismatch {systematic.low:.3f} to {systematic.high:.3f} V worst case, "
          f"+-{systematic.rss * 1e3:.1f} mV root-sum-square")
    if os.environ.get("SIGNOFF_PROCESS") == "tt":
        for skew, direction in SKEWED_MOVES.items():
            rebuilt = nominal.threshold + sum(sum(budget.error(nominal, moves[name][direction]))
                                              for name in SKEWED_SOURCES)
            print(f"note: {skew} rebuilt from the Vt moves {rebuilt:.3f} V, measured "
                  f"{MEASURED_CORNERS_V[skew]:.3f} V")
    print(f"note: measured by signoff run signoff/ascul.toml of 2026-12-25 on the whole circuit {min(MEASURED_CORNERS_V.values()):.3f} to "
          f"{max(MEASURED_CORNERS_V.values()):.3f} V over the five corners ({MEASURED_CORNERS_V['tt']:.3f} V "
          f"at tt), {MEASURED_SAMPLES_V[0]:.3f} to {MEASURED_SAMPLES_V[1]:.3f} V over 30 mismatch samples at tt")
    print(f"note: mismatch sigma predicted {spread.sigma * 1e3:.1f} mV, measured {MEASURED_SIGMA_MV:.1f} mV "
          f"at tt in the same run")

    print(f"nominal_v = {nominal.threshold:.6g}")
    print(f"vtrip_mv = {nominal.vtrip * 1e3:.6g}")
    print(f"ratio = {nominal.ratio:.7g}")
    for item in table.contributions:
        print(f"{item.name}_mv = {item.size * 1e3:.4g}")
    print(f"sigma_mv = {spread.sigma * 1e3:.4g}")
    print(f"vtrip_sigma_mv = {spread.sigma_vtrip * 1e3:.4g}")
    print(f"ratio_sigma_ppm = {spread.sigma_ratio / nominal.ratio * 1e6:.4g}")
    print(f"worst_mv = {table.worst * 1e3:.4g}")
    print(f"rss_mv = {table.rss * 1e3:.4g}")
    print(f"predicted_low_v = {table.low:.5g}")
    print(f"predicted_high_v = {table.high:.5g}")
    print(f"process_low_v = {systematic.low:.5g}")
    print(f"process_high_v = {systematic.high:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (uvlo.BenchError, measure.FalseSolution, budget.BudgetError, ValueError) as error:
        print(f"note: {error}")
        sys.exit(1)
