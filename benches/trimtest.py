#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tester  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/kamphase.toml"
LIMITS = ROOT / "signoff/kamphase.limits.toml"
CODE_LINE = re.compile(r"code = (\d+)")


class TrimtestError(Exception):
    pass


def corners(limits=LIMITS):
    with open(limits, "rb") as handle:
        found = tomllib.load(handle).get("corner", [])
    if not found:
        raise TrimtestError(f"{limits}: no corners")
    return {corner["name"]: (float(corner["vdd"]), float(corner["temp"])) for corner in found}


def simulate(runs, names, jobs):
    """The model bench (tables) and the trim bench (transistor code) at every corner."""
    command = ["signoff", "sim", CONFIG, "model", "trim", "--corner", ",".join(names),
               "--samples", "0", "-j", str(jobs), "--out", str(runs)]
    print("trimtest: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (Path(runs).parent / "signoff-sim.log").write_text(result.stdout + result.stderr)
    # a missed row still leaves its tables and codes, which are checked one by one below
    print("\n".join(result.stdout.strip().splitlines()[-12:]), flush=True)


def transistor_code(runs, corner):
    log = Path(runs) / "spec/trim" / corner / "command.log"
    if not log.is_file():
        raise TrimtestError(f"{log}: no such file, so the trim bench did not run at {corner}")
    codes = [CODE_LINE.fullmatch(line.strip()) for line in log.read_text().splitlines()
             if line.startswith("code =")]
    if len(codes) != 1 or codes[0] is None:
        raise TrimtestError(f"{log}: {len(codes)} code lines, one expected")
    return int(codes[0].group(1))


def model_table(runs, corner):
    table = Path(runs) / "spec/model" / corner / "kamphase_model.tab"
    if not table.is_file():
        raise TrimtestError(f"{table}: no such file, so the model bench made no table at {corner}")
    return table


def residual_pct(count):
    return (tester.count_frequency(count) / tester.TARGET_HZ - 1) * 100


def main(arguments):
    parser = argparse.ArgumentParser(description="Plays the tester's trim on the model and the test logic.")
    parser.add_argument("--runs", help="a signoff run folder with model and trim runs at every corner; "
                                       "without it both benches are simulated first")
    parser.add_argument("--out", default="build/trimtest")
    parser.add_argument("--jobs", type=int, default=4)
    options = parser.parse_args(arguments)

    out = ROOT / options.out
    out.mkdir(parents=True, exist_ok=True)
    points = corners()
    runs = Path(options.runs) if options.runs else out / "signoff"
    if not options.runs:
        simulate(runs, list(points), options.jobs)

    program = tester.compile_tester(out)
    lines = ["| Corner | Count at 0 | Count at 63 | Chosen code | Count | Residual error | Reads | "
             "Transistor trim code |", "|---|---|---|---|---|---|---|---|"]
    failures = 0
    for corner, (vsup, temp) in points.items():
        try:
            table = model_table(runs, corner)
            chosen, counts = tester.search(lambda code: tester.read_count(program, table, code, vsup, temp))
            code = transistor_code(runs, corner)
        except (TrimtestError, tester.TesterError) as error:
            print(f"trimtest: {corner}: {error}", file=sys.stderr)
            failures += 1
            continue
        lines.append(f"| {corner} | {counts[0]} | {counts[63]} | {chosen} | {counts[chosen]} | "
                     f"{residual_pct(counts[chosen]):+.2f}% | {len(counts)} | {code} |")
    text = "\n".join(lines) + "\n"
    (out / "trimtest.md").write_text(text)
    print(text, end="")
    if failures:
        print(f"trimtest: {failures} corners failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (TrimtestError, tester.TesterError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"trimtest: {error}", file=sys.stderr)
        sys.exit(1)
