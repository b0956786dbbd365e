"""Tests of the core model's parameter extraction and of the compiled model."""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import model, waves
from measure.waves import MeasureError
from model import bench

ROOT = Path(__file__).resolve().parent.parent


def write_table(path, columns):
    rows = [" ".join(columns)] + [" ".join(f"{value:.12e}" for value in row) for row in np.array(list(columns.values())).T]
    path.write_text("\n".join(rows) + "\n")


# Regulation and ground current

def regulation_table(vout_heavy=1.196, share=0.016):
    time = np.linspace(0, 330e-6, 3301)
    heavy = time >= 251e-6
    current_out = np.where(heavy, 1e-3, 1e-6)
    vout = np.where(heavy, vout_heavy, 1.2)
    return {"time": time, "v(vout)": vout, "iout": current_out, "iin": current_out + 2.5e-6 + share * current_out}


def test_regulation_known_answer():
    found = model.regulation(regulation_table(), 250e-6, 330e-6, 0.6)
    assert found["gm_dc"] == pytest.approx(999e-6 / 4e-3, rel=1e-3)
    assert found["offset"] == pytest.approx(1e-6 / found["gm_dc"], abs=1e-6)
    assert found["k_gnd"] == pytest.approx(0.016, rel=1e-3)
    assert found["iq"] == pytest.approx(2.5e-6, rel=1e-3)
    assert found["vout_light"] == pytest.approx(1.2)
    assert found["vout_heavy"] == pytest.approx(1.196)


def test_regulation_refuses_a_wrong_sign():
    with pytest.raises(MeasureError):
        model.regulation(regulation_table(vout_heavy=1.204), 250e-6, 330e-6, 0.6)
    with pytest.raises(MeasureError):
        model.regulation(regulation_table(share=-0.01), 250e-6, 330e-6, 0.6)


def test_regulation_needs_its_columns_and_windows():
    table = regulation_table()
    del table["iin"]
    with pytest.raises(MeasureError):
        model.regulation(table, 250e-6, 330e-6, 0.6)
    with pytest.raises(MeasureError):
        model.regulation(regulation_table(), 250e-6, 400e-6, 0.6)


# Current limit and start-up

def limit_table(loop_late=2e-6, settle=1e-6):
    time = np.linspace(0, 110e-6, 11001)
    ramp = np.clip((time - 70e-6) / 30e-6, 0, 1)
    current = np.where(time >= 41e-6 + loop_late, 12e-3 - 1e-3 * ramp, 0.0)
    after = np.clip(time - 25e-6, 0, None)
    reference = np.where(time >= 25e-6, 100e-9 * (1 + 4 * np.exp(-after / settle)), 0.0)
    return {"time": time, "iout": current, "iref": reference}


def test_limit_known_answer():
    found = model.limit(limit_table(), 25e-6, 41e-6, 70e-6, 110e-6)
    assert found["ilim_short"] == pytest.approx(12e-3, rel=1e-3)
    assert found["ilim_slope"] == pytest.approx(-1e-3 / 0.9, rel=1e-3)
    assert found["ilim"] == pytest.approx(12e-3 + 1e-3 / 9, rel=1e-3)
    assert found["t_loop"] == pytest.approx(2e-6, rel=0.02)
    assert found["bias_settling"] == pytest.approx(np.log(40) * 1e-6, rel=0.02)
    assert found["t_bias"] == pytest.approx(np.log(40) / np.log(10) * 1e-6, rel=0.02)


def test_limit_delays_scale():
    slow = model.limit(limit_table(loop_late=4e-6, settle=2e-6), 25e-6, 41e-6, 70e-6, 110e-6)
    assert slow["t_loop"] == pytest.approx(4e-6, rel=0.02)
    assert slow["bias_settling"] == pytest.approx(np.log(40) * 2e-6, rel=0.02)


