import math
from dataclasses import dataclass

import numpy as np

from model import leeson, search, tank as tanks
from model.spice import ROOT, SimulationError, deck, records, run, value

DECKS = ROOT / "benches" / "blocks"
PROBE_HZ = 3.96e9

# Each code's frequency is the mean of four periods from 2 ns. By then the kicked IP reads within
# 0.04% of a long run at tt and ss_cold. A first run of 3.9 ns holds the four periods down to
# 2.8 GHz, and later runs stop on the frequency of the code before.
RUN_START = "2n"
RUN_PERIODS = 4
RUN_STOP = "3.9n"
MIDDLE_CODE = 16


@dataclass
class CodeRun:
    frequency: float   # Hz
    q_lag: float       # periods of Q behind I
    coupling_lag: float  # periods of the coupling gates behind their tank
    amplitude: float   # V, differential peak at the I tank


# BLOCK RUNS

def inductor(corner):
    """Series L and R of one tank inductor from its AC run."""
    text = deck(corner, DECKS / "inductor_ac.sp", [("frequency", PROBE_HZ)])
    output = run(corner, "inductor_ac", text)
    return value(output, "reactance") / (2 * math.pi * PROBE_HZ), value(output, "resistance")


def bank(corner, inductance, resistance):
    """Capacitance and conductance of the disabled core on one tank node, at each code."""
    text = deck(corner, DECKS / "bank_ac.sp", [("frequency", PROBE_HZ)])
    rows = records(run(corner, "bank_ac", text), "code", ["resistance", "reactance"])
    if [int(row["code"]) for row in rows] != list(range(search.CODES)):
        raise SimulationError("bank_ac: codes 0 to 31 were not all printed")
    impedances = [complex(row["resistance"], row["reactance"]) for row in rows]
    return tank_half(impedances, inductance, resistance, PROBE_HZ)


def tank_half(impedances, inductance, resistance, frequency):
    """Capacitance and conductance on one tank node from the impedance across the tank."""
    omega = 2 * math.pi * frequency

    # The differential impedance holds two inductors and two tank halves in series.
    inductors = 1 / (2 * complex(resistance, omega * inductance))
    half = np.array([2 * (1 / impedance - inductors) for impedance in impedances])
    return half.imag / omega, half.real


def coupling(corner):
    """Coupling to core tail current ratio, from the operating points of two cores."""
    output = run(corner, "tails", deck(corner, DECKS / "tails.sp"))
    core = value(output, "core_only")
    if not core > 0:
        raise SimulationError(f"tails: no core current ({core})")
    return (value(output, "with_coupling") - core) / core


def code_runs(corner, first, last, name="code_runs"):
    """The whole IP at each code from first to last, one short run each."""
    settings = [("first", first), ("last", last), ("start", RUN_START), ("periods", RUN_PERIODS),
                ("stop", RUN_STOP)]
    rows = records(run(corner, name, deck(corner, DECKS / "code_runs.sp", settings)), "code",
                   ["frequency", "q_lag", "coupling_lag", "amplitude", "b4_level", "b0_level"])
    if [int(row["code"]) for row in rows] != list(range(first, last + 1)):
        raise SimulationError(f"{name}: codes {first} to {last} were not all printed")

    runs = {}
    for row in rows:
        code = int(row["code"])
        for bit, level in ((4, row["b4_level"]), (0, row["b0_level"])):
            if abs(level - (code >> bit & 1)) > 0.05:
                raise SimulationError(f"{name}: bit {bit} at {level:.3f} of vdd in the run of code {code}")
        if not 0.15 < row["q_lag"] < 0.35:
            raise SimulationError(f"{name}: Q lags I by {row['q_lag']:.3f} periods at code {code}")
        runs[code] = CodeRun(row["frequency"], row["q_lag"], row["coupling_lag"], row["amplitude"])
    return runs


def noise_current(corner, code, frequency):
    """Noise current density across the I tank of the running IP, in A^2/Hz."""
    text = deck(corner, DECKS / "core_noise.sp", [("frequency", frequency)], [("code", code)])
    density = value(run(corner, "core_noise", text), "current_density")
    if not density > 0:
        raise SimulationError(f"core_noise: noise current density {density}")
    return density


# MODEL FROM THE BLOCK RUNS

@dataclass
class Model:
    tank: tanks.Tank
    references: dict           # the runs at codes 0, 16 and 31
    frequencies: np.ndarray    # Hz at each code
    bank_ac_capacitance: np.ndarray  # F, disabled core on one tank node
    swing_slope: float         # F per unit of relative swing


def build(corner):
    inductance, resistance = inductor(corner)
    capacitance, conductance = bank(corner, inductance, resistance)
    ratio = coupling(corner)
    top = search.CODES - 1
    reference = code_runs(corner, 0, 0, "reference_code0")[0]
    bottom = code_runs(corner, top, top, "reference_code31")[top]
    middle = code_runs(corner, MIDDLE_CODE, MIDDLE_CODE, f"reference_code{MIDDLE_CODE}")[MIDDLE_CODE]

    # The coupling gates lag their tank through one RC, so tan(phi) grows with frequency.
    omega = 2 * math.pi * reference.frequency
    delay = math.tan(2 * math.pi * reference.coupling_lag) / omega

    # The off switches' junctions swing with the tank, so the bank spans less in oscillation
    # than in the AC run, and the varactors hold more capacitance where the swing is larger. The
    # two end codes and the middle one set the fixed capacitance, the bank's ratio and the
    # varactors' capacitance per unit of relative swing.
    tank = tanks.Tank(inductance, resistance, capacitance - capacitance[0], conductance,
                      capacitance[0], ratio, delay)
    tank, swing_slope = tanks.with_swing_capacitance(tank, 0, reference.frequency, top, bottom.frequency,
                                                     MIDDLE_CODE, middle.frequency)
    references = {0: reference, MIDDLE_CODE: middle, top: bottom}
    return Model(tank, references, tanks.frequencies(tank), capacitance, swing_slope)


def phase_noise(corner, model, code, offsets_hz=(1e6,)):
    """Leeson's estimate at one code and each offset, with the noise factor of the running IP."""
    frequency = model.frequencies[code]
    omega = 2 * math.pi * frequency
    tank_half = tanks.admittance(model.tank, code, omega)
    conductance = tank_half.real / 2  # across the differential tank
    amplitude = tanks.amplitude(model.tank, code, 0, model.references[0].amplitude)
    temperature = corner.temperature + 273.15
    factor = leeson.noise_factor(noise_current(corner, code, frequency), conductance, temperature)
    power = leeson.signal_power(amplitude, conductance)
    loaded_q = tanks.loaded_q(model.tank, code, omega)
    levels = [leeson.phase_noise_dbc(offset, frequency, loaded_q, factor, power, temperature)
              for offset in offsets_hz]
    return levels, factor
