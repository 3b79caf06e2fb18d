import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import edges  # noqa: E402
import headroom  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VSUP = 1.2
PERIOD = 2.5e-9
STEP = 1e-12
ENABLE = 1e-9


# SYNTHETIC RING

def trapezoid(time, first_rise, rise, fall, period=PERIOD):
    """A node that rises linearly from 0 to vdd in rise (0-100%) starting at first_rise + n * period,
    and falls linearly in fall starting half a period later, so its 20-80% times are 0.6 x those."""
    points, levels = [time[0]], [0.0]
    begin = first_rise - period * np.ceil((first_rise - time[0]) / period)
    while begin < time[-1] + period:
        for moment, level in ((begin, 0.0), (begin + rise, VSUP),
                              (begin + period / 2, VSUP), (begin + period / 2 + fall, 0.0)):
            if moment > points[-1]:
                points.append(moment)
                levels.append(level)
        begin += period
    return np.interp(time, points, levels)


def ring_vectors(rises, falls, periods=8):
    """Vectors in ring.py's .dat order: ph0..ph4, n0..n4, en and the supply current."""
    time = np.arange(0, periods * PERIOD, STEP)
    offsets = [0, 2, 4, 1, 3]      # rising order n0, n2, n4, n1, n3, T/5 apart
    nodes = [trapezoid(time, PERIOD / 4 + offsets[k] * PERIOD / 5, rises[k], falls[k]) for k in range(5)]
    phases = [trapezoid(time, PERIOD / 4 + 50e-12 + offsets[k] * PERIOD / 5, 40e-12, 40e-12)
              for k in (0, 3, 1, 4, 2)]
    enable = np.interp(time, [0, ENABLE, ENABLE + 50e-12, time[-1]], [0, 0, VSUP, VSUP])
    supply = np.full_like(time, -300e-6)
    return time, phases + nodes + [enable, supply]


def write_run(path, time, vectors):
    columns = []
    for value in vectors:
        columns += [time, value]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")
    return path


EQUAL = [400e-12] * 5


# ONE NODE

def test_a_known_ramp_gives_its_20_80_time():
    time = np.arange(0, 6 * PERIOD, STEP)
    # 0-100% in 500 ps up, so 300 ps from 20 to 80%
    value = trapezoid(time, 0.3e-9, 500e-12, 500e-12)
    rise, fall = edges.edge_times(time, {"n0": value}, VSUP, PERIOD, 5 * PERIOD)
    assert rise["n0"] == pytest.approx(300e-12, rel=0.01)
    assert fall["n0"] == pytest.approx(300e-12, rel=0.01)


def test_rise_and_fall_are_not_swapped():
    time = np.arange(0, 6 * PERIOD, STEP)
    value = trapezoid(time, 0.3e-9, 800e-12, 300e-12)
    rise, fall = edges.edge_times(time, {"n0": value}, VSUP, PERIOD, 5 * PERIOD)
    assert rise["n0"] == pytest.approx(480e-12, rel=0.01)
    assert fall["n0"] == pytest.approx(180e-12, rel=0.01)


def test_a_dip_restarts_the_rise():
    time = np.arange(0, 2e-9, STEP)
    # up to 50%, back to 10%, then up to vdd from there in 500 ps
    value = np.interp(time, [0, 0.2e-9, 0.3e-9, 0.5e-9, 1.0e-9],
                      [0, 0.5 * VSUP, 0.5 * VSUP, 0.1 * VSUP, VSUP])
    rises, falls = edges.edges(time, value, VSUP, 0, 2e-9)
    assert len(rises) == 1 and len(falls) == 0
    assert rises[0, 1] - rises[0, 0] == pytest.approx(0.6 / 0.9 * 500e-12, rel=0.01)


def test_an_edge_is_counted_where_it_ends():
    time = np.arange(0, 6 * PERIOD, STEP)
    value = trapezoid(time, 0.3e-9, 500e-12, 500e-12)
    # rises end at 0.3 + 0.4 ns + n * T; a window closing 0.2 ns after a rise begins holds none of it
    rises, _ = edges.edges(time, value, VSUP, PERIOD, 2 * PERIOD + 0.5e-9)
    assert len(rises) == 1


# WORST NODE

@pytest.mark.parametrize("slow", [1, 3])
def test_the_slowest_node_is_worst(slow):
    rises, falls = list(EQUAL), list(EQUAL)
    rises[slow] = 700e-12
    falls[4 - slow] = 600e-12
    time, vectors = ring_vectors(rises, falls)
    nodes = dict(zip(["n0", "n1", "n2", "n3", "n4"], vectors[5:10]))
    rise, fall = edges.edge_times(time, nodes, VSUP, 2 * PERIOD, 6 * PERIOD)
    assert edges.slowest(rise) == (f"n{slow}", pytest.approx(420e-12, rel=0.01))
    assert edges.slowest(fall) == (f"n{4 - slow}", pytest.approx(360e-12, rel=0.01))


def test_a_node_without_edges_fails():
    time = np.arange(0, 4 * PERIOD, STEP)
    with pytest.raises(MeasureError, match="n2: 0 rises"):
        edges.edge_times(time, {"n2": np.full_like(time, 0.5)}, VSUP, PERIOD, 3 * PERIOD)


def test_too_few_edges_in_the_window_fail():
    time = np.arange(0, 6 * PERIOD, STEP)
    value = trapezoid(time, 0.3e-9, 500e-12, 500e-12)
    with pytest.raises(MeasureError, match="1 rises.*2 needed"):
        edges.edge_times(time, {"n0": value}, VSUP, PERIOD, 2 * PERIOD, minimum=2)


# WHOLE RUNS

