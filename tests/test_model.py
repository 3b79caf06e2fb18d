import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from measure import MeasureError  # noqa: E402
from ring import BenchError  # noqa: E402


def sqrt_law(code, vsup_factor=1.0, temp_factor=1.0):
    """f of tests/cases/model_sqrt.tab: I = 20 + 0.5 code uA, f = 400 MHz sqrt(I / 40 uA)."""
    return 400 * math.sqrt((20 + 0.5 * code) / 40) * vsup_factor * temp_factor


# MODEL IN ICARUS

def test_model_follows_its_table(tmp_path):
    sweep = model.run_model(tmp_path, CASES / "model_sqrt.tab", 1.2, 27)
    for code in (0, 17, 40, 63):
        assert sweep[code]["freq_mhz"] == pytest.approx(sqrt_law(code), rel=1e-6)
        assert sweep[code]["phase_error_pct"] < 1e-3
        assert sweep[code]["startup_ns"] == pytest.approx(3.0, abs=1e-5)


def test_model_supply_and_temperature_factors(tmp_path):
    # halfway between the table's points: 1.05 at 1.26 V and 0.9 at 56 C
    sweep = model.run_model(tmp_path, CASES / "model_sqrt.tab", 1.26, 56)
    assert sweep[40]["freq_mhz"] == pytest.approx(sqrt_law(40, 1.05, 0.9), rel=1e-6)
    sweep = model.run_model(tmp_path, CASES / "model_sqrt.tab", 1.08, 85)
    assert sweep[0]["freq_mhz"] == pytest.approx(sqrt_law(0, 0.9, 0.8), rel=1e-6)


def test_model_in_mirror_order_reads_forty_percent(tmp_path):
    # ph1..ph4 at 3/5, 1/5, 4/5 and 2/5 of the period: each pin-order step is 3T/5
    sweep = model.run_model(tmp_path, CASES / "model_mirror.tab", 1.2, 27)
    assert sweep[40]["phase_error_pct"] == pytest.approx(40.0, abs=1e-3)


@pytest.mark.parametrize("name", ["model_short.tab", "no_such.tab"])
def test_model_refuses_a_bad_table(tmp_path, name):
    with pytest.raises(BenchError):
        model.run_model(tmp_path, CASES / name, 1.2, 27)


# DAC TABLE

def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_dac_currents_read_in_code_order(tmp_path):
    lines = ["* code, DAC current (A)"] + [f"{code} {(48 + code) * 0.5e-6:g}" for code in reversed(range(64))]
    currents = model.read_dac_currents(write(tmp_path / "dac.txt", lines))
    assert currents[0] == pytest.approx(24e-6)
    assert currents[63] == pytest.approx(55.5e-6)
    assert np.all(np.diff(currents) > 0)


@pytest.mark.parametrize("broken", [
    ["0 2.4e-05", "1 x"],
    ["0 2.4e-05", "0 2.5e-05"],
    ["0 -2.4e-05"],
    ["0 2.4e-05 7"],
])
def test_dac_currents_refuse_a_garbled_table(tmp_path, broken):
    lines = broken + [f"{code} {(48 + code) * 0.5e-6:g}" for code in range(2, 64)]
    with pytest.raises(BenchError):
        model.read_dac_currents(write(tmp_path / "dac.txt", lines))


def test_dac_currents_need_every_code(tmp_path):
    lines = [f"{code} {(48 + code) * 0.5e-6:g}" for code in range(63)]
    with pytest.raises(BenchError, match="63 codes"):
        model.read_dac_currents(write(tmp_path / "dac.txt", lines))
    with pytest.raises(BenchError, match="no such file"):
        model.read_dac_currents(tmp_path / "missing.txt")


# MODEL SWEEP OUTPUT

def sweep_text(codes=range(64), frequency=lambda code: 300 + 5 * code):
    return "\n".join(f"model code {code} f_mhz {frequency(code):.6f} phase_error_pct 0.01 startup_ns 3.0"
                     for code in codes) + "\n"


def test_sweep_parses():
    sweep = model.parse_model_sweep("VCD info: ignored\n" + sweep_text())
    assert sweep[63]["freq_mhz"] == pytest.approx(615)
    assert sweep[0]["startup_ns"] == pytest.approx(3.0)


