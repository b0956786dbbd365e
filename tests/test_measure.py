"""Tests of the bench measurements on signals with known answers."""

import shutil
import subprocess

import numpy as np
import pytest

from measure import loop, post, waves
from measure.waves import MeasureError


def write_table(path, columns):
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    rows = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in np.array(data).T]
    path.write_text("\n".join(rows) + "\n")


# Crossings and windows

def test_crossing_of_a_ramp():
    time = np.linspace(0, 1, 11)
    assert waves.crossing(time, time, 0.45) == pytest.approx(0.45)
    assert waves.crossing(time, 1 - time, 0.25, rising=False) == pytest.approx(0.75)


def test_crossing_counts_edges_in_order():
    time = np.linspace(0, 4, 4001)
    square = (np.floor(time) % 2 == 1).astype(float)
    assert waves.crossing(time, square, 0.5, True, 1) == pytest.approx(1.0, abs=2e-3)
    assert waves.crossing(time, square, 0.5, True, 2) == pytest.approx(3.0, abs=2e-3)
    assert waves.crossing(time, square, 0.5, False, 1) == pytest.approx(2.0, abs=2e-3)
    with pytest.raises(MeasureError):
        waves.crossing(time, square, 0.5, True, 3)


def test_mean_and_extremes():
    time = np.linspace(0, 2, 201)
    assert waves.mean(time, 2 * time, 0, 1) == pytest.approx(1.0)
    assert waves.extreme(time, time, 0.5, 1.5) == pytest.approx(1.5)
    assert waves.extreme(time, time, 0.5, 1.5, highest=False) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        waves.mean(time, time, 1.5, 2.5)


# Tables

def test_table_pairs_complex_columns(tmp_path):
    write_table(tmp_path / "t.data", {"frequency": [1.0, 2.0], "v(a)": [1 + 2j, 3 - 4j], "v(b)": [5.0, 6.0]})
    table = waves.read_table(tmp_path / "t.data")
    assert table["v(a)"][1] == 3 - 4j
    assert table["v(b)"][0] == 5.0


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        waves.read_table(tmp_path / "absent.data")
    (tmp_path / "bad.data").write_text("time v(a)\n0 1\n1e-6 nope\n2e-6 3\n")
    with pytest.raises(MeasureError):
        waves.read_table(tmp_path / "bad.data")
    (tmp_path / "short.data").write_text("time v(a)\n0 1 2\n1 2 3\n2 3 4\n")
    with pytest.raises(MeasureError):
        waves.read_table(tmp_path / "short.data")


def test_table_keeps_the_last_of_repeated_times(tmp_path):
    print("three points printed at one time, then a time that falls back")
    (tmp_path / "t.data").write_text("time v(a)\n0 1\n1e-6 2\n1e-6 3\n1e-6 4\n2e-6 5\n")
    table = waves.read_table(tmp_path / "t.data")
    assert list(table["time"]) == [0, 1e-6, 2e-6]
    assert list(table["v(a)"]) == [1, 4, 5]
    (tmp_path / "back.data").write_text("time v(a)\n0 1\n2e-6 2\n1e-6 3\n")
    with pytest.raises(MeasureError, match="does not rise"):
        waves.read_table(tmp_path / "back.data")
    (tmp_path / "flat.data").write_text("time v(a)\n1e-6 1\n1e-6 2\n1e-6 3\n")
    with pytest.raises(MeasureError, match="distinct"):
        waves.read_table(tmp_path / "flat.data")


# Loop gain and phase margin

def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def expected_margin(gain, first, second):
    frequency = np.logspace(-2, 9, 2_000_001)
    unity = frequency[np.argmin(np.abs(np.abs(two_pole(frequency, gain, first, second)) - 1))]
    return 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second)), unity


