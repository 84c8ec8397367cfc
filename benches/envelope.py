#!/usr/bin/env python3
import argparse
import importlib.util
import sys
from pathlib import Path

import numpy as np

spec = importlib.util.spec_from_file_location("measure", Path(__file__).resolve().parent / "measure.py")
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)

MIN_PEAKS = 8


def envelope_tau(time, signal, low, high, start):
    # Peaks of every half cycle, kept between the two levels and after the start. A straight line
    # through their logarithms gives the growth rate of the small-signal envelope.
    band = 0.1 * low
    peaks = measure.half_cycle_peaks(time, signal, band)
    keep = (peaks[:, 0] >= start) & (peaks[:, 1] >= low) & (peaks[:, 1] <= high)
    chosen = peaks[keep]
    if len(chosen) < MIN_PEAKS:
        raise measure.MeasureError(
            f"{len(chosen)} half-cycle peaks between {low * 1e3:.3g} and {high * 1e3:.3g} mV, "
            f"fewer than {MIN_PEAKS}")
    slope = np.polyfit(chosen[:, 0], np.log(chosen[:, 1]), 1)[0]
    if slope <= 0:
        raise measure.MeasureError("the envelope does not grow between the levels")
    return 1.0 / slope


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Envelope time constant of the I tank after enable, from the half-cycle peaks "
        "of the differential signal between two levels. Prints envelope_tau_ns.")
    parser.add_argument("file", help="wrdata file")
    parser.add_argument("--ip", required=True, help="tank I plus column")
    parser.add_argument("--in", dest="inn", required=True, help="tank I minus column")
    parser.add_argument("--low", type=measure.spice_number, default=1e-3, help="lower level in V (default 1m)")
    parser.add_argument("--high", type=measure.spice_number, default=50e-3, help="upper level in V (default 50m)")
    parser.add_argument("--start", type=measure.spice_number, default=0.0, help="first time in s")
    options = parser.parse_args(argv)
    try:
        record = measure.read_wrdata(options.file)
        signal = record.differential(options.ip, options.inn)
        tau = envelope_tau(record.time, signal, options.low, options.high, options.start)
    except measure.MeasureError as problem:
        print(f"envelope: {problem}", file=sys.stderr)
        return 1
    print(f"envelope_tau_ns = {tau * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