def test_limit_refuses_missing_current():
    table = limit_table()
    table["iout"] = -table["iout"]
    with pytest.raises(MeasureError):
        model.limit(table, 25e-6, 41e-6, 70e-6, 110e-6)
    table = limit_table()
    del table["iref"]
    with pytest.raises(MeasureError):
        model.limit(table, 25e-6, 41e-6, 70e-6, 110e-6)


# Power good

def power_good_table(rise=1.137, fall=1.08, delay=1e-6):
    points = [(0, 1.0), (100e-6, 1.1), (700e-6, 1.16), (750e-6, 1.12), (1350e-6, 1.06), (1400e-6, 1.06), (1406e-6, 1.2), (1450e-6, 1.2)]
    time = np.linspace(0, 1450e-6, 145001)
    vout = np.interp(time, *zip(*points))
    state, output = False, np.zeros_like(time)
    for index, volts in enumerate(vout):
        state = volts > (fall if state else rise)
        output[index] = state
    fast = time >= 1400e-6
    late = np.interp(time - delay, time, output)
    output = np.where(fast, late, output) * vout
    return {"time": time, "v(vout)": vout, "v(pg_raw)": output}


def test_power_good_known_answer():
    found = model.power_good(power_good_table(), 700e-6, 1350e-6, 1400e-6)
    assert found["v_rise"] == pytest.approx(1.137, abs=2e-4)
    assert found["v_fall"] == pytest.approx(1.08, abs=2e-4)
    assert found["pg_delay"] == pytest.approx(1e-6, rel=0.05)
    assert found["t_pg"] == pytest.approx(1e-6 / np.log(2), rel=0.05)


def test_power_good_refuses_swapped_thresholds():
    table = power_good_table()
    table["v(pg_raw)"] = table["v(vout)"] - table["v(pg_raw)"]
    with pytest.raises(MeasureError):
        model.power_good(table, 700e-6, 1350e-6, 1400e-6)


