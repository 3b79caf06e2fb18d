import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import core_post  # noqa: E402
import powerup_post  # noqa: E402
import startup_post  # noqa: E402
from measure import ARRIVAL, MeasureError, settle_time  # noqa: E402
from test_measure import PERIOD, VSUP, clock  # noqa: E402

STEP = 2e-12


def write_wrdata(path, time, vectors):
    columns = []
    for value in vectors:
        columns += [time, value]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


def ring_phases(time, fractions, amplitude=1.0):
    middle = VSUP / 2
    return [middle + amplitude * (clock(time, PERIOD / 4 + fraction * PERIOD) - middle)
            for fraction in fractions]


# START-UP

def startup_waves(full_from, restart_full_from):
    """en rises at 1 ns, falls at 23 ns and rises at 28 ns; the ring swings half-way until full_from."""
    time = np.arange(0, 50e-9, STEP)
    enable = np.interp(time, [0, 0.99e-9, 1.01e-9, 22.99e-9, 23.01e-9, 27.99e-9, 28.01e-9],
                       [0, 0, VSUP, VSUP, 0, 0, VSUP])
    fractions = [0, 0.2, 0.4, 0.6, 0.8]
    full = ring_phases(time, fractions)
    half = ring_phases(time, fractions, amplitude=0.5)
    running = ((time > 1e-9) & (time < 23e-9)) | (time > 28e-9)
    swinging = ((time >= full_from) & (time < 23e-9)) | (time >= restart_full_from)
    phases = []
    for index in range(5):
        value = np.where(swinging, full[index], half[index])
        value = np.where(running, value, VSUP * (index % 2))
        phases.append(value)
    return time, enable, phases


def write_startup(folder, code, full_from, restart_full_from):
    time, enable, phases = startup_waves(full_from, restart_full_from)
    write_wrdata(folder / f"startup_code{code}", time, [enable] + phases)


def test_startup_known_times(tmp_path):
    # ph0 rises at 0.625 + n * 2.5 ns; a period counts once every phase reaches both
    # levels inside it, so full swing from 8.0 ns first counts for 8.125 to 10.625 ns
    write_startup(tmp_path, 0, 8.0e-9, 33.0e-9)
    write_startup(tmp_path, 63, 3.0e-9, 28.1e-9)
    results = startup_post.figures(tmp_path, VSUP)
    assert results["start_code0_ns"] == pytest.approx(10.625 - 1.0, abs=0.02)
    assert results["restart_code0_ns"] == pytest.approx(35.625 - 28.0, abs=0.02)
    assert results["start_code63_ns"] == pytest.approx(5.625 - 1.0, abs=0.02)
    assert results["restart_code63_ns"] == pytest.approx(30.625 - 28.0, abs=0.02)
    assert results["time_ns"] == pytest.approx(9.625, abs=0.02)


def test_startup_worst_in_either_code(tmp_path):
    write_startup(tmp_path, 0, 3.0e-9, 28.1e-9)
    write_startup(tmp_path, 63, 8.0e-9, 33.0e-9)
    assert startup_post.figures(tmp_path, VSUP)["time_ns"] == pytest.approx(9.625, abs=0.02)


def test_startup_never_full_swing_fails(tmp_path):
    write_startup(tmp_path, 0, 60e-9, 60e-9)
    write_startup(tmp_path, 63, 3.0e-9, 28.1e-9)
    with pytest.raises(MeasureError):
        startup_post.figures(tmp_path, VSUP)


def test_startup_missing_code_fails(tmp_path):
    write_startup(tmp_path, 0, 3.0e-9, 28.1e-9)
    with pytest.raises(MeasureError):
        startup_post.figures(tmp_path, VSUP)


def test_startup_garbled_file_fails(tmp_path):
    write_startup(tmp_path, 63, 3.0e-9, 28.1e-9)
    (tmp_path / "startup_code0").write_text("0 0 0 0\n1e-9 x 1e-9 0.3\n")
    with pytest.raises(MeasureError):
        startup_post.figures(tmp_path, VSUP)


# CORE BENCH

