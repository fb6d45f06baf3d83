"""Device stress, junction bias and trim-switch leakage of the two-cell top, from transient runs."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
TOP_FILES = ("circuits/ascul_core.spice", "circuits/ascul_uvlo2.spice")
DUT = "XDUT VBAT SENSE 0 OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ascul_uvlo2"
TOP_NETS = ("vbat", "sense", "0", "out", "trim4", "trim3", "trim2", "trim1", "trim0")
GROUND = "0"
SOURCE_OHMS = 10
PIN_OHMS = "10k"
LOAD = "2p"

RATING_V = 5.0
CONDUCTING_V = 0.3
DIVIDER_BLOCK = "xdiv"
LEAK_LIMIT_A = 1e-9
CODE_MID = 16
CODES = (0, 31)

# Stimulus
SENSE_MAX_V = 9.0
TAP_MAX_V = 4.5
SENSE_FULL_V = 8.4
IMBALANCE_V = 0.2
EDGE_S = 20e-6
STEP_EDGE_S = 10e-6
HOLD_S = 80e-6
STEP_HOLD_S = 60e-6
TAP_STEP_V = 0.25
SETTLE_S = 40e-6
AVERAGE_S = 20e-6
RATE = 10e3
HOLD_STEP_S = 0.25e-6
SWEEP_STEP_S = 1e-6
LEAK_CONDITIONS = ((8.4, 4.0), (8.4, 4.2), (8.4, 4.4), (9.0, 4.5))
SUPPLY_CONDITION = (8.4, 4.2)

# False solutions
# The divider's nets and the main nodes must stay within MARGIN_V of 0 V and
# of the highest max(VBAT, SENSE) so far, because a floating node keeps its
# charge for milliseconds at -40 C. Any other node fails a run beyond
# RUNAWAY_V, or beyond FAR_V for over GLITCH_S in all. The inner nodes of the
# long PMOS stacks (RC1 to RC10 and JOIN in the bias-good detector, H1 in the
# VBAT-side hold) dip 1 to 5 V below VSS for 20 to 100 ns on a fast gate or
# well edge. The dip is several times the gate swing and stays the same at a
# 1 ns step, with trap and with reltol=1e-5, so it is the kit's charge model
# and is only noted.
MARGIN_V = 0.3
FAR_V = 1.0
GLITCH_S = 1e-6
RUNAWAY_V = 10.0
SOURCE_LIMIT_A = 1e-3
MAIN_NETS = ("vbat", "sense", "out", "xdut.top", "xdut.xcore.vreg", "xdut.xcore.trip", "xdut.xcore.hyst")

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
RESISTOR_MODELS = ("sky130_fd_pr__res_xhigh_po", "sky130_fd_pr__res_high_po")
MOS_PAIRS = (("gate", "source"), ("gate", "drain"), ("gate", "body"),
             ("drain", "source"), ("drain", "body"), ("source", "body"))
RESISTOR_PAIRS = (("end0", "end1"), ("end0", "body"), ("end1", "body"))


class BenchError(RuntimeError):
    pass


class FalseSolution(BenchError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def report(name, value, unit_scale=1.0):
    print(f"{name} = {value * unit_scale:.6g}")


# Netlist

@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    model: str
    nets: dict

    def leaf(self):
        return f"m.{self.name}.m{self.model}"


def statements(text, source):
    """Lines of a netlist with continuations joined, comments dropped and lower case."""
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise BenchError(f"{source}:{number}: continuation with nothing before it")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [re.sub(r"\s*=\s*", "=", line).split() for line in joined]


def read_subcircuits(paths):
    """Subcircuits of the netlists, the first of two definitions winning as in ngspice."""
    subcircuits = {}
    for path in paths:
        current = None
        for tokens in statements(Path(path).read_text(), path):
            keyword = tokens[0]
            if keyword == ".subckt":
                if current is not None:
                    raise BenchError(f"{path}: .subckt {tokens[1]} inside {current[0]}")
                current = (tokens[1], [token for token in tokens[2:] if "=" not in token], [])
            elif keyword == ".ends":
                if current is None:
                    raise BenchError(f"{path}: .ends outside a subcircuit")
                subcircuits.setdefault(current[0], (current[1], current[2]))
                current = None
            elif keyword.startswith("."):
                raise BenchError(f"{path}: {keyword} is not read by this bench")
            elif current is None:
                raise BenchError(f"{path}: {tokens[0]} outside a subcircuit")
            else:
                current[2].append(tokens)
        if current is not None:
            raise BenchError(f"{path}: {current[0]} has no .ends")
    return subcircuits


def kind_of(model):
    if model == NFET:
        return "nmos"
    if model == PFET:
        return "pmos"
    if model.startswith(RESISTOR_MODELS):
        return "resistor"
    return None


def flatten(subcircuits, model, nets, path, devices):
    ports, body = subcircuits[model]
    if len(ports) != len(nets):
        raise BenchError(f"{path}: {len(nets)} nets for the {len(ports)} ports of {model}")
    local = dict(zip(ports, nets))

    def net(name):
        if name in (GROUND, "gnd"):
            return GROUND
        return local.get(name, f"{path}.{name}")

    for tokens in body:
        name = f"{path}.{tokens[0]}"
        letter = tokens[0][0]
        if letter == "c":
            continue
        if letter != "x":
            raise BenchError(f"{name}: element {tokens[0]} is not read by this bench")
        nodes = [token for token in tokens[1:] if "=" not in token]
        inner = nodes.pop()
        if inner in subcircuits:
            flatten(subcircuits, inner, [net(node) for node in nodes], name, devices)
            continue
        kind = kind_of(inner)
        if kind is None:
            raise BenchError(f"{name}: no rating known for {inner}")
        terminals = ("drain", "gate", "source", "body") if kind != "resistor" else ("end0", "end1", "body")
        if len(nodes) != len(terminals):
            raise BenchError(f"{name}: {len(nodes)} nodes on a {kind}")
        devices.append(Device(name, kind, inner, {terminal: net(node) for terminal, node in zip(terminals, nodes)}))


def devices_of(paths):
    subcircuits = read_subcircuits(paths)
    devices = []
    flatten(subcircuits, "ascul_uvlo2", list(TOP_NETS), "xdut", devices)
    if not devices:
        raise BenchError("no devices found in ascul_uvlo2")
    return devices


def nets_of(devices):
    return sorted({net for device in devices for net in device.nets.values()} - {GROUND})


def trim_switches(devices):
    """The PMOS of the divider whose gates are on the TRIM pins, by bit."""
    switches = {}
    for device in devices:
        gate = device.nets.get("gate", "")
        if device.kind == "pmos" and re.fullmatch(r"trim[0-4]", gate):
            if gate in switches:
                raise BenchError(f"two switches on {gate}: {switches[gate].name}, {device.name}")
            switches[gate] = device
    if len(switches) != 5:
        raise BenchError(f"found {len(switches)} trim switches, expected 5")
    return [switches[f"trim{bit}"] for bit in range(5)]


# Runs

def pins(code):
    return "\n".join(f"RTRIM{bit} TRIM{bit} {'VBAT' if code >> bit & 1 else '0'} {PIN_OHMS}"
                     for bit in range(5))


def pwl(points):
    return "PWL(" + " ".join(f"{time:.9g} {volts:.6g}" for time, volts in points) + ")"


class Profile:
    """SENSE and tap against time, with the windows that a check reads."""

    def __init__(self):
        self.points = [(0.0, 0.0, 0.0)]
        self.windows = []

    @property
    def now(self):
        return self.points[-1][0]

    def move(self, sense, tap, duration):
        self.points.append((self.now + duration, sense, tap))

    def hold(self, label, duration=HOLD_S, settle=SETTLE_S):
        start = self.now
        self.move(*self.points[-1][1:], duration)
        self.windows.append((label, start + settle, self.now))


def deck(title, profile, code, saves, step):
    env = environment()
    includes = [env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]] + [str(ROOT / name) for name in TOP_FILES]
    sense = pwl([(time, volts) for time, volts, _ in profile.points])
    tap = pwl([(time, volts) for time, _, volts in profile.points])
    save_lines = [" ".join(saves[index:index + 6]) for index in range(0, len(saves), 6)]
    return "\n".join(
        [f"* {title}"]
        + [f".include {path}" for path in includes]
        + [
            f"VTAP VTAP 0 {tap}",
            f"RTAP VTAP VBAT {SOURCE_OHMS}",
            f"VSENSE VSENSE 0 {sense}",
            f"RSENSE VSENSE SENSE {SOURCE_OHMS}",
            pins(code),
            DUT,
            f"CLOAD OUT 0 {LOAD}",
            ".control",
            "set num_threads=1",
            "set filetype=ascii",
        ]
        + [f"save {line}" for line in save_lines]
        + [
            f"tran {step / 10:.4g} {profile.now:.9g} 0 {step:.4g} uic",
            "write @RAW@",
            ".endc",
            ".end",
            "",
        ]
    )


def read_raw(path, wanted):
    """Vectors of an ngspice ASCII raw file, by the names they were saved under."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no raw file {path}")
    lines = path.read_text().splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    if header.get("Flags") != "real" or "Transient" not in header.get("Plotname", ""):
        raise BenchError(f"{path}: not a real transient plot")
    count = int(header["No. Variables"])
    points = int(header["No. Points"])
    names = []
    for line in lines[index + 1:index + 1 + count]:
        cells = line.split()
        if len(cells) != 3 or int(cells[0]) != len(names):
            raise BenchError(f"{path}: unread variable line {line!r}")
        names.append(cells[1])
    if lines[index + 1 + count] != "Values:":
        raise BenchError(f"{path}: no Values after {count} variables")
    cells = " ".join(lines[index + 2 + count:]).split()
    if len(cells) != points * (count + 1):
        raise BenchError(f"{path}: {len(cells)} numbers for {points} points of {count} vectors")
    table = np.array(cells, dtype=float).reshape(points, count + 1)
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise BenchError(f"{path}: point numbers out of order")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: a value is not finite")

    vectors = {}
    for column, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name)
        vectors[match.group(1) if match else name] = table[:, column + 1]
    missing = [name for name in wanted if name not in vectors]
    if missing:
        raise BenchError(f"{path}: {len(missing)} saved vectors missing, first {missing[0]}")
    if np.any(np.diff(vectors["time"]) <= 0):
        raise BenchError(f"{path}: time does not increase")
    return vectors


