"""Tests of the trim search"""

import math
import stat

import numpy as np
import pytest

from measure.waves import MeasureError
from trim import bench
from trim import code as trim

STEP = trim.STEP

# Unequal readings whose middle is 1.1855 V, 14.5 mV or three steps low
LOW = {"1ua_1v8": 1.1900, "1ua_3v6": 1.1880, "1ma_3v6": 1.1830, "1ma_1v8": 1.1810}


def shifted(readings, volts):
    return {name: value + volts for name, value in readings.items()}


def centred(offset_steps):
    """Equal readings a number of nominal steps away from the target."""
    return {name: trim.TARGET + offset_steps * STEP for name in trim.POINTS}


def write_table(path, time, vout):
    rows = ["time v(vout)"] + [f"{t:.12e} {v:.12e}" for t, v in zip(time, vout)]
    path.write_text("\n".join(rows) + "\n")


# Code from the readings

def test_known_answer():
    assert trim.middle(LOW) == pytest.approx(1.1855, abs=1e-9)
    assert trim.pick(trim.middle(LOW)) == 0b1011


def test_step_size_and_sign_matter():
    centre = trim.middle(LOW)
    assert trim.pick(centre, step=2 * STEP) == 0b1001
    assert trim.pick(centre, step=STEP / 2) == 0b1110
    assert trim.pick(2 * trim.TARGET - centre) == 0b0101


def test_untrimmed_part_keeps_its_code():
    assert trim.pick(trim.middle(centred(0))) == trim.UNTRIMMED


def test_both_ends_clamp():
    assert trim.pick(trim.middle(centred(-7))) == 0b1111
    assert trim.pick(trim.middle(centred(8))) == 0b0000
    assert trim.pick(trim.middle(shifted(LOW, -0.2))) == 0b1111
    assert trim.pick(trim.middle(shifted(LOW, 0.2))) == 0b0000


def test_order_of_readings_does_not_matter():
    names = list(trim.POINTS)
    values = [LOW[name] for name in names]
    reversed_readings = dict(zip(names, reversed(values)))
    assert trim.middle(reversed_readings) == pytest.approx(trim.middle(LOW), abs=1e-12)
    assert trim.pick(trim.middle(reversed_readings)) == trim.pick(trim.middle(LOW))

    # Take the highest and lowest, not the first and last
    peaked = dict(LOW, **{"1ua_3v6": 1.2100, "1ma_3v6": 1.1700})
    assert trim.middle(peaked) == pytest.approx(1.1900, abs=1e-9)


def test_rounding_about_half_a_step():
    assert trim.pick(trim.middle(centred(-1.4))) == 0b1001
    assert trim.pick(trim.middle(centred(-1.6))) == 0b1010
    assert trim.pick(trim.middle(centred(1.4))) == 0b0111
    assert trim.pick(trim.middle(centred(1.6))) == 0b0110


@pytest.mark.parametrize("garbled", [
    {name: LOW[name] for name in trim.POINTS[:3]},
    dict(LOW, **{"1ma_1v8": "1.18x"}),
    dict(LOW, **{"1ma_1v8": None}),
    dict(LOW, **{"1ma_1v8": math.nan}),
    dict(LOW, **{"10ma_1v8": 1.19}),
    list(LOW.values()),
    {},
])
def test_missing_or_garbled_readings_fail(garbled):
    with pytest.raises(MeasureError):
        trim.middle(garbled)


def test_pick_refuses_a_bad_middle_or_step():
    with pytest.raises(MeasureError):
        trim.pick(math.nan)
    with pytest.raises(MeasureError):
        trim.pick(1.19, step=0)
    with pytest.raises(MeasureError):
        trim.pick(1.19, step=-STEP)


# Bits and figures

def test_bits_put_trim3_first():
    assert trim.bits(0b1011) == (1, 0, 1, 1)
    assert trim.bits(0b1000) == (1, 0, 0, 0)
    assert trim.bits(0b0001) == (0, 0, 0, 1)


@pytest.mark.parametrize("code", [-1, 16, "8", 8.0, True])
def test_bits_refuse_what_is_no_code(code):
    with pytest.raises(MeasureError):
        trim.bits(code)


def test_summary_known_answer():
    after = shifted(LOW, 3 * STEP)
    figures = trim.summary(0b1011, LOW, after)
    assert figures["code"] == 11
    assert figures["error_before_mv"] == pytest.approx(-14.5, abs=1e-6)
    assert figures["error_after_mv"] == pytest.approx(0.05, abs=1e-6)
    assert figures["vout_min_v"] == pytest.approx(1.19555, abs=1e-9)
    assert figures["vout_max_v"] == pytest.approx(1.20455, abs=1e-9)
    assert figures["spread_mv"] == pytest.approx(9.0, abs=1e-6)


