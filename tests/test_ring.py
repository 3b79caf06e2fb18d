import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ring  # noqa: E402


class FakeSimulator:
    """Frequency following (48 + code) to a power, with an optional bow, one transient a code."""

    def __init__(self, hz_per_unit, bow=0.0, levels=None, power=1.0):
        self.hz_per_unit = hz_per_unit
        self.bow = bow
        self.power = power
        self.levels = levels or {}
        self.transients = 0
        self.codes = []

    def run(self, code, vsup, temp=None, tag="", expected=None):
        self.transients += 1
        self.codes.append(code)
        frequency = (self.hz_per_unit * 48 * ((48 + code) / 48) ** self.power
                     * (1 + self.bow * code * (63 - code) / 63 ** 2))
        low, high = self.levels.get(code, (5.0, 95.0))
        return ring.Run(name=f"code{code}", code=code, frequency=frequency, phase_error=0.0,
                        swing_min=100.0, ring_low_max=low, ring_high_min=high, power=300.0, power_bias=80.0)


def nearest_code(simulator):
    frequencies = {code: simulator.run(code, 1.2).frequency for code in range(64)}
    return min(frequencies, key=lambda code: abs(frequencies[code] - ring.TARGET_HZ))


@pytest.mark.parametrize("hz_per_unit, bow, power", [(400e6 / 69, 0.0, 1.0), (400e6 / 80, 0.0, 1.0),
                                                     (400e6 / 60, 0.08, 1.0), (400e6 / 90, -0.08, 1.0),
                                                     (400e6 / 75, 0.3, 1.0), (400e6 / 65, -0.3, 1.0),
                                                     (282.48e6 / 48, 0.12, 0.738)])
def test_search_finds_nearest_code(hz_per_unit, bow, power):
    # the last case follows the trim bench at ss_hot, 1.08 V, where code 0 ran at 282.5 MHz,
    # code 63 at 524.5 MHz and code 31 at 421.8 MHz, 4% above the straight line
    simulator = FakeSimulator(hz_per_unit, bow, power=power)
    best, low, high = ring.trim(simulator, 1.2)
    assert (low.code, high.code) == (0, 63)
    assert best.code == nearest_code(FakeSimulator(hz_per_unit, bow, power=power))
    assert simulator.transients <= ring.SEARCH_RUNS


@pytest.mark.parametrize("hz_per_unit, power", [(282.48e6 / 48, 0.738), (340e6 / 48, 0.62)])
def test_search_on_a_power_law_stops_at_its_first_guess(hz_per_unit, power):
    # the guess from codes 0 and 63 is exact, so the run at it is the last one
    simulator = FakeSimulator(hz_per_unit, power=power)
    best, _, _ = ring.trim(simulator, 1.2)
    assert simulator.codes[:2] == [63, 0]
    assert simulator.transients == 3
    assert best.code == nearest_code(FakeSimulator(hz_per_unit, power=power))


def test_search_with_strong_bow_stays_in_count():
    # the first interpolation from the ends lands about ten codes off
    simulator = FakeSimulator(400e6 / 75, bow=0.9)
    best, _, _ = ring.trim(simulator, 1.2)
    assert simulator.transients <= ring.SEARCH_RUNS
    assert best.code == nearest_code(FakeSimulator(400e6 / 75, bow=0.9))


def test_search_stops_at_its_count():
    # a strong bow puts the interpolated guess far off, so the corrections run out of transients
    simulator = FakeSimulator(400e6 / 75, bow=-0.8)
    ring.trim(simulator, 1.2)
    assert simulator.transients == ring.SEARCH_RUNS


def test_search_rejects_falling_frequency():
    simulator = FakeSimulator(400e6 / 69)
    simulator.hz_per_unit = -simulator.hz_per_unit
    with pytest.raises(ring.BenchError):
        ring.trim(simulator, 1.2)


