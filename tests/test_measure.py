import importlib.util
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure.py"
LIMITS = ROOT / "signoff" / "numqlo.limits.toml"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("measure", SCRIPT)
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)

F0 = 3.96e9
VCM = 0.9
POINTS_PER_PERIOD = 100
TANK = ["--ip", "v(xdut.ip)", "--in", "v(xdut.in)", "--qp", "v(xdut.qp)", "--qn", "v(xdut.qn)"]


# HELPERS

def time_grid(stop, seed=1, frequency=F0):
    # Random steps from 0.3 to 1.7 times the mean keep the grid far from uniform.
    rng = np.random.default_rng(seed)
    mean_step = 1.0 / (frequency * POINTS_PER_PERIOD)
    steps = mean_step * rng.uniform(0.3, 1.7, int(1.2 * stop / mean_step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def write_wrdata(path, time, columns):
    names = ["time"] + list(columns)
    table = np.column_stack([time] + list(columns.values()))
    header = " ".join(f"{name:<20}" for name in names).rstrip()
    np.savetxt(path, table, fmt="% .12e", header=header, comments="")
    return str(path)


def pair(prefix, differential):
    return {f"v(xdut.{prefix}p)": VCM + 0.5 * differential, f"v(xdut.{prefix}n)": VCM - 0.5 * differential}


def quad_file(path, lead_deg=90.0, frequency=F0, i_amp=0.6, q_amp=0.6, q_offset=0.0, stop=12e-9):
    time = time_grid(stop, frequency=frequency)
    angle = 2 * math.pi * frequency * time
    i_signal = i_amp * np.sin(angle)
    q_signal = q_amp * np.sin(angle - math.radians(lead_deg)) + q_offset
    return write_wrdata(path, time, pair("i", i_signal) | pair("q", q_signal))


def figures(argv, capsys):
    assert measure.main(argv) == 0
    out = capsys.readouterr().out
    result = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


def fails(argv, message):
    run = subprocess.run([sys.executable, str(SCRIPT)] + argv, capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert run.stdout == ""
    assert message in run.stderr


# QUADRATURE

@pytest.mark.parametrize("lead_deg, expected", [(93.0, 3.0), (87.0, -3.0), (90.0, 0.0), (-90.0, 180.0)])
def test_phase_error_sign(tmp_path, capsys, lead_deg, expected):
    path = quad_file(tmp_path / "quad.txt", lead_deg=lead_deg)
    result = figures(["quad", path, *TANK, "--t0", "2e-9"], capsys)
    assert abs(measure.wrap_deg(result["phase_error_deg"] - expected)) < 0.01
    assert -180.0 < result["phase_error_deg"] <= 180.0


def test_ngspice_file(capsys):
    # ngspice sine sources with I at 93 degrees and Q at 0, written by wrdata with wr_singlescale and wr_vecnames
    path = str(CASES / "measure_ngspice_quad.txt")
    columns = ["--ip", "v(ip)", "--in", "v(in)", "--qp", "v(qp)", "--qn", "v(qn)"]
    result = figures(["quad", path, *columns, "--t0", "0.5n"], capsys)
    assert result["phase_error_deg"] == pytest.approx(3.0, abs=0.01)
    assert result["freq_ghz"] == pytest.approx(3.96, rel=1e-5)
    assert result["swing_mv"] == pytest.approx(600.0, abs=0.1)


def test_frequency(tmp_path, capsys):
    path = quad_file(tmp_path / "quad.txt", frequency=1.005 * F0)
    result = figures(["quad", path, *TANK], capsys)
    assert result["freq_ghz"] == pytest.approx(1.005 * 3.96, rel=1e-5)
    assert result["freq_error_pct"] == pytest.approx(0.5, abs=1e-3)


def test_swing_is_differential_peak(tmp_path, capsys):
    path = quad_file(tmp_path / "quad.txt", i_amp=0.5, q_amp=0.5)
    result = figures(["quad", path, *TANK], capsys)
    assert result["swing_mv"] == pytest.approx(500.0, abs=0.5)


@pytest.mark.parametrize("i_amp, q_amp", [(0.45, 0.6), (0.6, 0.45)])
def test_swing_takes_smaller_of_i_and_q(tmp_path, capsys, i_amp, q_amp):
    path = quad_file(tmp_path / "quad.txt", i_amp=i_amp, q_amp=q_amp)
    result = figures(["quad", path, *TANK], capsys)
    assert result["swing_mv"] == pytest.approx(450.0, abs=0.5)


def test_rising_and_falling_edges_both_used(tmp_path, capsys):
    # An offset on Q moves its rising and falling crossings by the same angle in opposite directions.
    offset = 0.06
    shift = math.degrees(math.asin(offset / 0.6))
    path = quad_file(tmp_path / "quad.txt", q_offset=offset)
    result = figures(["quad", path, *TANK], capsys)
    assert result["phase_error_deg"] == pytest.approx(0.0, abs=0.02)

    record = measure.read_wrdata(path)
    time = record.time
    i_rising, i_falling = measure.crossings(time, record.differential("v(xdut.ip)", "v(xdut.in)"), 0.0, 0.06)
    q_rising, q_falling = measure.crossings(time, record.differential("v(xdut.qp)", "v(xdut.qn)"), 0.0, 0.06)
    i_rising, i_falling = i_rising[1:-1], i_falling[1:-1]
    period = 1.0 / F0
    rising_only = 360.0 * np.mean(measure.nearest(q_rising, i_rising + period / 4) - i_rising) / period - 90.0
    falling_only = 360.0 * np.mean(measure.nearest(q_falling, i_falling + period / 4) - i_falling) / period - 90.0
    assert rising_only == pytest.approx(-shift, abs=0.05)
    assert falling_only == pytest.approx(shift, abs=0.05)


def test_buffer_columns(tmp_path, capsys):
    time = time_grid(12e-9)
    angle = 2 * math.pi * F0 * time
    buffer_angle = 2 * math.pi * 1.01 * F0 * time
    columns = pair("i", 0.3 * np.sin(angle)) | pair("q", 0.3 * np.sin(angle - math.pi / 2))
    columns |= pair("oi", 0.5 * np.sin(buffer_angle)) | pair("oq", 0.55 * np.sin(buffer_angle - math.radians(92.0)))
    path = write_wrdata(tmp_path / "quad.txt", time, columns)
    buffers = ["--oip", "v(xdut.oip)", "--oin", "v(xdut.oin)", "--oqp", "v(xdut.oqp)", "--oqn", "v(xdut.oqn)"]
    result = figures(["quad", path, "--ip", "v(xdut.ip)", "--in", "v(xdut.in)", *buffers], capsys)
    assert result["phase_error_deg"] == pytest.approx(2.0, abs=0.01)
    assert result["swing_mv"] == pytest.approx(500.0, abs=0.5)
    assert result["freq_ghz"] == pytest.approx(3.96, rel=1e-5)


def test_too_few_cycles(tmp_path):
    path = quad_file(tmp_path / "quad.txt")
    fails(["quad", path, *TANK, "--t0", "2e-9", "--t1", "6e-9"], "too few cycles")


def test_no_oscillation(tmp_path):
    time = time_grid(12e-9)
    path = write_wrdata(tmp_path / "flat.txt", time, pair("i", 1e-4 * np.sin(2 * math.pi * F0 * time)) | pair("q", 0 * time))
    fails(["quad", path, *TANK], "no oscillation")


# FILE ERRORS

def test_missing_file(tmp_path):
    fails(["quad", str(tmp_path / "absent.txt"), *TANK], "cannot read")


def test_missing_column(tmp_path):
    path = quad_file(tmp_path / "quad.txt")
    fails(["quad", path, *TANK[:6], "--qn", "v(xdut.qm)"], "v(xdut.qm)")


def test_garbled_number(tmp_path):
    path = Path(quad_file(tmp_path / "quad.txt"))
    lines = path.read_text().splitlines()
    fields = lines[300].split()
    fields[2] = "8.5e-0.1"
    lines[300] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    fails(["quad", str(path), *TANK], ":301: bad number '8.5e-0.1'")


@pytest.mark.parametrize("text, message", [
    ("time v(a)\n0 1\n1e-9 1_0\n", ":3: bad number '1_0'"),
    ("time v(a)\n0 1\n1e-9 nan\n", ":3: value is not finite"),
    ("time v(a)\n0 1\n1e-9 2 3\n", ":3: 3 fields, the header has 2"),
    ("time v(a)\n0 1\n\n2e-9 2\n1e-9 3\n", ":5: time goes backwards"),
    ("v(a) time\n0 1\n1e-9 2\n", ":1: header must start with 'time'"),
    ("time v(a)\n0 1\n", "fewer than two rows"),
    ("\n", "is empty"),
])
def test_file_format_errors(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=re.escape(message)):
        measure.read_wrdata(str(path))


# START-UP

def startup_file(path, enables, window, stop):
    time = time_grid(stop)
    i_signal = np.zeros_like(time)
    q_signal = np.zeros_like(time)
    for enable, ramp, lead_deg, peak in enables:
        on = (time >= enable) & (time <= enable + window)
        envelope = peak * np.clip((time[on] - enable) / ramp, 0.0, 1.0)
        angle = 2 * math.pi * F0 * (time[on] - enable)
        i_signal[on] = envelope * np.sin(angle)
        q_signal[on] = envelope * np.sin(angle - math.radians(lead_deg))
    return write_wrdata(path, time, pair("i", i_signal) | pair("q", q_signal))


@pytest.mark.parametrize("ramps", [(5e-9, 15e-9), (15e-9, 5e-9)])
def test_startup_worst_enable(tmp_path, capsys, ramps):
    enables = [(5e-9, ramps[0], 90.0, 0.6), (45e-9, ramps[1], 90.0, 0.6)]
    path = startup_file(tmp_path / "startup.txt", enables, 30e-9, 80e-9)
    result = figures(["startup", path, *TANK, "--enables", "5e-9,45e-9", "--window", "30e-9"], capsys)

    # The first peak at or above 90% follows 0.9 of the ramp by at most half a period.
    half_period_ns = 0.5e9 / F0
    for number, ramp in enumerate(ramps, 1):
        late = result[f"t90_ns_{number}"] - 0.9e9 * ramp
        assert -0.01 <= late <= half_period_ns + 0.01
    assert result["t90_ns"] == max(result["t90_ns_1"], result["t90_ns_2"])
    assert result["t90_ns"] == pytest.approx(13.5, abs=half_period_ns + 0.01)
    assert result["q_leads_count"] == 0


def test_startup_q_leading_counted(tmp_path, capsys):
    enables = [(5e-9, 5e-9, 90.0, 0.6), (45e-9, 5e-9, -90.0, 0.6)]
    path = startup_file(tmp_path / "startup.txt", enables, 30e-9, 80e-9)
    assert measure.main(["startup", path, *TANK, "--enables", "5e-9,45e-9", "--window", "30e-9"]) == 0
    printed = capsys.readouterr()
    assert "q_leads_count = 1\n" in printed.out
    assert "enable 2 at 4.5e-08 s: Q leads I" in printed.err


def test_startup_dead_enable(tmp_path, capsys):
    enables = [(5e-9, 5e-9, 90.0, 0.6), (45e-9, 5e-9, 90.0, 0.02)]
    path = startup_file(tmp_path / "startup.txt", enables, 30e-9, 80e-9)
    result = figures(["startup", path, *TANK, "--enables", "5e-9,45e-9", "--window", "30e-9"], capsys)
    assert result["t90_ns_2"] == pytest.approx(30.0)
    assert result["t90_ns"] == pytest.approx(30.0)
    assert result["q_leads_count"] == 1


def test_startup_window_past_record(tmp_path):
    path = startup_file(tmp_path / "startup.txt", [(5e-9, 5e-9, 90.0, 0.6)], 30e-9, 30e-9)
    fails(["startup", path, *TANK, "--enables", "5e-9", "--window", "30e-9"], "outside the record")


# RANGE

def divider_bounds():
    limits = tomllib.loads(LIMITS.read_text())
    row = next(row for row in limits["spec"] if row["name"] == "divider_high")
    return row["min"], row["max"]


def range_file(path, ratio, vco_periods, vdd=1.2):
    stop = vco_periods / F0
    time = time_grid(stop)
    angle = 2 * math.pi * F0 * time
    divider = 0.5 * vdd * (1.0 + np.tanh(8.0 * np.sin(angle / ratio - 0.3)))
    return write_wrdata(path, time, pair("i", 0.6 * np.sin(angle)) | {"v(xdut.div)": divider})


RANGE = ["--ip", "v(xdut.ip)", "--in", "v(xdut.in)", "--div", "v(xdut.div)", "--vdd", "1.2"]


def test_divide_by_four(tmp_path, capsys):
    path = range_file(tmp_path / "range.txt", 4, 130)
    result = figures(["range", path, *RANGE], capsys)
    low, high = divider_bounds()
    assert result["div_ratio"] == pytest.approx(4.0, abs=1e-4)
    assert low <= result["div_ratio"] <= high
    assert result["f_ghz"] == pytest.approx(3.96, rel=1e-5)


def test_divide_by_two_rejected(tmp_path, capsys):
    path = range_file(tmp_path / "range.txt", 2, 70)
    result = figures(["range", path, *RANGE], capsys)
    low, high = divider_bounds()
    assert result["div_ratio"] == pytest.approx(2.0, abs=1e-4)
    assert not low <= result["div_ratio"] <= high


def test_too_few_divider_periods(tmp_path):
    path = range_file(tmp_path / "range.txt", 4, 110)
    fails(["range", path, *RANGE], "too few divider periods")


def test_range_named_by_code(tmp_path, capsys):
    path = range_file(tmp_path / "range.txt", 4, 130)
    result = figures(["range", path, *RANGE, "--code", "31"], capsys)
    assert set(result) == {"f_code31_ghz", "div_ratio_code31"}
    assert result["div_ratio_code31"] == pytest.approx(4.0, abs=1e-4)


# DEVICE STRESS

def stress_file(path, first_peak, second_peak):
    time = time_grid(2e-9)
    angle = 2 * math.pi * F0 * time
    return write_wrdata(path, time, {
        "v(d1)": 1.2 + first_peak * np.sin(angle), "v(s1)": np.full_like(time, 0.2),
        "v(d2)": 1.2 - second_peak * np.sin(angle), "v(g2)": 1.2 + second_peak * np.sin(angle),
    })


@pytest.mark.parametrize("first_peak, second_peak, expected", [(0.3, 0.8, 1.0 + 0.3), (0.6, 0.2, 1.0 + 0.6)])
def test_stress_takes_worst_pair(tmp_path, capsys, first_peak, second_peak, expected):
    path = stress_file(tmp_path / "stress.txt", first_peak, second_peak)
    result = figures(["stress", path, "--pairs", "v(d1):v(s1),v(d2):v(g2)"], capsys)
    worst = max(expected, 2 * second_peak)
    assert result["peak_device_v"] == pytest.approx(worst, rel=2e-3)


def test_stress_bad_pairs(tmp_path):
    path = stress_file(tmp_path / "stress.txt", 0.3, 0.4)
    fails(["stress", path, "--pairs", "v(d1)"], "column pairs")
    fails(["stress", path, "--pairs", "v(d1):v(nowhere)"], "not found")
