#!/usr/bin/env python3
import argparse
import math
import re
import sys

import numpy as np

TARGET_GHZ = 3.96
MIN_CYCLES = 20  # quad and range, per edge direction
MIN_DIVIDER_PERIODS = 30
MIN_DIRECTION_CYCLES = 3  # startup, settled part only
MIN_SHORT_CYCLES = 6  # tune, the records that stop at 5.6 ns
HYSTERESIS = 0.1  # of the peak amplitude
SETTLED_FRACTION = 0.2
T90_FRACTION = 0.9


class MeasureError(Exception):
    pass


# WAVEFORM FILE

class Record:
    def __init__(self, names, data):
        self.names = names
        self.data = data
        self.time = data[:, 0]

    def column(self, name):
        hits = [k for k, have in enumerate(self.names) if have == name]
        if not hits:
            hits = [k for k, have in enumerate(self.names) if have.lower() == name.lower()]
        if not hits:
            raise MeasureError(f"column {name!r} not found, the file has: {' '.join(self.names)}")
        if len(hits) > 1:
            raise MeasureError(f"column {name!r} appears {len(hits)} times")
        return self.data[:, hits[0]]

    def differential(self, plus, minus):
        return self.column(plus) - self.column(minus)

    def window(self, t0, t1):
        start, stop = self.time[0], self.time[-1]
        slack = 1e-9 * (stop - start)
        t0 = start if t0 is None else t0
        t1 = stop if t1 is None else t1
        if t0 < start - slack or t1 > stop + slack:
            raise MeasureError(f"window {t0:g} s to {t1:g} s is outside the record ({start:g} s to {stop:g} s)")
        if t1 <= t0:
            raise MeasureError(f"window {t0:g} s to {t1:g} s is empty")
        inside = (self.time >= t0) & (self.time <= t1)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"window {t0:g} s to {t1:g} s holds fewer than two samples")
        return inside


