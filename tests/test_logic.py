import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from logic import BenchError  # noqa: E402

PASS_LOG = (CASES / "logic_pass.log").read_text()
FAILING_LOG = (CASES / "logic_failing.log").read_text()


# OUTPUT PARSING

def test_passing_run():
    figures, problems = logic.parse(PASS_LOG)
    assert figures == {"cases": 3, "samples": 912, "failures": 0, "unknowns": 0}
    assert problems == []


def test_failing_run_keeps_its_counts_and_lines():
    figures, problems = logic.parse(FAILING_LOG)
    assert figures["failures"] == 2
    assert figures["unknowns"] == 1
    assert figures["cases"] == 2
    assert len(problems) == 3
    assert problems[0].startswith("FAIL f394: count bit 3")


def replace_line(text, pattern, new):
    changed, count = re.subn(pattern, new, text, flags=re.MULTILINE)
    assert count == 1
    return changed


GARBLED = {
    "no unknowns": lambda text: replace_line(text, r"^unknowns = .*\n", ""),
    "no failures": lambda text: replace_line(text, r"^failures = .*\n", ""),
    "twice": lambda text: replace_line(text, r"^(failures = 0\n)", r"\1\1"),
    "fraction": lambda text: replace_line(text, r"^failures = 0$", "failures = 0.5"),
    "negative": lambda text: replace_line(text, r"^unknowns = 0$", "unknowns = -1"),
    "no finish": lambda text: replace_line(text, r"^.*\$finish.*\n", ""),
    "stray line": lambda text: text + "WARNING: something odd\n",
    "fatal": lambda text: replace_line(text, r"^cases = 3$", "FATAL: kamphase_model: bench.tab: short\ncases = 3"),
    "failures unlisted": lambda text: replace_line(text, r"^failures = 0$", "failures = 1"),
    "case lost": lambda text: replace_line(text, r"^case stopped.*\n", ""),
    "no cases": lambda text: re.sub(r"^case .*\n", "", text, flags=re.MULTILINE).replace("cases = 3", "cases = 0"),
    "cut short": lambda text: text[: len(text) // 2],
    "empty": lambda text: "",
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_output_fails(name):
    with pytest.raises(BenchError):
        logic.parse(GARBLED[name](PASS_LOG))


def test_unknown_line_without_count_fails():
    text = replace_line(FAILING_LOG, r"^unknowns = 1$", "unknowns = 0")
    with pytest.raises(BenchError, match="UNKNOWN"):
        logic.parse(text)


# ICARUS

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    table = folder / "bench.tab"
    table.write_text(logic.bench_table())
    return folder, logic.compile_bench(folder), table


def test_missing_table_fails(bench):
    folder, program, _ = bench
    with pytest.raises(BenchError, match="vvp exited"):
        logic.simulate(folder, program, folder / "missing.tab")


def test_garbled_table_fails(bench):
    folder, program, table = bench
    garbled = folder / "garbled.tab"
    garbled.write_text(table.read_text().replace("63 10", "63 ten"))
    with pytest.raises(BenchError, match="vvp exited"):
        logic.simulate(folder, program, garbled)


def test_time_limit_fails(bench):
    folder, program, table = bench
    with pytest.raises(BenchError, match="time limit"):
        logic.simulate(folder, program, table, ["+time_limit_ns=2000"])


def test_compile_error_fails(tmp_path):
    with pytest.raises(BenchError, match="iverilog failed"):
        logic.compile_bench(tmp_path, ["tests/cases/logic_broken.sv"])


# BENCH TABLE
# The ring must run at vdd MHz whatever the trim code and temperature.

@pytest.mark.parametrize("vdd, trim, temp", [(400.0, 0, 27.0), (250.0, 63, 85.0), (8.0, 11, -20.0)])
def test_table_runs_the_ring_at_vdd_mhz(tmp_path, vdd, trim, temp):
    table = tmp_path / "bench.tab"
    table.write_text(logic.bench_table())
    program = logic.compile_bench(tmp_path, ["tests/cases/logic_table_probe.sv", "model/kamphase_model.sv"])
    output = logic.simulate(tmp_path, program, table, [f"+vdd={vdd}", f"+trim={trim}", f"+temp={temp}"])
    rises = int(re.search(r"^rises = (\d+)$", output, re.MULTILINE)[1])
    assert abs(rises - vdd) <= 1