def test_power_good_needs_an_edge():
    table = power_good_table()
    table["v(pg_raw)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        model.power_good(table, 700e-6, 1350e-6, 1400e-6)


# Wake-up time and agreement

def wake_table(enable=25e-6, good=110e-6):
    time = np.linspace(0, 200e-6, 4001)
    return {"time": time, "v(en)": 1.2 * (time > enable), "v(pgood)": 1.2 * (time > good), "v(vddc)": np.full_like(time, 1.2)}


def test_wake_time_known_answer():
    assert model.wake_time(wake_table()) == pytest.approx(85e-6, abs=0.1e-6)
    assert model.wake_time(wake_table(good=195e-6)) == pytest.approx(170e-6, abs=0.1e-6)


def test_wake_time_refuses_early_or_missing_pgood():
    with pytest.raises(MeasureError):
        model.wake_time(wake_table(good=10e-6))
    with pytest.raises(MeasureError):
        model.wake_time(wake_table(good=300e-6))


def test_error_in_both_orders():
    assert model.error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert model.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert model.error_pct(100.0, 50.0) == pytest.approx(100.0)
    with pytest.raises(MeasureError):
        model.error_pct(100.0, 0.0)


def test_tables_from_files(tmp_path):
    write_table(tmp_path / "wake.data", wake_table())
    assert model.wake_time(waves.read_table(tmp_path / "wake.data")) == pytest.approx(85e-6, abs=0.1e-6)
    (tmp_path / "bad.data").write_text("time v(en) v(pgood) v(vddc)\n0 0 0 1.2\n1e-6 x 0 1.2\n2e-6 1 1 1.2\n")
    with pytest.raises(MeasureError):
        waves.read_table(tmp_path / "bad.data")


# Unity-gain frequency from double injection

def injection_runs(frequency, gain=3200.0, first=10.0, second=1e6):
    """Voltage and current runs on an amplifier of two poles behind 11 kohm, into 10 kohm at fbx and 10 kohm at fby."""
    amplifier = gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    source, lower, return_load = 11e3, 10e3, 10e3
    total = (amplifier + 1) / source + 1 / lower + 1 / return_load
    runs = []
    for voltage, current in ((1.0, 0.0), (0.0, 1.0)):
        fby = (voltage * (1 / source + 1 / lower) + current) / total
        runs.append({"frequency": frequency, "v(fbx)": fby - voltage, "v(fby)": fby, "vz#branch": -fby / return_load})
    voltages = {name: runs[0][name] for name in ("frequency", "v(fbx)", "v(fby)")}
    currents = {name: runs[1][name] for name in ("frequency", "vz#branch")}
    shunt = lower * return_load / (lower + return_load)
    return voltages, currents, amplifier * shunt / (source + shunt)


def expected_unity(frequency, loop_gain):
    fine = np.logspace(np.log10(frequency[0]), np.log10(frequency[-1]), 200001)
    magnitude = np.interp(np.log10(fine), np.log10(frequency), np.abs(loop_gain))
    return fine[np.argmin(np.abs(magnitude - 1))]


def write_ac_table(path, columns):
    names, values = [], []
    for name, column in columns.items():
        if np.iscomplexobj(column):
            names += [name, name]
            values += [column.real, column.imag]
        else:
            names.append(name)
            values.append(column)
    rows = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in np.array(values).T]
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("gain", [3200.0, 32000.0])
def test_unity_gain_known_answer(gain):
    frequency = np.logspace(1, 7, 61)
    exact = np.logspace(1, 7, 60001)
    voltages, currents, _ = injection_runs(frequency, gain)
    _, _, loop_gain = injection_runs(exact, gain)
    found = model.unity_gain(voltages, currents)

    # Unity gain near gain times 10 Hz over 3.2, with the second pole far above it
    assert found["ugf"] == pytest.approx(expected_unity(exact, loop_gain), rel=0.02)
    assert found["ugf"] == pytest.approx(gain * 10 / 3.2, rel=0.05)
    unity = found["ugf"]
    want_margin = 180 - np.degrees(np.arctan(unity / 10) + np.arctan(unity / 1e6))
    assert found["pm"] == pytest.approx(want_margin, abs=1)


def test_unity_gain_refuses_positive_feedback():
    voltages, currents, _ = injection_runs(np.logspace(1, 7, 61), gain=-3200.0)
    with pytest.raises(MeasureError):
        model.unity_gain(voltages, currents)


def test_unity_gain_needs_both_runs_on_one_scale():
    frequency = np.logspace(1, 7, 61)
    voltages, currents, _ = injection_runs(frequency)
    with pytest.raises(MeasureError):
        model.unity_gain(voltages, {"frequency": frequency})
    with pytest.raises(MeasureError):
        model.unity_gain(voltages, {"frequency": frequency * 1.01, "vz#branch": currents["vz#branch"]})
    with pytest.raises(MeasureError):
        model.unity_gain({**voltages, "v(fby)": voltages["v(fby)"].real}, currents)


def test_unity_gain_from_files(tmp_path):
    frequency = np.logspace(1, 7, 61)
    voltages, currents, _ = injection_runs(frequency)
    write_ac_table(tmp_path / "loop-light-v.data", voltages)
    write_ac_table(tmp_path / "loop-light-i.data", currents)
    found = model.unity_gain(waves.read_table(tmp_path / "loop-light-v.data"), waves.read_table(tmp_path / "loop-light-i.data"))
    assert found["ugf"] == pytest.approx(10e3, rel=0.05)

    # Cut the current run short
    lines = (tmp_path / "loop-light-i.data").read_text().splitlines()
    (tmp_path / "loop-light-i.data").write_text("\n".join(lines[:2]) + "\n")
    with pytest.raises(MeasureError):
        model.unity_gain(waves.read_table(tmp_path / "loop-light-v.data"), waves.read_table(tmp_path / "loop-light-i.data"))
    with pytest.raises(MeasureError):
        waves.read_table(tmp_path / "loop-heavy-v.data")


