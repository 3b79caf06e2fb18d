import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import corners  # noqa: E402
from corners import Case, CornerError, Result  # noqa: E402

ROWS = [
    {"name": "band", "figure": "trim.freq_error_pct", "min": -1.5, "max": 1.5},
    {"name": "ceiling", "figure": "trim.phase_error_code63_pct", "max": 3},
    {"name": "typical_only", "figure": "trim.power_uw", "max": 400, "corners": ["tt"]},
    {"name": "other_bench", "figure": "dac.min_step_lsb", "min": 0},
]


def trim_case(process="ss", vdd=1.32, temp=-20, passives="wcs"):
    return Case("trim_case", "trim", process, vdd, temp, passives)


# SIGNOFF OUTPUT

def test_figures_take_the_range_over_nominal_and_samples():
    figures = corners.signoff_figures((CASES / "signoff_trim.log").read_text(), "trim")
    assert figures["freq_error_pct"] == [-0.9, 1.2]
    assert figures["phase_error_code63_pct"] == [0.0025409, 3.6]
    assert figures["swing_min_pct"] == [101.9, 102.6]
    assert figures["code"] == [33, 35]


def test_figures_of_another_bench_are_not_taken():
    assert corners.signoff_figures((CASES / "signoff_trim.log").read_text(), "dac") == {}


def test_garbled_mismatch_figure_fails():
    with pytest.raises(CornerError, match="unparsed mismatch figure"):
        corners.signoff_figures((CASES / "signoff_garbled.log").read_text(), "trim")


def test_garbled_value_fails():
    with pytest.raises(CornerError, match="unparsed value"):
        corners.signoff_figures("trim tt: code=34, freq_error_pct=fast\n", "trim")


# JUDGING

@pytest.mark.parametrize("least, greatest, passed", [
    (-0.9, 1.2, True),
    (-1.6, 1.2, False),
    (-0.9, 1.6, False),
    (1.6, 1.6, False),
    (-1.6, -1.6, False),
])
def test_band_is_judged_on_both_ends(least, greatest, passed):
    result = Result("trim_case", figures={"freq_error_pct": [least, greatest]})
    corners.judge(result, trim_case(), ROWS[:1])
    assert [check[2] for check in result.checks] == [passed]


@pytest.mark.parametrize("figures, failed", [
    ({"phase_error_code63_pct": [0.5, 3.6]}, ["ceiling"]),
    ({"phase_error_code63_pct": [3.6, 3.6]}, ["ceiling"]),
    ({"phase_error_code63_pct": [0.5, 2.9]}, []),
])
def test_ceiling_takes_the_greatest(figures, failed):
    result = Result("trim_case", figures=figures)
    corners.judge(result, trim_case(), ROWS[1:2])
    assert [check[0] for check in result.checks if not check[2]] == failed


def test_missing_figure_fails():
    result = Result("trim_case", figures={"freq_error_pct": [0.1, 0.1]})
    corners.judge(result, trim_case(), ROWS[:2])
    assert [check[:1] + check[2:] for check in result.checks] == [["band", True], ["ceiling", False]]
    assert not result.passed()


def test_typical_row_only_at_the_typical_point():
    figures = {"freq_error_pct": [0, 0], "phase_error_code63_pct": [1, 1], "power_uw": [450, 450]}
    away = Result("trim_case", figures=dict(figures))
    corners.judge(away, trim_case(), ROWS)
    assert [check[0] for check in away.checks] == ["band", "ceiling"]

    typical = Result("trim_case", figures=dict(figures))
    corners.judge(typical, trim_case("tt", 1.2, 27, "typ"), ROWS)
    assert [check[0] for check in typical.checks if not check[2]] == ["typical_only"]


def test_error_fails_the_case():
    assert not Result("trim_case", error="signoff sim exited with 1").passed()


# PLAN

def test_crossings_swap_the_passives():
    plan = {case.name: case for case in corners.plan()}
    slow = plan["dac_slow_mos_fast_passives"]
    fast = plan["core_fast_mos_slow_passives"]
    assert (slow.process, slow.passives, slow.deck) == ("ss", "bcs", True)
    assert (fast.process, fast.passives, fast.deck) == ("ff", "wcs", True)
    assert plan["core_slow_cold_high"].point() == ("ss", 1.32, -20)
    assert plan["dac_fast_hot_low"].point() == ("ff", 1.08, 85)