@pytest.mark.parametrize("hz_per_unit", [400e6 / 40, 400e6 / 120])
def test_search_out_of_range_ends_at_a_limit(hz_per_unit):
    best, _, _ = ring.trim(FakeSimulator(hz_per_unit), 1.2)
    assert best.code in (0, 63)


def printed(capsys):
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


@pytest.mark.parametrize("levels", [{0: (9.0, 97.0), 63: (4.0, 91.0)}, {0: (4.0, 91.0), 63: (9.0, 97.0)}])
def test_trim_prints_worst_ring_levels_of_three_codes(monkeypatch, capsys, levels):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    ring.bench_trim(FakeSimulator(400e6 / 69, levels=levels))
    figures = printed(capsys)
    assert figures["ring_low_max_pct"] == 9.0
    assert figures["ring_high_min_pct"] == 91.0
    assert figures["ring_low_max_code0_pct"] == levels[0][0]
    assert figures["ring_high_min_code63_pct"] == levels[63][1]
    assert figures["ring_low_max_trim_pct"] == 5.0


def test_trim_level_of_the_trimmed_code_counts(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    ring.bench_trim(FakeSimulator(400e6 / 69, levels={21: (12.0, 88.0)}))
    figures = printed(capsys)
    assert figures["code"] == 21
    assert figures["ring_low_max_pct"] == 12.0
    assert figures["ring_high_min_pct"] == 88.0


@pytest.mark.parametrize("hz_per_unit, bow", [(400e6 / 69, 0.0), (400e6 / 80, 0.3),
                                              (400e6 / 60, 0.6), (400e6 / 90, -0.3)])
def test_search_without_ends_finds_nearest_code(hz_per_unit, bow):
    simulator = FakeSimulator(hz_per_unit, bow)
    best, low, high = ring.trim(simulator, 1.2, ends=False)
    assert (low, high) == (None, None)
    assert best.code == nearest_code(FakeSimulator(hz_per_unit, bow))
    assert simulator.transients <= ring.SEARCH_RUNS


@pytest.mark.parametrize("hz_per_unit, end", [(400e6 / 40, 0), (400e6 / 120, 63)])
def test_search_without_ends_out_of_range_ends_at_a_limit(hz_per_unit, end):
    best, _, _ = ring.trim(FakeSimulator(hz_per_unit), 1.2, ends=False)
    assert best.code == end


def noisy_curve(seed, hz_per_unit, power):
    # a power law with up to 1.5% of noise a code, so neighbouring codes may run backwards
    rng = np.random.default_rng(seed)
    wobble = 1 + rng.uniform(-0.015, 0.015, 64)
    return {code: hz_per_unit * 48 * ((48 + code) / 48) ** power * wobble[code] for code in range(64)}


def run_at(code, frequency):
    return ring.Run(name=f"code{code}", code=code, frequency=frequency, phase_error=0.0, swing_min=100.0,
                    ring_low_max=5.0, ring_high_min=95.0, power=300.0, power_bias=80.0)


def runs_in_order(pairs, reverse):
    return {code: run_at(code, frequency) for code, frequency in sorted(pairs, reverse=reverse)}


def refuse(code, expected=None):
    raise AssertionError(f"code {code} simulated")


@pytest.mark.parametrize("seed", range(40))
@pytest.mark.parametrize("start", [(0, 63), (63, 0), (ring.START_CODE,), (5,), (60,)])
def test_search_never_asks_for_a_code_already_run(seed, start):
    # every guess lies inside the span between the nearest bracketing codes, or at an unrun range
    # end, so the search has no need to step off a code that it ran already
    hz_per_unit = [400e6 / 40, 400e6 / 69, 400e6 / 80, 400e6 / 120][seed % 4]
    curve = noisy_curve(seed, hz_per_unit, [1.0, 0.74, 0.62][seed % 3])
    runs = {code: run_at(code, curve[code]) for code in start}
    asked = []

    def simulate(code, expected=None):
        assert ring.LOWEST <= code <= ring.HIGHEST
        assert code not in runs, f"code {code} asked for again after {sorted(runs)}"
        asked.append(code)
        runs[code] = run_at(code, curve[code])
        return runs[code]

    try:
        ring.search(simulate, runs)
    except ring.BenchError:
        # two noisy neighbours that run backwards stop the search, which the bench reports
        return
    assert len(asked) == len(set(asked))


@pytest.mark.parametrize("reverse", [False, True])
def test_search_with_inverted_bracket_runs_nothing(reverse):
    # code 20 above 400 MHz and code 21 below it: the bracket is read as closed
    runs = runs_in_order([(20, 410e6), (21, 395e6)], reverse)
    ring.search(refuse, runs)
    assert sorted(runs) == [20, 21]


@pytest.mark.parametrize("reverse", [False, True])
def test_search_interpolates_inside_the_bracket(reverse):
    # 400 MHz lies a third of the way from code 10 to code 40 in log f against log (48 + code)
    target_units = 58 * (88 / 58) ** (1 / 3)
    runs = runs_in_order([(10, 400e6 * 58 / target_units), (40, 400e6 * 88 / target_units)], reverse)
    asked = []

    def simulate(code, expected=None):
        asked.append((code, expected))
        runs[code] = run_at(code, 400e6 * (48 + code) / target_units)
        return runs[code]

    ring.search(simulate, runs)
    code, expected = asked[0]
    assert code == round(target_units - 48) == 19
    assert expected == pytest.approx(400e6 * (48 + code) / target_units, rel=1e-9)
    assert [code for code, _ in asked] == [19]


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("pairs", [[(10, 300e6), (40, 250e6)], [(10, 500e6), (40, 450e6)],
                                   [(10, 300e6), (40, 300e6)]])
def test_search_on_a_curve_that_does_not_rise_fails(pairs, reverse):
    with pytest.raises(ring.BenchError, match="frequency falls with code"):
        ring.search(refuse, runs_in_order(pairs, reverse))


# PUSHING FIGURES

class SupplySimulator(FakeSimulator):
    """Frequency and slowest ring rise set by the supply."""

    def __init__(self, rises, pushing):
        super().__init__(400e6 / 69)
        self.rises = rises
        self.pushing = pushing

    def run(self, code, vsup, temp=None, tag="", expected=None):
        run = super().run(code, vsup, temp, tag, expected)
        run.frequency *= self.pushing[vsup]
        run.rise = self.rises[vsup]
        return run


def pushing_figures(capsys, rises, pushing):
    ring.bench_pushing(SupplySimulator(rises, pushing))
    printed = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in printed)}


