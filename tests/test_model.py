# ------------------------------------------------------------------
# test_model.py : model equations and waveform measurements
# ------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from model import measure                                    # noqa: E402
from model.equations import Drive, Loop, Parameters, step_response  # noqa: E402


# ==================================================================
# Simulator output
# ==================================================================
def test_wrdata_columns_by_name():
    data = measure.read_wrdata(CASES / "wrdata_good.dat", ["time", "iload"])
    assert data["iload"][2] == pytest.approx(4e-4)
    assert data["time"][3] == pytest.approx(3e-9)


@pytest.mark.parametrize("path, names", [
    ("wrdata_missing.dat", ["time"]),
    ("wrdata_garbled.dat", ["time"]),
    ("wrdata_good.dat", ["time", "noise"]),
])
def test_wrdata_bad_input_fails(path, names):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / path, names)


def test_figures_from_log():
    figures = measure.read_figures(CASES / "figures.log", ["vos_v"])
    assert figures["vos_v"] == pytest.approx(-3.363e-5)
    with pytest.raises(measure.MeasureError):
        measure.read_figures(CASES / "figures.log", ["vos_v", "step_done"])
    with pytest.raises(measure.MeasureError):
        measure.read_figures(CASES / "no_such.log", ["vos_v"])


# ==================================================================
# Settling
# ==================================================================
def exponential(tau, rising, t_edge=10e-9, t_end=300e-9):
    time = np.linspace(0, t_end, 30001)
    response = np.where(time < t_edge, 0.0, 1 - np.exp(-(time - t_edge) / tau))
    return time, (1.15 + response) if rising else (2.15 - response)


@pytest.mark.parametrize("rising", [True, False])
def test_settling_of_an_exponential(rising):
    time, v = exponential(4e-9, rising)
    final = 2.15 if rising else 1.15
    settled = measure.settling_time(time, v, final, 1e-3, 10e-9, 300e-9)
    assert settled == pytest.approx(4e-9 * math.log(1000), rel=2e-3)


def test_settling_takes_the_last_exit():
    time, v = exponential(4e-9, True)
    v = v + np.where((time > 100e-9) & (time < 101e-9), 2e-3, 0)
    settled = measure.settling_time(time, v, 2.15, 1e-3, 10e-9, 300e-9)
    assert settled == pytest.approx(91e-9, abs=0.05e-9)


def test_settling_fails_when_never_settled_or_never_stepped():
    time, v = exponential(100e-9, True)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, v, 2.15, 1e-3, 10e-9, 300e-9)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, np.full_like(time, 2.15), 2.15, 1e-3, 10e-9, 300e-9)


# ==================================================================
# Class-AB drive
# ==================================================================
def ramp(sign, peak=1.2e-3):
    time = np.linspace(0, 140e-9, 1401)
    error = sign * np.clip((time - 20e-9) / 100e-9, 0, 1)
    current = sign * np.minimum(0.5e-3 * np.abs(error) + 0.7e-3 * error ** 2, peak)
    return time, error, current


@pytest.mark.parametrize("sign", [1, -1])
def test_drive_characteristic_follows_the_law(sign):
    time, error, current = ramp(sign)
    errors, currents = measure.drive_characteristic(time, error, current, 0, 140e-9, sign)
    assert np.interp(0.5, errors, currents) == pytest.approx(0.5e-3 * 0.5 + 0.7e-3 * 0.25, rel=1e-3)
    assert currents[-1] == pytest.approx(1.2e-3)
    assert np.all(np.diff(errors) > 0) and np.all(np.diff(currents) >= 0)


def test_drive_characteristic_refuses_the_wrong_sign_or_a_short_ramp():
    time, error, current = ramp(1)
    with pytest.raises(measure.MeasureError):
        measure.drive_characteristic(time, error, current, 0, 140e-9, -1)
    with pytest.raises(measure.MeasureError):
        measure.drive_characteristic(time, error, current, 0, 50e-9, 1)


# ==================================================================
# Loop gain poles
# ==================================================================
def two_pole(a0, f1, f2):
    freq = np.logspace(0, 10, 401)
    return freq, a0 / ((1 + 1j * freq / f1) * (1 + 1j * freq / f2))


