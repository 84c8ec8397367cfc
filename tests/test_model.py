import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import leeson, search, tank  # noqa: E402

F0 = 3.96e9
OMEGA0 = 2 * math.pi * F0
L = 1e-9
C = 1 / (L * OMEGA0 ** 2)
HZ_PER_COUNT = 16.5e6   # 66 MHz * 4 / 16


# HELPERS

def make_tank(**changes):
    values = dict(inductance=L, resistance=1e-6, bank_capacitance=np.zeros(32),
                  conductance=np.full(32, 1e-9), fixed_capacitance=C, coupling=0.0,
                  coupling_delay=0.0)
    values.update(changes)
    return tank.Tank(**values)


def q10_tank(coupling):
    return make_tank(resistance=0.0, conductance=np.full(32, OMEGA0 * C / 10), coupling=coupling)


def table(code, count_at_code, count_above):
    # Window reads for code and code + 1, with five counts between neighbours elsewhere
    reads = [count_at_code + 5 * (code - other) if other <= code
             else count_above - 5 * (other - code - 1) for other in range(32)]
    return [HZ_PER_COUNT * value for value in reads]


# TANK

def test_lc_resonance_without_coupling():
    assert tank.frequency(make_tank(), 0) == pytest.approx(F0, rel=1e-9)


def test_bank_capacitance_lowers_frequency():
    bank = np.linspace(0, 3 * C, 32)
    frequencies = tank.frequencies(make_tank(bank_capacitance=bank))
    assert frequencies.shape == (32,)
    assert frequencies[31] == pytest.approx(F0 / 2, rel=1e-9)


def test_quadrature_angle():
    assert tank.quadrature_angle(0.0, 0.7) == 0.0
    assert math.tan(tank.quadrature_angle(0.3, 0.0)) == pytest.approx(0.3, rel=1e-12)
    # tan psi = 0.5 cos 30 / (1 + 0.5 sin 30) = sqrt(3) / 5
    assert math.tan(tank.quadrature_angle(0.5, math.radians(30))) == pytest.approx(math.sqrt(3) / 5, rel=1e-12)


def test_coupling_phase():
    lagged = make_tank(coupling_delay=1 / OMEGA0)
    assert tank.coupling_phase(lagged, OMEGA0) == pytest.approx(math.pi / 4, rel=1e-12)


def test_quadrature_offset_matches_high_q_estimate():
    # tan psi = 0.5 and Q = 10 put the tank about 0.5 / 20 = 2.5 % above resonance.
    # Exactly, r - 1/r = tan psi / Q = 0.05 for r = f / f0.
    assert tank.loaded_q(q10_tank(0.5), 0, OMEGA0) == pytest.approx(10, rel=1e-12)
    ratio = tank.frequency(q10_tank(0.5), 0) / F0
    assert ratio == pytest.approx((0.05 + math.sqrt(0.05 ** 2 + 4)) / 2, rel=1e-10)
    assert ratio - 1 == pytest.approx(0.025, rel=0.02)


def test_coupling_and_its_lag_move_frequency_opposite_ways():
    weak = tank.frequency(q10_tank(0.2), 0)
    strong = tank.frequency(q10_tank(0.5), 0)
    lagged = tank.frequency(replace(q10_tank(0.5), coupling_delay=20e-12), 0)
    assert F0 < weak < strong
    assert weak < lagged < strong


def test_frequency_without_bracket_raises():
    with pytest.raises(ValueError):
        tank.frequency(q10_tank(100.0), 0)


def test_with_fixed_capacitance_recovers_capacitance():
    bank = np.linspace(0, 0.5e-12, 32)
    true_tank = replace(q10_tank(0.3), bank_capacitance=bank, coupling_delay=5e-12)
    measured = tank.frequency(true_tank, 13)
    fitted = tank.with_fixed_capacitance(replace(true_tank, fixed_capacitance=1.3 * C), 13, measured)
    assert fitted.fixed_capacitance == pytest.approx(C, rel=1e-9)
    assert tank.frequency(fitted, 13) == pytest.approx(measured, rel=1e-12)


