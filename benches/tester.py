#!/usr/bin/env python3
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ("benches/tester_tb.sv", "model/kamphase_model.sv", "rtl/kamphase_test.sv")
WINDOW_S = 25.6e-6              # 256 periods of the 10 MHz tester clock
DIVIDE = 4
TARGET_HZ = 400e6
TARGET_COUNT = round(TARGET_HZ * WINDOW_S / DIVIDE)
LOWEST, HIGHEST = 0, 63
SEARCH_READS = 10

COUNT_LINE = re.compile(r"count = (\d+)")


class TesterError(Exception):
    pass


def expected_count(frequency):
    return frequency * WINDOW_S / DIVIDE


def count_frequency(count):
    return count * DIVIDE / WINDOW_S


# MODEL TABLE
# One core point and flat supply and temperature ratios, so the ring runs at one
# frequency whatever the code, supply and temperature.
def flat_table(frequency, startup_ns=5.0):
    if not frequency > 0:
        raise TesterError(f"no flat table for {frequency} Hz")
    lines = ["dac 64"] + [f"{code} 40" for code in range(64)]
    lines += ["current 1", f"40 {frequency / 1e6:.9f} {startup_ns:g} 0.2 0.4 0.6 0.8 0.5 0.5 0.5 0.5 0.5"]
    lines += ["supply 1", "1.2 1", "temperature 1", "27 1"]
    return "\n".join(lines) + "\n"


# ICARUS
def compile_tester(folder):
    folder = Path(folder)
    program = folder / "tester.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(ROOT / name) for name in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0 or not program.is_file():
        raise TesterError(f"iverilog failed: {(result.stdout + result.stderr).strip()}")
    return program


def read_count(program, table, code, vsup, temp):
    """One tester read at a trim code: the count shifted out on sdo."""
    result = subprocess.run(["vvp", "-n", str(program), f"+kamphase_table={table}", f"+trim={code}",
                             f"+vdd={vsup:g}", f"+temp={temp:g}"],
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise TesterError(f"vvp failed at code {code}: {(result.stdout + result.stderr).strip()[-500:]}")
    return parse_count(result.stdout)


def parse_count(text):
    counts = [COUNT_LINE.fullmatch(line.strip()) for line in text.splitlines() if line.startswith("count")]
    if len(counts) != 1 or counts[0] is None:
        raise TesterError(f"tester output holds {len(counts)} count lines, one expected: {text.strip()[-300:]!r}")
    return int(counts[0].group(1))


# CODE SEARCH
def search(read, target=TARGET_COUNT):
    """Trim by count: codes 0 and 63, then straight-line guesses inside the bracket.

    read(code) returns the count at a code. Returns the chosen code and every count read.
    """
    counts = {}

    def count_at(code):
        if code not in counts:
            if len(counts) >= SEARCH_READS:
                raise TesterError(f"no code brackets count {target} within {SEARCH_READS} reads: {counts}")
            counts[code] = read(code)
        return counts[code]

    low, high = count_at(LOWEST), count_at(HIGHEST)
    if high <= low:
        raise TesterError(f"count falls with code: {low} at code 0, {high} at code 63")
    while True:
        below = [code for code, count in counts.items() if count < target]
        above = [code for code, count in counts.items() if count >= target]
        if not below or not above:
            break
        first, last = max(below), min(above)
        if last < first:
            raise TesterError(f"count falls with code between codes {last} and {first}: {counts}")
        if last - first <= 1:
            break
        guess = first + (target - counts[first]) / (counts[last] - counts[first]) * (last - first)
        count_at(min(last - 1, max(first + 1, round(guess))))
    chosen = min(counts, key=lambda code: (abs(counts[code] - target), code))
    return chosen, counts