@pytest.mark.parametrize("rises, growth", [({1.08: 500e-12, 1.2: 550e-12, 1.32: 600e-12}, 20.0),
                                           ({1.08: 600e-12, 1.2: 550e-12, 1.32: 500e-12}, -16.667)])
def test_pushing_rise_growth_known_answer(capsys, rises, growth):
    figures = pushing_figures(capsys, rises, {1.08: 0.96, 1.2: 1.0, 1.32: 1.02})
    assert figures["rise_growth_pct"] == pytest.approx(growth, abs=0.01)
    assert figures["rise_low_ps"] == pytest.approx(rises[1.08] * 1e12)
    assert figures["rise_high_ps"] == pytest.approx(rises[1.32] * 1e12)
    assert figures["low_pct"] == pytest.approx(-4.0, abs=1e-6)
    assert figures["high_pct"] == pytest.approx(2.0, abs=1e-6)


def test_pushing_without_a_rise_fails(capsys):
    with pytest.raises(ring.MeasureError, match="rise"):
        pushing_figures(capsys, {1.08: 0.0, 1.2: 500e-12, 1.32: 500e-12}, {1.08: 1.0, 1.2: 1.0, 1.32: 1.0})

# FIGURES OF ONE RUN

def whole_circuit_waves(fractions, enable_at=2e-9, periods=6, running=-300e-6, held=-50e-6):
    """ph0..ph4 at the given fractions of a 400 MHz period, the ring nodes in arrival order,
    en rising at enable_at and the supply current stepping from held to running there."""
    from test_measure import PERIOD, clock
    step = 2e-12
    time = np.arange(0, enable_at + (periods + 1.5) * PERIOD, step)
    first = enable_at + 0.3 * PERIOD
    phases = [clock(time, first + fraction * PERIOD) for fraction in fractions]
    nodes = [clock(time, first + fraction * PERIOD) for fraction in (0, 0.6, 0.2, 0.8, 0.4)]
    # nothing moves before enable
    phases = [np.where(time < enable_at, 0.0, value) for value in phases]
    nodes = [np.where(time < enable_at, 0.0, value) for value in nodes]
    enable = np.interp(time, [0, enable_at - 10e-12, enable_at + 10e-12, time[-1]], [0, 0, 1.2, 1.2])
    supply = np.where(time < enable_at, held, running)
    vectors = dict(zip(ring.PHASES + ring.RING_NODES, phases + nodes))
    vectors.update(en=enable, supply=supply)
    return time, vectors


