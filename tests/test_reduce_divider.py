import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

specification = importlib.util.spec_from_file_location("reduce_divider", ROOT / "scripts" / "reduce_divider.py")
reduce_divider = importlib.util.module_from_spec(specification)
specification.loader.exec_module(reduce_divider)


def reduced(path):
    body, summary = reduce_divider.reduce(reduce_divider.read_netlist(path))
    devices = {}
    capacitors = {}
    for line in body:
        words = line.split()
        if words[0].startswith("Cr"):
            capacitors[tuple(sorted(words[1:3]))] = float(words[3])
        else:
            devices[words[0]] = words
    return devices, capacitors, summary


def length(words):
    return float(next(word for word in words if word.startswith("l="))[2:])


# head correction

def test_head_length_at_kit_width():
    assert reduce_divider.head_length_um(1.41) == pytest.approx(0.0330, abs=5e-5)


def test_head_length_matches_schematic():
    text = (ROOT / "circuits" / "ascul_divider.spice").read_text()
    section = re.search(r"^XRT1 .* l=([\d.]+)", text, re.M)
    assert float(section[1]) == pytest.approx(2 * 17 + reduce_divider.head_length_um(1.41), abs=1e-3)


# chains

def test_chain_merged_with_head_correction():
    devices, _, summary = reduced(CASES / "reduce_chain.spice")
    assert summary["units"] == 8
    assert summary["dummies"] == 1
    assert summary["chains"] == 2
    assert summary["merged_units"] == 5
    three = next(words for words in devices.values() if {"A", "B"} <= set(words[1:3]))
    two = next(words for words in devices.values() if words[1:3] == ["B", "VSS"])
    assert length(three) == pytest.approx(51.066, abs=1e-3)
    assert length(two) == pytest.approx(34.033, abs=1e-3)


def test_chain_ends_towards_substrate():
    devices, _, _ = reduced(CASES / "reduce_chain.spice")
    three = next(words for words in devices.values() if {"A", "B"} <= set(words[1:3]))
    assert three[1:4] == ["A", "B", "VSS"]


def test_branch_and_dummies():
    devices, _, _ = reduced(CASES / "reduce_chain.spice")
    assert devices["X5"][1:3] == ["B", "tap"]
    assert devices["X6"][1:3] == ["tap", "VSS"]
    assert devices["X10"][1:4] == ["G", "G", "VSS"]
    assert "X8" not in devices
    assert {"X7", "X9"} <= set(devices)
    inner = {"a_10_20#", "a_30_20#", "m1"}
    assert not inner & {net for words in devices.values() for net in words[1:4]}


def test_chains_split_where_the_body_changes(tmp_path):
    path = tmp_path / "well.spice"
    path.write_text("\n".join([
        ".subckt well SENSE TOP VSS",
        "X0 SENSE a TOP sky130_fd_pr__res_xhigh_po_1p41 l=17",
        "X1 a TOP TOP sky130_fd_pr__res_xhigh_po_1p41 l=17",
        "X2 TOP b VSS sky130_fd_pr__res_xhigh_po_1p41 l=17",
        "X3 b c VSS sky130_fd_pr__res_xhigh_po_1p41 l=17",
        "X4 c d TOP sky130_fd_pr__res_xhigh_po_1p41 l=17",
        "X5 d VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=17",
        "X6 TOP TOP TOP sky130_fd_pr__res_xhigh_po_1p41 l=17",
        ".ends well",
        "",
    ]))
    devices, _, summary = reduced(path)
    assert summary["dummies"] == 1
    assert summary["chains"] == 2
    pre = next(words for words in devices.values() if "SENSE" in words[1:3])
    string = next(words for words in devices.values() if set(words[1:3]) == {"TOP", "c"})
    assert pre[1:4] == ["SENSE", "TOP", "TOP"]
    assert string[1:4] == ["TOP", "c", "VSS"]
    assert length(pre) == length(string) == pytest.approx(34.033, abs=1e-3)
    assert devices["X4"][1:4] == ["c", "d", "TOP"]
    assert devices["X5"][1:4] == ["d", "VSS", "VSS"]


def test_inner_capacitance_moved_to_ends():
    _, capacitors, summary = reduced(CASES / "reduce_chain.spice")
    assert capacitors[("A", "VSS")] == pytest.approx(14.4e-15)
    assert capacitors[("B", "VSS")] == pytest.approx(5.2e-15)
    assert capacitors[("A", "B")] == pytest.approx(0.4e-15)
    assert summary["capacitance_before_f"] == pytest.approx(20.2e-15)
    # 0.2 fF of the coupling between the two chains ends up on B alone
    assert summary["capacitance_after_f"] == pytest.approx(20.0e-15)


# Magic's divider

