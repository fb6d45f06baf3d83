"""Merge each series chain of res_xhigh_po units in Magic's extracted divider into one device.

    python3 scripts/reduce_divider.py [build/extracted/ascul_divider.spice [build/reduced/ascul_divider.spice]]
"""

import argparse
import itertools
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

SOURCE = Path("build/extracted/ascul_divider.spice")
TARGET = Path("build/reduced/ascul_divider.spice")

UNIT_MODEL = re.compile(r"sky130_fd_pr__res_xhigh_po(?:_(\d+)p(\d+))?", re.I)

# res_xhigh_po in the kit's continuous models, at nominal process
SHEET_OHMS = 2000.0
HEAD_OHM_UM = 188.2
HEAD_WIDTH_UM = 1.41
WIDTH_LOSS_UM = 0.056
LENGTH_LOSS_UM = 0.0592
CROWDING_WIDTH_UM = 0.69
CROWDING_SLOPE = 0.0672

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.I)
NET = re.compile(r"[^\s=(){}'\"]+")


class ReduceError(ValueError):
    pass


def spice_number(word):
    match = NUMBER.fullmatch(word.strip())
    if not match:
        raise ValueError(f"not a number: {word!r}")
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def head_length_um(width_um):
    """Body length that stands in for the two heads a merge removes from between two units.

    The model gives a unit of drawn width w two heads of 188.2 / (weff + 1.41)
    ohms and a body of rs (l - 0.0592) / weff, with weff = w - 0.056 (less a
    crowding term under 0.69 um). One merged device keeps one pair of heads and
    one length offset, so each joint adds 2 rhead weff / rs - 0.0592 um of body,
    0.033 um at 1.41 um.
    """
    effective = width_um - WIDTH_LOSS_UM
    body_width = effective - CROWDING_SLOPE * max(CROWDING_WIDTH_UM - width_um, 0.0)
    head_ohms = HEAD_OHM_UM / (body_width + HEAD_WIDTH_UM)
    return 2 * head_ohms * body_width / SHEET_OHMS - LENGTH_LOSS_UM


@dataclass
class Unit:
    name: str
    ends: tuple
    substrate: str
    model: str
    width_um: float
    length_um: float
    extra: dict
    line: str

    @property
    def kind(self):
        return (self.model.lower(), self.width_um, self.substrate, tuple(sorted(self.extra.items())))


@dataclass
class Netlist:
    name: str
    ports: list
    others: list = field(default_factory=list)
    units: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    dummies: int = 0
    uses: dict = field(default_factory=lambda: defaultdict(int))