def figures_of(fractions):
    time, vectors = whole_circuit_waves(fractions)
    edges, enabled = ring.running_edges(time, vectors, 1.2)
    return ring.figures("typ_code27", 27, 1.2, time, vectors, edges, enabled)


def test_figures_of_a_known_ring():
    run = figures_of([0, 0.2, 0.4, 0.6, 0.8])
    assert run.frequency == pytest.approx(400e6, rel=1e-3)
    assert run.phase_error < 0.1
    assert len(run.spacing) == 5 and max(abs(value) for value in run.spacing) < 0.1
    assert run.power == pytest.approx(360, rel=1e-3)
    assert run.power_bias == pytest.approx(60, rel=1e-3)


@pytest.mark.parametrize("late, early", [(1, 3), (3, 1)])
def test_figures_give_each_pin_its_spacing(late, early):
    # spacing[k] is the step into ph[k + 1], ph0 last
    fractions = [0, 0.2, 0.4, 0.6, 0.8]
    fractions[late] += 0.03
    fractions[early] -= 0.06
    run = figures_of(fractions)
    assert run.phase_error == pytest.approx(6, abs=0.1)
    assert run.spacing[late - 1] == pytest.approx(3, abs=0.1)
    assert run.spacing[early - 1] == pytest.approx(-6, abs=0.1)


def test_figures_of_the_mirror_order_fail():
    # every chain of phase edges runs past the last measured period
    with pytest.raises(ring.MeasureError):
        figures_of([0, 0.6, 0.2, 0.8, 0.4])


# TYPICAL RUN

@pytest.mark.parametrize("text, code", [(None, ring.TYP_CODE), ("", ring.TYP_CODE), ("37.0", 37), ("0", 0),
                                        ("63", 63)])
def test_typ_code_from_signoff(text, code):
    assert ring.typ_code(text) == code


@pytest.mark.parametrize("text", ["37.5", "64", "-1", "x", "nan"])
def test_typ_code_refuses_bad_input(text):
    with pytest.raises(ring.BenchError):
        ring.typ_code(text)


class SpacedSimulator(FakeSimulator):
    def run(self, code, vsup, temp=None, tag="", expected=None):
        run = super().run(code, vsup, temp, tag, expected)
        return ring.Run(**{**run.__dict__, "spacing": (0.1, -0.2, 0.3, -0.4, 0.2)})