@pytest.mark.parametrize("text", [
    sweep_text(range(63)),
    sweep_text() + sweep_text(range(1)),
    sweep_text().replace("f_mhz 300.000000", "f_mhz nan"),
    sweep_text().replace("f_mhz 300.000000", "f_mhz -300"),
    sweep_text().replace("model code 5 f_mhz", "model code 5 freq"),
])
def test_sweep_refuses_garbled_output(text):
    with pytest.raises(BenchError):
        model.parse_model_sweep(text)


# COMPARISON

class Run:
    def __init__(self, frequency):
        self.frequency = frequency


def model_sweep(frequency):
    return {code: {"freq_mhz": frequency(code)} for code in range(64)}


@pytest.mark.parametrize("low, high", [(1.01, 0.97), (0.97, 1.01)])
def test_comparison_takes_the_largest_magnitude(low, high):
    sweep = model_sweep(lambda code: 300 + 5 * code)
    circuit = {0: Run(300e6 / low), 63: Run(615e6 / high)}
    worst, errors = model.comparison(sweep, circuit)
    assert worst == pytest.approx(3.0, rel=1e-6)
    assert errors[0] == pytest.approx((low - 1) * 100)
    assert errors[63] == pytest.approx((high - 1) * 100)


def test_steps_find_a_falling_step():
    sweep = model_sweep(lambda code: 300 + 5 * code - (40 if code >= 32 else 0))
    smallest, largest = model.steps(sweep)
    assert smallest == pytest.approx(-35 / 455 * 100, rel=1e-6)
    assert largest == pytest.approx(5 / 300 * 100)


@pytest.mark.parametrize("mode", [[], ["trim"], ["model", "steps"]])
def test_bench_needs_one_mode(mode):
    assert model.main(mode) == 2


# RATIOS AT FIXED CURRENT

def rows(currents, frequency):
    return [{"current": current, "freq": frequency(current)} for current in currents]


def test_ratio_is_taken_at_the_moved_current():
    base = rows([20e-6, 40e-6, 80e-6], lambda current: 4e8 * math.sqrt(current / 40e-6))
    # the mirror gives 10% more current at the other point, and the ring runs 10% slower there
    moved = rows([22e-6, 44e-6, 88e-6], lambda current: 0.9 * 4e8 * math.sqrt(current / 40e-6))
    assert model.ratios_at_fixed_current(base, moved) == pytest.approx([0.9, 0.9, 0.9], rel=1e-9)


def test_ratios_spread_across_the_currents():
    base = rows([20e-6, 40e-6, 80e-6], lambda current: 4e8 * math.sqrt(current / 40e-6))
    moved = [{"current": 20e-6, "freq": 0.8 * base[0]["freq"]},
             {"current": 80e-6, "freq": 1.2 * base[2]["freq"]}]
    assert model.ratios_at_fixed_current(base, moved) == pytest.approx([0.8, 1.0, 1.2], rel=1e-9)


# CORE STAIRCASE

def square(times, period, offset, duty, begin):
    phase = ((times - begin) / period - offset) % 1.0
    return np.where((times >= begin) & (phase < duty), 1.2, 0.0)


def staircase_waves(staircase, frequencies, offsets=(0.2, 0.4, 0.6, 0.8), current=30e-6):
    times = np.arange(0.0, staircase.stop, 1e-12)
    vectors = {name: np.zeros_like(times) for name in model.PHASES}
    for (begin, end), frequency in zip(staircase.plateaus, frequencies):
        inside = (times >= begin) & (times < end)
        for pin, offset in zip(model.PHASES, (0.0,) + tuple(offsets)):
            vectors[pin][inside] = square(times[inside], 1 / frequency, offset, 0.5, begin + 0.3e-9)[0:]
    vectors["en"] = np.where(times > model.ENABLE_AT, 1.2, 0.0)
    vectors["current"] = np.full_like(times, current)
    return times, vectors


def test_plateaus_read_their_own_frequency_and_offsets():
    frequencies = [300e6, 450e6]
    staircase = model.Staircase([25e-6, 50e-6], [1.1 / f for f in frequencies], startups=False)
    times, vectors = staircase_waves(staircase, frequencies)
    found, delays = model.plateau_figures(times, vectors, 1.2, staircase, startups=False)
    assert [row["freq"] for row in found] == pytest.approx(frequencies, rel=1e-3)
    assert found[1]["offsets"] == pytest.approx([0.2, 0.4, 0.6, 0.8], abs=2e-3)
    assert found[0]["duty"] == pytest.approx([0.5] * 5, abs=2e-3)
    assert found[0]["current"] == pytest.approx(30e-6)
    assert delays == []