def schematic_resistors():
    found = {}
    for line in (ROOT / "circuits" / "ascul_divider.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("XR") and "res_xhigh_po" in line:
            found.setdefault(tuple(words[1:4]), []).append(length(words))
    return found


# Magic's extraction of the drawn divider is made by `make layout` and never
# committed; without it these cases fail rather than skip.
EXTRACTED = ROOT / "build" / "extracted" / "ascul_divider.spice"


def extracted():
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: run make layout first"
    return EXTRACTED


def test_magic_divider_reduces_to_schematic_sections():
    devices, _, summary = reduced(extracted())
    assert summary["units"] == 202
    assert summary["dummies"] == 127
    resistors = {}
    for words in devices.values():
        if "res_xhigh_po" in words[4]:
            resistors.setdefault(tuple(words[1:4]), []).append(length(words))
    wanted = schematic_resistors()

    # the one-unit section and the paralleled pair are kept as Magic drew
    # them, and R_PRE's body is TOP
    for ends, lengths in wanted.items():
        if ends not in resistors:
            ends = (ends[1], ends[0], ends[2])
        assert sorted(resistors.pop(ends)) == pytest.approx(sorted(lengths), abs=1e-3), ends
    assert not resistors


def test_magic_divider_keeps_capacitance():
    _, capacitors, summary = reduced(extracted())
    assert summary["capacitance_after_f"] > 0.9 * summary["capacitance_before_f"]
    assert capacitors[("TRIP", "VSS")] > 0


# files

def test_written_file_says_generated(tmp_path):
    target = tmp_path / "reduced.spice"
    assert reduce_divider.main([str(CASES / "reduce_chain.spice"), str(target)]) == 0
    lines = target.read_text().splitlines()
    assert lines[0].startswith("* Generated by scripts/reduce_divider.py")
    assert lines[1] == ".subckt chain A B VSS G"
    assert lines[-1] == ".ends chain"


def test_garbled_line_fails(tmp_path, capsys):
    with pytest.raises(reduce_divider.ReduceError, match=r"reduce_garbled.spice:4: broken parameter"):
        reduce_divider.read_netlist(CASES / "reduce_garbled.spice")
    target = tmp_path / "reduced.spice"
    assert reduce_divider.main([str(CASES / "reduce_garbled.spice"), str(target)]) == 1
    assert not target.exists()
    assert "broken parameter" in capsys.readouterr().err


@pytest.mark.parametrize("line, message", [
    ("C1 a VSS 1.5 2", "two nodes and a value"),
    ("C1 a VSS ten", "not a number"),
    ("X1 a b VSS sky130_fd_pr__res_xhigh_po_1p41", "needs l"),
    ("X1 a VSS sky130_fd_pr__res_xhigh_po_1p41 l=17", "three nodes"),
    ("X1 a b VSS res_xhigh_po l=17", "no kit device"),
    ("V1 a VSS 1", "unknown element"),
])
def test_bad_lines(tmp_path, line, message):
    path = tmp_path / "bad.spice"
    path.write_text(f".subckt bad a b VSS\n{line}\n.ends bad\n")
    with pytest.raises(reduce_divider.ReduceError, match=message):
        reduce_divider.read_netlist(path)


def test_missing_ends(tmp_path):
    path = tmp_path / "open.spice"
    path.write_text(".subckt open a VSS\nC1 a VSS 1f\n")
    with pytest.raises(reduce_divider.ReduceError, match="no .ends"):
        reduce_divider.read_netlist(path)


# against the kit's model

@pytest.mark.skipif(not shutil.which("ngspice") or not os.environ.get("PDK_ROOT"), reason="needs ngspice and the SKY130 PDK")
def test_merged_resistance_matches_units(tmp_path):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    models = [kit / "continuous" / name for name in (
        "parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
        "models_global.spice", "models_resistors.spice", "models_capacitors.spice")]
    models.append(kit / "rescap" / "sky130_fd_pr__model__res.model.spice")
    merged = 5 * 17 + 4 * reduce_divider.head_length_um(1.41)
    deck = "\n".join([
        "* five units against one merged device",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        *(f".include {path}" for path in models),
        "IUNITS 0 n0 1u",
        *(f"XU{index} n{index} n{index + 1} 0 sky130_fd_pr__res_xhigh_po_1p41 l=17" for index in range(4)),
        "XU4 n4 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=17",
        "IMERGED 0 m 1u",
        f"XM m 0 0 sky130_fd_pr__res_xhigh_po_1p41 l={merged:.4f}",
        ".control",
        "op",
        "print v(n0) v(m)",
        ".endc",
        ".end",
        "",
    ])
    (tmp_path / "merged.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "merged.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = dict(re.findall(r"^v\((n0|m)\) = (\S+)", result.stdout, re.M))
    assert len(found) == 2, result.stdout + result.stderr
    assert float(found["m"]) == pytest.approx(float(found["n0"]), rel=1e-4)
