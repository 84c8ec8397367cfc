#!/usr/bin/env python3
import argparse
import csv
import importlib.util
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ss_bcs_hot")
CODES = 32
TARGET_GHZ = 3.96
BAND_GHZ = (3.76, 4.16)
PHASE_LIMIT_DEG = 6.0
STRETCH_OFFSET_HZ = 1e6
STRETCH_DBC = -105.0
FIRST_ENABLE_S = 1.1e-9  # code 0
STARTUP_WINDOW_S = 25e-9
STARTUP_ZOOM_S = 1e-9  # end of the window, to show the direction
CORNER_VDD = {"tt": 1.2, "ss_cold": 1.08, "ss_hot": 1.08, "ff_hot": 1.32, "ss_bcs_hot": 1.08}
TUNE_EDGE_V = 0.15
TUNE_LIMIT_PCT = 2.0

MODEL_COLUMNS = ("code", "frequency_hz", "bank_capacitance_f", "conductance_s")
AGREEMENT_COLUMNS = ("code", "model_hz", "transistor_hz", "error_pct")
PHASE_NOISE_COLUMNS = ("offset_hz", "phase_noise_dbc_hz")
STARTUP_COLUMNS = ("v(xdut.ip)", "v(xdut.in)", "v(xdut.qp)", "v(xdut.qn)")

FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
SAMPLE_FOLDER = re.compile(r"tt_sample_\d+")
COMMIT = re.compile(r"[0-9a-f]{7,40}")

# Wrdata reader of the benches
measure_spec = importlib.util.spec_from_file_location("measure", ROOT / "benches" / "measure.py")
measure = importlib.util.module_from_spec(measure_spec)
measure_spec.loader.exec_module(measure)


class RunError(Exception):
    pass


# FILES

def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise RunError(f"{path}: missing") from None
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise RunError(f"{path}: not a text file") from None


def number(path, line, text):
    if not NUMBER.fullmatch(text.strip()):
        raise RunError(f"{path}:{line}: not a number: {text!r}")
    return float(text)


def figures(path):
    """Every 'name = value' line of a post-processing log. Any other line is an error."""
    values = {}
    for line, content in enumerate(read_text(path).splitlines(), 1):
        if not content.strip():
            continue
        match = FIGURE_LINE.fullmatch(content)
        if not match:
            raise RunError(f"{path}:{line}: not a 'name = value' line: {content.strip()!r}")
        values[match.group(1)] = number(path, line, match.group(2))
    return values


def read_figure(path, name):
    values = figures(path)
    if name not in values:
        raise RunError(f"{path}: {name} was not printed")
    return values[name]


def table(path, columns):
    """The rows of a CSV file with exactly these columns, as an array."""
    rows = list(csv.reader(read_text(path).splitlines()))
    if not rows or tuple(rows[0]) != columns:
        raise RunError(f"{path}:1: header is not {','.join(columns)}")
    data = []
    for line, row in enumerate(rows[1:], 2):
        if len(row) != len(columns):
            raise RunError(f"{path}:{line}: {len(row)} fields, the header has {len(columns)}")
        data.append([number(path, line, field) for field in row])
    if len(data) < 2:
        raise RunError(f"{path}: fewer than two rows")
    return np.array(data)


def code_table(path, columns):
    data = table(path, columns)
    if not np.array_equal(data[:, 0], np.arange(CODES)):
        raise RunError(f"{path}: codes are not 0 to {CODES - 1} in order")
    return data


# RUN LABEL
# A plot names its run by configuration and commit. signoff records neither in the run folder, so
# both are given on the command line, and a path of the drawing machine is refused.

def run_label(config, commit):
    if not COMMIT.fullmatch(commit):
        raise RunError(f"--commit {commit!r}: not a commit hash (7 to 40 hex digits)")
    path = Path(config)
    if path.is_absolute() or ".." in path.parts or path.suffix != ".toml":
        raise RunError(f"--config {config!r}: not a configuration relative to the project, e.g. signoff/numqlo.toml")
    return f"{path.as_posix()} on {commit}"


# RUN FOLDER

