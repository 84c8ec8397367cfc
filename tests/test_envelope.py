import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "envelope.py"

spec = importlib.util.spec_from_file_location("envelope", SCRIPT)
envelope = importlib.util.module_from_spec(spec)
spec.loader.exec_module(envelope)


def growing(path, tau, frequency=3.4e9, start_amp=1e-4, stop=12e-9):
    time = np.linspace(0.0, stop, int(stop * frequency * 80))
    signal = start_amp * np.exp(time / tau) * np.sin(2 * np.pi * frequency * time)
    signal = np.clip(signal, -0.5, 0.5)
    with open(path, "w") as handle:
        handle.write("time v(xdut.ip) v(xdut.in)\n")
        for t, value in zip(time, signal):
            handle.write(f"{t:.9e} {0.9 + value / 2:.9e} {0.9 - value / 2:.9e}\n")
    return path


def run(path, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), "--ip", "v(xdut.ip)", "--in", "v(xdut.in)", *extra],
                          capture_output=True, text=True)


def figure(result):
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "envelope_tau_ns"
    return float(value)


@pytest.mark.parametrize("tau", [0.6e-9, 1.2e-9])
def test_known_time_constant(tmp_path, tau):
    result = run(growing(tmp_path / "grow.dat", tau))
    assert figure(result) == pytest.approx(tau * 1e9, rel=0.02)


def test_limited_part_left_out(tmp_path):
    # The clipped tail above the upper level must not flatten the fit.
    result = run(growing(tmp_path / "grow.dat", 1e-9, stop=20e-9))
    assert figure(result) == pytest.approx(1.0, rel=0.02)


def test_decaying_signal_fails(tmp_path):
    path = growing(tmp_path / "decay.dat", -1e-9, start_amp=0.06)
    result = run(path)
    assert result.returncode == 1
    assert "does not grow" in result.stderr or "fewer than" in result.stderr


def test_too_few_peaks(tmp_path):
    result = run(growing(tmp_path / "grow.dat", 1e-9), "--start", "11n")
    assert result.returncode == 1
    assert "fewer than" in result.stderr


def test_missing_file(tmp_path):
    result = run(tmp_path / "none.dat")
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_garbled_file(tmp_path):
    path = growing(tmp_path / "grow.dat", 1e-9)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run(path)
    assert result.returncode == 1