@pytest.mark.parametrize("gain, first, second", [(1000, 10.0, 1e5), (1000, 10.0, 2e4), (300, 1.0, 1e3)])
def test_phase_margin_of_two_pole_loops(gain, first, second):
    frequency = np.logspace(-2, 8, 201)
    margin, unity = loop.phase_margin(frequency, two_pole(frequency, gain, first, second))
    want_margin, want_unity = expected_margin(gain, first, second)
    assert margin == pytest.approx(want_margin, abs=0.5)
    assert unity == pytest.approx(want_unity, rel=0.02)


def test_double_injection_reduces_to_voltage_gain_when_the_forward_side_draws_nothing():
    frequency = np.logspace(0, 6, 61)
    gain = two_pole(frequency, 500, 10.0, 1e5)
    forward = np.ones_like(gain)
    measured = loop.loop_gain(-gain * forward, forward, -np.full_like(gain, 1e-15))
    assert np.allclose(measured, gain, rtol=1e-6)


def test_margin_refuses_loops_it_cannot_judge():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError):
        loop.phase_margin(frequency, np.full(61, 0.5 + 0j))
    with pytest.raises(MeasureError):
        loop.phase_margin(frequency, -two_pole(frequency, 1000, 10.0, 1e5))
    with pytest.raises(MeasureError):
        loop.phase_margin(frequency, np.full(61, np.nan + 0j))


def test_double_injection_in_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed, so the double-injection case cannot run"
    deck = (tmp_path / "loop.sp")
    deck.write_text((__import__("pathlib").Path(__file__).parent / "cases" / "tian_known_loop.sp").read_text())
    subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, check=True, capture_output=True)
    # Amplifier gain 100, then 200, into 5 kohm of a 16 kohm path: T = 31.25, then 62.5
    for run, want in ((1, 31.25), (2, 62.5)):
        voltages = waves.read_table(tmp_path / f"loop{run}-v.data")
        currents = waves.read_table(tmp_path / f"loop{run}-i.data")
        gain = loop.loop_gain(voltages["v(fbx)"], voltages["v(fby)"], currents["vz#branch"])
        assert gain[0].real == pytest.approx(want, rel=1e-3)


def write_loop_run(folder, run, frequency, gain):
    write_table(folder / f"loop{run}-v.data", {"frequency": frequency, "v(fbx)": -gain, "v(fby)": np.ones_like(gain)})
    write_table(folder / f"loop{run}-i.data", {"frequency": frequency, "vz#branch": -np.full_like(gain, 1e-15)})


def test_loop_figures_read_every_load(tmp_path):
    frequency = np.logspace(-2, 8, 201)
    for load, second in ((1, 1e5), (2, 2e4), (10, 3e5)):
        write_loop_run(tmp_path, load, frequency, two_pole(frequency, 1000, 10.0, second))
    margins = [value for name, value in post.loop_figures(tmp_path) if name == "pm_deg"]
    assert margins == [pytest.approx(expected_margin(1000, 10.0, second)[0], abs=0.5) for second in (1e5, 2e4, 3e5)]


def test_loop_figures_fail_without_tables(tmp_path):
    with pytest.raises(MeasureError):
        post.loop_figures(tmp_path)


def test_loop_figures_fail_without_the_current_run(tmp_path):
    frequency = np.logspace(-2, 8, 201)
    write_loop_run(tmp_path, 1, frequency, two_pole(frequency, 1000, 10.0, 1e5))
    (tmp_path / "loop1-i.data").unlink()
    with pytest.raises(MeasureError):
        post.loop_figures(tmp_path)


def test_loop_figures_fail_when_the_two_runs_differ_in_frequency(tmp_path):
    frequency = np.logspace(-2, 8, 201)
    write_loop_run(tmp_path, 1, frequency, two_pole(frequency, 1000, 10.0, 1e5))
    write_table(tmp_path / "loop1-i.data", {"frequency": frequency * 2, "vz#branch": -np.full(201, 1e-15 + 0j)})
    with pytest.raises(MeasureError):
        post.loop_figures(tmp_path)