def corner_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise RunError(f"{folder}: no {bench} bench at {corner} in this run")
    return folder


def model_frequencies(run):
    return {corner: code_table(corner_folder(run, "model", corner) / "model_frequencies.csv", MODEL_COLUMNS)[:, 1]
            for corner in CORNERS}


def transistor_frequencies(run):
    return {corner: code_table(corner_folder(run, "agreement", corner) / "agreement.csv", AGREEMENT_COLUMNS)[:, 2]
            for corner in CORNERS}


def end_code_frequencies(run):
    """Codes 0 and 31 from the range bench's long runs, in Hz."""
    ends = {}
    for corner in CORNERS:
        log = corner_folder(run, "range", corner) / "post.log"
        ends[corner] = {0: 1e9 * read_figure(log, "f_code0_ghz"), CODES - 1: 1e9 * read_figure(log, "f_code31_ghz")}
    return ends


def tuning_curve(log, vdd):
    """vtune in V and frequency in Hz at the five points of the tune bench, in rising vtune."""
    names = ("f_zero_ghz", "f_low_ghz", "f_mid_ghz", "f_high_ghz", "f_full_ghz")
    vtune = np.array([0.0, TUNE_EDGE_V, vdd / 2, vdd - TUNE_EDGE_V, vdd])
    frequency = np.array([1e9 * read_figure(log, name) for name in names])
    return np.column_stack((vtune, frequency))


def tuning_curves(run):
    return {corner: tuning_curve(corner_folder(run, "tune", corner) / "post.log", CORNER_VDD[corner])
            for corner in CORNERS}


def phase_noise(run):
    curves = {}
    for corner in CORNERS:
        path = corner_folder(run, "model", corner) / "model_phase_noise.csv"
        data = table(path, PHASE_NOISE_COLUMNS)
        if not (np.all(data[:, 0] > 0) and np.all(np.diff(data[:, 0]) > 0)):
            raise RunError(f"{path}: offsets must be positive and rising")
        if not data[0, 0] <= STRETCH_OFFSET_HZ <= data[-1, 0]:
            raise RunError(f"{path}: offsets do not span 1 MHz")
        curves[corner] = data
    return curves


def mismatch(run):
    """Phase error of the nominal tt run and of every tt mismatch sample, in degrees."""
    nominal = read_figure(corner_folder(run, "quad", "tt") / "post.log", "phase_error_deg")
    folders = sorted(folder for folder in (Path(run) / "spec" / "quad").iterdir()
                     if folder.is_dir() and SAMPLE_FOLDER.fullmatch(folder.name))
    if len(folders) < 2:
        raise RunError(f"{Path(run) / 'spec' / 'quad'}: fewer than two tt mismatch samples")
    samples = np.array([read_figure(folder / "post.log", "phase_error_deg") for folder in folders])
    return nominal, samples


def startup(run):
    """Time from the first enable and the I and Q tank voltages over the start-up window."""
    path = corner_folder(run, "startup", "tt") / "startup.dat"
    try:
        record = measure.read_wrdata(path)
        inside = record.window(FIRST_ENABLE_S, FIRST_ENABLE_S + STARTUP_WINDOW_S)
        i_signal = record.differential(STARTUP_COLUMNS[0], STARTUP_COLUMNS[1])[inside]
        q_signal = record.differential(STARTUP_COLUMNS[2], STARTUP_COLUMNS[3])[inside]
    except measure.MeasureError as error:
        raise RunError(f"{path}: {error}") from None
    return record.time[inside] - FIRST_ENABLE_S, i_signal, q_signal


# DRAWING

def new_figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(rows, 1, figsize=(8, 5), dpi=100, squeeze=False)
    return figure, axes[:, 0]


def save(figure, label, path):
    import io

    import matplotlib.pyplot as pyplot
    from PIL import Image

    figure.text(0.995, 0.005, label, ha="right", va="bottom", fontsize=6, color="0.5")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    image = io.BytesIO()
    figure.savefig(image, format="png")
    pyplot.close(figure)

    # A full-colour PNG of the start-up waveform runs to about 160 kB, so every plot is stored
    # with a 256-colour palette.
    Image.open(image).convert("RGB").quantize(colors=256).save(path, optimize=True)