def test_a_short_plateau_fails():
    staircase = model.Staircase([25e-6, 50e-6], [1 / 300e6, 1 / 450e6], startups=False)
    times, vectors = staircase_waves(staircase, [150e6, 450e6])
    with pytest.raises(MeasureError, match="plateau 0"):
        model.plateau_figures(times, vectors, 1.2, staircase, startups=False)


def test_staircase_sources():
    staircase = model.Staircase([25e-6, 50e-6], [2e-9, 1e-9], startups=True)
    first, second = staircase.plateaus
    assert first[0] == model.ENABLE_AT
    assert second[0] == first[1]
    assert staircase.current_source().startswith("Iset vref nset pwl(0.0000e+00 2.50000e-05")
    assert f"{second[0] + model.STEP_RISE:.4e} 5.00000e-05" in staircase.current_source()
    # en falls after the last plateau and rises again EN_LOW later
    assert len(staircase.enables) == 2
    assert staircase.enables[1][1] - staircase.enables[1][0] == pytest.approx(model.EN_LOW)


# HALTED CORE TABLE RUNS

def test_halted_staircase_takes_the_written_ends():
    planned = model.Staircase([25e-6, 50e-6], [2e-9, 1e-9], startups=True)
    halted = planned.halted([20e-9, 31e-9])
    assert halted.plateaus == [(model.ENABLE_AT, 20e-9), (20e-9, 31e-9)]
    assert halted.enables == [(0.0, model.ENABLE_AT), (31e-9, 31e-9 + model.EN_LOW)]
    assert halted.currents == planned.currents and halted.settle == planned.settle


@pytest.mark.parametrize("ends", [[20e-9], [20e-9, 31e-9, 40e-9], [20e-9, 15e-9], [0.5e-9, 31e-9]])
def test_halted_staircase_refuses_bad_ends(ends):
    # a plateau end missing or extra, falling, or before enable
    planned = model.Staircase([25e-6, 50e-6], [2e-9, 1e-9], startups=False)
    with pytest.raises(MeasureError):
        planned.halted(ends)


def test_steps_file_is_read_in_order(tmp_path):
    path = tmp_path / "core_1.2.steps"
    path.write_text("* moments at which the plateaus ended\n2.987700e-08\n4.6513e-08\n")
    assert model.read_steps(path) == [2.9877e-08, 4.6513e-08]
    path.write_text("2.9e-08\nend\n")
    with pytest.raises(MeasureError):
        model.read_steps(path)
    with pytest.raises(MeasureError):
        model.read_steps(tmp_path / "missing.steps")


def test_core_deck_steps_the_current_after_each_plateaus_rises():
    staircase = model.Staircase([25e-6, 40e-6, 50e-6], [3e-9, 2.5e-9, 2e-9], startups=True)
    text = model.core_deck("core", ["* libraries"], staircase, [1.08], None).splitlines()
    assert "Iset vref nset dc 2.50000e-05" in text
    assert [line for line in text if line.startswith("alter iset")] == [
        "alter iset dc = 4.00000e-05", "alter iset dc = 5.00000e-05"]
    # the first rise, then the whole periods of the plan: settle, measured and one more, and two
    # more after enable on the first plateau
    counts = [line for line in text if line.startswith("while $rises lt")]
    rises = 1 + model.SETTLE_PERIODS + model.MEASURE_PERIODS + 1
    assert counts == [f"while $rises lt {rises + 2}", f"while $rises lt {rises}", f"while $rises lt {rises}",
                      "while $rises lt 1"]
    assert f"tran 20p {staircase.stop * model.HALT_LIMIT * 1e9:.2f}n 0.02n" in text
    assert "  stop when v(ph0) ge 0.54" in text
    # the stop and restart after the last plateau
    assert text.index("alter vstop dc = 1.08") < text.index("alter vstop dc = 0")
    assert sum(line.startswith('echo "$&ended" >> core_1.08.steps') for line in text) == 3
    assert not any(sign in line for line in text if not line.startswith(("echo", "Iset", "Ven", "*"))
                   for sign in "<>")