def read_wrdata(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text file") from None

    header = next((number for number, line in enumerate(lines) if line.strip()), None)
    if header is None:
        raise MeasureError(f"{path} is empty")
    names = lines[header].split()
    if names[0].lower() != "time":
        raise MeasureError(f"{path}:{header + 1}: header must start with 'time' (wr_vecnames and wr_singlescale set?)")
    body = lines[header + 1:]
    if sum(1 for line in body if line.strip()) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")

    # The C parser of loadtxt is fast but its messages give no line, so any doubt goes to the slow
    # parser, which finds the line. float() takes digit separators, which no simulator writes.
    try:
        data = np.loadtxt(body, ndmin=2)
        clean = data.shape[1] == len(names) and np.all(np.isfinite(data)) and not any("_" in line for line in body)
    except ValueError:
        clean = False
    if not clean:
        data = parse_rows(path, body, header + 2, len(names))

    # Time order
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        row = int(np.argmax(steps < 0)) + 1
        number = [number for number, line in enumerate(body, header + 2) if line.strip()][row]
        raise MeasureError(f"{path}:{number}: time goes backwards")
    return Record(names, data)


def parse_rows(path, body, first_number, width):
    rows = []
    for number, line in enumerate(body, first_number):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, the header has {width}")
        bad = [field for field in fields if not is_number(field)]
        if bad:
            raise MeasureError(f"{path}:{number}: bad number {bad[0]!r}")
        values = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(values)
    return np.array(rows).reshape(-1, width)


def is_number(text):
    if "_" in text:
        return False
    try:
        float(text)
    except ValueError:
        return False
    return True


# ZERO CROSSINGS

def crossings(time, signal, level, band):
    offset = signal - level
    positive = offset >= 0
    raw = np.nonzero(positive[:-1] != positive[1:])[0]
    if raw.size == 0:
        return np.empty(0), np.empty(0)
    ahead, behind = offset[raw + 1], offset[raw]
    raw_times = time[raw] - behind * (time[raw + 1] - time[raw]) / (ahead - behind)

    # A crossing counts only once the signal has left level +- band on the far side, so ripple near
    # the level gives one crossing per edge.
    outside = np.nonzero(np.abs(offset) > band)[0]
    side = offset[outside] > 0
    change = np.nonzero(side[:-1] != side[1:])[0]
    # The last raw crossing before the sample that leaves the band is the one kept.
    pick = np.searchsorted(raw, outside[change + 1], side="left") - 1
    times = raw_times[pick]
    rising = side[change + 1]
    return times[rising], times[~rising]


def amplitude(signal):
    return 0.5 * (signal.max() - signal.min())


def edges(time, signal, min_amp, what):
    peak = amplitude(signal)
    if peak < min_amp:
        raise MeasureError(f"no oscillation on {what}: peak {peak * 1e3:.3g} mV, below {min_amp * 1e3:.3g} mV")
    return crossings(time, signal, 0.0, HYSTERESIS * peak)


# AVERAGES

def wrap_deg(angle):
    return angle - 360.0 * np.ceil((angle - 180.0) / 360.0)


def mean_deg(angles):
    angles = np.asarray(angles, dtype=float)
    vector = np.mean(np.exp(1j * np.radians(angles)))
    if abs(vector) < 0.5:
        raise MeasureError("phase samples are spread over the whole circle")
    centre = math.degrees(np.angle(vector))
    return float(wrap_deg(centre + np.mean(wrap_deg(angles - centre))))


def mean_period(rising, falling, min_cycles, what):
    counts = (rising.size - 1, falling.size - 1)
    if min(counts) < min_cycles:
        raise MeasureError(f"too few cycles on {what}: {max(min(counts), 0)} in the window, need {min_cycles}")
    return 0.5 * ((rising[-1] - rising[0]) / counts[0] + (falling[-1] - falling[0]) / counts[1])


# QUADRATURE PHASE

def first_in_period(times, starts, periods):
    """The first of times at or after each start and before the period's end, and whether there is one."""
    index = np.searchsorted(times, starts, side="left")
    found = times[np.minimum(index, times.size - 1)]
    return found, (index < times.size) & (found < starts + periods)


def phase_error(time, i_signal, q_signal, min_amp, min_cycles=MIN_CYCLES):
    i_edges = edges(time, i_signal, min_amp, "I")
    q_edges = edges(time, q_signal, min_amp, "Q")

    # One mean per edge direction, so an offset on either signal cancels
    means = []
    for direction, i_times, q_times in zip(("rising", "falling"), i_edges, q_edges):
        if i_times.size < 2 or q_times.size == 0:
            raise MeasureError(f"too few cycles on I and Q: no {direction} pairs in the window")
        # Each I period is paired with the Q edge of the same direction inside it, so every period
        # counts whatever the phase, 180 degrees of error included.
        start = i_times[:-1]
        period = np.diff(i_times)
        found, keep = first_in_period(q_times, start, period)
        if np.count_nonzero(keep) < min_cycles:
            raise MeasureError(f"too few cycles on I and Q: {np.count_nonzero(keep)} {direction} pairs in the window, need {min_cycles}")
        lag = 360.0 * (found[keep] - start[keep]) / period[keep]
        means.append(mean_deg(wrap_deg(lag - 90.0)))
    return mean_deg(means)


# BENCHES

def measure_quad(record, options):
    inside = record.window(options.t0, options.t1)
    time = record.time[inside]
    tank_i = record.differential(options.ip, options.inn)[inside]

    tank_q = None
    if options.qp and options.qn:
        tank_q = record.differential(options.qp, options.qn)[inside]
    elif options.qp or options.qn:
        raise MeasureError("give both of --qp --qn or neither")

    buffered = [options.oip, options.oin, options.oqp, options.oqn]
    if all(buffered):
        i_signal = record.differential(options.oip, options.oin)[inside]
        q_signal = record.differential(options.oqp, options.oqn)[inside]
    elif any(buffered):
        raise MeasureError("give all four of --oip --oin --oqp --oqn or none")
    elif tank_q is not None:
        i_signal, q_signal = tank_i, tank_q
    else:
        raise MeasureError("quad needs --qp and --qn, or the buffer columns")

    period = mean_period(*edges(time, tank_i, options.min_amp, "tank I"), MIN_CYCLES, "tank I")
    freq_ghz = 1e-9 / period
    figures = [
        ("phase_error_deg", rounded_error(time, i_signal, q_signal, options.min_amp)),
        ("freq_ghz", freq_ghz),
        ("freq_error_pct", 100.0 * (freq_ghz - TARGET_GHZ) / TARGET_GHZ),
        ("swing_mv", 1e3 * min(amplitude(i_signal), amplitude(q_signal))),
    ]
    if all(buffered) and tank_q is not None:
        figures.append(("tank_phase_error_deg", rounded_error(time, tank_i, tank_q, options.min_amp)))
    return figures


def rounded_error(time, i_signal, q_signal, min_amp):
    # Rounded before the wrap so that the printed value never reads -180
    return float(wrap_deg(round(phase_error(time, i_signal, q_signal, min_amp), 6)))


def half_cycle_peaks(time, signal, band):
    rising, falling = crossings(time, signal, 0.0, band)
    bounds = np.searchsorted(time, np.sort(np.concatenate((rising, falling))), side="right")
    peaks = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        if last > first:
            index = first + int(np.argmax(np.abs(signal[first:last])))
            peaks.append((time[index], abs(signal[index])))
    return np.array(peaks).reshape(-1, 2)


def startup_enable(record, enable, options):
    stop = enable + options.window
    inside = record.window(enable, stop)
    time = record.time[inside]
    i_signal = record.differential(options.ip, options.inn)[inside]
    q_signal = record.differential(options.qp, options.qn)[inside]

    # Envelope
    peaks = half_cycle_peaks(time, i_signal, HYSTERESIS * amplitude(i_signal))
    settled_from = stop - SETTLED_FRACTION * options.window
    settled = peaks[peaks[:, 0] >= settled_from, 1]
    level = settled.mean() if settled.size else 0.0
    if level < options.min_amp:
        return options.window, True, f"no oscillation (settled {level * 1e3:.3g} mV)"
    reached = peaks[peaks[:, 1] >= T90_FRACTION * level, 0]
    t90 = reached[0] - enable

    # Direction
    tail = time >= settled_from
    try:
        error = phase_error(time[tail], i_signal[tail], q_signal[tail], options.min_amp, MIN_DIRECTION_CYCLES)
    except MeasureError as problem:
        return t90, True, f"direction not measured ({problem})"
    q_leads = not -90.0 < error < 90.0
    return t90, q_leads, "Q leads I" if q_leads else None


def measure_startup(record, options):
    enables = options.enables
    if any(later < earlier + options.window for earlier, later in zip(enables, enables[1:])):
        raise MeasureError("enables must rise in order and at least --window apart")

    figures, t90s, q_leads_count = [], [], 0
    for number, enable in enumerate(enables, 1):
        t90, q_leads, note = startup_enable(record, enable, options)
        if note:
            print(f"measure: enable {number} at {enable:g} s: {note}", file=sys.stderr)
        t90s.append(t90)
        q_leads_count += q_leads
        figures.append((f"t90_ns_{number}", 1e9 * t90))
    return [("t90_ns", 1e9 * max(t90s)), ("q_leads_count", q_leads_count)] + figures


def measure_range(record, options):
    inside = record.window(options.t0, options.t1)
    time = record.time[inside]
    tank_i = record.differential(options.ip, options.inn)[inside]
    divider = record.column(options.div)[inside]

    vco_rising, vco_falling = edges(time, tank_i, options.min_amp, "tank I")

    # Divider
    rising, _ = crossings(time, divider, 0.5 * options.vdd, HYSTERESIS * options.vdd)
    if rising.size - 1 < options.min_periods:
        raise MeasureError(f"too few divider periods: {max(rising.size - 1, 0)} in the window, need {options.min_periods}")
    divider_period = (rising[-1] - rising[0]) / (rising.size - 1)

    # The VCO is timed over the divider's own span, so a frequency still settling in the
    # window moves both periods alike.
    span = lambda times: times[(times >= rising[0]) & (times <= rising[-1])]
    vco_period = mean_period(span(vco_rising), span(vco_falling), MIN_CYCLES, "tank I")
    suffix = "" if options.code is None else f"_code{options.code}"
    return [(f"f{suffix}_ghz", 1e-9 / vco_period), (f"div_ratio{suffix}", divider_period / vco_period)]


def measure_stress(record, options):
    inside = record.window(options.t0, options.t1)
    worst = None
    for pair in options.pairs:
        plus, minus = pair
        across = np.abs(record.column(plus)[inside] - record.column(minus)[inside]).max()
        worst = across if worst is None else max(worst, across)
    return [("peak_device_v", worst)]


def whole_period_mean(time, values, start, stop):
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (stop - start))