def check_solution(wave, devices, name):
    """Raise FalseSolution for a node far outside the rails or a source over its limit; note short dips."""
    time = wave["time"]
    ceiling = np.maximum.accumulate(np.maximum(wave["vbat"], wave["sense"]))
    strict = set(MAIN_NETS) | {net for device in devices if device.kind == "resistor"
                               for net in device.nets.values()}

    dips = []
    for net in nets_of(devices):
        values = wave[net]
        excess = np.maximum(values - ceiling, -values)
        index = int(np.argmax(excess))
        where = f"{net} = {values[index]:.4g} V at {time[index] * 1e6:.2f} us against 0 to {ceiling[index]:.4g} V"
        far = excess > FAR_V
        duration = float(np.sum(np.diff(time)[far[:-1] | far[1:]]))
        if excess[index] > RUNAWAY_V or (net in strict and excess[index] > MARGIN_V) or duration > GLITCH_S:
            raise FalseSolution(f"false solution: {where}, {duration * 1e6:.3g} us beyond {FAR_V:g} V")
        if excess[index] > MARGIN_V:
            dips.append((float(excess[index]), duration, where))
    for excess, duration, where in sorted(dips, reverse=True)[:2]:
        print(f"note: {name}: {where}, {duration * 1e9:.0f} ns beyond {FAR_V:g} V")
    drawn = np.abs(wave["i(vtap)"]) + np.abs(wave["i(vsense)"])
    heavy = drawn > SOURCE_LIMIT_A
    if np.any(heavy):
        index = int(np.flatnonzero(heavy)[0])
        raise FalseSolution(f"false solution: the tap and SENSE draw {drawn[index] * 1e3:.4g} mA at "
                            f"{time[index] * 1e6:.2f} us, over {SOURCE_LIMIT_A * 1e3:g} mA")