@pytest.mark.parametrize("negative", [1, 2])
def test_a_loop_negative_at_dc_has_no_margin(tmp_path, negative):
    frequency = np.logspace(-2, 8, 201)
    for run in (1, 2):
        gain = two_pole(frequency, 1000, 10.0, 1e5)
        write_loop_run(tmp_path, run, frequency, -gain if run == negative else gain)
    margins = [value for name, value in post.loop_figures(tmp_path) if name == "pm_deg"]
    healthy = pytest.approx(expected_margin(1000, 10.0, 1e5)[0], abs=0.5)
    assert margins == ([0.0, healthy] if negative == 1 else [healthy, 0.0])


def test_a_loop_below_unity_still_fails(tmp_path):
    frequency = np.logspace(-2, 8, 201)
    write_loop_run(tmp_path, 1, frequency, np.full(201, 0.5 + 0j))
    with pytest.raises(MeasureError, match="below unity"):
        post.loop_figures(tmp_path)


# Wake-up figures

def wake_table(path, wakes, peak=1.25):
    time = np.linspace(0, 400e-6, 40001)
    enable, pgood = np.zeros_like(time), np.zeros_like(time)
    for start, stop, delay in wakes:
        enable[(time >= start) & (time < stop)] = 1.2
        pgood[(time >= start + delay) & (time < stop)] = 1.2
    vout = np.where(time > 60e-6, 1.2, 0.0)
    vout[np.argmin(np.abs(time - 100e-6))] = peak
    amplifier = np.where((time > 30e-6) & (time < 65e-6), 3.0, 0.5)
    write_table(path / "wake.data", {"time": time, "v(en)": enable, "v(pgood)": pgood, "v(vout)": vout,
                                     "ea_out": amplifier, "v(vddc)": np.full_like(time, 1.2)})


@pytest.mark.parametrize("delays", [(50e-6, 80e-6), (80e-6, 50e-6)])
def test_wake_time_is_the_worst_wake(tmp_path, delays):
    wake_table(tmp_path, [(20e-6, 150e-6, delays[0]), (180e-6, 400e-6, delays[1])])
    figures = dict(post.wake_figures(tmp_path))
    assert figures["t_wake_us"] == pytest.approx(80, abs=0.05)
    assert figures["vout_peak_v"] == pytest.approx(1.25)
    assert figures["ea_leave_us"] == pytest.approx(5, abs=0.05)


def test_rail_leave_ignores_a_dip_before_the_ramp(tmp_path):
    time = np.linspace(0, 200e-6, 20001)
    vout = np.where(time > 60e-6, 1.2, 0.0)
    amplifier = np.full_like(time, 0.5)
    amplifier[(time > 24e-6) & (time < 25e-6)] = 3.0
    amplifier[(time >= 25e-6) & (time < 30e-6)] = 1.5
    amplifier[(time >= 30e-6) & (time < 65e-6)] = 3.0
    assert 1e6 * post._rail_leave(time, vout, amplifier, 20e-6) == pytest.approx(5, abs=0.05)

    # A rail left early, and one held past the threshold, in both orders
    amplifier[(time >= 50e-6) & (time < 65e-6)] = 0.5
    assert 1e6 * post._rail_leave(time, vout, amplifier, 20e-6) == pytest.approx(-10, abs=0.05)
    amplifier[(time >= 30e-6) & (time < 80e-6)] = 3.0
    assert 1e6 * post._rail_leave(time, vout, amplifier, 20e-6) == pytest.approx(20, abs=0.05)


def test_wake_fails_when_pgood_never_rises_or_starts_high(tmp_path):
    wake_table(tmp_path, [(20e-6, 150e-6, 500e-6)])
    with pytest.raises(MeasureError):
        post.wake_figures(tmp_path)
    wake_table(tmp_path, [(20e-6, 150e-6, 0.0)])
    with pytest.raises(MeasureError):
        post.wake_figures(tmp_path)


# Load step figures

