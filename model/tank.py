import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq

CODES = 32


@dataclass(frozen=True)
class Tank:
    inductance: float         # H
    resistance: float         # ohm, in series with the inductor
    bank_capacitance: np.ndarray  # F at each code, relative to code 0
    conductance: np.ndarray   # S at each code, core and bank
    fixed_capacitance: float  # F at code 0
    coupling: float           # coupling to core tail current ratio
    coupling_delay: float     # s, RC lag of the coupling gates

    def __post_init__(self):
        for name in ("bank_capacitance", "conductance"):
            values = np.array(getattr(self, name), dtype=float)
            if values.shape != (CODES,) or not np.all(np.isfinite(values)):
                raise ValueError(f"{name} needs {CODES} finite entries")
            values.setflags(write=False)
            object.__setattr__(self, name, values)

        scalars = (self.inductance, self.resistance, self.fixed_capacitance,
                   self.coupling, self.coupling_delay)
        if not all(math.isfinite(value) for value in scalars):
            raise ValueError("tank values must be finite")
        if self.inductance <= 0 or self.fixed_capacitance <= 0:
            raise ValueError("inductance and fixed capacitance must be positive")
        if self.resistance < 0 or self.coupling < 0 or self.coupling_delay < 0:
            raise ValueError("resistance, coupling and coupling delay must not be negative")
        if self.bank_capacitance[0] != 0:
            raise ValueError("bank capacitance is relative to code 0, so entry 0 must be 0")
        if np.any(self.conductance < 0):
            raise ValueError("conductance must not be negative")
        if np.any(self.fixed_capacitance + self.bank_capacitance <= 0):
            raise ValueError("total capacitance must be positive at every code")


def _check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ValueError(f"code must be an integer from 0 to {CODES - 1}, not {code!r}")
    return int(code)


def total_capacitance(tank, code):
    return tank.fixed_capacitance + tank.bank_capacitance[_check_code(code)]


# COUPLED QUADRATURE PHASE

def coupling_phase(tank, omega):
    return math.atan(omega * tank.coupling_delay)


def quadrature_angle(m, phi):
    return math.atan2(m * math.cos(phi), 1.0 + m * math.sin(phi))


# TANK HALF

def admittance(tank, code, omega):
    code = _check_code(code)
    inductor = 1.0 / complex(tank.resistance, omega * tank.inductance)
    return inductor + tank.conductance[code] + 1j * omega * total_capacitance(tank, code)


def frequency(tank, code):
    # The coupling current turns the tank off resonance until its admittance
    # has the phase psi of that current.
    def phase_balance(omega):
        y = admittance(tank, code, omega)
        psi = quadrature_angle(tank.coupling, coupling_phase(tank, omega))
        return y.imag - math.tan(psi) * y.real

    omega0 = 1.0 / math.sqrt(tank.inductance * total_capacitance(tank, code))
    low, high = 0.8 * omega0, 1.3 * omega0
    if phase_balance(low) * phase_balance(high) > 0:
        raise ValueError(f"no oscillation frequency within 0.8 to 1.3 times resonance at code {code}")
    omega = brentq(phase_balance, low, high, xtol=1e-12 * omega0, rtol=1e-14)
    return omega / (2 * math.pi)


def frequencies(tank):
    return np.array([frequency(tank, code) for code in range(CODES)])


def with_fixed_capacitance(tank, code, measured_hz):
    code = _check_code(code)
    if not (math.isfinite(measured_hz) and measured_hz > 0):
        raise ValueError(f"measured frequency must be positive and finite, not {measured_hz!r}")

    def error(fixed):
        return frequency(replace(tank, fixed_capacitance=fixed), code) - measured_hz

    # Bracket from the plain LC estimate and keep every trial total above zero.
    estimate = 1.0 / (tank.inductance * (2 * math.pi * measured_hz) ** 2)
    bank = tank.bank_capacitance[code]
    high = 2.0 * estimate - bank
    low = max(0.5 * estimate - bank, 1e-3 * high)
    try:
        bracketed = high > 0 and error(low) * error(high) <= 0
    except ValueError:
        bracketed = False
    if not bracketed:
        raise ValueError(f"cannot bracket a fixed capacitance for {measured_hz} Hz at code {code}")
    fixed = brentq(error, low, high, xtol=1e-13 * estimate, rtol=1e-14)
    if fixed <= 0:
        raise ValueError("fitted fixed capacitance is not positive")
    return replace(tank, fixed_capacitance=fixed)