def core_waves(folder, vsup, skewed_hz, plain_hz, pull_up, pull_down, phase_shift=0.0, low_level=0.0,
               length=None):
    """One supply's file: a right skewed ring, a plain ring, the phases and the replica currents."""
    time = np.arange(0, length or 12 / min(skewed_hz, plain_hz), STEP)
    period, plain_period = 1 / skewed_hz, 1 / plain_hz
    ring = [clock(time, period / 4 + ARRIVAL.index(k) / 5 * period, period, low_level, vsup) for k in range(5)]
    plain = [clock(time, plain_period / 4 + ARRIVAL.index(k) / 5 * plain_period, plain_period, 0, vsup)
             for k in range(5)]
    phases = [clock(time, period / 3 + (k / 5 + (phase_shift if k == 2 else 0)) * period, period, 0, vsup)
              for k in range(5)]
    currents = [np.full_like(time, pull_up), np.full_like(time, pull_down)]
    write_wrdata(folder / f"core_{vsup:g}", time, ring + plain + phases + currents)


def core_case(folder, low=None, nominal=None, high=None):
    settings = [
        dict(vsup=1.08, skewed_hz=420e6, plain_hz=300e6, pull_up=9e-6, pull_down=-10e-6),
        dict(vsup=1.2, skewed_hz=400e6, plain_hz=320e6, pull_up=8.75e-6, pull_down=-10e-6),
        dict(vsup=1.32, skewed_hz=380e6, plain_hz=350e6, pull_up=8.5e-6, pull_down=-10e-6),
    ]
    for setting, extra in zip(settings, (low, nominal, high)):
        core_waves(folder, **{**setting, **(extra or {})})
    return core_post.figures(folder, 1.2)


def test_core_known_rings(tmp_path):
    results = core_case(tmp_path)
    assert results["freq_mhz"] == pytest.approx(400, rel=1e-3)
    assert results["plain_freq_mhz"] == pytest.approx(320, rel=1e-3)
    assert results["skew_gain_pct"] == pytest.approx(25, abs=0.1)
    assert results["skew_gain_low_pct"] == pytest.approx(40, abs=0.1)
    assert results["skew_gain_high_pct"] == pytest.approx(8.57, abs=0.1)
    assert results["fixed_current_low_pct"] == pytest.approx(5, abs=0.1)
    assert results["fixed_current_high_pct"] == pytest.approx(-5, abs=0.1)
    assert results["ip_in_ratio"] == pytest.approx(0.875)
    assert results["ip_in_ratio_low"] == pytest.approx(0.9)
    assert results["ip_in_ratio_high"] == pytest.approx(0.85)
    assert results["ring_low_max_pct"] == pytest.approx(0, abs=1e-6)
    assert results["ring_high_min_pct"] == pytest.approx(100)
    assert results["fight_level_pct"] == pytest.approx(0, abs=1e-6)
    assert results["headstart_pct"] == pytest.approx(0, abs=1e-6)
    assert results["phase_error_pct"] < 0.1
    assert results["node_phase_error_pct"] < 0.1


@pytest.mark.parametrize("where", ["low", "high"])
def test_core_worst_supply_either_end(tmp_path, where):
    results = core_case(tmp_path, **{where: {"phase_shift": 0.02, "low_level": 0.12}})
    assert results["phase_error_pct"] == pytest.approx(2, abs=0.1)
    assert results["ring_low_max_pct"] == pytest.approx(0.12 / {"low": 1.08, "high": 1.32}[where] * 100, abs=0.01)


@pytest.mark.parametrize("length, fails", [(11.5e-9, False), (11.0e-9, True)])
def test_core_plain_ring_read_over_two_periods(tmp_path, length, fails):
    # 400 MHz ends its fifth rising edge at 10.625 ns, and the plain ring at 200 MHz its third at 11.25 ns
    for vsup in (1.08, 1.2, 1.32):
        core_waves(tmp_path, vsup=vsup, skewed_hz=400e6, plain_hz=200e6, pull_up=8.75e-6, pull_down=-10e-6,
                   length=length)
    if fails:
        with pytest.raises(MeasureError):
            core_post.figures(tmp_path, 1.2)
        return
    results = core_post.figures(tmp_path, 1.2)
    assert results["freq_mhz"] == pytest.approx(400, rel=1e-3)
    assert results["plain_freq_mhz"] == pytest.approx(200, rel=1e-3)
    assert results["skew_gain_pct"] == pytest.approx(100, abs=0.2)


def test_core_reversed_replica_current_fails(tmp_path):
    with pytest.raises(MeasureError):
        core_case(tmp_path, nominal={"pull_up": -8.75e-6})


def test_core_missing_supply_fails(tmp_path):
    core_case(tmp_path)
    (tmp_path / "core_1.32").unlink()
    with pytest.raises(MeasureError):
        core_post.figures(tmp_path, 1.2)