def test_step_undershoot_drift_and_pgood(tmp_path):
    time = np.linspace(0, 300e-6, 30001)
    load = (time > 200e-6).astype(float)
    vout = 1.2 + 0.00005 * (time < 150e-6) - 0.04 * np.exp(-np.maximum(time - 200e-6, 0) / 5e-6) * load
    pgood = np.where((time > 210e-6) & (time < 211e-6), 1.0, 1.2)
    write_table(tmp_path / "step.data", {"time": time, "v(vout)": vout, "v(pg_gated)": pgood, "v(load_ctl)": load,
                                         "v(vddc)": np.full_like(time, 1.2)})
    figures = dict(post.step_figures(tmp_path))
    assert figures["undershoot_mv"] == pytest.approx(40, abs=0.5)
    assert figures["drift_mv"] == pytest.approx(0.05, abs=0.001)
    assert figures["pgood_min_ratio"] == pytest.approx(1.0 / 1.2)


def test_post_reports_a_missing_table(tmp_path, capsys):
    assert post.main(["step", str(tmp_path)]) == 1
    assert "no such table" in capsys.readouterr().err


# Power good under faults

def fault_table(path, bench="vindip", cross=250e-6, fall=253e-6, bumps=(), recover=None, vddc=1.2):
    time = np.linspace(0, 400e-6, 40001)
    rate = 10e3
    start = cross - 0.12 / rate
    vout = np.interp(time, [0, 20e-6, 60e-6, start, start + 1.2 / rate], [0, 0, 1.2, 1.2, 0])
    if recover is not None:
        vout = np.where(time > recover, np.interp(time, [recover, recover + 20e-6], [1.07, 1.2]), vout)
    pgood = np.interp(time, [0, 100e-6, 100.01e-6, fall, fall + 10e-9], [0, 0, vddc, vddc, 0])
    for begin, end, level in bumps:
        pgood = np.where((time >= begin) & (time < end), level * vddc, pgood)
    write_table(path / f"{bench}.data", {"time": time, "v(vout)": vout, "v(pgood)": pgood,
                                         "v(vddc)": np.full_like(time, vddc)})


def test_fault_delay_and_highest_pgood(tmp_path):
    fault_table(tmp_path, bumps=[(300e-6, 310e-6, 0.3)])
    figures = dict(post.fault_figures(tmp_path, "vindip"))
    assert figures["pg_delay_us"] == pytest.approx(3.009, abs=0.002)
    assert figures["pg_after_ratio"] == pytest.approx(0.3)


def test_fault_delay_is_negative_when_pgood_falls_first(tmp_path):
    fault_table(tmp_path, bench="overload", fall=230e-6)
    figures = dict(post.fault_figures(tmp_path, "overload"))
    assert figures["pg_delay_us"] == pytest.approx(-19.991, abs=0.002)
    assert figures["pg_after_ratio"] == pytest.approx(0.0, abs=1e-9)


def test_fault_delay_ignores_a_fall_that_recovered_before_the_crossing(tmp_path):
    fault_table(tmp_path, fall=254e-6, bumps=[(150e-6, 160e-6, 0.0)])
    assert dict(post.fault_figures(tmp_path, "vindip"))["pg_delay_us"] == pytest.approx(4.009, abs=0.002)


@pytest.mark.parametrize("levels", [(0.2, 0.5), (0.5, 0.2)])
def test_fault_takes_the_highest_pgood_in_either_order(tmp_path, levels):
    fault_table(tmp_path, bumps=[(280e-6, 290e-6, levels[0]), (320e-6, 330e-6, levels[1])])
    assert dict(post.fault_figures(tmp_path, "vindip"))["pg_after_ratio"] == pytest.approx(0.5)


def test_fault_ignores_pgood_once_vout_recovers(tmp_path):
    fault_table(tmp_path, bumps=[(280e-6, 290e-6, 0.2), (360e-6, 400e-6, 1.0)], recover=340e-6)
    assert dict(post.fault_figures(tmp_path, "vindip"))["pg_after_ratio"] == pytest.approx(0.2)


