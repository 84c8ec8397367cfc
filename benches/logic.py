#!/usr/bin/env python3
import argparse
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import search  # noqa: E402

RTL = ROOT / "rtl" / "bank_search.sv"
CASES = ROOT / "tests" / "cases" / "logic_cases.txt"
TESTBENCH = ROOT / "benches" / "logic_tb.sv"
RESET_TESTBENCH = ROOT / "benches" / "logic_reset_tb.sv"

OFFSETS = 32                 # divider start offsets a case, spread over one period at code 0
SPECIAL_OFFSETS = 4
TIMEOUT_S = 300
WINDOW_NS = search.WINDOW_CYCLES * 1e3 / (search.REFERENCE_HZ / 1e6)
POWERUP_BITS = 15            # code, done and count

# The testbench rounds the ideal edge times of both clocks to 1 fs, so an edge within 2 fs of
# a window's opening or closing may fall either side of it.
EDGE_SLACK_NS = 2e-6
HZ_PER_COUNT = search.REFERENCE_HZ * search.DIVIDER / search.WINDOW_CYCLES

# Search kinds of logic_tb.sv
NORMAL, RESET_MID, EN_FALL, EN_PULSE, NEVER_STARTS, STOPS = range(6)


class BenchError(Exception):
    pass


@dataclass
class Run:
    case: str
    kind: int
    offset: float            # ns after the testbench's start-up delay
    fraction: float          # the offset in periods of the code 0 divider
    table: list
    expected: int = None     # code stated for a special case
    starts: int = 1


@dataclass
class Window:
    index: int
    code: int
    open_ns: float
    phase: float             # -1 when no divider edge came in the window
    edges: int               # rising divider edges that the testbench saw in the window


@dataclass
class Result:
    code: int = None         # None when a bit is unknown
    done: int = None
    count: int = None
    starts: int = 0
    windows: list = field(default_factory=list)
    cleared: tuple = None    # code and done just after an interruption
    stop_ns: float = None


# CASES

def load_cases(path=CASES):
    cases = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        name, *values = line.split()
        if len(values) != search.CODES or name in cases:
            raise BenchError(f"{path}:{number}: expected a new case name and {search.CODES} frequencies")
        try:
            table = [float(value) for value in values]
        except ValueError as error:
            raise BenchError(f"{path}:{number}: {error}") from None
        search.reachable_codes(table)
        cases[name] = table
    if not cases:
        raise BenchError(f"{path} holds no case")
    return cases


def period_ns(frequency_hz):
    return search.DIVIDER * 1e9 / frequency_hz


def offsets(table, number):
    fractions = [(index + 0.5) / number for index in range(number)]
    return [(fraction, fraction * period_ns(table[0])) for fraction in fractions]


# SPECIAL CASES
# They run on the placed table, where the model gives code 15 at every phase, so a restarted
# search must end there as well. Its windows are those after the restart.
SPECIALS = [
    # Reset in the bit-2 trial with en held high, then a whole search
    ("reset_mid_search", RESET_MID, 15, 2),
    # en low for 20 cycles in the bit-2 trial, with the divider stopped meanwhile
    ("en_low_mid_search", EN_FALL, 15, 2),
    # 10 ns low pulse 2 ns after a reference edge in the bit-3 trial
    ("en_pulse", EN_PULSE, 15, 2),
    # Every window reads 0, so every trial is cleared and code 0 is kept with a count of 0
    ("divider_never_starts", NEVER_STARTS, 0, 1),
    # Stops halfway through the window of code 12. Code 16 reads 237 or 238 and is cleared,
    # 8 reads 269 or 270 and is kept, 12 reads about 113 and 10 and 9 read 0. So 8 stays,
    # because 270 plus 0 is not above 480, and the last count is 0.
    ("divider_stops", STOPS, 8, 1),
]
SPECIAL_TABLE = "placed"


def make_runs(cases):
    runs = []
    for name, table in cases.items():
        for fraction, offset in offsets(table, OFFSETS):
            runs.append(Run(name, NORMAL, offset, fraction, table))
    table = cases[SPECIAL_TABLE]
    for name, kind, expected, starts in SPECIALS:
        for fraction, offset in offsets(table, SPECIAL_OFFSETS):
            runs.append(Run(name, kind, offset, fraction, table, expected, starts))
    return runs


