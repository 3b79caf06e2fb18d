import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import tester  # noqa: E402
import trimtest  # noqa: E402


# COUNTS AND FREQUENCIES

def test_count_at_400_mhz():
    assert tester.TARGET_COUNT == 2560
    assert tester.expected_count(400e6) == pytest.approx(2560)
    assert tester.count_frequency(2560) == pytest.approx(400e6)
    assert trimtest.residual_pct(2566) == pytest.approx(6 / 2560 * 100)
    assert trimtest.residual_pct(2554) == pytest.approx(-6 / 2560 * 100)


def test_count_line():
    assert tester.parse_count("VCD info\ncount = 2559\n") == 2559


@pytest.mark.parametrize("text", ["", "count = 2559\ncount = 2560\n", "count = 25x9\n", "count = -3\n"])
def test_count_line_must_be_one_number(text):
    with pytest.raises(tester.TesterError):
        tester.parse_count(text)


# TESTER ON THE MODEL AND THE LOGIC
# The three frequencies and their counts are typed in: Icarus must not round the model's
# half periods into a count, and the window quantises by at most one count.

@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return tester.compile_tester(tmp_path_factory.mktemp("tester"))


@pytest.mark.parametrize("mhz, counts", [(394.0, (2521, 2522)), (399.84, (2558, 2559)), (406.0, (2598, 2599))])
def test_tester_reads_typed_counts(tmp_path, program, mhz, counts):
    table = tmp_path / "flat.tab"
    table.write_text(tester.flat_table(mhz * 1e6))
    assert tester.read_count(program, table, 17, 1.2, 27) in counts


def test_tester_reads_the_model_table(program):
    # tests/cases/model_sqrt.tab runs at exactly 400 MHz at code 40
    assert tester.read_count(program, CASES / "model_sqrt.tab", 40, 1.2, 27) in (2559, 2560, 2561)


def test_tester_fails_on_a_bad_table(program):
    with pytest.raises(tester.TesterError):
        tester.read_count(program, CASES / "model_short.tab", 40, 1.2, 27)


def test_flat_table_refuses_no_frequency():
    with pytest.raises(tester.TesterError):
        tester.flat_table(0.0)


# CODE SEARCH

def counting(law):
    reads = []

    def read(code):
        reads.append(code)
        return law(code)
    return read, reads


def test_search_picks_the_nearest_count():
    read, reads = counting(lambda code: 2000 + 15 * code)
    chosen, counts = tester.search(read)
    assert chosen == 37                      # 2555 against 2570 at code 38
    assert counts[38] == 2570
    assert reads[:2] == [0, 63]


def test_search_walks_past_a_bent_curve():
    # the first straight-line guess lands at code 35, well below the crossing near code 47
    read, _ = counting(lambda code: round(2300 + 0.118 * code ** 2))
    chosen, counts = tester.search(read)
    assert chosen == 47
    assert counts[46] < 2560 <= counts[47]
    assert len(counts) <= 7


@pytest.mark.parametrize("law, chosen", [(lambda code: 2600 + code, 0), (lambda code: 2400 + code, 63)])
def test_search_stops_at_the_range_ends(law, chosen):
    read, reads = counting(law)
    assert tester.search(read)[0] == chosen
    assert reads == [0, 63]


def test_search_refuses_a_falling_count():
    read, _ = counting(lambda code: 3000 - 10 * code)
    with pytest.raises(tester.TesterError, match="falls"):
        tester.search(read)


# TRIMTEST INPUTS

def test_transistor_code_from_the_trim_log(tmp_path):
    log = tmp_path / "spec/trim/tt/command.log"
    log.parent.mkdir(parents=True)
    log.write_text("model_code63: 22 s\ncode = 11\nfreq_error_pct = 0.21\n")
    assert trimtest.transistor_code(tmp_path, "tt") == 11
    with pytest.raises(trimtest.TrimtestError, match="no such file"):
        trimtest.transistor_code(tmp_path, "ss_hot")
    log.write_text("code = 11\ncode = 12\n")
    with pytest.raises(trimtest.TrimtestError, match="2 code lines"):
        trimtest.transistor_code(tmp_path, "tt")


def test_model_table_must_exist(tmp_path):
    with pytest.raises(trimtest.TrimtestError, match="no table at tt"):
        trimtest.model_table(tmp_path, "tt")


def test_corners_come_from_the_limits():
    found = trimtest.corners()
    assert found["tt"] == (1.2, 27.0)
    assert found["ss_cold"] == (1.08, -20.0)
    assert len(found) == 4