def logical_lines(text):
    """(line number, text) with continuations joined and comments left out."""
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise ReduceError(f"line {number}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line.lstrip()[1:].strip())
        else:
            joined.append((number, line.strip()))
    return joined


def split_words(line):
    words = re.sub(r"\s*=\s*", "=", line).split()
    positional = [word for word in words if "=" not in word]
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            if not key or not value:
                raise ValueError(f"broken parameter {word!r}")
            values[key.lower()] = value
    return positional, values


def unit_width(model, values):
    match = UNIT_MODEL.fullmatch(model)
    if match[1] is not None:
        return float(f"{match[1]}.{match[2]}")
    if "w" not in values:
        raise ValueError(f"{model} needs w")
    return spice_number(values["w"])


def read_netlist(path):
    path = Path(path)
    netlist = None
    ended = False
    for number, line in logical_lines(path.read_text()):
        where = f"{path}:{number}"
        words = line.split()
        head = words[0].lower()

        if head == ".subckt":
            if netlist is not None or len(words) < 2:
                raise ReduceError(f"{where}: expected one .subckt with a name")
            netlist = Netlist(words[1], [word for word in words[2:] if "=" not in word])
            continue
        if head == ".ends":
            if netlist is None or ended:
                raise ReduceError(f"{where}: .ends without its .subckt")
            ended = True
            continue
        if netlist is None or ended:
            if head.startswith("."):
                continue
            raise ReduceError(f"{where}: element outside the .subckt: {line!r}")
        if head.startswith("."):
            raise ReduceError(f"{where}: {words[0]} inside the .subckt is not handled")

        try:
            positional, values = split_words(line)
            netlist_line(netlist, positional, values, line)
        except ValueError as error:
            raise ReduceError(f"{where}: {error}: {line!r}") from None

    if netlist is None:
        raise ReduceError(f"{path}: no .subckt")
    if not ended:
        raise ReduceError(f"{path}: .subckt {netlist.name} has no .ends")
    return netlist


def netlist_line(netlist, positional, values, line):
    name = positional[0]
    letter = name[0].upper()
    nets = positional[1:]
    bad = [net for net in nets if not NET.fullmatch(net)]
    if bad:
        raise ValueError(f"unreadable node {bad[0]!r}")

    if letter == "C":
        if len(nets) != 3 or values:
            raise ValueError("a capacitor needs two nodes and a value")
        farads = spice_number(nets[2])
        if farads < 0:
            raise ValueError("negative capacitance")
        netlist.capacitors.append((nets[0], nets[1], farads))
        return

    if letter == "R":
        if len(nets) != 3:
            raise ValueError("a resistor needs two nodes and a value")
        spice_number(nets[2])
        nets = nets[:2]
    elif letter == "X":
        if len(nets) < 2:
            raise ValueError("an instance needs nodes and a subcircuit")
        model, nets = nets[-1], nets[:-1]
        if UNIT_MODEL.fullmatch(model):
            unit = read_unit(name, nets, model, values, line)
            # A dummy with all three ends on one net carries nothing, but its
            # body still costs a nonlinear solve, so it is left out
            if unit and unit.ends[0] == unit.ends[1] == unit.substrate:
                netlist.dummies += 1
                return
            if unit:
                netlist.units.append(unit)
                netlist.uses[unit.substrate] += 1
                if unit.ends[0] == unit.ends[1]:
                    netlist.uses[unit.ends[0]] += 1
                return
        if not model.lower().startswith("sky130_fd_pr__"):
            raise ValueError(f"{model} is no kit device")
    elif letter not in "MDQ":
        raise ValueError(f"unknown element {name}")

    for net in nets:
        netlist.uses[net] += 1
    netlist.others.append(line)


def read_unit(name, nets, model, values, line):
    """A mergeable unit, or None for one kept as it is (multiplied or odd)."""
    if len(nets) != 3:
        raise ValueError(f"{model} needs three nodes")
    if "l" not in values:
        raise ValueError(f"{model} needs l")
    length = spice_number(values["l"])
    width = unit_width(model, values)
    # Extraction in metres is turned into the kit's micrometres
    if length < 1e-3:
        length *= 1e6
    if width < 1e-3:
        width *= 1e6
    if length <= 0 or width <= 0:
        raise ValueError("non-positive size")
    extra = {key: value for key, value in values.items() if key not in ("l", "w")}
    if extra.get("mult", "1") not in ("1", "1.0") or extra.get("m", "1") not in ("1", "1.0"):
        return None
    return Unit(name, (nets[0], nets[1]), nets[2], model, width, length, extra, line)


def chains(netlist):
    """Series chains of two or more units, each as (unit indices, nets from one end to the other)."""
    touching = defaultdict(list)
    for index, unit in enumerate(netlist.units):
        if unit.ends[0] != unit.ends[1]:
            for net in unit.ends:
                touching[net].append(index)

    ports = {port.lower() for port in netlist.ports} | {"0", "gnd"}

    def inner(net):
        joined = touching[net]
        return (net.lower() not in ports and netlist.uses[net] == 0 and len(joined) == 2
                and netlist.units[joined[0]].kind == netlist.units[joined[1]].kind)

    def extend(start, net):
        """Units met going out of unit start through net, with the nets between, or None on a ring."""
        units, nets = [], []
        current = start
        while inner(net):
            current = next(other for other in touching[net] if other != current)
            if current == start:
                return None
            units.append(current)
            nets.append(net)
            ends = netlist.units[current].ends
            net = ends[1] if ends[0] == net else ends[0]
        return units, nets, net

    seen = set()
    found = []
    for index, unit in enumerate(netlist.units):
        if index in seen or unit.ends[0] == unit.ends[1]:
            continue
        backward = extend(index, unit.ends[0])
        forward = extend(index, unit.ends[1])
        if backward is None or forward is None:
            seen.add(index)
            continue
        units = backward[0][::-1] + [index] + forward[0]
        nets = [backward[2], *backward[1][::-1], *forward[1], forward[2]]
        seen.update(units)
        if len(units) > 1:
            found.append((units, nets))
    return found


def substrate_distance(netlist, start):
    """Units between each net and the substrate net, along res_xhigh_po units only."""
    links = defaultdict(list)
    for unit in netlist.units:
        a, b = unit.ends
        if a != b:
            links[a].append(b)
            links[b].append(a)
    distance = {start: 0}
    frontier = [start]
    while frontier:
        following = []
        for net in frontier:
            for other in links[net]:
                if other not in distance:
                    distance[other] = distance[net] + 1
                    following.append(other)
        frontier = following
    return distance


def reduce(netlist):
    """The reduced netlist as text lines of the .subckt body, and a summary."""
    found = chains(netlist)
    merged_lines = []
    weights = {}
    in_chain = set()
    distances = {}

    for indices, nets in found:
        units = [netlist.units[index] for index in indices]
        in_chain.update(indices)
        lengths = [unit.length_um for unit in units]
        total = sum(lengths)
        covered = list(itertools.accumulate(lengths))
        for net, reached in zip(nets[1:-1], covered[:-1]):
            weights[net] = ((nets[0], 1 - reached / total), (nets[-1], reached / total))

        # The substrate term of the model follows the voltage at r1, so r1 goes
        # to the end farther along the units from the body's net, as the
        # schematic has it.
        substrate = units[0].substrate
        if substrate not in distances:
            distances[substrate] = substrate_distance(netlist, substrate)
        distance = distances[substrate]
        ends = (nets[0], nets[-1])
        near, far = distance.get(ends[0]), distance.get(ends[1])
        if near is not None and far is not None and near < far:
            ends = ends[::-1]

        length = total + (len(units) - 1) * head_length_um(units[0].width_um)
        values = [f"l={length:.4f}"]
        if UNIT_MODEL.fullmatch(units[0].model)[1] is None:
            values.insert(0, f"w={units[0].width_um:.6g}")
        values += [f"{key}={value}" for key, value in units[0].extra.items()]
        merged_lines.append(" ".join([units[0].name, *ends, substrate, units[0].model, *values]))

    kept_units = [unit.line for index, unit in enumerate(netlist.units) if index not in in_chain]

    # Each inner net's capacitance is shared between its chain's ends by position
    shared = defaultdict(float)
    for a, b, farads in netlist.capacitors:
        for (one, share_a), (other, share_b) in itertools.product(weights.get(a, ((a, 1.0),)), weights.get(b, ((b, 1.0),))):
            if one != other and share_a * share_b > 0:
                shared[tuple(sorted((one, other)))] += farads * share_a * share_b
    capacitor_lines = [f"Cr{number} {a} {b} {farads:.6g}" for number, ((a, b), farads) in enumerate(sorted(shared.items()))]

    before = sum(farads for a, b, farads in netlist.capacitors if a != b)
    summary = {
        "units": len(netlist.units),
        "dummies": netlist.dummies,
        "chains": len(found),
        "merged_units": len(in_chain),
        "devices": len(merged_lines) + len(kept_units),
        "capacitance_before_f": before,
        "capacitance_after_f": sum(shared.values()),
    }
    return netlist.others + kept_units + merged_lines + capacitor_lines, summary


def write(netlist, body, source, target):
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    lines = [
        f"* Generated by scripts/reduce_divider.py from {source}, do not edit",
        f".subckt {netlist.name} {' '.join(netlist.ports)}",
        *body,
        f".ends {netlist.name}",
        "",
    ]
    target.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", nargs="?", default=str(SOURCE))
    parser.add_argument("target", nargs="?", default=str(TARGET))
    args = parser.parse_args(argv)
    try:
        netlist = read_netlist(args.source)
    except (OSError, ReduceError) as error:
        print(f"reduce_divider: {error}", file=sys.stderr)
        return 1
    body, summary = reduce(netlist)
    write(netlist, body, args.source, args.target)
    print(f"{args.target}: {summary['dummies']} shorted dummies left out, {summary['units']} res_xhigh_po units, "
          f"{summary['merged_units']} of them merged into "
          f"{summary['chains']} devices, {summary['devices']} left, capacitance "
          f"{summary['capacitance_before_f'] * 1e15:.4g} fF before, {summary['capacitance_after_f'] * 1e15:.4g} fF after")
    return 0


if __name__ == "__main__":
    sys.exit(main())
