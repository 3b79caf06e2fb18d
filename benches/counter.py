#!/usr/bin/env python3
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ring  # noqa: E402
import tester  # noqa: E402
from measure import MeasureError  # noqa: E402
from ring import BenchError, environment, figure, report  # noqa: E402

# The transistors trim at the corner, and the model then runs at exactly their frequency,
# so the count error is the test logic's and the tester sequence's alone.


def main():
    began = time.monotonic()
    folder = Path(environment("SIGNOFF_DIR"))
    vsup = float(environment("SIGNOFF_VDD"))
    temp = float(environment("SIGNOFF_TEMP"))

    simulator = ring.Simulator("counter")
    best, _, _ = ring.trim(simulator, vsup, ends=False)

    table = folder / "counter.tab"
    table.write_text(tester.flat_table(best.frequency))
    program = tester.compile_tester(folder)
    count = tester.read_count(program, table, best.code, vsup, temp)
    expected = tester.expected_count(best.frequency)
    report(f"code {best.code}: {best.frequency / 1e6:.3f} MHz on the transistors, "
           f"count {count} against {expected:.2f}")

    figure("code", best.code)
    figure("f_circuit_mhz", best.frequency / 1e6)
    figure("count", count)
    figure("expected_count", expected)
    figure("count_error", abs(count - expected))
    report(f"counter bench: {simulator.transients} transients in {time.monotonic() - began:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, tester.TesterError, OSError) as error:
        print(f"counter.py: {error}", file=sys.stderr)
        sys.exit(1)
