import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "benches"))

import node_table  # noqa: E402
from measure import MeasureError  # noqa: E402


def tables(name="core_node_table.spice"):
    pairs = node_table.coupling(CASES / name)
    return node_table.ring_table(pairs), node_table.stage_table(pairs)


def test_ring_node_by_kind():
    ring, _ = tables()
    row = ring["n0"]
    assert row["vss"] == pytest.approx(2)
    assert row["vdd"] == pytest.approx(1)
    assert row["n1"] == pytest.approx(0.5)
    assert row["se"] == pytest.approx(3)
    assert row["ne"] == pytest.approx(0.25)
    assert row["buffer"] == pytest.approx(1.5)
    assert row["rest"] == pytest.approx(4.75)
    assert row["total"] == pytest.approx(13)


def test_coupling_counts_on_both_nodes():
    ring, _ = tables()
    assert ring["n1"]["n0"] == pytest.approx(0.5)
    assert ring["n1"]["buffer"] == pytest.approx(2)
    assert ring["n2"]["buffer"] == pytest.approx(1.5)
    assert ring["n3"]["sn"] == pytest.approx(0.2)
    assert ring["n4"]["total"] == pytest.approx(6)


def test_other_stage_nodes_are_rest():
    ring, _ = tables()
    assert ring["n0"]["sp"] == 0
    assert ring["n0"]["rest"] > ring["n0"]["se"]


def test_stage_nodes():
    _, stages = tables()
    assert stages["sp"] == pytest.approx([1, 2, 3, 4, 5])
    assert stages["se"] == pytest.approx([4, 1.75, 4, 1, 1])
    assert stages["sn"] == pytest.approx([1, 1, 1, 1.2, 1])


@pytest.mark.parametrize("name", ["core_caps_garbled.spice", "core_nocaps.spice", "no_such.spice",
                                  "core_stage_missing.spice"])
def test_bad_netlist_fails(name):
    with pytest.raises(MeasureError):
        tables(name)


def test_command_fails_on_missing_file(capsys):
    assert node_table.main([str(CASES / "no_such.spice")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_command_prints_table(capsys):
    assert node_table.main([str(CASES / "core_node_table.spice")]) == 0
    assert "| n0 | 2.00 | 1.00 |" in capsys.readouterr().out