def test_plan_skips_ci_points_and_keeps_mismatch():
    plan = corners.plan()
    sweep = [case for case in plan if case.bench == "trim"]
    assert len(sweep) == 15 - len(corners.CI_POINTS)
    assert not any(case.point() in corners.CI_POINTS for case in sweep)
    assert sorted(case.point() for case in plan if case.samples) == [
        ("ff", 1.08, 85), ("ff", 1.08, 85), ("ss", 1.32, -20), ("ss", 1.32, -20)]


def test_plain_deck_header(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    extraction = tmp_path / "core.spice"
    extraction.write_text(".subckt core ictl en ph0 ph1 ph2 ph3 ph4 vdd vss\n.ends\n")
    monkeypatch.setattr(corners, "CELLS", ["spice/bias.spice", "spice/dac.spice", str(extraction)])
    case = {case.name: case for case in corners.plan()}["dac_slow_mos_fast_passives"]
    deck = corners.plain_deck(case).splitlines()
    assert f".include {extraction}" in deck
    assert deck[0].startswith("* ")
    assert any(line.endswith("cornerMOSlv.lib mos_ss") for line in deck)
    assert any(line.endswith("cornerRES.lib res_bcs") for line in deck)
    assert any(line.endswith("cornerCAP.lib cap_bcs") for line in deck)
    assert ".temp 85" in deck and ".param vdd=1.08" in deck
    assert deck.count(".control") == 1 and deck[-1] == ".end"


def test_post_script_is_the_benchs_own():
    assert corners.bench_post("core") == "python3 benches/core_post.py"
    assert corners.bench_post("startup") == "python3 benches/startup_post.py"


def test_bench_without_post_has_none():
    assert corners.bench_post("dac") is None


def test_unknown_bench_fails():
    with pytest.raises(CornerError, match="no bench named nobench"):
        corners.bench_post("nobench")


def test_plain_deck_without_extraction_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    monkeypatch.setattr(corners, "CELLS", ["spice/bias.spice", "spice/dac.spice", str(tmp_path / "core.spice")])
    case = {case.name: case for case in corners.plan()}["core_slow_mos_fast_passives"]
    with pytest.raises(CornerError, match="core.spice is missing"):
        corners.plain_deck(case)


def test_plain_deck_without_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    case = {case.name: case for case in corners.plan()}["dac_slow_mos_fast_passives"]
    with pytest.raises(CornerError, match="PDK_ROOT"):
        corners.plain_deck(case)


@pytest.mark.parametrize("line, failed", [
    ("row ceiling, met on the schematic: 2 % (at most 3) at ss_cold vdd=1.32", []),
    ("row ceiling, unmet on the schematic: 3.6 % (at most 3) at ss_cold vdd=1.32", ["ceiling"]),
    ("row typical_only, unmet on the schematic: 450 uW (at most 400) at ss_cold vdd=1.32", []),
    ("row unknown, not measured: 1 of 1 runs gave no value", ["unknown"]),
])
def test_signoff_rows_fail_where_they_apply(line, failed):
    result = Result("trim_case", figures={"phase_error_code63_pct": [1, 1]}, signoff_rows=[line])
    corners.judge(result, trim_case(), ROWS[1:3])
    assert [check[0] for check in result.checks if not check[2]] == failed


def test_missed_row_exit_still_judges(monkeypatch, tmp_path):
    # signoff sim exits 1 for a typical-only row missed at another point; the figures stand
    text = (CASES / "signoff_trim.log").read_text() + "row typical_only, missed on the schematic: 450 uW\n"
    monkeypatch.setattr(corners, "run_timed", lambda arguments, folder, log: (1, text, 3.0))
    result = Result("trim_case")
    corners.run_signoff(trim_case(), tmp_path, result)
    assert result.figures


def test_failed_bench_exit_is_an_error(monkeypatch, tmp_path):
    monkeypatch.setattr(corners, "run_timed", lambda arguments, folder, log: (1, "trim ss_cold: the bench failed\n", 3.0))
    with pytest.raises(CornerError):
        corners.run_signoff(trim_case(), tmp_path, Result("trim_case"))
