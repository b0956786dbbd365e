"""Tests of the gate-stress measurement on netlists and signals with known answers."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import post, stress, waves
from measure.waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent

CELLS = """\
* cells
.subckt inner a b vdd
XM1 b a vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XM2 b a 0 0 sg13_hv_nmos
+ w=1u l=0.6u
XM3 a b q 0 sg13_lv_nmos w=1u l=0.13u
XC1 q 0 cparasitic C=2f ; wire load
.ends inner
"""

TOP = """\
* stress test deck
.include cells.spice
.subckt outer in out vdd
xi in mid vdd inner
XMO out mid vdd vdd sg13_hv_pmos w = 2u l = 0.5u
.ends outer
v1 vin 0 3
xdut in out vin outer
.control
XMBOGUS n1 n2 n3 n4 sg13_hv_nmos
.endc
.end
"""


def write_deck(folder, top=TOP, cells=CELLS):
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(top)
    return folder / "run.sp"


def write_table(path, columns):
    names = list(columns)
    rows = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in np.array([columns[n] for n in names]).T]
    path.write_text("\n".join(rows) + "\n")


# Netlist reading

def test_devices_carry_hierarchical_nodes(tmp_path):
    print("reading a two-level deck with an include")
    found = {device.name: device for device in stress.devices(write_deck(tmp_path))}
    assert set(found) == {"xdut.xi.xm1", "xdut.xi.xm2", "xdut.xmo"}
    assert found["xdut.xi.xm1"] == stress.Device("xdut.xi.xm1", "sg13_hv_pmos", "xdut.mid", "in", "vin", "vin")
    assert found["xdut.xi.xm2"].nodes == ("xdut.mid", "in", "0", "0")
    assert found["xdut.xmo"].nodes == ("out", "xdut.mid", "vin", "vin")
    assert stress.needed_nodes(found.values()) == ["in", "out", "vin", "xdut.mid"]


def test_lv_devices_apart_from_hv(tmp_path):
    print("reading only the LV devices of the same deck")
    found = stress.devices(write_deck(tmp_path), stress.LV_MODELS)
    assert found == [stress.Device("xdut.xi.xm3", "sg13_lv_nmos", "in", "xdut.mid", "xdut.xi.q", "0")]
    both = stress.devices(tmp_path / "run.sp", stress.HV_MODELS + stress.LV_MODELS)
    assert stress.needed_nodes(both) == ["in", "out", "vin", "xdut.mid", "xdut.xi.q"]


def test_deck_without_lv_devices_fails(tmp_path):
    deck = write_deck(tmp_path, cells=CELLS.replace("XM3 a b q 0 sg13_lv_nmos w=1u l=0.13u\n", ""))
    assert len(stress.devices(deck)) == 3
    with pytest.raises(MeasureError, match="no sg13_lv_nmos or sg13_lv_pmos"):
        stress.devices(deck, stress.LV_MODELS)


@pytest.mark.parametrize("cells, message", [
    (CELLS.replace("XM1 b a vdd vdd", "XM1 b a vdd"), "needs 4 nodes"),
    (CELLS.replace(".ends inner\n", ""), "no .ends"),
    (CELLS.replace(".subckt inner a b vdd", ".subckt inner a b"), "ports"),
    (CELLS.replace("sg13_hv_", "sg13_lv_"), "no sg13_hv_nmos or sg13_hv_pmos"),
])
def test_garbled_netlist_fails(tmp_path, cells, message):
    top = TOP.replace("XMO out mid vdd vdd sg13_hv_pmos w = 2u l = 0.5u\n", "")
    with pytest.raises(MeasureError, match=message):
        stress.devices(write_deck(tmp_path, top=top, cells=cells))


def test_missing_include_fails(tmp_path):
    deck = write_deck(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(MeasureError, match="does not exist"):
        stress.devices(deck)


# Stress on known signals

def stress_table(path, time, **nodes):
    columns = {"time": time}
    columns.update({f"v({name})": np.broadcast_to(value, time.shape) for name, value in nodes.items()})
    write_table(path, columns)
    return waves.read_table(path)


def test_pmos_switch_known_answer(tmp_path):
    print("PMOS gate at 0 V under a 3.1 V source, NMOS gate 2 V above its source")
    time = np.linspace(0, 1e-6, 101)
    table = stress_table(tmp_path / "s.data", time, vin=3.1, g=0.0, d=0.4, n=2.4, m=0.4)
    devices = [stress.Device("xp", "sg13_hv_pmos", "d", "g", "vin", "vin"),
               stress.Device("xn", "sg13_hv_nmos", "m", "n", "0", "0")]
    results = stress.gate_stress(devices, table)
    assert [result.device.name for result in results] == ["xp", "xn"]
    assert results[0].volts == pytest.approx(3.1, abs=1e-6)
    assert results[0].source == "vin"
    assert results[1].volts == pytest.approx(2.4, abs=1e-6)
    assert results[1].source == "0"


@pytest.mark.parametrize("swap", [False, True])
def test_source_is_the_channel_terminal_farther_from_the_gate(tmp_path, swap):
    print("a switch whose drain rises past its source")
    time = np.linspace(0, 1e-6, 1001)
    table = stress_table(tmp_path / "s.data", time, g=0.5, a=1.0, b=3.0 * time / 1e-6)
    first, second = ("b", "a") if swap else ("a", "b")
    result, = stress.gate_stress([stress.Device("xs", "sg13_hv_nmos", first, "g", second, "0")], table)
    assert result.volts == pytest.approx(2.5, abs=1e-6)
    assert result.source == "b"
    assert result.time == pytest.approx(1e-6)


def test_physical_source_leaves_out_the_drain(tmp_path):
    print("off NMOS and PMOS with 3.6 V from gate to drain")
    time = np.linspace(0, 1e-6, 11)
    table = stress_table(tmp_path / "s.data", time, vin=3.6, low=0.0, g=0.0, h=3.6)
    devices = [stress.Device("xn", "sg13_hv_nmos", "vin", "low", "low", "low"),
               stress.Device("xp", "sg13_hv_pmos", "low", "h", "vin", "vin"),
               stress.Device("xs", "sg13_hv_pmos", "low", "g", "vin", "vin")]
    default = {result.device.name: result for result in stress.gate_stress(devices, table)}
    physical = {result.device.name: result.volts for result in stress.gate_stress(devices, table, physical=True)}
    assert {name: result.volts for name, result in default.items()} == pytest.approx({"xn": 3.6, "xp": 3.6, "xs": 3.6})
    assert (default["xn"].side, default["xp"].side, default["xs"].side) == ("drain", "drain", "source")
    assert physical == pytest.approx({"xn": 0.0, "xp": 0.0, "xs": 3.6})


@pytest.mark.parametrize("early, late", [(3.4, 2.9), (2.9, 3.4)])
def test_worst_over_time_in_either_order(tmp_path, early, late):
    time = np.linspace(0, 2e-6, 2001)
    gate = np.where(time < 1e-6, -early, late)
    table = stress_table(tmp_path / "s.data", time, g=gate, s=0.0)
    result, = stress.gate_stress([stress.Device("x", "sg13_hv_pmos", "s", "g", "s", "s")], table)
    assert result.volts == pytest.approx(max(early, late), abs=1e-6)
    assert (result.time < 1e-6) == (early > late)


@pytest.mark.parametrize("model, high", [("sg13_hv_nmos", 3.3001), ("sg13_lv_nmos", 1.5001)])
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_device_in_either_order(tmp_path, order, model, high):
    time = np.linspace(0, 1e-6, 11)
    table = stress_table(tmp_path / "s.data", time, g1=high - 0.3, g2=high, s=0.0)
    devices = [stress.Device("low", model, "s", "g1", "s", "s"),
               stress.Device("high", model, "s", "g2", "s", "s")]
    results = stress.gate_stress([devices[i] for i in order], table)
    assert results[0].device.name == "high"
    assert results[0].volts == pytest.approx(high, abs=1e-6)


def test_lv_pmos_sides(tmp_path):
    print("an LV PMOS with its gate 1.3 V below its drain and 0.2 V below its source")
    time = np.linspace(0, 1e-6, 11)
    table = stress_table(tmp_path / "s.data", time, d=1.3, g=0.0, s=0.2)
    device = stress.Device("xp", "sg13_lv_pmos", "d", "g", "s", "s")
    result, = stress.gate_stress([device], table)
    assert (result.volts, result.source, result.side) == (pytest.approx(1.3, abs=1e-6), "d", "source")
    result, = stress.gate_stress([device], table, physical=True)
    assert result.volts == pytest.approx(1.3, abs=1e-6)


def test_missing_node_fails_with_its_name(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    table = stress_table(tmp_path / "s.data", time, g=1.0)
    with pytest.raises(MeasureError, match="xdut.absent"):
        stress.gate_stress([stress.Device("x", "sg13_hv_nmos", "xdut.absent", "g", "0", "0")], table)


def test_non_finite_voltage_fails(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    table = stress_table(tmp_path / "s.data", time, g=np.where(time > 5e-7, np.nan, 1.0), s=0.0)
    with pytest.raises(MeasureError, match="non-finite"):
        stress.gate_stress([stress.Device("x", "sg13_hv_nmos", "s", "g", "s", "s")], table)


# Figures from a run folder

def post_output(tmp_path, capsys, nodes, cells=CELLS):
    """Run the shutdown post on the test deck with constant node voltages; the output it printed."""
    write_deck(tmp_path, cells=cells)
    stress_table(tmp_path / "stress.data", np.linspace(0, 1e-6, 11), **nodes)
    assert post.main(["shutdown", str(tmp_path)]) == 0
    return capsys.readouterr()


def test_post_prints_the_figure_and_names_the_device(tmp_path, capsys):
    output = post_output(tmp_path, capsys, {"vin": 3.0, "in": 0.2, "out": 1.0, "xdut.mid": 2.0, "xdut.xi.q": 0.7})
    assert output.out == "max_vgs_v = 2.8\nmax_vgs_source_v = 2.8\nmax_vgs_lv_v = 1.8\n"
    assert "worst device: xdut.xi.xm1 " in output.err
    assert "worst LV device: xdut.xi.xm3 (sg13_lv_nmos) holds 1.8000 V" in output.err
    assert "also over 1.5 V" not in output.err


def test_post_lists_every_lv_device_over_its_limit(tmp_path, capsys):
    print("two LV devices over 1.5 V, the worse one second in the deck")
    cells = CELLS.replace("XC1 q 0", "XM4 a q b 0 sg13_lv_pmos w=1u l=0.13u\nXC1 q 0")
    nodes = {"vin": 3.0, "in": 0.0, "out": 1.0, "xdut.mid": 1.6, "xdut.xi.q": 2.4}
    output = post_output(tmp_path, capsys, nodes, cells)
    assert output.out.endswith("max_vgs_lv_v = 2.4\n")
    assert "worst LV device: xdut.xi.xm4 " in output.err
    assert "also over 1.5 V: xdut.xi.xm3 " in output.err


def test_post_gives_the_physical_source_apart(tmp_path, capsys):
    print("an off PMOS with VIN from gate to drain, and 1.5 V on every gate to its physical source")
    output = post_output(tmp_path, capsys, {"vin": 3.0, "in": 1.5, "out": 0.0, "xdut.mid": 3.0, "xdut.xi.q": 1.5})
    assert output.out.endswith("max_vgs_v = 3\nmax_vgs_source_v = 1.5\nmax_vgs_lv_v = 1.5\n")
    assert "worst device: xdut.xmo " in output.err


def test_post_fails_on_a_garbled_or_short_table(tmp_path, capsys):
    write_deck(tmp_path)
    (tmp_path / "stress.data").write_text("time v(vin) v(in)\n0 3 0\n1e-9 3 zero\n2e-9 3 0\n")
    assert post.main(["shutdown", str(tmp_path)]) == 1
    assert "unreadable number" in capsys.readouterr().err
    stress_table(tmp_path / "stress.data", np.linspace(0, 1e-6, 11), vin=3.0, out=1.0)
    assert post.main(["shutdown", str(tmp_path)]) == 1
    assert "lacks 2 node(s)" in capsys.readouterr().err
    stress_table(tmp_path / "stress.data", np.linspace(0, 1e-6, 11), vin=3.0, out=1.0, **{"in": 0.0, "xdut.mid": 1.0})
    assert post.main(["shutdown", str(tmp_path)]) == 1
    assert "lacks 1 node(s) that the devices use: xdut.xi.q" in capsys.readouterr().err


def test_names_match_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed, so the naming case cannot run"
    print("simulating a deck whose MOS devices are resistor stand-ins")
    stand_ins = CELLS + "".join(f".subckt sg13_{kind} d g s b w=1u l=1u ng=1 m=1\nr1 d s 1k\n.ends\n"
                                for kind in ("hv_pmos", "hv_nmos", "lv_nmos"))
    cells = stand_ins.replace("XC1 q 0 cparasitic C=2f ; wire load\n", "")
    top = TOP.replace("v1 vin 0 3\n", "v1 vin 0 pwl(0 0 1u 3)\nv2 in 0 0.5\n").replace(".control\n", ".tran 10n 1u\n.control\n")
    deck = write_deck(tmp_path, top=top, cells=cells)
    save, write = stress.deck_lines(deck)
    text = deck.read_text().replace(".control\n", "\n".join(save) + "\n.control\nset wr_singlescale\nset wr_vecnames\nrun\n" + "\n".join(write) + "\n")
    text = text.replace("XMBOGUS n1 n2 n3 n4 sg13_hv_nmos\n", "")
    deck.write_text(text)
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, check=True, capture_output=True)
    figures = dict(stress.figures(tmp_path))
    assert figures["max_vgs_v"] == pytest.approx(2.5, abs=1e-3)
    assert figures["max_vgs_lv_v"] == pytest.approx(1.0, abs=1e-3)


# Bench decks

@pytest.mark.parametrize("bench", ["wake", "shutdown"])
def test_bench_saves_every_node_it_needs(bench):
    deck = ROOT / "benches" / f"{bench}.sp"
    print(f"checking the stress blocks of {deck.name}")
    save, write = stress.deck_lines(deck)
    lines = deck.read_text().splitlines()
    assert "\n".join(save) in "\n".join(lines), "stale .save block; run python3 -m measure.stress on the deck"
    assert "\n".join(write) in "\n".join(lines), "stale wrdata block; run python3 -m measure.stress on the deck"
