"""Trim search logic co-simulated with the UVLO at 27 C, then the trimmed rising threshold."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import uvlo
from model import search

RTL = ("benches/search_wrapper.sv", "logic/ascul_trim_search.sv")
WRAPPER_TOP = "ascul_trim_search_cosim"

# Tester
CLOCK_HZ = 1e6
CLOCK_EDGE_S = 10e-9
LOGIC_V = 1.8
SLEW_V_PER_S = 0.1e6
RESET_RELEASE_S = 40e-6
START_S = 50e-6
START_WIDTH_S = 2e-6
HALF_OHMS = "5Meg"

# Reset and settling counts of the RTL's defaults, and the check that a
# result of 0 or 31 gets
RESET_CYCLES = 20
SETTLE_CYCLES = 40
COMPARISONS = 6
MARGIN_S = 10e-6

OUTPUTS = ("t4", "t3", "t2", "t1", "t0", "l1", "l0", "busy", "done", "fail")
CONTROLS = ("C4", "C3", "C2", "C1", "C0", "L1", "L0", "BUSY", "DONE", "FAIL")


def compile_rtl(folder):
    if shutil.which("iverilog") is None:
        raise uvlo.BenchError("iverilog is not on PATH")
    vvp = folder / "search.vvp"
    command = ["iverilog", "-g2012", "-o", str(vvp), "-s", WRAPPER_TOP] + [str(uvlo.ROOT / name) for name in RTL]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise uvlo.BenchError(f"iverilog failed: {result.stderr.strip()}")
    return vvp


def stimulus(vvp):
    period = 1 / CLOCK_HZ
    high = period / 2 - CLOCK_EDGE_S
    reset_v, compare_v, check_v = search.levels(uvlo.part.cells)
    lines = [
        # tester clock and controls in the 1.8 V domain
        f"VCLK CLK 0 PULSE(0 {LOGIC_V} {period / 2:.9g} {CLOCK_EDGE_S:.9g} {CLOCK_EDGE_S:.9g} {high:.9g} {period:.9g})",
        f"VRST RSTN 0 PWL(0 0 {RESET_RELEASE_S:.9g} 0 {RESET_RELEASE_S + CLOCK_EDGE_S:.9g} {LOGIC_V})",
        f"VSTART START 0 PWL(0 0 {START_S:.9g} 0 {START_S + CLOCK_EDGE_S:.9g} {LOGIC_V} "
        f"{START_S + START_WIDTH_S:.9g} {LOGIC_V} {START_S + START_WIDTH_S + CLOCK_EDGE_S:.9g} 0)",
        "AIN [CLK RSTN START] [dclk drst dstart] logic_in",
        # Equal thresholds keep X off the clock, where 0 to X to 1 would be two edges.
        f".model logic_in adc_bridge in_low={LOGIC_V / 2} in_high={LOGIC_V / 2}",

        # OUT read near half of VBAT
        f"RHALFTOP VBAT HALF {HALF_OHMS}",
        f"RHALFBOTTOM HALF 0 {HALF_OHMS}",
        "AOUTREAD [%vd(OUT HALF)] [dout] out_read",
        ".model out_read adc_bridge in_low=0 in_high=0",

        # the trim search
        f"ASEARCH [dclk drst dstart dout] [{' '.join(OUTPUTS)}] trim_search",
        f'.model trim_search d_cosim simulation="ivlng" sim_args=["{vvp}"]',
        f"ADRIVE [{' '.join(OUTPUTS)}] [{' '.join(CONTROLS)}] logic_out",
        f".model logic_out dac_bridge out_low=0 out_high=1 out_undef=1 "
        f"t_rise={CLOCK_EDGE_S:.9g} t_fall={CLOCK_EDGE_S:.9g}",
    ]

    # TRIM pins at VBAT level through the level shifters' 10 kohm
    for bit in range(5):
        lines.append(f"BTRIM{bit} TRIMDRIVE{bit} 0 V=v(VBAT)*v(C{bit})")
        lines.append(f"RTRIM{bit} TRIMDRIVE{bit} TRIM{bit} {uvlo.PIN_OHMS}")

    # Tester supply: the requested level, slewed, from 0 V at power-up. For
    # two cells it is the pack, and the tap follows at half.
    lines += [
        "VPOWER POWER 0 PWL(0 0 1u 1)",
        f"BLEVEL LEVEL 0 V=v(POWER)*({reset_v:.6g} + v(L0)*{compare_v - reset_v:.6g} "
        f"+ v(L1)*{check_v - reset_v:.6g})",
        "ASLEW LEVEL SLEWED tester_slew",
        "VSUP VSUP SLEWED 0",
        f".model tester_slew slew(rise_slope={SLEW_V_PER_S:.6g} fall_slope={SLEW_V_PER_S:.6g})",
    ]
    return "\n".join(lines)


def run_search(temp):
    """One search at temp; returns (code, failed) as the tester reads them."""
    folder = Path(uvlo.environment()["SIGNOFF_DIR"])
    vvp = compile_rtl(folder)
    stop = START_S + COMPARISONS * (RESET_CYCLES + SETTLE_CYCLES) / CLOCK_HZ + MARGIN_S
    # The bridge's breakpoints can fall closer together than wrdata's
    # default digits tell apart, which would repeat a time point.
    analysis = f"set numdgt=15\ntran 0.05u {stop:.9g} 0 0.2u uic\n@WRDATA@"
    extra = {name.lower(): f"v({name})" for name in CONTROLS}
    text = uvlo.deck(f"trim search co-simulated at {temp} C", stimulus(vvp), analysis, temp)
    waves = uvlo.run("search", text, extra=extra)

    log = (folder / "search.log").read_text()
    unknowns = log.count("cosim: unknown output")
    if unknowns:
        raise uvlo.BenchError(f"the search drove X or Z on {unknowns} clock edges, see search.log")
    ends = re.findall(r"cosim: (done|fail) at (\d+), trim (\d+)", log)
    if len(ends) != 1:
        raise uvlo.BenchError(f"the search ended {len(ends)} times in the run, not once, see search.log")

    # the tester's reading at the end of the run
    level = {name: waves[name.lower()][-1] > 0.5 for name in CONTROLS}
    code = sum(1 << bit for bit in range(5) if level[f"C{bit}"])
    failed = level["FAIL"]
    if level["BUSY"] or level["DONE"] == failed:
        raise uvlo.BenchError(f"no clean end of the search: busy {level['BUSY']}, done {level['DONE']}, "
                              f"fail {failed}")
    kind, end_ns, logged = ends[0]
    if int(logged) != code or (kind == "fail") != failed:
        raise uvlo.BenchError(f"pins read code {code}, fail {failed}, but the RTL logged {kind} at {logged}")
    print(f"note: search ended at {int(end_ns) * 1e-6:.1f} us with code {code}, fail {int(failed)}")
    return code, failed


def main():
    part = uvlo.select()
    code, failed = run_search(uvlo.TRIM_TEMP)
    uvlo.report("code", code)
    uvlo.report("fail", int(failed))
    if failed:
        uvlo.report("rise_v", None, missing=0.0)
        return 0
    rise, _, _ = uvlo.windowed("search_rise", code, uvlo.temperature(), search.target(part.cells),
                               fall=False)
    uvlo.report("rise_v", rise, missing=0.0)
    return 0


if __name__ == "__main__":
    sys.exit(main())
