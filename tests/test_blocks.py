import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks, spice, tank as tanks  # noqa: E402

LOG = """
Circuit: * numqlo frequency at each bank code
ta                  =  2.756889e-09
const.code = 1.3000000000e+01
tran1.frequency = 3.9642386036e+09
tran1.amplitude = 9.1629215000e-01
vmax                =  8.669408e-01 at=  3.602000e-09
const.code = 1.4000000000e+01
tran2.frequency = 3.9395360014e+09
tran2.amplitude = 9.0719320000e-01
"""


# PRINTED VALUES

def test_printed_values_in_order_without_plot_prefix():
    values = spice.printed(LOG)
    assert values[0] == ("ta", 2.756889e-09)
    assert ("frequency", 3.9642386036e9) in values
    assert all(name != "vmax" for name, _ in values)


def test_records_group_by_first_name():
    rows = spice.records(LOG, "code", ["frequency", "amplitude"])
    assert [row["code"] for row in rows] == [13, 14]
    assert rows[1]["frequency"] == pytest.approx(3.9395360014e9)
    assert rows[0]["amplitude"] > rows[1]["amplitude"]


def test_records_missing_value_fails():
    with pytest.raises(spice.SimulationError):
        spice.records(LOG.replace("tran2.amplitude", "tran2.other"), "code", ["frequency", "amplitude"])


def test_records_repeated_value_fails():
    with pytest.raises(spice.SimulationError):
        spice.records(LOG + "tran2.frequency = 1.0\n", "code", ["frequency", "amplitude"])


def test_garbled_number_fails():
    with pytest.raises(spice.SimulationError):
        spice.printed("tran1.frequency = 3.96e9x\n")


@pytest.mark.parametrize("line", [
    "Error: measure  tb  when(WHEN) : out of interval",
    " meas tran tb when vi=0 rise=41 td=2e-09 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
    "Unable to open input file foo.spice",
])
def test_error_lines_are_found(line):
    assert spice.ERROR_LINE.search(f"Circuit: deck\n\n{line}\nmore\n")


def test_error_equals_sign_is_a_value():
    assert not spice.ERROR_LINE.search("Circuit: deck\nerror = 1.0e-3\n")


def test_environment_missing_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.Corner.from_environment()


# TANK FROM THE AC RUN

def test_tank_half_recovers_capacitance_and_conductance():
    frequency, inductance, resistance = 3.96e9, 1e-9, 2.5
    omega = 2 * math.pi * frequency
    capacitance, conductance = np.array([1.3e-12, 2.0e-12]), np.array([0.9e-3, 1.3e-3])
    half = conductance + 1j * omega * capacitance + 1 / complex(resistance, omega * inductance)
    impedances = 2 / half  # two halves in series across the tank
    found_c, found_g = blocks.tank_half(impedances, inductance, resistance, frequency)
    assert found_c == pytest.approx(capacitance, rel=1e-9)
    assert found_g == pytest.approx(conductance, rel=1e-9)


# BANK SCALE FROM THE TWO END CODES

def make_tank(scale=1.0, fixed=1.35e-12):
    bank = scale * 22e-15 * np.arange(32)
    return tanks.Tank(0.99e-9, 2.46, bank, np.linspace(0.9e-3, 1.3e-3, 32), fixed, 0.43, 72e-12)


def test_bank_scale_recovers_a_known_scale():
    truth = make_tank(scale=0.96, fixed=1.37e-12)
    found = tanks.with_bank_scale(make_tank(), 0, tanks.frequency(truth, 0), 31, tanks.frequency(truth, 31))
    assert found.fixed_capacitance == pytest.approx(1.37e-12, rel=1e-6)
    assert found.bank_capacitance[31] == pytest.approx(truth.bank_capacitance[31], rel=1e-6)
    assert tanks.frequency(found, 13) == pytest.approx(tanks.frequency(truth, 13), rel=1e-9)


def test_bank_scale_out_of_range_fails():
    truth = make_tank(scale=0.96)
    with pytest.raises(ValueError):
        tanks.with_bank_scale(make_tank(), 0, tanks.frequency(truth, 0), 31, tanks.frequency(truth, 0) * 1.01)


# WORST OF A SET

@pytest.mark.parametrize("errors, expected", [([0.2, -0.5, 0.1], 1), ([-0.5, 0.2, 0.1], 0), ([0.3, -0.3, 0.1], 0)])
def test_worst_picks_largest_magnitude_either_order(errors, expected):
    from model import search
    assert search.worst(errors, [0, 1, 2]) == expected


def test_worst_of_nothing_fails():
    from model import search
    with pytest.raises(ValueError):
        search.worst([0.1], [])