def simulate(name, title, profile, code, devices, extra=(), step=HOLD_STEP_S):
    folder = Path(environment()["SIGNOFF_DIR"])
    raw = folder / f"{name}.raw"
    if raw.exists():
        raw.unlink()
    nets = nets_of(devices)
    saves = [f"v({net})" for net in nets] + ["i(vtap)", "i(vsense)"] + list(extra)
    text = deck(title, profile, code, saves, step).replace("@RAW@", str(raw))
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder,
                            capture_output=True, text=True, timeout=3600)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"\berror\b|aborted|too small", log, re.IGNORECASE):
        raise BenchError(f"ngspice failed on {deck_path}, see {name}.log")
    wanted = ["time"] + nets + ["i(vtap)", "i(vsense)"] + [re.sub(r"^@", "i(@", item) + ")" for item in extra]
    wave = read_raw(raw, wanted)
    wave[GROUND] = np.zeros_like(wave["time"])
    check_solution(wave, devices, name)
    return wave


def window_mask(wave, windows):
    time = wave["time"]
    mask = np.zeros_like(time, dtype=bool)
    for _, start, stop in windows:
        mask |= (time >= start) & (time <= stop)
    if not mask.any():
        raise BenchError("no points in the checked windows")
    return mask


def label_at(windows, time):
    for label, start, stop in windows:
        if start <= time <= stop:
            return label
    return "outside the checked windows"