def write_runs(runs, path):
    with open(path, "w") as handle:
        for run in runs:
            handle.write(f"{run.kind} {run.offset:.9f} " + " ".join(repr(value) for value in run.table) + "\n")


# TESTBENCH OUTPUT

BITS = r"([01xzXZ]+)"
LINES = {
    "RUN": re.compile(r"RUN (\d+)"),
    "START": re.compile(r"START (\d+)"),
    "WINDOW": re.compile(r"WINDOW (\d+) (\d+) (\d+) (\S+) (\S+) (\d+)"),
    "CLEARED": re.compile(rf"CLEARED (\d+) {BITS} {BITS}"),
    "STOP": re.compile(r"STOP (\d+) (\S+)"),
    "RESULT": re.compile(rf"RESULT (\d+) {BITS} {BITS} {BITS} (\d+)"),
    "END": re.compile(r"END (\d+)"),
}
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")


def known(bits):
    return int(bits, 2) if re.fullmatch(r"[01]+", bits) else None


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"not a finite number: {text!r}")
    return value


def parse_search(text, runs):
    """Results of the search testbench, one for each run, in order."""
    results = []
    current = None
    ended = False
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH.fullmatch(line):
            continue
        if ended:
            raise BenchError(f"testbench line after END: {line!r}")
        word = line.split()[0]
        match = LINES[word].fullmatch(line) if word in LINES else None
        if match is None:
            raise BenchError(f"unparsed testbench line: {line!r}")
        fields = match.groups()

        if word == "END":
            if current is not None or int(fields[0]) != len(runs) or len(results) != len(runs):
                raise BenchError(f"testbench ended after {fields[0]} runs, {len(results)} results, of {len(runs)}")
            ended = True
            continue
        run = int(fields[0])
        if word == "RUN":
            if current is not None or run != len(results) or run >= len(runs):
                raise BenchError(f"run {run} starts out of order")
            current = Result()
            continue
        if current is None or run != len(results):
            raise BenchError(f"{word} line for run {run} outside that run")

        if word == "START":
            current.starts += 1
            current.windows = []
        elif word == "WINDOW":
            index, code, edges = int(fields[1]), int(fields[2]), int(fields[5])
            if index != len(current.windows) or code >= search.CODES:
                raise BenchError(f"run {run}: window {index} with code {code} out of order")
            current.windows.append(Window(index, code, number(fields[3]), number(fields[4]), edges))
        elif word == "CLEARED":
            current.cleared = (known(fields[1]), known(fields[2]))
        elif word == "STOP":
            current.stop_ns = number(fields[1])
        elif word == "RESULT":
            current.code, current.done, current.count = (known(value) for value in fields[1:4])
            if int(fields[4]) != current.starts:
                raise BenchError(f"run {run}: {fields[4]} starts printed, {current.starts} seen")
            results.append(current)
            current = None

    if not ended:
        raise BenchError(f"testbench output stops after {len(results)} of {len(runs)} runs")
    return results


def parse_reset(text):
    """Output bits of the reset testbench that were ever unknown from reset on."""
    unknowns = 0
    total = None
    powerup = None
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH.fullmatch(line):
            continue
        if match := re.fullmatch(r"POWERUP (\d+) (\d+)", line):
            powerup = [int(value) for value in match.groups()]
        elif re.fullmatch(r"UNKNOWN (running|stopped) (code\[\d\]|done|count\[\d\]) [xzXZ] \w+", line):
            unknowns += 1
        elif match := re.fullmatch(r"RESET (\d+) (\d+)", line):
            if total is not None or int(match.group(1)) == 0:
                raise BenchError(f"reset testbench summary out of place: {line!r}")
            total = int(match.group(2))
        else:
            raise BenchError(f"unparsed reset testbench line: {line!r}")
    if powerup != [POWERUP_BITS, POWERUP_BITS]:
        raise BenchError(f"outputs before reset should all be unknown, the testbench found {powerup}")
    if total is None or total != unknowns:
        raise BenchError(f"reset testbench summary {total} against {unknowns} unknown bits listed")
    return total


# JUDGEMENT