class TuneRecord:
    def __init__(self, record, options):
        self.record = record
        self.inside = record.window(options.t0, None)
        self.time = record.time[self.inside]
        self.tank = record.differential(options.ip, options.inn)[self.inside]
        self.options = options

    def column(self, name):
        return self.record.column(name)[self.inside]

    def frequency(self, min_cycles):
        rising, falling = edges(self.time, self.tank, self.options.min_amp, "tank I")
        return 1.0 / mean_period(rising, falling, min_cycles, "tank I")

    def periodic_mean(self, name):
        # Over whole periods of the tank, so that the ripple at 2f from the varactors cancels
        rising, _ = edges(self.time, self.tank, self.options.min_amp, "tank I")
        if rising.size < 2:
            raise MeasureError("no whole period of tank I in the window")
        return whole_period_mean(self.time, self.column(name), rising[0], rising[-1])

    def phase_error(self):
        options = self.options
        i_signal = self.column(options.oip) - self.column(options.oin)
        q_signal = self.column(options.oqp) - self.column(options.oqn)
        return rounded_error(self.time, i_signal, q_signal, options.min_amp)

    def oxide_peaks(self):
        vtune = self.column(self.options.vtune)
        gates = [self.column(name) for name in self.options.gates]
        oxide = max(np.abs(gate - vtune).max() for gate in gates)
        substrate = max(np.abs(gate).max() for gate in gates)
        return float(oxide), float(substrate)