def test_a_run_file_gives_each_node(tmp_path):
    rises = [300e-12, 400e-12, 500e-12, 600e-12, 700e-12]
    falls = [500e-12, 450e-12, 400e-12, 350e-12, 300e-12]
    time, vectors = ring_vectors(rises, falls)
    run = edges.read_run(write_run(tmp_path / "pushing_code28_1.2V.dat", time, vectors))
    assert run.vsup == pytest.approx(VSUP)
    assert run.frequency == pytest.approx(1 / PERIOD, rel=1e-3)
    for k in range(5):
        assert run.rise[f"n{k}"] == pytest.approx(0.6 * rises[k], rel=0.01)
        assert run.fall[f"n{k}"] == pytest.approx(0.6 * falls[k], rel=0.01)
    assert run.worst_rise()[0] == "n4" and run.worst_fall()[0] == "n0"
    text = edges.table([("ss_cold/pushing_code28_1.2V", run)])
    assert "| 180 / 300 |" in text and "| 420 (n4) | 300 (n0) |" in text


def test_a_folder_is_searched_for_ring_runs(tmp_path, capsys):
    time, vectors = ring_vectors(EQUAL, EQUAL)
    corner = tmp_path / "spec" / "pushing" / "ss_cold"
    corner.mkdir(parents=True)
    write_run(corner / "pushing_code28.dat", time, vectors)
    write_run(corner / "pushing_code28_1.08V_inner.dat", time, vectors[:3])
    assert edges.main([str(tmp_path)]) == 0
    assert "| spec/pushing/ss_cold/pushing_code28 | 1.2 |" in capsys.readouterr().out


def test_a_supply_tag_that_disagrees_fails(tmp_path):
    time, vectors = ring_vectors(EQUAL, EQUAL)
    with pytest.raises(MeasureError, match="not at the name's 1.08 V"):
        edges.read_run(write_run(tmp_path / "pushing_code28_1.08V.dat", time, vectors))


def test_a_stopped_node_fails_with_its_name(tmp_path):
    time, vectors = ring_vectors(EQUAL, EQUAL)
    vectors[5 + 3] = np.full_like(time, 0.1)
    with pytest.raises(MeasureError, match="pushing_code28.dat: n3: 0 rises"):
        edges.read_run(write_run(tmp_path / "pushing_code28.dat", time, vectors))


@pytest.mark.parametrize("case, message", [
    ("missing.dat", "no such file"),
    ("edges_cut.txt", "edges_cut.txt:4: 9 columns, expected 24"),
    ("edges_text.txt", "edges_text.txt:3: not a number"),
    ("wrdata_columns.dat", "columns, expected 24"),
    ("wrdata_empty.dat", "no data"),
])
def test_missing_or_garbled_input_fails(case, message, capsys):
    assert edges.main([str(CASES / case)]) == 1
    assert message in capsys.readouterr().err


def test_an_empty_folder_fails(tmp_path, capsys):
    assert edges.main([str(tmp_path)]) == 1
    assert "no ring bench .dat files" in capsys.readouterr().err


# HEADROOM RERUNS (benches/headroom.py, which reads its edges with this reader)

CELLS = """.subckt core ictl en ph0 ph1 ph2 ph3 ph4 vdd vss
X23 vss vbn x0_sn vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X51 n0 n2 x0_se vdd sg13_lv_pmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0
X55 vdd ictl x0_sp vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X58 x0_sn vbn vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X85 x0_se enb x0_sp vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X91 x0_sp ictl vdd vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X92 x1_sp ictl vdd vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
.ends core
"""

DECK = """* kamphase ring bench, pushing: code 27, 1.08 V
.include header.spice
.param code=27 vsup=1.08
.control
save v(ph0)
tran 20p 17.9n 0.4n
wrdata pushing_code27_1.08V.dat v(ph0)
.endc
.end
"""


def headroom_case(tmp_path, deck=DECK):
    corner = tmp_path / "spec" / "pushing" / "ss_cold"
    corner.mkdir(parents=True)
    (corner / "cells.spice").write_text(CELLS)
    for name in ("pushing_code27_1.08V", "pushing_code27", "pushing_code27_1.32V"):
        (corner / f"{name}.sp").write_text(deck)
    return headroom.corner_cases(corner, tmp_path / "headroom")


def test_headroom_finds_the_trimmed_code_and_stage_0_units(tmp_path):
    cases = headroom_case(tmp_path)
    assert [(case.code, case.vsup) for case in cases] == [
        (27, 1.08), (63, 1.08), (27, 1.2), (63, 1.2), (27, 1.32), (63, 1.32)]
    assert cases[0].pmos.name == "X91" and cases[0].nmos.name == "X58"
    assert cases[0].units == 2
    assert cases[3].template.name == "pushing_code27.sp"


def test_headroom_deck_saves_the_inner_nodes(tmp_path):
    text = headroom.deck(headroom_case(tmp_path)[1])
    assert ".param code=63 vsup=1.08" in text
    assert "wrdata pushing_code63_1.08V.dat " + " ".join(headroom.ring.VECTORS) in text
    assert "v(xdut.xcore.x0_sp)" in text and "@n.xdut.xcore.x91.nsg13_lv_pmos[vdss]" in text
    assert "tran 20p 17.9n 0.4n" in text


def test_headroom_refuses_a_deck_it_does_not_know(tmp_path):
    case = headroom_case(tmp_path, DECK.replace("save v(ph0)\n", ""))[0]
    with pytest.raises(headroom.HeadroomError, match="save"):
        headroom.deck(case)


def test_saturated_share_counts_the_time_above_zero():
    time = np.linspace(0, 1e-9, 1001)
    margin = time - 0.25e-9
    assert headroom.saturated_share(time, margin, [(0, 1e-9)]) == pytest.approx(0.75, abs=0.01)