def test_core_garbled_file_fails(tmp_path):
    core_case(tmp_path)
    (tmp_path / "core_1.08").write_text("0 0 0 0\n1e-9 x 1e-9 0.3\n")
    with pytest.raises(MeasureError):
        core_post.figures(tmp_path, 1.2)


def test_core_stopped_ring_fails(tmp_path):
    core_case(tmp_path)
    time = np.arange(0, 40e-9, STEP)
    flat = [np.full_like(time, VSUP / 2)] * 15 + [np.full_like(time, 1e-6), np.full_like(time, -1e-6)]
    write_wrdata(tmp_path / "core_1.2", time, flat)
    with pytest.raises(MeasureError):
        core_post.figures(tmp_path, 1.2)


# POWER-UP

RAMP = 10e-9
TAU = 85e-9
LEVEL = 0.5


def powerup_waves(folder, vsup=1.2, tau=TAU, level=LEVEL, start=0.0, length=3e-6, drift=0.0):
    """vdd ramps over 10 ns and vrefn moves from start to level with tau after the ramp."""
    time = np.concatenate((np.linspace(0, RAMP, 11), np.arange(RAMP + 1e-9, length + 0.5e-9, 1e-9)))
    vdd = np.interp(time, [0, RAMP], [0, vsup])
    after = np.clip(time - RAMP, 0, None)
    vrefn = level + (start - level) * np.exp(-after / tau) + drift * time
    write_wrdata(folder / "powerup", time, [vdd, vrefn])


def test_powerup_known_settling(tmp_path):
    # from 0 to 0.5 V with 85 ns: 1% after ln(100) tau = 391.4 ns, 0.1% after ln(1000) tau = 587.2 ns;
    # vdd reaches 99.9% of 1.2 V at 9.99 ns
    powerup_waves(tmp_path)
    results = powerup_post.figures(tmp_path, 1.2)
    assert results["vrefn_mv"] == pytest.approx(500, abs=0.01)
    assert results["settle_1pct_ns"] == pytest.approx(391.4 + 0.01, abs=0.1)
    assert results["settle_0p1pct_ns"] == pytest.approx(587.2 + 0.01, abs=0.1)


def test_powerup_settles_from_above(tmp_path):
    # from 1 V down to 0.5 V: the band is left at the same ln(100) tau from the other side
    powerup_waves(tmp_path, start=1.0)
    assert powerup_post.figures(tmp_path, 1.2)["settle_1pct_ns"] == pytest.approx(391.4, abs=0.1)


def test_powerup_longer_tau_settles_later(tmp_path):
    powerup_waves(tmp_path, tau=2 * TAU)
    assert powerup_post.figures(tmp_path, 1.2)["settle_1pct_ns"] == pytest.approx(782.8, abs=0.2)


def test_settle_time_takes_the_last_exit():
    # inside the 1% band at 100 ns, out again at 300 ns, inside for good from 400 ns
    time = np.array([0, 100, 200, 300, 400, 500]) * 1e-9
    value = np.array([0.0, 0.499, 0.4985, 0.51, 0.5, 0.5])
    assert settle_time(time, value, 0.5, 0.01) == pytest.approx(350e-9, abs=1e-12)


def test_settle_time_inside_from_the_start():
    time = np.array([0, 1, 2]) * 1e-9
    assert settle_time(time, np.array([0.5, 0.501, 0.5]), 0.5, 0.01) == 0


@pytest.mark.parametrize("case", [
    {"tau": 1e-6},          # the last microsecond still moves by 5%
    {"drift": 100.0},       # settled, then 0.1 mV/us through the last microsecond (0.02% of 0.5 V)
    {"length": 0.8e-6},     # shorter than the flat microsecond that the level needs
    {"vsup": 1.08},         # vdd ends below the 1.2 V that the corner gives
])
def test_powerup_unsettled_or_short_run_fails(tmp_path, case):
    powerup_waves(tmp_path, **case)
    with pytest.raises(MeasureError):
        powerup_post.figures(tmp_path, 1.2)


def test_powerup_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        powerup_post.figures(tmp_path, 1.2)


def test_powerup_garbled_file_fails(tmp_path):
    (tmp_path / "powerup").write_text("0 0 0 0\n1e-9 x 1e-9 0.3\n")
    with pytest.raises(MeasureError):
        powerup_post.figures(tmp_path, 1.2)
