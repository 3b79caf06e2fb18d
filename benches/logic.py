#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ("benches/kamphase_test_tb.sv", "model/kamphase_model.sv", "rtl/kamphase_test.sv")
IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")
FIGURES = ("cases", "samples", "failures", "unknowns")

# OUTPUT LINES
FIGURE_LINE = re.compile(r"(\w+) = (\S+)")
CASE_LINE = re.compile(r"case \S+: .+")
FAIL_LINE = re.compile(r"FAIL \S+: .+")
UNKNOWN_LINE = re.compile(r"UNKNOWN sdo = .+")
FINISH_LINE = re.compile(r"\S+:\d+: \$finish called at \d+ \(1fs\)")


class BenchError(Exception):
    pass


# MODEL TABLE
# One core point at 1 MHz and a supply ratio equal to the supply, so the ring runs at vdd MHz
# whatever the trim code and temperature.
def bench_table():
    lines = ["dac 64"] + [f"{code} 10" for code in range(64)]
    lines += ["current 1", "10 1 4 0.2 0.4 0.6 0.8 0.5 0.5 0.5 0.5 0.5"]
    lines += ["supply 2", "0 0", "1 1"]
    lines += ["temperature 1", "27 1"]
    return "\n".join(lines) + "\n"


# ICARUS
def compile_bench(folder, sources=SOURCES):
    program = folder / "logic.vvp"
    command = [IVERILOG, "-g2012", "-o", str(program)] + [str(ROOT / source) for source in sources]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{IVERILOG}: not found")
    if result.returncode != 0 or not program.is_file():
        raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return program


def simulate(folder, program, table, plusargs=()):
    command = [VVP, "-n", str(program), f"+kamphase_table={table}"] + list(plusargs)
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{VVP}: not found")
    (folder / "logic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}:\n{result.stdout[-2000:]}{result.stderr}")
    return result.stdout


def parse(text):
    """Figures of a whole bench run, with its failure and unknown lines."""
    figures = {}
    case_lines, fail_lines, unknown_lines = [], [], []
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        figure = FIGURE_LINE.fullmatch(line)
        if figure and figure[1] in FIGURES:
            name, value = figure[1], figure[2]
            if name in figures:
                raise BenchError(f"line {number}: {name} printed twice")
            if not value.isdigit():
                raise BenchError(f"line {number}: {name} = {value} is not a count")
            figures[name] = int(value)
        elif CASE_LINE.fullmatch(line):
            case_lines.append(line)
        elif FAIL_LINE.fullmatch(line):
            fail_lines.append(line)
        elif UNKNOWN_LINE.fullmatch(line):
            unknown_lines.append(line)
        elif FINISH_LINE.fullmatch(line):
            finished = True
        else:
            raise BenchError(f"line {number} not understood: {line}")

    if not finished:
        raise BenchError("the bench did not reach $finish")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"no {', '.join(missing)} printed")
    if figures["cases"] == 0 or figures["samples"] == 0:
        raise BenchError("the bench ran no case or sampled no output")
    if figures["cases"] != len(case_lines):
        raise BenchError(f"cases = {figures['cases']} but {len(case_lines)} case lines")
    if figures["failures"] != len(fail_lines):
        raise BenchError(f"failures = {figures['failures']} but {len(fail_lines)} FAIL lines")
    if figures["unknowns"] != len(unknown_lines):
        raise BenchError(f"unknowns = {figures['unknowns']} but {len(unknown_lines)} UNKNOWN lines")
    return figures, fail_lines + unknown_lines


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    try:
        folder.mkdir(parents=True, exist_ok=True)
        table = folder / "bench.tab"
        table.write_text(bench_table())
        program = compile_bench(folder)
        figures, problems = parse(simulate(folder, program, table))
    except BenchError as error:
        print(f"logic.py: {error}", file=sys.stderr)
        return 1

    for line in problems:
        print(line, file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {figures[name]}", flush=True)
    print(f"logic: {figures['cases']} cases, {cpu_seconds():.1f} CPU s in Icarus", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
