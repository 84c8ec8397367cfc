import itertools
import math

import numpy as np

REFERENCE_HZ = 66e6
WINDOW_CYCLES = 16       # reference cycles the window is open
STEP_CYCLES = 18         # reference cycles from one window opening to the next
DIVIDER = 4
TARGET_COUNT = 240       # 3960 MHz / 4 over 16 cycles of 66 MHz
BITS = 5
CODES = 2 ** BITS
START_CODE = 16
COUNTER_MODULUS = 512    # 9-bit counter
MAX_WINDOWS = BITS + 1


def _check_frequencies(frequencies):
    table = np.asarray(frequencies, dtype=float)
    if table.shape != (CODES,):
        raise ValueError(f"frequency table needs {CODES} entries, not shape {table.shape}")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError("frequencies must be positive and finite")
    return table


def _cycles(frequency_hz):
    if not (math.isfinite(frequency_hz) and frequency_hz > 0):
        raise ValueError(f"frequency must be positive and finite, not {frequency_hz!r}")
    return frequency_hz * WINDOW_CYCLES / (DIVIDER * REFERENCE_HZ)


# WINDOW COUNT

def _check_phase(phase):
    if not (math.isfinite(phase) and 0 < phase <= 1):
        raise ValueError(f"phase must be in (0, 1], not {phase!r}")
    return phase


def window_count(frequency_hz, phase):
    _check_phase(phase)
    return math.floor(_cycles(frequency_hz) - phase) + 1


def _possible_counts(frequency_hz):
    x = _cycles(frequency_hz)
    whole = math.floor(x)
    return (whole,) if whole == x else (whole, whole + 1)


# SEARCH SEQUENCE

def _run(count_window):
    # count_window(window, code) gives the edge count of that window. The counter
    # holds 9 bits, so a count is taken modulo 512 as the logic sees it.
    def measure(window, code):
        return count_window(window, code) % COUNTER_MODULUS

    code = START_CODE
    count_kept = count_cleared = 0
    window = 0
    for bit in range(BITS - 1, -1, -1):
        code |= 1 << bit
        count = measure(window, code)
        window += 1
        if count > TARGET_COUNT:
            count_kept = count
        else:
            count_cleared = count
            code &= ~(1 << bit)

    if code == 0:
        count_kept = measure(window, 0)

    # PICK
    if code != CODES - 1 and count_kept + count_cleared > 2 * TARGET_COUNT:
        code += 1
    return code


def search(frequencies, phases):
    table = _check_frequencies(frequencies)
    phases = [_check_phase(float(phase)) for phase in phases]

    def count_window(window, code):
        if window >= len(phases):
            raise ValueError(f"the search needs a phase for window {window}, got {len(phases)}")
        return window_count(table[code], phases[window])

    return _run(count_window)


def search_counts(counts):
    """The code picked from the counts of the windows in order, one count a window."""
    counts = list(counts)
    for count in counts:
        if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
            raise ValueError(f"a window count must be a whole number of edges, not {count!r}")

    def count_window(window, code):
        if window >= len(counts):
            raise ValueError(f"the search needs a count for window {window}, got {len(counts)}")
        return int(counts[window])

    return _run(count_window)


def reachable_codes(frequencies):
    # Each window reads floor(x) or floor(x) + 1, so walking both reads of all six
    # windows covers every phase.
    table = _check_frequencies(frequencies)
    options = [_possible_counts(value) for value in table]
    codes = set()
    for reads in itertools.product((0, 1), repeat=MAX_WINDOWS):
        def count_window(window, code):
            return options[code][min(reads[window], len(options[code]) - 1)]
        codes.add(_run(count_window))
    return tuple(sorted(codes))


def worst(errors, codes):
    """The code of largest error magnitude among codes; on equal magnitudes the lower code."""
    codes = list(codes)
    if not codes:
        raise ValueError("no codes to choose from")
    return max(codes, key=lambda code: (abs(errors[code]), -code))


def worst_code(frequencies, target_hz=3.96e9):
    table = _check_frequencies(frequencies)
    if not (math.isfinite(target_hz) and target_hz > 0):
        raise ValueError(f"target must be positive and finite, not {target_hz!r}")
    errors = 100.0 * (table - target_hz) / target_hz
    return worst(errors, reachable_codes(table))


def search_error_pct(frequencies, target_hz=3.96e9):
    table = _check_frequencies(frequencies)
    return 100.0 * (table[worst_code(table, target_hz)] - target_hz) / target_hz