def state(wave, index):
    return (f"SENSE {wave['sense'][index]:.3f} V, tap {wave['vbat'][index]:.3f} V, "
            f"OUT {wave['out'][index]:.3f} V, HYST {wave['xdut.xcore.hyst'][index]:.3f} V")


# Checks

@dataclass
class Worst:
    volts: float = -np.inf
    where: str = ""
    index: int = 0
    wave: dict = None
    label: str = ""

    def offer(self, volts, where, index, wave, label):
        if volts > self.volts:
            self.volts, self.where, self.index, self.wave, self.label = volts, where, index, wave, label


def block_of(device):
    parts = device.name.split(".")
    return parts[2] if len(parts) > 3 else parts[-1]


def pair_stress(wave, devices, windows, worst, per_block):
    mask = window_mask(wave, windows)
    points = np.flatnonzero(mask)
    for device in devices:
        pairs = RESISTOR_PAIRS if device.kind == "resistor" else MOS_PAIRS
        for first, second in pairs:
            if device.nets[first] == device.nets[second]:
                continue
            across = np.abs(wave[device.nets[first]][mask] - wave[device.nets[second]][mask])
            index = points[int(np.argmax(across))]
            volts = float(across.max())
            where = f"{device.name} {first}-{second} ({device.nets[first]} to {device.nets[second]})"
            label = label_at(windows, wave["time"][index])
            worst.offer(volts, where, index, wave, label)
            per_block.setdefault(block_of(device), Worst()).offer(volts, where, index, wave, label)


def junction_current(device, terminal):
    return f"@{device.leaf()}[ib{terminal[0]}]"


