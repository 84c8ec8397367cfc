#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks, search, spice  # noqa: E402

DECK = Path(__file__).resolve().parent / "search.sp"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", action="store_true",
                        help="print the model's reachable codes in place of failing when there are several")
    options = parser.parse_args()
    corner = spice.Corner.from_environment()

    # MODEL CODE FROM THIS BENCH'S OWN BLOCK RUNS
    model = blocks.build(corner)
    codes = search.reachable_codes(model.frequencies)
    print(f"model_code_low = {codes[0]}")
    print(f"model_code_high = {codes[-1]}")
    if len(codes) != 1 and not options.record:
        raise ValueError(f"the model's code depends on the window phases here: {codes}")

    # CO-SIMULATED SEARCH
    output = spice.run(corner, "search", spice.deck(corner, DECK), timeout_s=None)
    values = {name: spice.value(output, name) for name in ("code", "freq_ghz", "freq_error_pct", "done_at")}
    for name, number in values.items():
        print(f"{name} = {number:.6g}")
    if len(codes) == 1:
        print(f"code_difference = {round(values['code']) - codes[0]}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"search: {error}", file=sys.stderr)
        sys.exit(1)