def test_typ_prints_frequency_spacing_current_and_cpu(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CODE", "37.0")
    simulator = SpacedSimulator(400e6 / 69)
    ring.bench_typ(simulator)
    figures = printed(capsys)
    assert simulator.codes == [37]
    assert figures["code"] == 37
    assert figures["freq_mhz"] == pytest.approx(400 * 85 / 69, rel=1e-5)
    assert [figures[f"spacing_ph{pin}_pct"] for pin in (1, 2, 3, 4, 0)] == [0.1, -0.2, 0.3, -0.4, 0.2]
    assert figures["supply_ua"] == pytest.approx(250)
    assert figures["power_uw"] == 300
    assert figures["cpu_s"] >= 0


# TRANSIENT LENGTH

def test_planned_stop_holds_the_needed_periods():
    # 2 ns to enable, then 5.75 periods of 2.5 ns with 10% margin, rounded up to 0.1 ns
    assert ring.planned_stop(2.5e-9) == pytest.approx(17.9e-9, abs=1e-15)
    assert ring.planned_stop(1 / 400e6 * 1.0) >= ring.ENABLE_AT + 5.25 * 2.5e-9


@pytest.mark.parametrize("period", [0.0, -1e-9, float("nan")])
def test_planned_stop_refuses_a_bad_period(period):
    with pytest.raises(ring.BenchError):
        ring.planned_stop(period)


def test_halted_transient_counts_rises_after_the_moment():
    lines = ring.halted_transient("20p", 16.4e-9, 0.4e-9, "v(ph0)", 0.6, 2.1e-9, 5)
    assert lines[0] == "stop when v(ph0) lt 0.6"
    assert lines[1] == "tran 20p 16.40n 0.40n"
    assert "while $rises lt 5" in lines
    assert "  stop when v(ph0) ge 0.6" in lines
    # a rise counts when its point below the level lies after the moment
    assert "    if time[length(time) - 2] gt 2.100000e-09" in lines
    # the count lives in a variable, outside the plots
    assert lines[2] == "set rises = 0" and not any(line.strip().startswith("let rises") for line in lines)
    # no breakpoint on time, and no < or > that ngspice would read as a redirection
    assert not any("stop when time" in line for line in lines)
    assert not any(sign in line for line in lines for sign in "<>")
    assert lines[-1] == "delete all"


@pytest.mark.parametrize("stop, start, after, rises", [(16e-9, 0.4e-9, 2e-9, 0), (16e-9, 0.4e-9, 16e-9, 5),
                                                       (16e-9, 0.0, 2e-9, 5), (16e-9, 3e-9, 2e-9, 5)])
def test_halted_transient_refuses_bad_input(stop, start, after, rises):
    # no rise to wait for, a moment past the stop, output from time 0, or output after the moment
    with pytest.raises(ring.BenchError):
        ring.halted_transient("20p", stop, start, "v(ph0)", 0.6, after, rises)


def write_run(folder, name, stop_at, log):
    time = np.linspace(0, stop_at, 50)
    np.savetxt(folder / f"{name}.dat", np.column_stack([time, np.zeros_like(time)]))
    (folder / f"{name}.log").write_text(log)


@pytest.mark.parametrize("log, fails", [("22 : condition met: stop  when v(ph0) >= 0.6\nsimulation interrupted\n", False),
                                        ("doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n", True)])
def test_halted_run_may_end_early_unless_aborted(monkeypatch, tmp_path, log, fails):
    monkeypatch.setattr(ring, "run_ngspice", lambda folder, path, name: write_run(folder, name, 12e-9, log))
    if fails:
        with pytest.raises(ring.BenchError, match="transient stopped"):
            ring.simulate(tmp_path, "run", "* deck\n", ["ph0"], 16e-9, halts=True)
    else:
        times, _ = ring.simulate(tmp_path, "run", "* deck\n", ["ph0"], 16e-9, halts=True)
        assert times[-1] == pytest.approx(12e-9)
    # a deck that does not halt must reach its stop
    with pytest.raises(ring.BenchError, match="transient stopped"):
        ring.simulate(tmp_path, "run", "* deck\n", ["ph0"], 16e-9)