def corner_colours():
    import matplotlib.pyplot as pyplot

    cycle = pyplot.rcParams["axes.prop_cycle"].by_key()["color"]
    return dict(zip(CORNERS, cycle))


def draw_frequencies(label, path, model, transistors, ends):
    figure, (axes,) = new_figure()
    colours = corner_colours()
    codes = np.arange(CODES)

    axes.axhspan(*BAND_GHZ, color="0.92", zorder=0, label="3.76 to 4.16 GHz band")
    axes.axhline(TARGET_GHZ, color="0.3", linestyle="--", linewidth=0.8, label="3.96 GHz")
    for corner in CORNERS:
        colour = colours[corner]
        axes.plot(codes, model[corner] / 1e9, color=colour, linewidth=1.2, label=corner)
        axes.plot(codes, transistors[corner] / 1e9, "o", color=colour, markersize=3)
        axes.plot(list(ends[corner]), np.array(list(ends[corner].values())) / 1e9, "s", color=colour,
                  markersize=7, markerfacecolor="none")

    # Kinds of mark
    axes.plot([], [], "k-", linewidth=1.2, label="model")
    axes.plot([], [], "ko", markersize=3, label="extracted core, agreement bench")
    axes.plot([], [], "ks", markersize=7, markerfacecolor="none", label="extracted core, range bench")

    axes.set_xlim(-0.5, CODES - 0.5)
    axes.set_xlabel("bank code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Frequency at each code, model and extracted core", fontsize=11)
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    save(figure, label, path)


def draw_mismatch(label, path, nominal, samples):
    figure, (axes,) = new_figure()
    mean, sigma = samples.mean(), samples.std(ddof=1)
    numbers = np.arange(1, samples.size + 1)

    axes.axhspan(-PHASE_LIMIT_DEG, PHASE_LIMIT_DEG, color="0.94", zorder=0)
    for limit in (-PHASE_LIMIT_DEG, PHASE_LIMIT_DEG):
        axes.axhline(limit, color="tab:red", linewidth=1.0)
    axes.plot([], [], color="tab:red", linewidth=1.0, label=f"limit ±{PHASE_LIMIT_DEG:g} deg")
    axes.axhline(mean, color="tab:blue", linestyle="--", linewidth=0.9, label=f"mean {mean:+.3f} deg")
    axes.axhspan(mean - 3 * sigma, mean + 3 * sigma, color="tab:blue", alpha=0.12, zorder=1,
                 label=f"mean ± 3 sigma, {mean - 3 * sigma:+.3f} to {mean + 3 * sigma:+.3f} deg")
    axes.axhline(nominal, color="0.2", linewidth=0.9, label=f"nominal tt {nominal:+.3f} deg")
    axes.plot(numbers, samples, "o", color="tab:blue", markersize=4, label="mismatch sample")

    axes.set_xlim(0, samples.size + 1)
    axes.set_ylim(-1.25 * PHASE_LIMIT_DEG, 1.25 * PHASE_LIMIT_DEG)
    axes.set_xlabel("sample")
    axes.set_ylabel("phase error (deg)")
    axes.set_title(f"Quadrature phase error at the buffer outputs, {samples.size} mismatch samples at tt, "
                   "extracted core", fontsize=10)
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7, loc="lower right", ncol=2)
    save(figure, label, path)


