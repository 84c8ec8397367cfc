#!/usr/bin/env python3
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks, search, spice  # noqa: E402


def main():
    corner = spice.Corner.from_environment()
    model = blocks.build(corner)

    # The model's reference runs are the transistor points at codes 0 and 31, so those codes
    # agree by construction and the other 30 decide the row.
    top = search.CODES - 1
    runs = blocks.code_runs(corner, 1, top - 1, "agreement_runs")
    runs.update(model.references)
    transistors = [runs[code].frequency for code in range(search.CODES)]
    errors = [100 * (model.frequencies[code] / transistors[code] - 1) for code in range(search.CODES)]

    with open(corner.folder / "agreement.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "model_hz", "transistor_hz", "error_pct"])
        for code in range(search.CODES):
            writer.writerow([code, f"{model.frequencies[code]:.1f}", f"{transistors[code]:.1f}",
                             f"{errors[code]:.5f}"])

    searched = search.reachable_codes(model.frequencies)
    everywhere = search.worst(errors, range(search.CODES))
    print(f"worst_code = {everywhere}")
    print(f"worst_error_pct = {errors[everywhere]:.4f}")
    print(f"searched_error_pct = {errors[search.worst(errors, searched)]:.4f}")
    print(f"transistor_search_code_low = {search.reachable_codes(transistors)[0]}")
    print(f"transistor_search_code_high = {search.reachable_codes(transistors)[-1]}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)