def test_fault_skips_the_tail_of_the_falling_edge(tmp_path):
    fault_table(tmp_path)
    table = waves.read_table(tmp_path / "vindip.data")
    slow = np.interp(table["time"], [253e-6, 253.5e-6], [1.2, 0.0])
    write_table(tmp_path / "vindip.data", {**table, "v(pgood)": np.where(table["time"] >= 253e-6, slow, table["v(pgood)"])})
    figures = dict(post.fault_figures(tmp_path, "vindip"))
    assert figures["pg_delay_us"] == pytest.approx(3.45, abs=0.002)
    assert figures["pg_after_ratio"] == pytest.approx(0.0, abs=1e-9)


def test_fault_ignores_noise_on_vout_at_the_crossing(tmp_path):
    fault_table(tmp_path, fall=253e-6, bumps=[(300e-6, 310e-6, 0.4)])
    table = waves.read_table(tmp_path / "vindip.data")
    vout = table["v(vout)"] + 0.002 * np.sin(2 * np.pi * table["time"] / 0.2e-6)
    write_table(tmp_path / "vindip.data", {**table, "v(vout)": vout})
    assert dict(post.fault_figures(tmp_path, "vindip"))["pg_after_ratio"] == pytest.approx(0.4)


def test_fault_reads_the_ratio_against_vddc(tmp_path):
    fault_table(tmp_path, bumps=[(300e-6, 310e-6, 0.3)], vddc=1.08)
    assert dict(post.fault_figures(tmp_path, "vindip"))["pg_after_ratio"] == pytest.approx(0.3)


def test_fault_fails_when_nothing_can_be_measured(tmp_path):
    fault_table(tmp_path, cross=450e-6, fall=460e-6)
    with pytest.raises(MeasureError, match="VOUT never fell"):
        post.fault_figures(tmp_path, "vindip")
    fault_table(tmp_path, fall=500e-6)
    with pytest.raises(MeasureError, match="PGOOD never fell"):
        post.fault_figures(tmp_path, "vindip")
    fault_table(tmp_path, fall=500e-6, bumps=[(0, 1, 0.5)])
    with pytest.raises(MeasureError, match="PGOOD never rose"):
        post.fault_figures(tmp_path, "vindip")
    fault_table(tmp_path, fall=300e-6, recover=299e-6)
    with pytest.raises(MeasureError, match="never below"):
        post.fault_figures(tmp_path, "vindip")