def test_summary_refuses_a_missing_reading():
    after = shifted(LOW, 3 * STEP)
    del after["1ua_3v6"]
    with pytest.raises(MeasureError):
        trim.summary(0b1011, LOW, after)


# Readings from a waveform

def staircase(stop=bench.TIMES["t_stop"]):
    """VOUT holding one level before each change, with a ripple that the window average removes."""
    time = np.linspace(0, stop, int(round(stop / 1e-6)) + 1)
    levels = {"1ua_1v8": 1.1950, "1ua_3v6": 1.1970, "1ma_3v6": 1.1890, "1ma_1v8": 1.1870}
    vout = np.full_like(time, 1.0)
    for name, (start, end) in bench.WINDOWS.items():
        inside = (time >= start - 50e-6) & (time <= end)
        vout[inside] = levels[name] + 1e-4 * np.sin(2 * np.pi * time[inside] / 10e-6)
    return time, vout, levels


def test_readings_from_a_waveform():
    time, vout, levels = staircase()
    found = trim.readings({"time": time, "v(vout)": vout}, bench.WINDOWS)
    for name in trim.POINTS:
        assert found[name] == pytest.approx(levels[name], abs=2e-6)


def test_readings_need_the_column_and_the_whole_run():
    time, vout, _ = staircase()
    with pytest.raises(MeasureError):
        trim.readings({"time": time, "v(out)": vout}, bench.WINDOWS)
    time, vout, _ = staircase(stop=bench.TIMES["t_stop"] - 50e-6)
    with pytest.raises(MeasureError):
        trim.readings({"time": time, "v(vout)": vout}, bench.WINDOWS)
    partial = {name: bench.WINDOWS[name] for name in trim.POINTS[:3]}
    with pytest.raises(MeasureError):
        trim.readings({"time": time, "v(vout)": vout}, partial)


# Decks and the bench command

def places(tmp_path):
    return {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "dir": tmp_path}


def test_decks_differ_only_in_the_code_levels(tmp_path):
    untrimmed = bench.deck(0b1000, places(tmp_path)).splitlines()
    trimmed = bench.deck(0b0111, places(tmp_path)).splitlines()
    assert len(untrimmed) == len(trimmed)
    changed = [(old, new) for old, new in zip(untrimmed, trimmed) if old != new]
    assert [old.split()[0] for old, _ in changed] == ["vtrim3", "vtrim2", "vtrim1", "vtrim0"]
    assert [old.endswith("{vddc})") for old, _ in changed] == [True, False, False, False]
    assert [new.endswith("{vddc})") for _, new in changed] == [False, True, True, True]
    assert "$" not in "\n".join(trimmed)


def test_deck_instance_takes_the_code(tmp_path):
    text = bench.deck(0b1011, places(tmp_path))
    assert "vddc trim3 trim2 trim1 trim0 ldo_core" in text
    assert f'.include "{tmp_path / "header.spice"}"' in text
    assert ".param t_stop=0.0011" in text


def test_bench_without_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1


def fake_ngspice(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    run = tmp_path / "run"
    run.mkdir()
    for name, path in (("HEADER", "header.spice"), ("NETLIST", "cells.spice"), ("DIR", "")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(run / path))
    return run


def test_bench_fails_on_a_simulator_error(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Error: timestep too small'\n")
    assert bench.main([]) == 1


def test_bench_fails_on_a_missing_table(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'done'\n")
    assert bench.main([]) == 1


def test_bench_fails_on_a_run_cut_short(tmp_path, monkeypatch):
    run = fake_ngspice(tmp_path, monkeypatch, "cp short.table points.data\n")
    time, vout, _ = staircase(stop=bench.TIMES["t_stop"] - 50e-6)
    write_table(run / "short.table", time, vout)
    assert bench.main([]) == 1


def test_bench_prints_its_figures(tmp_path, monkeypatch, capsys):
    run = fake_ngspice(tmp_path, monkeypatch, "cp whole.table points.data\n")
    time, vout, _ = staircase()
    write_table(run / "whole.table", time, vout)
    assert bench.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"code", "error_before_mv", "error_after_mv", "vout_min_v", "vout_max_v", "spread_mv"}

    # Middle of 1.1920 V is 8 mV low, rounding to two steps up
    assert printed["code"] == "10"
    assert float(printed["error_before_mv"]) == pytest.approx(-8.0, abs=0.01)
    assert float(printed["spread_mv"]) == pytest.approx(10.0, abs=0.01)