def test_with_fixed_capacitance_rejects_unreachable_frequency():
    bank = np.linspace(0, 0.5e-12, 32)
    with pytest.raises(ValueError):
        tank.with_fixed_capacitance(make_tank(bank_capacitance=bank), 31, 20e9)
    with pytest.raises(ValueError):
        tank.with_fixed_capacitance(make_tank(), 0, -F0)


def test_loaded_q_of_inductor_alone():
    # Series Q of 10 gives a parallel Q of 10 + 1/10 at resonance
    inductor = make_tank(resistance=OMEGA0 * L / 10, conductance=np.zeros(32))
    assert tank.loaded_q(inductor, 0, OMEGA0) == pytest.approx(10.1, rel=1e-12)


def test_amplitude_follows_parallel_resistance():
    lossy = make_tank(resistance=0.0, conductance=np.linspace(1e-3, 2e-3, 32),
                      bank_capacitance=np.linspace(0, 1e-12, 32))
    assert tank.amplitude(lossy, 31, 0, 0.6) == pytest.approx(0.3, rel=1e-12)
    assert tank.amplitude(lossy, 0, 31, 0.6) == pytest.approx(1.2, rel=1e-12)


@pytest.mark.parametrize("changes", [
    dict(bank_capacitance=np.zeros(31)),
    dict(conductance=np.zeros(33)),
    dict(conductance=np.r_[np.full(31, 1e-3), np.nan]),
    dict(bank_capacitance=np.r_[1e-15, np.zeros(31)]),
    dict(inductance=0.0),
    dict(inductance=-1e-9),
    dict(resistance=-1.0),
    dict(fixed_capacitance=math.inf),
    dict(coupling=-0.1),
])
def test_garbled_tank_raises(changes):
    with pytest.raises(ValueError):
        make_tank(**changes)


def test_code_out_of_range_raises():
    with pytest.raises(ValueError):
        tank.frequency(make_tank(), 32)


# WINDOW COUNT

def test_window_count():
    assert [search.window_count(F0, phase) for phase in (1e-9, 0.5, 1.0)] == [240, 240, 240]
    fractional = 240.25 * HZ_PER_COUNT
    counts = [search.window_count(fractional, phase) for phase in (1e-9, 0.25, 0.26, 1.0)]
    assert counts == [241, 241, 240, 240]


@pytest.mark.parametrize("frequency, phase", [(F0, 0.0), (F0, 1.5), (F0, math.nan),
                                              (-F0, 0.5), (0.0, 0.5), (math.inf, 0.5)])
def test_window_count_garbled_raises(frequency, phase):
    with pytest.raises(ValueError):
        search.window_count(frequency, phase)


# SEARCH

PHASE_SETS = [[1.0] * 6, [1e-9] * 6, [0.9, 0.1, 0.5, 0.3, 0.7, 0.2]]


@pytest.mark.parametrize("code", [0, 1, 13, 14, 30])
def test_placed_code_for_every_phase(code):
    frequencies = table(code, 241.25, 236.25)
    assert [search.search(frequencies, phases) for phases in PHASE_SETS] == [code] * 3
    assert search.reachable_codes(frequencies) == (code,)


def test_search_starts_at_bit_4():
    assert search.START_CODE == 16


def test_all_codes_above_target_give_31():
    assert search.search([HZ_PER_COUNT * 300.5] * 32, [0.5] * 5) == 31
    # Counts this high would step past 31 without the guard
    assert search.search([HZ_PER_COUNT * 495] * 32, [0.5] * 5) == 31


def test_all_codes_below_target_give_0_after_extra_count():
    frequencies = [HZ_PER_COUNT * 200.5] * 32
    assert search.search(frequencies, [0.5] * 6) == 0
    with pytest.raises(ValueError):
        search.search(frequencies, [0.5] * 5)


def test_extra_count_of_code_0_decides_pick():
    # Code 1 reads exactly 240 and code 0 reads 240 or 241 in the sixth window
    frequencies = [HZ_PER_COUNT * 240.5] + [HZ_PER_COUNT * (240 - code + 1) for code in range(1, 32)]
    assert search.search(frequencies, [0.9] * 5 + [0.4]) == 1
    assert search.search(frequencies, [0.4] * 5 + [0.9]) == 0
    assert search.reachable_codes(frequencies) == (0, 1)