def cycles(frequency_hz):
    return frequency_hz * search.WINDOW_CYCLES / (search.DIVIDER * search.REFERENCE_HZ)


def slack(frequency_hz):
    return EDGE_SLACK_NS / period_ns(frequency_hz)


def window_phase(window, frequency_hz):
    # The testbench divides ideal times, which can leave the last bits past 1
    if 1 < window.phase < 1 + slack(frequency_hz):
        return 1.0
    if not 0 < window.phase <= 1:
        raise BenchError(f"window {window.index} has phase {window.phase}")
    return window.phase


def count_choices(frequency_hz, phase):
    """Counts that a window may read when an edge lies within the slack of its opening or closing."""
    tolerance = slack(frequency_hz)
    edges = cycles(frequency_hz) - phase
    count = math.floor(edges) + 1
    rest = edges - math.floor(edges)
    closing = {0}
    if rest < tolerance:
        closing.add(-1)
    if rest > 1 - tolerance:
        closing.add(1)
    opening = {0}
    if phase > 1 - tolerance:
        opening.add(1)
    if phase < tolerance:
        opening.add(-1)
    return sorted({count + late + early for late in closing for early in opening})


def check_edges(window, expected_counts):
    # The testbench's own edge count checks its phase against the model's count rule
    if window.edges not in expected_counts:
        raise BenchError(f"window {window.index} at code {window.code}: the testbench saw {window.edges} edges "
                         f"where its phase {window.phase:.9f} gives {sorted(expected_counts)}")


def model_codes(table, windows):
    """Codes and window numbers that the model gives for the phases read back.

    A window whose count is in doubt is given each other count by moving its code's frequency
    in a copy of the table. A code is tried in one window only, so no other window moves.
    """
    phases = []
    choices = []
    for window in windows:
        frequency = table[window.code]
        phase = window_phase(window, frequency)
        counts = count_choices(frequency, phase)
        check_edges(window, counts)
        phases.append(phase)
        choices.append(counts)

    outcomes = set()
    for counts in itertools.product(*choices):
        moved = list(table)
        for window, phase, count in zip(windows, phases, counts):
            if count != search.window_count(table[window.code], phase):
                moved[window.code] = (count - 0.5 + phase) * HZ_PER_COUNT
        try:
            code = search.search(moved, phases)
        except ValueError:
            continue
        try:
            search.search(moved, phases[:search.BITS])
            needed = search.BITS
        except ValueError:
            needed = search.MAX_WINDOWS
        outcomes.add((code, needed))
    return outcomes


def stopped_counts(table, windows, stop_ns):
    """Counts of a divider that stops at stop_ns, which reads no edge from then on."""
    counts = []
    for window in windows:
        if window.phase <= 0 or window.open_ns >= stop_ns:
            counts.append(0)
            continue
        phase = window_phase(window, table[window.code])
        if window.open_ns + WINDOW_NS <= stop_ns:
            counts.append(search.window_count(table[window.code], phase))
        else:
            before = (stop_ns - window.open_ns) / period_ns(table[window.code]) - phase
            counts.append(max(0, math.ceil(before)))
    return counts


def judge_counts(run, result):
    stop_ns = -math.inf
    if run.kind == STOPS:
        if result.stop_ns is None:
            raise BenchError("the stopped divider's run has no stop time")
        stop_ns = result.stop_ns
    counts = stopped_counts(run.table, result.windows, stop_ns)
    for window, count in zip(result.windows, counts):
        check_edges(window, {count})
    try:
        expected = search.search_counts(counts)
    except ValueError:
        return [f"{len(counts)} windows are too few for the search rule"], run.expected

    problems = []
    if result.code != expected or result.code != run.expected:
        problems.append(f"the rule on counts {counts} gives {expected}, the bench states {run.expected}")
    if result.count != counts[-1]:
        problems.append(f"count {result.count}, expected {counts[-1]}")
    return problems, expected