TUNE_POINTS = ("mid", "low", "high", "minus", "plus", "zero", "full")


def measure_tune(record, options):
    paths = {point: options.file if point == "mid" else getattr(options, point) for point in TUNE_POINTS}

    def named(point, step, *arguments):
        try:
            return step(*arguments)
        except MeasureError as problem:
            raise MeasureError(f"{point} record {paths[point]}: {problem}") from None

    records = {"mid": named("mid", TuneRecord, record, options)}
    for point in TUNE_POINTS[1:]:
        records[point] = named(point, TuneRecord, read_wrdata(paths[point]), options)

    def measured(point, step, *arguments):
        return named(point, step, records[point], *arguments)

    frequency = {point: measured(point, TuneRecord.frequency, MIN_CYCLES) for point in ("mid", "low", "high")}
    for point in ("minus", "plus", "zero", "full"):
        frequency[point] = measured(point, TuneRecord.frequency, MIN_SHORT_CYCLES)

    # Kvco
    vtune_minus = measured("minus", TuneRecord.periodic_mean, options.vtune)
    vtune_plus = measured("plus", TuneRecord.periodic_mean, options.vtune)
    if vtune_plus - vtune_minus < 1e-3:
        raise MeasureError(f"vtune of the plus record ({vtune_plus:.6g} V) is not above the minus record's ({vtune_minus:.6g} V)")
    kvco = (frequency["plus"] - frequency["minus"]) / (vtune_plus - vtune_minus)

    peaks = [measured(point, TuneRecord.oxide_peaks) for point in ("low", "high", "zero", "full")]

    relative = lambda point: 100.0 * (frequency[point] / frequency["mid"] - 1.0)
    return [
        ("tune_up_pct", relative("high")),
        ("tune_down_pct", relative("low")),
        ("kvco_mhz_per_v", 1e-6 * kvco),
        ("phase_error_low_deg", measured("low", TuneRecord.phase_error)),
        ("phase_error_high_deg", measured("high", TuneRecord.phase_error)),
        ("oxide_peak_v", max(oxide for oxide, _ in peaks)),
        ("gate_substrate_peak_v", max(substrate for _, substrate in peaks)),
        ("f_mid_ghz", 1e-9 * frequency["mid"]),
        ("f_low_ghz", 1e-9 * frequency["low"]),
        ("f_high_ghz", 1e-9 * frequency["high"]),
        ("f_zero_ghz", 1e-9 * frequency["zero"]),
        ("f_full_ghz", 1e-9 * frequency["full"]),
    ]