def test_poles_of_a_two_pole_loop():
    freq, loop = two_pole(15000, 3.5e3, 180e6)
    poles = measure.loop_poles(freq, loop)
    assert poles["a0"] == pytest.approx(15000, rel=1e-6)
    assert poles["f1_hz"] == pytest.approx(3.5e3, rel=5e-3)
    assert poles["f2_hz"] == pytest.approx(180e6, rel=5e-3)
    unity = 15000 * 3.5e3
    assert poles["ugf_hz"] == pytest.approx(unity / math.sqrt(1 + (unity / 180e6) ** 2), rel=0.02)


def test_poles_fail_without_a_crossing_or_rising_frequencies():
    freq, loop = two_pole(0.5, 3.5e3, 180e6)
    with pytest.raises(measure.MeasureError):
        measure.loop_poles(freq, loop)
    freq, loop = two_pole(15000, 3.5e3, 180e6)
    with pytest.raises(measure.MeasureError):
        measure.loop_poles(freq[::-1], loop[::-1])


# ==================================================================
# Noise
# ==================================================================
def test_noise_fit_recovers_floor_and_corner():
    freq = np.logspace(2, 8, 121)
    density = 11e-9 * np.sqrt(1 + 800e3 / freq)
    white, corner = measure.noise_fit(freq, density, 1e3, 10e6)
    assert white == pytest.approx(11e-9, rel=1e-3)
    assert corner == pytest.approx(800e3, rel=1e-3)


def test_noise_fit_refuses_a_bad_density():
    freq = np.logspace(2, 8, 121)
    with pytest.raises(measure.MeasureError):
        measure.noise_fit(freq, -np.ones_like(freq), 1e3, 10e6)


# ==================================================================
# Agreement
# ==================================================================
@pytest.mark.parametrize("model, worst, edge", [
    ({"rise": 10.0, "fall": 30.0}, 50.0, "fall"),
    ({"rise": 30.0, "fall": 20.0}, 50.0, "rise"),
])
def test_error_picks_the_worse_edge(model, worst, edge):
    transistor = {"rise": 20.0, "fall": 20.0}
    assert measure.error_pct(model, transistor) == (pytest.approx(worst), edge)


def test_error_needs_matching_edges():
    with pytest.raises(measure.MeasureError):
        measure.error_pct({"rise": 10.0}, {"rise": 10.0, "fall": 10.0})


# ==================================================================
# Equations
# ==================================================================
def buffer(i_rise=10e-3, i_fall=10e-3, slope=1e-2, p2=50e9, gbw=50e6):
    grid = np.linspace(0, 1, 11)
    return Parameters(rise=Loop(1e6, gbw, p2), fall=Loop(1e6, gbw, p2),
                      drive=Drive(grid, np.minimum(1e-9 + grid * slope, i_rise),
                                  np.minimum(1e-9 + grid * slope, i_fall)),
                      c_load_f=2e-12)


def test_small_step_settles_with_the_loop_time_constant():
    params = buffer(slope=1e-5)
    time, out = step_response(params, 1.65, 1.66, 1e-12, 200e-9, dt=5e-12)
    settled = measure.settling_time(time, out, params.final_value(1.66, True), 1e-4, 0, 200e-9)
    tau = 1 / (2 * math.pi * 50e6)
    assert settled == pytest.approx(tau * math.log(100), rel=0.02)


@pytest.mark.parametrize("i_rise, i_fall", [(100e-6, 300e-6), (300e-6, 100e-6)])
def test_large_steps_slew_at_their_own_peak_current(i_rise, i_fall):
    params = buffer(i_rise, i_fall)
    time, out = step_response(params, [1.15, 2.15], [2.15, 1.15], 1e-12, 60e-9, dt=5e-12)
    for column, current in ((0, i_rise), (1, -i_fall)):
        mid = (time > 2e-9) & (time < 4e-9)
        slope = np.polyfit(time[mid], out[mid, column], 1)[0]
        assert slope == pytest.approx(current / 2e-12, rel=0.02)


def test_bad_parameters_are_refused():
    params = buffer()
    params.rise.gbw_hz = -1
    with pytest.raises(ValueError):
        step_response(params, 1.15, 2.15, 1e-9, 10e-9)


# ==================================================================
# Bench
# ==================================================================
def test_bench_fails_and_prints_nothing_when_ngspice_fails(tmp_path):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\nexit 1\n")
    (fake / "ngspice").chmod(0o755)
    kit = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("")
    env = dict(os.environ, PATH=f"{fake}:{os.environ['PATH']}", PDK_ROOT=str(tmp_path / "kit"),
               SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_bench_fails_without_its_environment():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "=" not in result.stdout
