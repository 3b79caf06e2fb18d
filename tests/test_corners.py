import sys
import time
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
    assert sorted(case.point() for case in plan if case.samples and case.bench != "pushing") == [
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


# FAILED RUNS AND EACH RUN'S FIGURES

PUSHING = ("pushing tt: code=27, f_nominal_mhz=400.3, low_pct=-4.2, high_pct=3.1\n"
           "pushing tt mismatch: code=26..28(sigma 0.8), f_nominal_mhz=398.7..401.9(sigma 1.3), "
           "low_pct=-6.3..-4(sigma 1), high_pct=2.8..3.5(sigma 0.3)\n"
           "row supply_pushing_low, met on the schematic: -4.2 % (-8 to 8) at tt\n")
SAMPLES = {"nominal": (27, 400.3, -4.2, 3.1), "sample 1": (26, 398.7, -4.0, 3.5), "sample 2": (27, 401.9, -5.1, 2.8),
           "sample 3": (28, 400.0, -6.3, 3.0), "sample 4": (27, 399.5, -4.4, 3.2)}
TRIM_FAILED = ("trim ss_cold temp=-20.0 vdd=1.32: code=26, freq_error_pct=0.36\n"
               "trim ss_cold temp=-20.0 vdd=1.32 mismatch: 1 of 2 runs failed: the command of bench trim exited "
               "with 1: trim_code63: 540.13 MHz; see build/corners/runs/x/signoff/spec/trim/x/command.log\n")


def pushing_case(corner="tt"):
    return {case.name: case for case in corners.plan()}[f"pushing_{corner}"]


def write_runs(folder, bench, runs, point="tt"):
    """signoff sim's run folders: figures as 'name = value', None for a run that failed."""
    for label, text in runs.items():
        name = point if label == "nominal" else f"{point}_sample_{label.split()[1]}"
        (folder / "spec" / bench / name).mkdir(parents=True)
        (folder / "spec" / bench / name / "command.log").write_text(text)


def pushing_log(values):
    code, nominal, low, high = values
    return (f"pushing_code{code}: {nominal} MHz\ncode = {code}\nf_nominal_mhz = {nominal}\n"
            f"low_pct = {low}\nhigh_pct = {high}\npushing: 5 transients in 100 s\n")


def test_groups_of_a_pushing_run():
    groups = corners.signoff_groups(PUSHING, "pushing")
    assert [group[:2] + group[3:] for group in groups] == [["tt", False, ""], ["tt", True, ""]]
    assert groups[0][2]["low_pct"] == [-4.2, -4.2]
    assert groups[1][2]["low_pct"] == [-6.3, -4]
    assert groups[1][2]["code"] == [26, 28]


def test_failed_sample_is_a_failure_of_its_group():
    groups = corners.signoff_groups(TRIM_FAILED, "trim")
    assert groups[0][3] == "" and groups[0][2]["code"] == [26, 26]
    assert groups[1][2] == {}
    assert groups[1][3] == "1 of 2 runs failed: the command of bench trim exited with 1: trim_code63: 540.13 MHz"


def test_failed_nominal_run_is_a_failure():
    groups = corners.signoff_groups("trim tt: the command of bench trim exited with 1: x; see a/b.log\n", "trim")
    assert groups == [["tt", False, {}, "the command of bench trim exited with 1: x"]]


@pytest.mark.parametrize("text, message", [
    ("trim tt mismatch: 3 of 2 runs failed: x\n", "unparsed failure"),
    ("trim tt: 1 of 2 runs failed: x\n", "unparsed failure"),
    ("trim tt mismatch: the bench failed\n", "unparsed mismatch summary"),
    ("trim tt mismatch: code=33..(sigma 1)\n", "unparsed mismatch figure"),
    ("trim tt: code=33, code=34\n", "unparsed figure"),
])
def test_garbled_summary_fails(text, message):
    with pytest.raises(CornerError, match=message):
        corners.signoff_groups(text, "trim")


def test_every_sample_alike_reads_as_one_value():
    groups = corners.signoff_groups("trim tt mismatch: code=33, power_uw=none\n", "trim")
    assert groups[0][2] == {"code": [33, 33]}


@pytest.mark.parametrize("order", [list(SAMPLES), list(reversed(SAMPLES))])
def test_each_run_is_recorded_and_the_range_is_over_all(tmp_path, order):
    write_runs(tmp_path, "pushing", {label: pushing_log(SAMPLES[label]) for label in order})
    result = Result("pushing_tt")
    corners.read_runs(result, pushing_case(), corners.signoff_groups(PUSHING, "pushing"),
                      corners.run_logs(tmp_path, "pushing"))
    assert list(result.runs) == ["nominal", "sample 1", "sample 2", "sample 3", "sample 4"]
    assert result.runs["sample 3"] == {"code": 28, "f_nominal_mhz": 400.0, "low_pct": -6.3, "high_pct": 3.0}
    assert result.figures["low_pct"] == [-6.3, -4.0]
    assert result.figures["high_pct"] == [2.8, 3.5]
    assert result.failures == []


def test_sample_ten_sorts_after_sample_two(tmp_path):
    write_runs(tmp_path, "trim", {"sample 10": "code = 1\n", "sample 2": "code = 2\n", "nominal": "code = 3\n"})
    assert list(corners.run_logs(tmp_path, "trim")) == ["nominal", "sample 2", "sample 10"]


def test_runs_that_disagree_with_signoff_fail(tmp_path):
    runs = {label: pushing_log(values) for label, values in SAMPLES.items()}
    runs["sample 3"] = pushing_log((28, 400.0, -5.3, 3.0))
    write_runs(tmp_path, "pushing", runs)
    with pytest.raises(CornerError, match="do not give signoff's low_pct"):
        corners.read_runs(Result("pushing_tt"), pushing_case(), corners.signoff_groups(PUSHING, "pushing"),
                          corners.run_logs(tmp_path, "pushing"))


def test_missing_sample_fails(tmp_path):
    write_runs(tmp_path, "pushing", {label: pushing_log(SAMPLES[label]) for label in list(SAMPLES)[:-1]})
    with pytest.raises(CornerError, match="sample 4 asked for"):
        corners.read_runs(Result("pushing_tt"), pushing_case(), corners.signoff_groups(PUSHING, "pushing"),
                          corners.run_logs(tmp_path, "pushing"))


def test_garbled_run_log_fails(tmp_path):
    runs = {label: pushing_log(values) for label, values in SAMPLES.items()}
    runs["sample 2"] = runs["sample 2"].replace("low_pct = -5.1", "low_pct = -5.1%")
    write_runs(tmp_path, "pushing", runs)
    with pytest.raises(CornerError, match="unparsed value"):
        corners.read_runs(Result("pushing_tt"), pushing_case(), corners.signoff_groups(PUSHING, "pushing"),
                          corners.run_logs(tmp_path, "pushing"))


def failing_trim(monkeypatch, tmp_path, runs, text=TRIM_FAILED):
    def signoff(arguments, folder, log):
        write_runs(Path(arguments[arguments.index("--out") + 1]), "trim", runs, "ss_cold_temp_-20.0_vdd_1.32")
        return 1, text, 300.0
    monkeypatch.setattr(corners, "run_timed", signoff)
    case = {case.name: case for case in corners.plan()}["trim_ss_1.32V_-20C"]
    result = Result(case.name)
    corners.run_signoff(case, tmp_path, result)
    return result


def test_failed_sample_is_a_miss_and_the_others_stand(monkeypatch, tmp_path):
    failed = ("trim_code27: ngspice failed\n"
              "ring.py trim: trim_code27: ngspice failed (Error: Transient op failed, timestep too small)\n")
    result = failing_trim(monkeypatch, tmp_path, {"nominal": "code = 26\nfreq_error_pct = 0.36\n",
                                                  "sample 1": failed,
                                                  "sample 2": "code = 25\nfreq_error_pct = -0.47\n"})
    assert result.failures == ["sample 1 failed: ring.py trim: trim_code27: ngspice failed "
                               "(Error: Transient op failed, timestep too small)"]
    assert result.figures == {"code": [25, 26], "freq_error_pct": [-0.47, 0.36]}
    corners.judge(result, {case.name: case for case in corners.plan()}["trim_ss_1.32V_-20C"], ROWS[:1])
    assert [check[2] for check in result.checks] == [True]
    assert not result.passed()
    assert corners.verdict(result).startswith("FAIL: sample 1 failed: ring.py trim")


def test_every_run_failed_is_still_recorded(monkeypatch, tmp_path):
    text = ("trim ss_cold temp=-20.0 vdd=1.32: the command of bench trim exited with 1: x; see a.log\n"
            "trim ss_cold temp=-20.0 vdd=1.32 mismatch: 2 of 2 runs failed: x; see b.log\n")
    result = failing_trim(monkeypatch, tmp_path, {"nominal": "a\n", "sample 1": "b\n", "sample 2": "c\n"}, text)
    assert result.failures == ["nominal failed: a", "sample 1 failed: b", "sample 2 failed: c"]
    assert not result.passed()


def test_failed_count_that_the_logs_do_not_show_fails(monkeypatch, tmp_path):
    with pytest.raises(CornerError, match="1 of the samples failed"):
        failing_trim(monkeypatch, tmp_path, {"nominal": "code = 26\nfreq_error_pct = 0.36\n",
                                             "sample 1": "code = 27\n", "sample 2": "code = 25\n"})


# PUSHING TARGET

@pytest.mark.parametrize("low, high, failed", [
    ([-5.9, 5.9], [-1, 1], []),
    ([-6.1, -2], [-1, 1], ["sweep_pushing_low"]),
    ([-2, 6.1], [-1, 1], ["sweep_pushing_low"]),
    ([-1, 1], [-6.1, 0], ["sweep_pushing_high"]),
    ([-1, 1], [0, 6.1], ["sweep_pushing_high"]),
])
def test_pushing_target_on_both_ends_of_every_run(low, high, failed):
    result = Result("pushing_tt", figures={"low_pct": low, "high_pct": high})
    corners.judge(result, pushing_case(), corners.SWEEP_TARGETS)
    assert [check[0] for check in result.checks if not check[2]] == failed


def test_locked_rows_are_not_the_sweep_target():
    locked = {row["name"]: row for row in corners.spec_rows()}
    assert (locked["supply_pushing_low"]["min"], locked["supply_pushing_low"]["max"]) == (-8, 8)
    assert {row["name"] for row in corners.SWEEP_TARGETS}.isdisjoint(locked)


@pytest.mark.parametrize("worst", ["sample 1", "sample 4"])
def test_pushing_table_judges_each_run(worst):
    runs = {label: {"code": 27, "f_nominal_mhz": 400.0, "low_pct": -4.0, "high_pct": 3.0} for label in SAMPLES}
    runs[worst] = dict(runs[worst], low_pct=-6.2)
    runs["sample 2"] = {}
    result = Result("pushing_tt", runs=runs, failures=["sample 2 failed: x"])
    lines = corners.pushing_table([pushing_case()], {"pushing_tt": result})
    rows = {line.split(" | ")[1]: line.split(" | ")[-1].rstrip(" |") for line in lines if line.startswith("| pushing_tt")}
    assert rows[worst] == "miss: low_pct"
    assert rows["sample 2"] == "miss: the run failed"
    assert rows["nominal"] == "met"


# PLAN OF THE NEW CASES

def test_pushing_at_every_corner_with_the_rows_samples_and_seed():
    cases = [case for case in corners.plan() if case.bench == "pushing"]
    assert [case.corner for case in cases] == ["tt", "ss_hot", "ss_cold", "ff_cold"]
    binding = [row["samples"] for row in corners.spec_rows() if row.get("samples") and row["figure"].startswith("trim.")]
    for case in cases:
        assert case.samples == max(binding) == 4
        # signoff sim's default seed is the one that the configuration's rows use
        assert "--seed" not in case.command() and "--at" not in case.command()
        assert f"--corner {case.corner} --samples 4 -j 1" in case.command()


def test_last_miss_stays_in_the_sweep():
    case = {case.name: case for case in corners.plan()}["trim_ss_1.32V_-20C"]
    assert case.point() == ("ss", 1.32, -20) and case.passives == "wcs"
    assert case.samples >= 1 and "--seed" not in case.command()


# PARALLEL RUNS

def test_parallel_report_is_the_serial_one(monkeypatch, tmp_path):
    def fake(case, rows):
        time.sleep(0.01 * (len(case.name) % 3))
        result = Result(case.name, figures={"code": [len(case.name), len(case.name)]}, cpu_s=1.0)
        corners.judge(result, case, rows)
        return result
    monkeypatch.setattr(corners, "run_case", fake)
    reports = []
    for jobs in ("1", "4"):
        monkeypatch.setattr(corners, "OUTPUT", tmp_path / jobs)
        corners.main(["--jobs", jobs])
        reports.append((tmp_path / jobs / "corners.md").read_text())
    assert reports[0] == reports[1]


def test_subset_by_name(monkeypatch, tmp_path):
    ran = []
    monkeypatch.setattr(corners, "run_case", lambda case, rows: ran.append(case.name) or Result(case.name))
    monkeypatch.setattr(corners, "OUTPUT", tmp_path)
    corners.main(["--jobs", "2", "pushing_tt", "trim_ss_1.32V_-20C"])
    assert sorted(ran) == ["pushing_tt", "trim_ss_1.32V_-20C"]
    assert corners.main(["nocase"]) == 2


def test_cpu_time_is_the_commands_own(tmp_path):
    burn = "import time\nt = time.process_time()\nwhile time.process_time() - t < 0.3: pass\nprint('done')"
    code, text, cpu = corners.run_timed([sys.executable, "-c", burn], tmp_path, tmp_path / "log")
    assert (code, text) == (0, "done\n")
    assert 0.25 < cpu < 1.5


def test_rows_unmeasured_by_a_failed_run_are_named_once():
    line = "row trimmed_frequency, not measured: 1 of 2 runs gave no value: at ss_cold sample 1, x; see y"
    result = Result("trim_case", figures={"freq_error_pct": [0.1, 0.1]}, signoff_rows=[line],
                    failures=["sample 1 failed: ngspice failed"])
    corners.judge(result, trim_case(), ROWS[:1])
    assert corners.verdict(result) == ("FAIL: sample 1 failed: ngspice failed (a miss); "
                                       "not measured in the failed runs: trimmed_frequency")
