#!/usr/bin/env python3
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks, search, spice  # noqa: E402

TARGET_HZ = 3.96e9
OFFSETS_HZ = [1e6, *np.logspace(4, 8, 41)]  # the figure first


def error_pct(frequency):
    return 100 * (frequency / TARGET_HZ - 1)


def main():
    corner = spice.Corner.from_environment()
    model = blocks.build(corner)
    table = model.frequencies

    codes = search.reachable_codes(table)
    worst = search.worst_code(table, TARGET_HZ)
    levels, noise_factor = blocks.phase_noise(corner, model, worst, OFFSETS_HZ)
    phase_noise = levels[0]

    # TABLE FOR THE DATASHEET
    with open(corner.folder / "model_frequencies.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "frequency_hz", "bank_capacitance_f", "conductance_s"])
        for code in range(search.CODES):
            writer.writerow([code, f"{table[code]:.6f}", f"{model.tank.bank_capacitance[code]:.6e}",
                             f"{model.tank.conductance[code]:.6e}"])

    with open(corner.folder / "model_phase_noise.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_hz", "phase_noise_dbc_hz"])
        for offset, level in zip(OFFSETS_HZ[1:], levels[1:]):
            writer.writerow([f"{offset:.6g}", f"{level:.4f}"])

    # FIGURES
    tank = model.tank
    print(f"fixed_capacitance_ff = {tank.fixed_capacitance * 1e15:.2f}")
    print(f"coupling_ratio = {tank.coupling:.4f}")
    print(f"coupling_delay_ps = {tank.coupling_delay * 1e12:.3f}")
    print(f"swing_capacitance_ff = {model.swing_slope * 1e15:.2f}")
    print(f"f_code0_ghz = {table[0] / 1e9:.6f}")
    print(f"f_code31_ghz = {table[-1] / 1e9:.6f}")
    print(f"start_error_pct = {error_pct(table[search.START_CODE]):.4f}")
    print(f"code_low = {codes[0]}")
    print(f"code_high = {codes[-1]}")
    print(f"search_error_pct = {search.search_error_pct(table, TARGET_HZ):.4f}")
    print(f"noise_factor = {noise_factor:.3f}")
    print(f"phase_noise_1mhz_dbc = {phase_noise:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