def junctions(devices):
    """(block, label, anode, cathode, current) of every junction with distinct nets.

    The n-wells to the substrate are included, with no current vector.
    """
    found = []
    wells = {}
    for device in devices:
        nets = device.nets
        block = block_of(device)
        if device.kind == "nmos":
            for terminal in ("source", "drain"):
                found.append((block, f"{device.name} body-{terminal}", nets["body"], nets[terminal],
                              junction_current(device, terminal)))
        elif device.kind == "pmos":
            for terminal in ("source", "drain"):
                found.append((block, f"{device.name} {terminal}-body", nets[terminal], nets["body"],
                              junction_current(device, terminal)))
            wells.setdefault(nets["body"], block)
        elif nets["body"] != GROUND:
            wells.setdefault(nets["body"], block)
    found += [(block, f"n-well on {well} to the substrate", GROUND, well, None)
              for well, block in sorted(wells.items())]
    return [junction for junction in found if junction[2] != junction[3]]


def forward_bias(wave, devices, windows, worst, per_block, top_well):
    mask = window_mask(wave, windows)
    points = np.flatnonzero(mask)
    steps = np.diff(wave["time"])
    for block, label, anode, cathode, current in junctions(devices):
        forward = wave[anode] - wave[cathode]
        index = points[int(np.argmax(forward[mask]))]
        conducting = forward > CONDUCTING_V
        duration = float(np.sum(steps[conducting[:-1] & conducting[1:]]))
        where = f"{label} ({anode} over {cathode}, {duration * 1e6:.3g} us over {CONDUCTING_V:g} V"
        if current is not None:
            where += f", junction current up to {np.abs(wave[f'i({current})']).max() * 1e12:.3g} pA"
        where += ")"
        offer = (float(forward[index]), where, index, wave, label_at(windows, wave["time"][index]))
        worst.offer(*offer)
        per_block.setdefault(block, Worst()).offer(*offer)
        if cathode == "xdut.top" and anode == GROUND:
            top_well.offer(*offer)


def average(wave, vector, start, stop):
    time = wave["time"]
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise BenchError(f"no points of {vector} between {start * 1e6:.1f} and {stop * 1e6:.1f} us")
    values, times = wave[vector][inside], time[inside]
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return float(area / (times[-1] - times[0]))


def settled(profile, label):
    for name, _, stop in profile.windows:
        if name == label:
            return stop - AVERAGE_S, stop
    raise BenchError(f"no window {label}")


def note_worst(title, worst):
    print(f"note: {title} {worst.volts:.4f} V at {worst.where}, {worst.label}, "
          f"{worst.wave['time'][worst.index] * 1e6:.1f} us: {state(worst.wave, worst.index)}")


# Stress conditions

def stress_profiles():
    """SENSE at 9 V with the tap at 0 V, and with the tap at 4.5 V stepped down to 0 V and back.

    The steps reach the hold, where HYST is high at SENSE = 9 V and the string
    is at its shortest.
    """
    dead = Profile()
    dead.move(SENSE_MAX_V, 0.0, EDGE_S)
    dead.hold("SENSE 9 V, tap 0 V")

    live = Profile()
    live.move(SENSE_MAX_V, TAP_MAX_V, EDGE_S)
    live.hold("SENSE 9 V, tap 4.5 V")
    levels = np.round(np.arange(TAP_MAX_V - TAP_STEP_V, -TAP_STEP_V / 2, -TAP_STEP_V), 3)
    for direction, taps in (("falling", list(levels)), ("rising", list(levels[::-1][1:]) + [TAP_MAX_V])):
        for tap in taps:
            live.move(SENSE_MAX_V, tap, STEP_EDGE_S)
            live.hold(f"SENSE 9 V, tap {tap:g} V {direction}", duration=STEP_HOLD_S)
    return {"tap0": dead, "tap45": live}