def judge_phases(run, result):
    silent = [window.index for window in result.windows if window.phase <= 0]
    if silent:
        return [f"no divider edge in windows {silent}"], run.expected
    outcomes = model_codes(run.table, result.windows)
    if not outcomes:
        return [f"{len(result.windows)} windows are too few for the model"], run.expected
    codes = sorted({code for code, _ in outcomes})
    expected = codes[0] if len(codes) == 1 else codes

    problems = []
    if result.code not in codes:
        problems.append("not the model's code at these phases")
    reachable = search.reachable_codes(run.table)
    if result.code not in reachable:
        problems.append(f"outside the reachable codes {list(reachable)}")
    windows = sorted(needed for code, needed in outcomes if code == result.code)
    if windows and len(result.windows) not in windows:
        problems.append(f"{len(result.windows)} windows where the model takes {windows}")
    if run.expected is not None and result.code != run.expected:
        problems.append(f"the bench states {run.expected}")

    last = result.windows[-1]
    frequency = run.table[last.code]
    counts = count_choices(frequency, window_phase(last, frequency))
    if result.count not in counts:
        problems.append(f"count {result.count}, expected {counts}")
    return problems, expected


def judge(run, result):
    """What is wrong with one search result, and the code expected."""
    problems = []
    if result.done != 1:
        problems.append("no done")
    if result.code is None:
        problems.append("unknown code")
    if result.count is None:
        problems.append("unknown count")
    if result.starts != run.starts:
        problems.append(f"{result.starts} searches started, expected {run.starts}")
    if run.kind in (RESET_MID, EN_FALL) and result.cleared != (0, 0):
        problems.append(f"code and done {result.cleared} after the interruption, expected (0, 0)")
    if problems:
        return problems, run.expected

    if run.kind in (NEVER_STARTS, STOPS):
        return judge_counts(run, result)
    return judge_phases(run, result)


# SIMULATION

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def simulate(build, testbench, name, arguments=()):
    binary = build / f"{name}.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(binary), str(testbench), str(RTL)],
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {testbench.name}:\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run([tool("vvp"), "-n", str(binary), *arguments], capture_output=True, text=True,
                         timeout=TIMEOUT_S)
    (build / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or ran.stderr.strip():
        raise BenchError(f"vvp failed on {testbench.name} (exit {ran.returncode}):\n{ran.stderr}")
    return ran.stdout


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def label(run):
    return f"{run.case} start phase {run.fraction:.4f}"


def tally(runs, results):
    """Number of failed results, with a line for each and a summary line for each case."""
    failures = 0
    lines = []
    summary = {}
    for run, result in zip(runs, results, strict=True):
        problems, expected = judge(run, result)
        entry = summary.setdefault(run.case, {"searches": 0, "failed": 0, "codes": set(), "table": run.table,
                                              "stated": run.expected})
        entry["searches"] += 1
        entry["codes"].add(result.code)
        if problems:
            failures += 1
            entry["failed"] += 1
            if expected is None:
                expected = f"one of {list(search.reachable_codes(run.table))}"
            lines.append(f"miss {label(run)}: code {result.code}, expected {expected}, {'; '.join(problems)}")

    for name, entry in summary.items():
        codes = ", ".join("unknown" if code is None else str(code)
                          for code in sorted(entry["codes"], key=lambda code: (code is None, code or 0)))
        if entry["stated"] is None:
            expected = "model reaches " + ", ".join(str(code) for code in search.reachable_codes(entry["table"]))
        else:
            expected = f"stated {entry['stated']}"
        lines.append(f"case {name}: {entry['searches']} searches, {entry['failed']} failed, codes {codes} ({expected})")
    return failures, lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cases", default=str(CASES))
    options = parser.parse_args()
    started = cpu_seconds()

    cases = load_cases(options.cases)
    runs = make_runs(cases)
    with tempfile.TemporaryDirectory(prefix="logic_bench_") as scratch:
        build = Path(os.environ.get("SIGNOFF_DIR") or scratch)
        write_runs(runs, build / "runs.txt")
        output = simulate(build, TESTBENCH, "logic_tb", [f"+runs={build / 'runs.txt'}"])
        results = parse_search(output, runs)
        reset_unknowns = parse_reset(simulate(build, RESET_TESTBENCH, "logic_reset_tb"))

    failures, lines = tally(runs, results)
    print("\n".join(lines))
    print(f"{len({run.case for run in runs})} cases and {len(runs)} searches in "
          f"{cpu_seconds() - started:.1f} CPU seconds")

    print(f"searches = {len(runs)}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {reset_unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