def test_post_prints_fault_figures_and_reports_bad_tables(tmp_path, capsys):
    fault_table(tmp_path, bench="overload")
    assert post.main(["overload", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "pg_delay_us = 3.009" in printed and "pg_after_ratio = 0" in printed
    assert post.main(["vindip", str(tmp_path)]) == 1
    assert "no such table" in capsys.readouterr().err
    (tmp_path / "vindip.data").write_text("time v(vout) v(vddc)\n0 1.2 1.2\n1e-6 1.2 1.2\n2e-6 1.0 1.2\n")
    assert post.main(["vindip", str(tmp_path)]) == 1
    assert "no column 'v(pgood)'" in capsys.readouterr().err


# Power-good edges

def test_logic_edges_count_full_swings_only():
    supply = np.full(9, 1.2)
    clean = np.array([0, 0, 1.2, 1.2, 1.2, 0, 0, 0, 0])
    assert waves.logic_edges(clean, supply) == 2
    chatter = np.array([0, 1.2, 0, 1.2, 0, 1.2, 0, 1.2, 0])
    assert waves.logic_edges(chatter, supply) == 8
    glitch = np.array([0, 0, 0.6, 0, 1.2, 1.2, 0.6, 1.2, 1.2])
    assert waves.logic_edges(glitch, supply) == 1


def test_logic_edges_follow_the_supply():
    supply = np.array([1.0, 1.0, 1.2, 1.2, 1.1, 1.1])
    assert waves.logic_edges(np.array([0.0, 0.2, 1.0, 1.1, 0.5, 0.1]), supply) == 2


def test_logic_edges_refuse_bad_input():
    with pytest.raises(MeasureError):
        waves.logic_edges(np.array([0.0]), np.array([1.2]))
    with pytest.raises(MeasureError):
        waves.logic_edges(np.array([0.0, np.nan]), np.array([1.2, 1.2]))
    with pytest.raises(MeasureError):
        waves.logic_edges(np.array([0.0, 1.0]), np.array([0.0, 0.0]))


def test_pgcomp_figures_read_the_table(tmp_path):
    time = np.linspace(0, 1e-3, 101)
    vout = np.full_like(time, 1.2)
    write_table(tmp_path / "pgcomp.data", {"time": time, "v(vout)": vout, "v(pg_raw)": np.where(time > 5e-4, 1.2, 0.0)})
    assert dict(post.pgcomp_figures(tmp_path)) == {"pg_edges": 1}
    (tmp_path / "pgcomp.data").write_text("time v(vout)\n0 1.2\n1 1.2\n")
    assert post.main(["pgcomp", str(tmp_path)]) == 1
    (tmp_path / "pgcomp.data").unlink()
    assert post.main(["pgcomp", str(tmp_path)]) == 1


# Power-up order figures

def powerup_table(path, delays=(80e-6, 120e-6), dips=("en_bias_p", "en_loop_p"), stuck=False, vddc_lost=400e-6):
    time = np.linspace(0, 1000e-6, 100001)
    vddc = np.interp(time, [0, 100e-6, 105e-6, vddc_lost, vddc_lost + 1e-6, 800e-6, 805e-6],
                     [0, 0, 1.2, 1.2, 0, 0, 1.2])
    vin = np.interp(time, [0, 20e-6, 700e-6, 720e-6, 850e-6, 870e-6], [0, 3.3, 3.3, 0, 0, 3.3])
    unit = (((time >= 110e-6) & (time < vddc_lost)) | (time >= 810e-6)).astype(float)
    enable = vddc * unit
    pgood = np.zeros_like(time)
    pgood[(time >= 110e-6 + delays[0]) & (time < vddc_lost)] = 1.2
    pgood[time >= 810e-6 + delays[1]] = 1.2

    # VOUT: regulates, falls at 10 V/ms once VDDC is lost, two bumps after it
    vout = np.interp(time, [0, 150e-6, 155e-6, 205e-6, 206e-6, vddc_lost, vddc_lost + 120e-6],
                     [0, 0, 1.15, 1.15, 1.2, 1.2, 0])
    if stuck:
        vout = np.where(time > vddc_lost, np.maximum(vout, 0.2), vout)
    vout += 0.07 * (np.abs(time - 560e-6) < 1e-6) + 0.03 * (np.abs(time - 650e-6) < 1e-6)
    late = time > 850e-6
    vout[late] = np.interp(time[late], [850e-6, 900e-6, 945e-6, 946e-6], [0, 1.15, 1.15, 1.19])

    # PMOS-side enables: 2 V below VIN when off, at VIN when on
    gaps = {name: np.full_like(time, 2.0) for name in dips}

    # Gate drive dips on the VIN ramp, twice at full VIN, and up to the detection time after VDDC is lost
    gaps[dips[0]][np.abs(time - 4e-6) < 0.5e-6] = 0.1
    gaps[dips[1]][np.abs(time - 70e-6) < 0.5e-6] = 1.5
    gaps[dips[0]][np.abs(time - 470e-6) < 0.5e-6] = 1.2
    gaps[dips[1]][(time > vddc_lost) & (time < vddc_lost + 40e-6)] = 0.0
    gaps["en_loop_p"] = np.where(vddc > 0.6, 0.0, gaps["en_loop_p"])
    enables = {name: np.maximum(vin - gap, 0.0) for name, gap in gaps.items()}

    # VIN current: high while settling, then the leakage of each span
    current = np.where(time < 60e-6, 1e-6, 50e-9)
    current = np.where(time > vddc_lost, np.where(time < 650e-6, 1e-6, 30e-9), current)
    write_table(path / "powerup.data", {"time": time, "v(en)": enable, "v(pgood)": pgood, "v(vout)": vout,
                                        "v(vddc)": vddc, "v(vin)": vin, "i(vin)": -current,
                                        "en_bias_p": enables["en_bias_p"], "en_loop_p": enables["en_loop_p"]})


def figure_lists(figures):
    lists = {}
    for name, value in figures:
        lists.setdefault(name, []).append(value)
    return lists


@pytest.mark.parametrize("delays", [(80e-6, 120e-6), (120e-6, 80e-6)])
def test_powerup_figures_of_a_known_run(tmp_path, delays):
    powerup_table(tmp_path, delays)
    figures = figure_lists(post.powerup_figures(tmp_path))
    assert figures["en_p_gap_v"] == pytest.approx([1.5, 1.2])
    assert figures["vout_off_v"] == pytest.approx([0.0, 0.03])
    assert figures["ivin_off_ua"] == pytest.approx([0.05, 0.03], rel=1e-3)
    assert figures["t_en_to_pgood_us"] == pytest.approx([1e6 * delay for delay in delays], abs=0.05)
    assert figures["vout_v"][0] == pytest.approx(1.2, abs=1e-3)


def test_powerup_enables_count_after_the_detection_time(tmp_path):
    powerup_table(tmp_path)
    figures = figure_lists(post.powerup_figures(tmp_path, detect=30e-6))
    assert figures["en_p_gap_v"] == pytest.approx([1.5, 0.0])


def test_powerup_reads_vout_after_pgood(tmp_path):
    powerup_table(tmp_path, (40e-6, 116e-6))
    figures = figure_lists(post.powerup_figures(tmp_path))
    assert figures["vout_v"] == pytest.approx([1.15, 1.19], abs=1e-3)


@pytest.mark.parametrize("dips", [("en_bias_p", "en_loop_p"), ("en_loop_p", "en_bias_p")])
def test_powerup_takes_the_higher_enable_in_either_order(tmp_path, dips):
    powerup_table(tmp_path, dips=dips)
    figures = figure_lists(post.powerup_figures(tmp_path))
    assert figures["en_p_gap_v"] == pytest.approx([1.5, 1.2])


def test_powerup_fails_when_nothing_can_be_judged(tmp_path):
    powerup_table(tmp_path, stuck=True)
    with pytest.raises(MeasureError, match="never fell"):
        post.powerup_figures(tmp_path)
    powerup_table(tmp_path, delays=(180e-6, 80e-6), vddc_lost=300e-6)
    with pytest.raises(MeasureError, match="before VOUT could be read"):
        post.powerup_figures(tmp_path)
    write_table(tmp_path / "powerup.data", {"time": [0.0, 1.0, 2.0], "v(vddc)": [1.2, 1.2, 1.2]})
    assert post.main(["powerup", str(tmp_path)]) == 1


# Trim sweep

def sweep_table(levels, t_first=400e-6, t_code=40e-6, vddc=1.2, points=200):
    """Time, VOUT, the four code bits and VDDC of a sweep that holds each code for t_code, counting up."""
    time = [0.0]
    vout = [levels[0]]
    codes = [0]
    for code, level in enumerate(levels):
        start = t_first + code * t_code if code else 0.0
        stop = t_first + (code + 1) * t_code
        for t in np.linspace(start, stop, points)[1:]:
            time.append(t)
            vout.append(level)
            codes.append(code)
    codes = np.array(codes)
    bits = [vddc * ((codes >> place) & 1) for place in range(4)]
    return np.array(time), np.array(vout), bits, np.full(len(time), vddc)


LINEAR = [1.2 + (code - 8) * 4.85e-3 for code in range(16)]


def test_trim_sweep_known_line():
    levels = post.code_levels(*sweep_table(LINEAR))
    assert [levels[code] for code in range(16)] == pytest.approx(LINEAR, abs=1e-12)
    figures = dict(post.trim_figures(levels))
    assert figures["step_min_mv"] == pytest.approx(4.85)
    assert figures["step_max_mv"] == pytest.approx(4.85)
    assert figures["range_up_mv"] == pytest.approx(7 * 4.85)
    assert figures["range_down_mv"] == pytest.approx(8 * 4.85)
    assert figures["monotonic"] == 1
    assert figures["vout_middle_v"] == pytest.approx(1.2)


def test_trim_sweep_reads_each_code_not_its_neighbour():
    # A wider step between codes 11 and 12 must land on that step, in either direction
    wide = LINEAR[:12] + [level + 1e-3 for level in LINEAR[12:]]
    figures = dict(post.trim_figures(post.code_levels(*sweep_table(wide))))
    assert figures["step_max_mv"] == pytest.approx(5.85)
    assert figures["step_min_mv"] == pytest.approx(4.85)
    narrow = LINEAR[:3] + [level - 1e-3 for level in LINEAR[3:]]
    figures = dict(post.trim_figures(post.code_levels(*sweep_table(narrow))))
    assert figures["step_min_mv"] == pytest.approx(3.85)
    assert figures["range_up_mv"] == pytest.approx(7 * 4.85)
    assert figures["range_down_mv"] == pytest.approx(8 * 4.85 - 1)


def test_trim_sweep_flags_swapped_bits():
    # Bits 0 and 1 wired to each other's switches: codes 1 and 2 trade places
    swapped = [LINEAR[(code & ~3) | ((code & 1) << 1) | ((code >> 1) & 1)] for code in range(16)]
    figures = dict(post.trim_figures(post.code_levels(*sweep_table(swapped))))
    assert figures["monotonic"] == 0
    assert figures["step_min_mv"] < 0


def test_trim_sweep_takes_the_end_of_each_code():
    time, vout, bits, vddc = sweep_table(LINEAR)
    # Settling after each change: the first half of every code's span reads 5 mV off
    for code in range(1, 16):
        start, stop = 400e-6 + code * 40e-6, 400e-6 + (code + 0.5) * 40e-6
        vout[(time > start) & (time < stop)] += 5e-3
    levels = post.code_levels(time, vout, bits, vddc)
    assert [levels[code] for code in range(16)] == pytest.approx(LINEAR, abs=1e-12)


def test_trim_sweep_fails_on_a_missing_code_or_a_short_one():
    time, vout, bits, vddc = sweep_table(LINEAR)
    cut = time < 400e-6 + 15 * 40e-6
    with pytest.raises(MeasureError, match="code 1111 never appears"):
        post.code_levels(time[cut], vout[cut], [bit[cut] for bit in bits], vddc[cut])
    with pytest.raises(MeasureError, match="under twice"):
        post.code_levels(*sweep_table(LINEAR, t_code=15e-6))
    with pytest.raises(MeasureError):
        post.code_levels(time, vout, bits[:3] + [bits[3][:-1]], vddc)


def test_trim_sweep_figures_from_a_table(tmp_path):
    time, vout, bits, vddc = sweep_table(LINEAR)
    names = ["time", "v(vout)", "v(vddc)"] + [f"v(trim{place})" for place in range(4)]
    rows = np.column_stack([time, vout, vddc] + bits)
    (tmp_path / "trimsweep.data").write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12g}" for x in row) for row in rows))
    figures = dict(post.trimsweep_figures(tmp_path))
    assert figures["step_min_mv"] == pytest.approx(4.85, abs=1e-6)
    assert figures["vout_0000_v"] == pytest.approx(1.2 - 8 * 4.85e-3)
    assert figures["vout_1011_v"] == pytest.approx(1.2 + 3 * 4.85e-3)
    (tmp_path / "trimsweep.data").write_text("time v(vout)\n0 1\n1 garbled\n")
    with pytest.raises(MeasureError):
        post.trimsweep_figures(tmp_path)