def test_loop_deck_writes_the_tables_the_bench_reads():
    deck = (ROOT / "model" / "loop.sp").read_text()
    for load in bench.LOADS:
        assert f"wrdata loop-{load}-v.data v(fbx) v(fby)" in deck
        assert f"wrdata loop-{load}-i.data vz#branch" in deck


# Bench and compiled model

def test_bench_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


@pytest.mark.parametrize("code", [8, 11, 0])
def test_compiled_model_regulates(tmp_path, code):
    """The compiled model settles to the trimmed ratio times vref less the load over gm_dc, and ramps at its limit."""
    assert bench.OSDI.is_file(), "build/ldo_core.osdi is missing; run make model"
    (tmp_path / "ldo_core.osdi").symlink_to(bench.OSDI)
    bits = [1.2 * ((code >> place) & 1) for place in (3, 2, 1, 0)]
    deck = tmp_path / "core.sp"
    deck.write_text(f"""* core model at 1 mA
.control
pre_osdi ldo_core.osdi
.endc
.model core ldo_core gm_dc=0.2 offset=-2m ilim=10m ilim_slope=0 t_loop=1u t_bias=1u ratio_step=0.01
ncore vin 0 vout vref enb 0 enl 0 0 pg 0 vddc t3 t2 t1 t0 core
vin vin 0 3.3
vddc vddc 0 1.2
vt3 t3 0 {bits[0]}
vt2 t2 0 {bits[1]}
vt1 t1 0 {bits[2]}
vt0 t0 0 {bits[3]}
vref vref 0 0.6
venb enb 0 pwl(0 0 5u 0 5.005u 1.2)
venl enl 0 pwl(0 0 21u 0 21.005u 1.2)
cload vout esr 470n
resr esr 0 0.1
bload vout 0 i=1m*min(1, max(v(vout), 0)/0.05)
cpg pg 0 5f
.tran 50n 200u
.control
set num_threads=1
run
meas tran t_half when v(vout)=0.6 rise=1
meas tran vout_end avg v(vout) from=180u to=200u
meas tran pg_end avg v(pg) from=180u to=200u
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    values = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=" and words[0] in ("t_half", "vout_end", "pg_end"):
            values[words[0]] = float(words[2])
    assert done.returncode == 0, done.stdout[-2000:]
    target = (2.0 + 0.01 * (code - 8)) * 0.6
    assert values["vout_end"] == pytest.approx(target - 2e-3 - 1e-3 / 0.2, abs=0.3e-3)
    assert values["pg_end"] == pytest.approx(values["vout_end"], abs=1e-3)
    ramp = 470e-9 * 0.6 / (10e-3 - 1e-3)
    assert values["t_half"] - 21e-6 == pytest.approx(ramp + 1e-6, rel=0.05)


def test_trim_line_of_a_known_sweep():
    levels = {code: 1.2 + (code - 8) * 4.85e-3 for code in range(16)}
    line = model.trim_line(levels, 0.6)
    assert line["step"] == pytest.approx(4.85e-3)
    assert line["ratio_step"] == pytest.approx(4.85e-3 / 0.6)
    assert line["worst_error"] == pytest.approx(0, abs=1e-12)
    levels[15] += 1e-3
    assert model.trim_line(levels, 0.6)["worst_error"] > 0.5e-3


def test_trim_line_refuses_a_falling_or_short_sweep():
    with pytest.raises(MeasureError, match="falls"):
        model.trim_line({code: 1.2 - code * 4.85e-3 for code in range(16)}, 0.6)
    with pytest.raises(MeasureError):
        model.trim_line({8: 1.2}, 0.6)
    with pytest.raises(MeasureError):
        model.trim_line({0: 1.16, 1: float("nan")}, 0.6)