@pytest.mark.parametrize("code", [13, 14])
@pytest.mark.parametrize("count_at_code, count_above, expected", [
    (241, 239, 0),   # tie
    (243, 237, 0),   # tie
    (243, 238, 1),   # code + 1 nearer
    (242, 237, 0),   # code nearer
    (250, 239, 1),
    (241, 230, 0),
])
def test_pick_between_bracketing_codes(code, count_at_code, count_above, expected):
    frequencies = table(code, count_at_code, count_above)
    assert search.search(frequencies, [0.5] * 5) == code + expected


def test_phase_dependent_near_tie_reaches_two_codes():
    frequencies = table(13, 242.5, 237.5)
    assert search.search(frequencies, [1.0] * 5) == 13
    assert search.search(frequencies, [1e-9] * 5) == 14
    assert search.reachable_codes(frequencies) == (13, 14)


def test_extra_phases_are_ignored():
    frequencies = table(13, 242.5, 237.5)
    assert search.search(frequencies, [1e-9] * 5 + [1.0] * 4) == 14


def test_counter_wraps_at_9_bits():
    # 520 edges read as 8, so every trial is cleared
    assert search.search([HZ_PER_COUNT * 520] * 32, [0.5] * 6) == 0


def test_search_counts_follows_the_rule():
    # Code 16 cleared, 8 kept, 12 kept, 14 cleared, 13 kept, then 13 and 14 are picked between
    assert search.search_counts([230, 270, 250, 239, 242]) == 14
    assert search.search_counts([230, 270, 250, 239, 242, 999]) == 14
    assert search.search_counts([230, 270, 250, 239, 241]) == 13   # tie
    assert search.search_counts([230, 270, 250, 238, 241]) == 13
    assert search.search_counts([241] * 5) == 31


def test_search_counts_of_a_stopped_divider():
    # No edges at all clears every trial, and the extra count of code 0 reads 0 too
    assert search.search_counts([0] * 6) == 0
    # Stopped in the third window, so only 8 stays kept
    assert search.search_counts([230, 270, 120, 0, 0]) == 8


def test_search_counts_agrees_with_phases():
    frequencies = table(13, 242.5, 237.5)
    for phases in ([1.0] * 5, [1e-9] * 5):
        counts = []
        code = search.START_CODE
        for window, bit in enumerate(range(4, -1, -1)):
            code |= 1 << bit
            counts.append(search.window_count(frequencies[code], phases[window]))
            if counts[-1] <= search.TARGET_COUNT:
                code &= ~(1 << bit)
        assert search.search_counts(counts) == search.search(frequencies, phases)


@pytest.mark.parametrize("counts", [[240] * 4, [0] * 5, [240] * 4 + [-1], [240] * 4 + [240.5], [True] * 5])
def test_search_counts_garbled_raises(counts):
    with pytest.raises(ValueError):
        search.search_counts(counts)


def test_search_error_picks_worst_reachable_code():
    above_worse = table(13, 242.6, 237.6)
    below_worse = table(13, 242.4, 237.4)
    assert search.search_error_pct(above_worse) == pytest.approx(100 * 2.6 / 240, rel=1e-9)
    assert search.search_error_pct(below_worse) == pytest.approx(-100 * 2.6 / 240, rel=1e-9)


def test_search_error_on_equal_magnitudes_reports_lower_code():
    assert search.search_error_pct(table(13, 242.5, 237.5)) == pytest.approx(100 * 2.5 / 240, rel=1e-9)


def test_search_error_of_single_code():
    assert search.search_error_pct(table(13, 241.25, 236.25), target_hz=4e9) == pytest.approx(
        100 * (241.25 * HZ_PER_COUNT - 4e9) / 4e9, rel=1e-12)