def junction_profile(offset):
    """SENSE from 0 to 8.4 V and back, the tap at SENSE/2 + offset and never below 0 V."""
    profile = Profile()
    senses = np.linspace(0.0, SENSE_FULL_V, 43)
    if offset < 0:
        senses = np.unique(np.append(senses, -2 * offset))
    ups = [(sense, max(0.0, sense / 2 + offset)) for sense in senses]
    profile.points = [(0.0, *ups[0])]
    start = 0.0
    for sense, tap in ups[1:]:
        profile.move(sense, tap, (sense - profile.points[-1][1]) / RATE)
    profile.windows.append(("SENSE rising", start, profile.now))
    profile.hold("SENSE 8.4 V", settle=0.0)
    start = profile.now
    for sense, tap in reversed(ups[:-1]):
        profile.move(sense, tap, (profile.points[-1][1] - sense) / RATE)
    profile.windows.append(("SENSE falling", start, profile.now))
    profile.hold("SENSE 0 V", settle=0.0)
    return profile


def stress_check(devices, refused):
    stress = Worst()
    per_block = {}
    for code in CODES:
        for name, profile in stress_profiles().items():
            run_name = f"stress_{name}_code{code}"
            try:
                wave = simulate(run_name, f"stress, {name}, code {code}", profile, code, devices)
            except FalseSolution as error:
                refused.append(run_name)
                print(f"note: {run_name} refused, {error}")
                continue
            run = Worst()
            windows = [(f"{label}, code {code}", start, stop) for label, start, stop in profile.windows]
            pair_stress(wave, devices, windows, run, per_block)
            note_worst(f"code {code}, {name}: worst pair", run)
            stress.offer(run.volts, run.where, run.index, run.wave, run.label)
    for block, worst in sorted(per_block.items()):
        note_worst(f"{block}: worst pair", worst)
    return stress


def junction_check(devices, refused):
    forward = Worst()
    top_well = Worst()
    per_block = {}
    currents = [junction[4] for junction in junctions(devices) if junction[4] is not None]
    for code in CODES:
        for sign, offset in (("plus", IMBALANCE_V), ("minus", -IMBALANCE_V)):
            run_name = f"junction_{sign}_code{code}"
            profile = junction_profile(offset)
            try:
                wave = simulate(run_name, f"junctions, tap SENSE/2 {offset:+g} V, code {code}", profile, code,
                                devices, extra=currents, step=SWEEP_STEP_S)
            except FalseSolution as error:
                refused.append(run_name)
                print(f"note: {run_name} refused, {error}")
                continue
            windows = [(f"{label}, tap SENSE/2 {offset:+g} V, code {code}", start, stop)
                       for label, start, stop in profile.windows]
            run = Worst()
            forward_bias(wave, devices, windows, run, per_block, top_well)
            note_worst(f"code {code}, tap SENSE/2 {offset:+g} V: most forward junction", run)
            forward.offer(run.volts, run.where, run.index, run.wave, run.label)
    for block, worst in sorted(per_block.items()):
        note_worst(f"{block}: most forward junction", worst)
    return forward, top_well, per_block


def leak_check(devices, switches):
    profile = Profile()
    labels = []
    for index, (sense, tap) in enumerate(LEAK_CONDITIONS):
        profile.move(sense, tap, EDGE_S if index == 0 else STEP_EDGE_S)
        labels.append(f"SENSE {sense:g} V, tap {tap:g} V")
        profile.hold(labels[-1])
    currents = [f"@{switch.leaf()}[{item}]" for switch in switches for item in ("id", "ibd")]
    wave = simulate("leak_code31", "trim switch leakage, code 31", profile, 31, devices, extra=currents)
    leak = (-np.inf, "")
    for label in labels:
        start, stop = settled(profile, label)
        for switch in switches:
            nets = switch.nets
            drain = average(wave, f"i(@{switch.leaf()}[id])", start, stop)
            junction = average(wave, f"i(@{switch.leaf()}[ibd])", start, stop)
            high = max(average(wave, nets["source"], start, stop), average(wave, nets["drain"], start, stop))
            vsg = high - average(wave, nets["gate"], start, stop)
            name = f"{switch.name} on {nets['gate'].upper()}"
            print(f"note: {label}: {name} drain {drain * 1e9:.4g} nA, drain junction "
                  f"{junction * 1e9:.3g} nA, VSG {vsg:.3f} V")
            if abs(drain) > leak[0]:
                leak = (abs(drain), f"{name} at {label}, VSG {vsg:.3f} V")
    return leak


