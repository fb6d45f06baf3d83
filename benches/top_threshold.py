"""Untrimmed quasi-static rising threshold at the mid code on the flat drawn top,
beside the same reading on the core built from the six extracted leaves.

    python3 benches/top_threshold.py [--cells 2]

Both runs take the stimulus and window of the threshold bench. The flat top is
the top's own extraction with every wire between the leaves, the divider
reduced as for the leaves; the second run is the schematic's core on the
leaves' extractions, as signoff/ascul.toml simulates it. Prints rise_v (the
flat top), leaves_rise_v and gap_mv, the difference in mV.
"""

import os
import re
import sys
from pathlib import Path

import uvlo
from model import divider

TOPS = {1: "ascul_uvlo", 2: "ascul_uvlo2"}
LEAVES = {"ascul_startup", "ascul_bias", "ascul_prereg", "ascul_divider", "ascul_bgood", "ascul_trip"}


SUBCKT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", flags=re.M | re.S | re.I)


def netlist_without(source, names, target, needed):
    """A copy of the netlist with the subcircuits in names left out; the
    subcircuits in needed must be in it."""
    text = Path(source).read_text()
    held = {name.lower() for name in SUBCKT.findall(text)}
    missing = sorted(set(needed) - held)
    if missing:
        raise uvlo.BenchError(f"{source} holds no subcircuit {', '.join(missing)}")
    Path(target).write_text(SUBCKT.sub(lambda m: "" if m.group(1).lower() in names else m.group(0), text))
    return str(target)


def use_flat_top(part):
    """Point the uvlo runs at the flat top alone; returns the netlist and
    vectors that were in use."""
    env = uvlo.environment()
    netlist = env["SIGNOFF_NETLIST"]
    # the flat top: its nets are named as the schematic's, x1/n as x1_n
    flat = {name: vector.replace("xdut.xcore.", "xdut.xcore_") for name, vector in uvlo.VECTORS.items()}
    flat_2cell = {name: vector.replace("xdut.xcore.", "xdut.xcore_") for name, vector in uvlo.VECTORS_2CELL.items()}
    os.environ["SIGNOFF_NETLIST"] = netlist_without(netlist, LEAVES, Path(env["SIGNOFF_DIR"]) / "flat_netlist.spice",
                                                    {TOPS[part.cells]})
    saved = netlist, uvlo.TOP_FILES, uvlo.VECTORS, uvlo.VECTORS_2CELL
    uvlo.TOP_FILES, uvlo.VECTORS, uvlo.VECTORS_2CELL = (), flat, flat_2cell
    return saved


def main():
    part = uvlo.select()
    folder = Path(uvlo.environment()["SIGNOFF_DIR"])
    temp = uvlo.temperature()

    netlist, files, vectors, vectors_2cell = use_flat_top(part)
    rise, _, _ = uvlo.untrimmed("flat_top", divider.CODE_MID, temp)

    # the core on the leaves, with the tops' schematics
    os.environ["SIGNOFF_NETLIST"] = netlist_without(netlist, set(TOPS.values()), folder / "leaves_netlist.spice", LEAVES)
    uvlo.TOP_FILES, uvlo.VECTORS, uvlo.VECTORS_2CELL = files, vectors, vectors_2cell
    leaves_rise, _, _ = uvlo.untrimmed("leaves", divider.CODE_MID, temp)

    uvlo.report("rise_v", rise, missing=0.0)
    uvlo.report("leaves_rise_v", leaves_rise, missing=0.0)
    if rise is None or leaves_rise is None:
        uvlo.report("gap_mv", None, missing=1e3)
    else:
        uvlo.report("gap_mv", abs(rise - leaves_rise) * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