@pytest.mark.parametrize("frequencies", [
    [F0] * 31,
    [F0] * 33,
    [F0] * 31 + [math.nan],
    [F0] * 31 + [math.inf],
    [F0] * 31 + [-F0],
    [F0] * 31 + [0.0],
])
def test_garbled_table_raises(frequencies):
    with pytest.raises(ValueError):
        search.search(frequencies, [0.5] * 6)
    with pytest.raises(ValueError):
        search.reachable_codes(frequencies)
    with pytest.raises(ValueError):
        search.search_error_pct(frequencies)


@pytest.mark.parametrize("phases", [[0.5] * 4, [0.5] * 4 + [0.0], [0.5] * 4 + [1.5], [0.5] * 4 + [math.nan]])
def test_garbled_phases_raise(phases):
    with pytest.raises(ValueError):
        search.search(table(13, 241.25, 236.25), phases)


# LEESON

def test_noise_factor_and_signal_power():
    # 4 k T G = 4 * 1.380649e-23 * 300 * 1e-3 = 1.6567788e-23 A^2/Hz
    assert leeson.noise_factor(3.3135576e-23, 1e-3, 300) == pytest.approx(2.0, rel=1e-12)
    assert leeson.signal_power(0.5, 2e-3) == pytest.approx(2.5e-4, rel=1e-12)


def test_phase_noise_worked_by_hand():
    # 2 F k T / Ps = 2 * 2 * 1.380649e-23 * 300 / 1e-3 = 1.6567788e-17
    # f0 / (2 Q offset) = 3.96e9 / (2 * 10 * 1e6) = 198, and 1 + 198^2 = 39205
    expected = 10 * math.log10(1.6567788e-17 * 39205)   # -121.874 dBc/Hz
    assert leeson.phase_noise_dbc(1e6, 3.96e9, 10, 2, 1e-3, 300) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("arguments", [
    (0.0, 3.96e9, 10, 2, 1e-3, 300),
    (1e6, 3.96e9, -10, 2, 1e-3, 300),
    (1e6, 3.96e9, 10, 2, 0.0, 300),
    (1e6, math.nan, 10, 2, 1e-3, 300),
])
def test_phase_noise_garbled_raises(arguments):
    with pytest.raises(ValueError):
        leeson.phase_noise_dbc(*arguments)


def test_noise_inputs_garbled_raise():
    with pytest.raises(ValueError):
        leeson.noise_factor(1e-23, 0.0, 300)
    with pytest.raises(ValueError):
        leeson.signal_power(-0.5, 1e-3)


# CAPACITANCE THAT FOLLOWS THE SWING

def swing_tank():
    bank = np.linspace(0, 0.6e-12, 32)
    conductance = np.linspace(1e-3, 1.4e-3, 32)
    return make_tank(resistance=0.0, bank_capacitance=bank, conductance=conductance, coupling=0.3,
                     coupling_delay=5e-12)


def test_relative_swing_from_parallel_resistance():
    swing = tank.relative_swing(swing_tank())
    assert swing[0] == 0.0
    assert swing[31] == pytest.approx(1e-3 / 1.4e-3 - 1.0, rel=1e-12)


@pytest.mark.parametrize("slope", [150e-15, -80e-15])
def test_with_swing_capacitance_recovers_slope_scale_and_fixed(slope):
    start = swing_tank()
    truth = replace(start, bank_capacitance=0.95 * start.bank_capacitance + slope * tank.relative_swing(start),
                    fixed_capacitance=1.1 * C)
    measured = {code: tank.frequency(truth, code) for code in (0, 16, 31)}
    fitted, found = tank.with_swing_capacitance(start, 0, measured[0], 31, measured[31], 16, measured[16])
    assert found == pytest.approx(slope, rel=1e-6, abs=0)
    assert fitted.fixed_capacitance == pytest.approx(1.1 * C, rel=1e-9, abs=0)
    assert tank.frequencies(fitted) == pytest.approx(tank.frequencies(truth), rel=1e-9)


def test_with_swing_capacitance_rejects_unreachable_middle():
    start = swing_tank()
    low, high = tank.frequency(start, 0), tank.frequency(start, 31)
    with pytest.raises(ValueError):
        tank.with_swing_capacitance(start, 0, low, 31, high, 16, 1.5 * low)