def loaded_q(tank, code, omega):
    return omega * total_capacitance(tank, code) / admittance(tank, code, omega).real


def amplitude(tank, code, reference_code, reference_amplitude):
    # A current-limited core swings in proportion to the parallel resistance.
    if not (math.isfinite(reference_amplitude) and reference_amplitude > 0):
        raise ValueError(f"reference amplitude must be positive and finite, not {reference_amplitude!r}")

    def loss(at_code):
        return admittance(tank, at_code, 2 * math.pi * frequency(tank, at_code)).real

    return reference_amplitude * loss(reference_code) / loss(code)


def with_bank_scale(tank, low_code, low_hz, high_code, high_hz):
    """Fixed capacitance and a scale on the bank that give both measured frequencies."""
    low_code, high_code = _check_code(low_code), _check_code(high_code)
    if tank.bank_capacitance[high_code] == tank.bank_capacitance[low_code]:
        raise ValueError("the two codes must differ in bank capacitance")

    def fitted(scale):
        scaled = replace(tank, bank_capacitance=scale * tank.bank_capacitance)
        return with_fixed_capacitance(scaled, low_code, low_hz)

    def error(scale):
        return frequency(fitted(scale), high_code) - high_hz

    try:
        bracketed = error(0.5) * error(1.5) <= 0
    except ValueError:
        bracketed = False
    if not bracketed:
        raise ValueError(f"no bank scale from 0.5 to 1.5 gives {high_hz} Hz at code {high_code}")
    return fitted(brentq(error, 0.5, 1.5, xtol=1e-12, rtol=1e-14))


def relative_swing(tank):
    """Each code's swing against code 0's, less one, from the parallel resistance."""
    return np.array([amplitude(tank, code, 0, 1.0) for code in range(CODES)]) - 1.0


def with_swing_capacitance(tank, low_code, low_hz, high_code, high_hz, middle_code, middle_hz):
    """Bank scale, fixed capacitance and a capacitance that follows the swing, from three codes.

    The varactors hold more capacitance at a larger swing, so each code carries slope times its
    relative swing on top of the bank. The swing comes from the tank before the term is added.
    """
    middle_code = _check_code(middle_code)
    swing = relative_swing(tank)

    def fitted(slope):
        return with_bank_scale(replace(tank, bank_capacitance=tank.bank_capacitance + slope * swing),
                               low_code, low_hz, high_code, high_hz)

    def error(slope):
        return frequency(fitted(slope), middle_code) - middle_hz

    # The slope is searched over plus and minus the whole bank's span, in eight steps.
    span = abs(tank.bank_capacitance[-1] - tank.bank_capacitance[0])
    slopes = np.linspace(-span, span, 9)
    errors = []
    for slope in slopes:
        try:
            errors.append(error(slope))
        except ValueError:
            errors.append(math.nan)
    for left, right, left_error, right_error in zip(slopes[:-1], slopes[1:], errors[:-1], errors[1:]):
        if left_error * right_error <= 0:
            result = fitted(brentq(error, left, right, xtol=1e-9 * span, rtol=1e-14))
            # The bank scale applies to the swing term too, so the slope is read back from the
            # fitted bank as scale times bank plus slope times swing.
            terms = np.column_stack((tank.bank_capacitance, swing))
            (_, slope), *_ = np.linalg.lstsq(terms, result.bank_capacitance, rcond=None)
            return result, float(slope)
    raise ValueError(f"no swing capacitance within the bank's span gives {middle_hz} Hz at code {middle_code}")