def draw_startup(label, path, time, i_signal, q_signal):
    figure, (whole, zoom) = new_figure(2)
    nanoseconds = 1e9 * time
    zoomed = time >= STARTUP_WINDOW_S - STARTUP_ZOOM_S

    for axes, keep in ((whole, slice(None)), (zoom, zoomed)):
        axes.plot(nanoseconds[keep], 1e3 * i_signal[keep], color="tab:blue", linewidth=0.7, label="I (ip - in)")
        axes.plot(nanoseconds[keep], 1e3 * q_signal[keep], color="tab:orange", linewidth=0.7, label="Q (qp - qn)")
        axes.set_ylabel("mV")
        axes.grid(linewidth=0.3)
    whole.set_xlim(0, 1e9 * STARTUP_WINDOW_S)
    whole.axvspan(1e9 * (STARTUP_WINDOW_S - STARTUP_ZOOM_S), 1e9 * STARTUP_WINDOW_S, color="0.9", zorder=0)
    whole.legend(fontsize=7, loc="lower right")
    whole.set_title("Start-up after the first enable at tt, code 0, extracted core", fontsize=11)
    zoom.set_xlim(1e9 * (STARTUP_WINDOW_S - STARTUP_ZOOM_S), 1e9 * STARTUP_WINDOW_S)
    zoom.set_xlabel("time from enable (ns)")
    zoom.set_title("Last nanosecond of the window", fontsize=9)
    save(figure, label, path)


def draw_tuning(label, path, curves):
    figure, (axes,) = new_figure()
    colours = corner_colours()

    for corner in CORNERS:
        vtune, frequency = curves[corner].T
        middle = frequency[2]
        axes.plot(vtune, 100.0 * (frequency / middle - 1.0), "o-", color=colours[corner], linewidth=1.2,
                  label=f"{corner}, {middle / 1e9:.4f} GHz at vdd/2")
    for level in (TUNE_LIMIT_PCT, -TUNE_LIMIT_PCT):
        axes.axhline(level, color="tab:red", linewidth=0.8, linestyle="--")

    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency against vdd/2 (%)")
    axes.set_title("Tuning at the searched code, extracted core, 2% limit dashed", fontsize=11)
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7, loc="lower right")
    save(figure, label, path)


def draw_phase_noise(label, path, curves):
    figure, (axes,) = new_figure()
    colours = corner_colours()

    for corner in CORNERS:
        offsets, levels = curves[corner].T
        at_stretch = np.interp(np.log10(STRETCH_OFFSET_HZ), np.log10(offsets), levels)
        axes.semilogx(offsets, levels, color=colours[corner], linewidth=1.2,
                      label=f"{corner}, {at_stretch:.1f} dBc/Hz at 1 MHz")
    axes.plot(STRETCH_OFFSET_HZ, STRETCH_DBC, "v", color="tab:red", markersize=8,
              label="stretch limit, -105 dBc/Hz at 1 MHz")

    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title("Phase noise at the searched code, Leeson estimate from .noise, model", fontsize=11)
    axes.grid(which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    save(figure, label, path)


# COMMAND LINE

def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from one sign-off run folder.")
    parser.add_argument("run", type=Path, help="run folder, e.g. build/signoff/numqlo")
    parser.add_argument("--config", required=True, help="configuration of the run, e.g. signoff/numqlo.toml")
    parser.add_argument("--commit", required=True, help="commit that the run was made on, e.g. 3280ac0")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder for the PNGs (default doc)")
    options = parser.parse_args()

    # Everything is read before anything is drawn, so a bad run draws nothing.
    try:
        label = run_label(options.config, options.commit)
        if not options.run.is_dir():
            raise RunError(f"{options.run}: no such run folder")
        model = model_frequencies(options.run)
        transistors = transistor_frequencies(options.run)
        ends = end_code_frequencies(options.run)
        nominal, samples = mismatch(options.run)
        time, i_signal, q_signal = startup(options.run)
        curves = phase_noise(options.run)
        tuning = tuning_curves(options.run)
    except RunError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)

    try:
        import matplotlib  # noqa: F401
    except ImportError:
        print("plots: matplotlib is needed to draw (pip install matplotlib)", file=sys.stderr)
        sys.exit(1)

    options.out.mkdir(parents=True, exist_ok=True)
    draw_frequencies(label, options.out / "frequency_per_code.png", model, transistors, ends)
    draw_mismatch(label, options.out / "phase_error_mismatch.png", nominal, samples)
    draw_startup(label, options.out / "startup.png", time, i_signal, q_signal)
    draw_phase_noise(label, options.out / "leeson.png", curves)
    draw_tuning(label, options.out / "tuning.png", tuning)


if __name__ == "__main__":
    main()
