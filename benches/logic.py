"""Icarus run of the trim search's self-checking bench against the model's table."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import divider, search  # noqa: E402

SOURCES = ("logic/ascul_trim_search.sv", "logic/tb_ascul_trim_search.sv")
TOP = "tb_ascul_trim_search"
TABLE = "search_table_{cells}cell.txt"
LOG = "logic_{cells}cell.log"
IMAGE = "tb_ascul_trim_search.vvp"
COMPILE_TIMEOUT_S = 120
RUN_TIMEOUT_S = 600
FIGURES = ("failures", "reset_unknowns", "cases", "planned")


class BenchError(RuntimeError):
    pass


def run(command, folder, log_name, timeout):
    if shutil.which(command[0]) is None:
        raise BenchError(f"{command[0]} not found on PATH")
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} did not finish within {timeout} s") from None
    output = result.stdout + result.stderr
    (folder / log_name).write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log_name}")
    return output


def figures(log):
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(r"logic\.(\w+) = (.*)", line.strip())
        if not match or match.group(1) not in FIGURES:
            continue
        name, text = match.groups()
        if name in found:
            raise BenchError(f"logic.{name} printed twice")
        if not re.fullmatch(r"\d+", text):
            raise BenchError(f"logic.{name} does not parse: {text!r}")
        found[name] = int(text)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"the bench did not reach its end: no {', '.join('logic.' + name for name in missing)}")
    return found


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is unset, so the bench has no folder (run it through signoff)")
    folder = Path(os.environ["SIGNOFF_DIR"])

    run(["iverilog", "-g2012", "-s", TOP, "-o", IMAGE, *(str(ROOT / name) for name in SOURCES)],
        folder, "compile.log", COMPILE_TIMEOUT_S)

    # one run per range
    totals = dict.fromkeys(FIGURES, 0)
    for cells in divider.RANGES:
        table = TABLE.format(cells=cells)
        log_name = LOG.format(cells=cells)
        label = "1 cell" if cells == 1 else f"{cells} cells"
        planned = search.write_table(folder / table, cells)
        log = run(["vvp", "-n", IMAGE, f"+table={table}"], folder, log_name, RUN_TIMEOUT_S)

        results = figures(log)
        for line in log.splitlines():
            if line.startswith("FAIL "):
                print(f"note: {label}: {line}")
        print(f"note: {label}: " + ", ".join(f"{name} {results[name]}" for name in FIGURES))
        if results["planned"] != planned:
            raise BenchError(f"the bench planned {results['planned']} cases, {table} holds {planned}")
        if results["cases"] < planned:
            raise BenchError(f"only {results['cases']} of {planned} cases ran from {table}")
        for name in FIGURES:
            totals[name] += results[name]

    for name in FIGURES:
        print(f"{name} = {totals[name]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