def column_list(text):
    names = [name.strip() for name in text.split(",")]
    if not all(names):
        raise argparse.ArgumentTypeError(f"not a list of columns: {text!r}")
    return names


def column_pairs(text):
    pairs = []
    for field in text.split(","):
        names = field.split(":")
        if len(names) != 2 or not all(name.strip() for name in names):
            raise argparse.ArgumentTypeError(f"not a list of A:B column pairs: {text!r}")
        pairs.append((names[0].strip(), names[1].strip()))
    return pairs


# COMMAND LINE

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.IGNORECASE)


def spice_number(text):
    # SPICE scale suffixes are taken (20n, 1.2), and trailing unit letters are ignored as SPICE does.
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def time_list(text):
    try:
        values = [spice_number(field) for field in text.split(",") if field.strip()]
    except argparse.ArgumentTypeError:
        raise argparse.ArgumentTypeError(f"not a list of times: {text!r}") from None
    if not values:
        raise argparse.ArgumentTypeError("no enable times given")
    return values


def build_parser():
    parser = argparse.ArgumentParser(
        prog="measure.py",
        description="Measure the numqlo VCO from an ngspice wrdata file written with wr_singlescale and "
        "wr_vecnames set. Every figure is printed on stdout as 'name = number'. Any figure that "
        "cannot be measured ends the run with exit code 1 and a message on stderr.",
        epilog="A differential signal is its plus column less its minus column, in V. Times and "
        "voltages take SPICE scale suffixes (20n, 50m). "
        "Run 'measure.py BENCH --help' for the options and figures of one bench.",
    )
    benches = parser.add_subparsers(dest="bench", required=True, metavar="BENCH")

    def bench(name, text):
        sub = benches.add_parser(name, help=text.split(". ")[0], description=text)
        sub.add_argument("file", metavar="FILE", help="wrdata file")
        sub.add_argument("--min-amp", type=spice_number, default=0.05, metavar="V",
                         help="smallest peak differential amplitude taken as oscillation (default 0.05 V)")
        return sub

    def tank(sub, quadrature):
        sub.add_argument("--ip", required=True, metavar="COL", help="tank I plus column, e.g. v(xdut.ip)")
        sub.add_argument("--in", dest="inn", required=True, metavar="COL", help="tank I minus column")
        if quadrature:
            needed = quadrature == "required"
            sub.add_argument("--qp", required=needed, metavar="COL", help="tank Q plus column")
            sub.add_argument("--qn", required=needed, metavar="COL", help="tank Q minus column")

    def window(sub):
        sub.add_argument("--t0", type=spice_number, metavar="S", help="window start in s (default: first sample)")
        sub.add_argument("--t1", type=spice_number, metavar="S", help="window end in s (default: last sample)")

    quad = bench("quad",
                 "Quadrature phase error, frequency and swing in the window. "
                 "phase_error_deg is the phase of I less the phase of Q, less 90 degrees, wrapped into "
                 "(-180, 180], so it is 0 when Q crosses zero a quarter period after I in the same direction. "
                 "It comes from interpolated zero crossings, averaged separately over rising and "
                 "falling edges and then between the two, and at least 20 cycles of each are needed. "
                 "freq_ghz is from the mean period of the tank I signal and freq_error_pct is its error "
                 "from 3.96 GHz. swing_mv is half the peak-to-peak differential signal, the smaller of "
                 "I and Q. When the four buffer columns are given, phase and swing are taken from the "
                 "buffer outputs and the tank Q columns are not needed. With both, "
                 "tank_phase_error_deg is the same phase error between the tanks.")
    tank(quad, "optional")
    for name, text in (("oip", "buffer I plus"), ("oin", "buffer I minus"), ("oqp", "buffer Q plus"), ("oqn", "buffer Q minus")):
        quad.add_argument(f"--{name}", metavar="COL", help=f"{text} column")
    window(quad)

    startup = bench("startup",
                    "Start-up time and direction after each enable. The envelope is the peak of |I| in "
                    "every half cycle. The settled amplitude is the mean of the peaks in the last 20% of "
                    "the window, and t90_ns_N is the time from enable N to the first peak at or above 90% "
                    "of it. Enable N counts in q_leads_count when Q leads I in the settled part, when the "
                    "direction cannot be measured, or when the settled amplitude is below --min-amp, and "
                    "in that last case t90_ns_N is the window. t90_ns is the worst enable.")
    tank(startup, "required")
    startup.add_argument("--enables", type=time_list, required=True, metavar="T1,T2,...",
                         help="times in s at which the enable rose")
    startup.add_argument("--window", type=spice_number, required=True, metavar="S",
                         help="time in s from each enable to the following disable")

    span = bench("range",
                 "VCO frequency and divider ratio in the window. f_ghz is from the mean period of the "
                 "tank I signal. div_ratio is the mean period between rising crossings of the divider "
                 "output at vdd/2 over the mean VCO period, and at least --min-periods divider periods "
                 "are needed.")
    tank(span, None)
    span.add_argument("--div", required=True, metavar="COL", help="divider output column (CMOS levels)")
    span.add_argument("--vdd", type=spice_number, required=True, metavar="V", help="supply voltage in V")
    span.add_argument("--min-periods", type=int, default=MIN_DIVIDER_PERIODS, metavar="N",
                      help=f"fewest divider periods in the window (default {MIN_DIVIDER_PERIODS})")
    span.add_argument("--code", type=int, metavar="N",
                      help="bank code of the record, printed as f_codeN_ghz and div_ratio_codeN")
    window(span)

    stress = bench("stress",
                   "Peak voltage across a device: the largest |A - B| over the window and every pair.")
    stress.add_argument("--pairs", type=column_pairs, required=True, metavar="A:B,C:D",
                        help="column pairs, each the two terminals of one device")
    window(stress)

    tune = bench("tune",
                 "Tuning range, Kvco, phase error and varactor oxide voltage at one bank "
                 "code, from seven records of the same code, FILE being the one at vdd/2. Every record "
                 "is read from --t0 to its end. tune_up_pct and tune_down_pct are the frequencies of "
                 "the high and low records against FILE's, in percent. kvco_mhz_per_v is the "
                 "frequency difference of the plus and minus records over the difference of their "
                 "mean vtune. phase_error_low_deg and phase_error_high_deg are the quad bench's phase "
                 "error at the buffer outputs of the low and high records. oxide_peak_v is the largest |gate - vtune| and gate_substrate_peak_v "
                 "the largest |gate| over every gate column of the low, high, zero and full records. "
                 "f_*_ghz are the frequencies of the records. FILE, low and high need 20 cycles of "
                 "each edge, the others 6.")
    tank(tune, None)
    for name, text in (("oip", "buffer I plus"), ("oin", "buffer I minus"), ("oqp", "buffer Q plus"), ("oqn", "buffer Q minus")):
        tune.add_argument(f"--{name}", required=True, metavar="COL", help=f"{text} column")
    for name, text in (("low", "near the bottom of vtune"), ("high", "near the top of vtune"),
                       ("minus", "a small step below FILE's vtune"), ("plus", "a small step above FILE's vtune"),
                       ("zero", "at vtune = 0"), ("full", "at vtune = vdd")):
        tune.add_argument(f"--{name}", required=True, metavar="FILE", help=f"wrdata file {text}")
    tune.add_argument("--vtune", required=True, metavar="COL", help="vtune column")
    tune.add_argument("--gates", type=column_list, required=True, metavar="A,B,...", help="varactor gate columns")
    tune.add_argument("--t0", type=spice_number, metavar="S", help="window start in s (default: first sample)")
    return parser


def main(argv=None):
    options = build_parser().parse_args(argv)
    measures = {"quad": measure_quad, "startup": measure_startup, "range": measure_range,
                "stress": measure_stress, "tune": measure_tune}
    try:
        record = read_wrdata(options.file)
        figures = measures[options.bench](record, options)
    except MeasureError as problem:
        print(f"measure: {options.bench}: {problem}", file=sys.stderr)
        return 1

    # All figures are measured before any is printed, so a failure prints none.
    for name, value in figures:
        if not math.isfinite(value):
            print(f"measure: {options.bench}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures:
        text = str(value) if isinstance(value, (int, np.integer)) else f"{value:.9g}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
