import math

from scipy.constants import k as BOLTZMANN


def _check_positive(**values):
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive and finite, not {value!r}")


def noise_factor(noise_current_density, conductance, temperature_k):
    # Noise current at the tank node over the thermal noise of the tank loss
    _check_positive(noise_current_density=noise_current_density, conductance=conductance,
                    temperature_k=temperature_k)
    return noise_current_density / (4 * BOLTZMANN * temperature_k * conductance)


def signal_power(amplitude, conductance):
    _check_positive(amplitude=amplitude, conductance=conductance)
    return amplitude ** 2 * conductance / 2


def phase_noise_dbc(offset_hz, frequency_hz, loaded_q, noise_factor, signal_power, temperature_k):
    # Leeson without a flicker corner
    _check_positive(offset_hz=offset_hz, frequency_hz=frequency_hz, loaded_q=loaded_q,
                    noise_factor=noise_factor, signal_power=signal_power, temperature_k=temperature_k)
    floor = 2 * noise_factor * BOLTZMANN * temperature_k / signal_power
    shaping = 1 + (frequency_hz / (2 * loaded_q * offset_hz)) ** 2
    return 10 * math.log10(floor * shaping)
