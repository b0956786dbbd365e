"""Tests of the datasheet curve figures on data with known answers."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure.waves import MeasureError

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "curves.py"
spec = importlib.util.spec_from_file_location("curves", SCRIPT)
curves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(curves)


# Printed figures

def test_printed_figures_take_the_last_value():
    text = "vout_1u             =  1.200924e+00 from=  3.800000e-04 to=  4.000250e-04\nload_reg_mv_per_ma = 3.97\nvout_10u = 1.25\n"
    assert curves.printed_figures(text, ["load_reg_mv_per_ma", "vout_1u", "vout_10u"]) == [3.97, 1.200924, 1.25]
    assert curves.printed_figures(text + "vout_1u = 1.3\n", ["vout_1u"]) == [1.3]


def test_printed_figure_missing_or_garbled_fails():
    with pytest.raises(MeasureError, match="ilim_ma"):
        curves.printed_figures("ilim_ma = 12.x\nvout_short = 0.12\n", ["ilim_ma", "vout_short"])


# Netlist words

def test_extracted_cells_are_named():
    text = "* erramp, extracted by Magic\n.subckt erramp a b\n.ends\n* sdbuf_fb, extracted by Magic\n.subckt sdbuf_fb a\n.ends\n* lshv\n.subckt lshv a\n.ends\n"
    assert curves.netlist_words(text) == "extracted erramp and sdbuf_fb, other cells schematic"


def test_schematic_only_and_empty_netlists():
    assert curves.netlist_words("* lshv\n.subckt lshv a\n.ends\n") == "schematic netlists"
    with pytest.raises(MeasureError):
        curves.netlist_words("* nothing here\n")


# Supply rejection

def test_rejection_on_a_20_db_per_decade_slope():
    frequency = np.logspace(0, 7, 141)
    vout = frequency / 1e6 * np.exp(1j * 0.3)
    assert curves.rejection_at(frequency, vout, 1e3) == pytest.approx(60, abs=0.01)
    assert curves.rejection_at(frequency, vout, 100e3) == pytest.approx(20, abs=0.01)
    assert curves.rejection_at(frequency, vout, 3e3) == pytest.approx(60 - 20 * np.log10(3), abs=0.01)


def test_rejection_outside_the_sweep_fails():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(MeasureError, match="outside"):
        curves.rejection_at(frequency, np.full(31, 1e-3), 100)


# VIN sweeps

def test_sweep_takes_one_direction_at_one_load():
    vin = np.array([0, 3.3, 3.3, 1.8, 2.4, 3.0, 3.6, 3.6, 3.0, 2.4, 1.8])
    iout = np.array([1e-6, 1e-6, 1e-3, 1e-3, 1e-3, 1e-3, 1e-3, 1e-6, 1e-6, 1e-6, 1e-6])
    assert list(curves.sweep(vin, iout, 1e-3, rising=True)) == [4, 5, 6]
    assert list(curves.sweep(vin, iout, 1e-6, rising=False)) == [8, 9, 10]


def test_sweep_missing_fails():
    vin = np.array([1.8, 2.4, 3.0])
    with pytest.raises(MeasureError, match="falling"):
        curves.sweep(vin, np.full(3, 1e-3), 1e-3, rising=False)
    with pytest.raises(MeasureError):
        curves.sweep(vin, np.full(3, 2e-3), 1e-3, rising=True)


# Missing tables

def test_missing_table_fails_and_draws_nothing(tmp_path, capsys):
    folder = tmp_path / "run"
    (folder / "spec" / "wake" / "tt").mkdir(parents=True)
    into = tmp_path / "doc"
    into.mkdir()
    assert curves.main([str(folder), "--into", str(into)]) == 1
    assert "wake.data: no such table" in capsys.readouterr().err
    assert not list(into.iterdir())


def test_folder_that_is_not_a_run_fails(tmp_path, capsys):
    assert curves.main([str(tmp_path), "--into", str(tmp_path)]) == 1
    assert "not a signoff sim run folder" in capsys.readouterr().err