def supply_check(devices):
    sense, tap = SUPPLY_CONDITION
    figures = {}
    for code in (0, CODE_MID, 31):
        profile = Profile()
        profile.move(sense, tap, EDGE_S)
        profile.hold("supply")
        wave = simulate(f"supply_code{code}", f"supply currents, code {code}", profile, code, devices)
        start, stop = settled(profile, "supply")
        sense_ua = -average(wave, "i(vsense)", start, stop) * 1e6
        tap_ua = -average(wave, "i(vtap)", start, stop) * 1e6
        print(f"note: code {code}, SENSE {sense:g} V, tap {tap:g} V: SENSE {sense_ua:.4f} uA, "
              f"tap {tap_ua:.4f} uA")
        figures[code] = (sense_ua, tap_ua)
    return figures[CODE_MID]


def refusal(name, refused, where):
    print(f"note: {name} is not printed, because {', '.join(where)} held a false solution")
    refused.extend(where)


def main():
    env = environment()
    devices = devices_of([env["SIGNOFF_NETLIST"]] + [str(ROOT / name) for name in TOP_FILES])
    switches = trim_switches(devices)
    counts = {kind: sum(device.kind == kind for device in devices) for kind in ("nmos", "pmos", "resistor")}
    print(f"note: {counts['nmos']} NMOS, {counts['pmos']} PMOS and {counts['resistor']} resistors on "
          f"{len(nets_of(devices))} nets checked")
    refused = []

    # pairs at SENSE 9 V
    skipped = []
    stress = stress_check(devices, skipped)
    if skipped:
        refusal("max_pair_v", refused, skipped)
    else:
        note_worst("worst pair of all", stress)
        if stress.volts > RATING_V:
            print(f"note: max_pair_v is over the {RATING_V:g} V rating")
        report("max_pair_v", stress.volts)

    # junctions with the cells 0.4 V apart
    skipped = []
    # The two-cell connection reaches the divider only. The other blocks run
    # from VBAT and VREG as in the one-cell part, and their start-up
    # transients are reported apart.
    forward, top_well, per_block = junction_check(devices, skipped)
    if skipped:
        refusal("forward_max_v", refused, skipped)
    else:
        note_worst("most forward junction of all", forward)
        note_worst("TOP well to the substrate, least reverse", top_well)
        divider = per_block.get(DIVIDER_BLOCK)
        if divider is None:
            raise BenchError(f"no junction of the divider ({DIVIDER_BLOCK}) was checked")
        report("forward_max_v", max(divider.volts, top_well.volts))
        report("core_forward_max_v", max(worst.volts for block, worst in per_block.items()
                                         if block != DIVIDER_BLOCK))

    # off trim switches at code 31
    try:
        leak, where = leak_check(devices, switches)
        print(f"note: largest off-switch current {leak * 1e9:.4g} nA, {where}")
        if leak >= LEAK_LIMIT_A:
            print(f"note: leak_max_na is at or over the {LEAK_LIMIT_A * 1e9:g} nA limit")
        report("leak_max_na", leak, unit_scale=1e9)
    except FalseSolution as error:
        print(f"note: leak_code31 refused, {error}")
        refusal("leak_max_na", refused, ["leak_code31"])

    # supply currents at the mid code
    try:
        sense_ua, tap_ua = supply_check(devices)
        report("sense_ua", sense_ua)
        report("tap_ua", tap_ua)
    except FalseSolution as error:
        print(f"note: supply run refused, {error}")
        refusal("sense_ua and tap_ua", refused, ["supply"])

    if refused:
        raise BenchError(f"{len(refused)} runs held false solutions: {', '.join(refused)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
