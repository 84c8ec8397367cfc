import os
import re
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WATCH_PERIOD_S = 0.5

# Lines that make a run's results worthless. A failed measure is caught by the value it leaves.
ERROR_LINE = re.compile(
    r"^[ \t]*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|^Too (few|many) parameters for subcircuit|\bmeas(?:ure)?\s+\S+.*failed!",
    re.IGNORECASE | re.MULTILINE)


class SimulationError(Exception):
    pass


class Corner:
    """The header, netlist and folder that signoff hands a command bench."""

    def __init__(self, header, netlist, folder, vdd, temperature):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.vdd = float(vdd)
        self.temperature = float(temperature)

    @classmethod
    def from_environment(cls):
        names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {' '.join(missing)} not set")
        return cls(*(os.environ[name] for name in names))


def deck(corner, body_file, settings=(), parameters=()):
    """The deck of one block run: the corner, the cells, the run's own settings and its body."""
    body = Path(body_file).read_text().replace("$ROOT", str(ROOT))
    title, _, rest = body.partition("\n")
    lines = [title, f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    lines += [f".param {name}={value}" for name, value in parameters]
    lines += [f".csparam {name}={value}" for name, value in settings]
    return "\n".join(lines) + "\n" + rest


def watch(process, log, stop_on, timeout_s):
    """Waits for ngspice and kills it as soon as its log has a line matching stop_on."""
    started = time.monotonic()
    while process.poll() is None:
        found = stop_on.search(log.read_text(errors="replace"))
        if found:
            process.kill()
            process.wait()
            return found.group(0).strip()
        if timeout_s is not None and time.monotonic() - started > timeout_s:
            process.kill()
            process.wait()
            raise subprocess.TimeoutExpired(process.args, timeout_s)
        time.sleep(WATCH_PERIOD_S)
    return None


def run(corner, name, text, timeout_s=1800, stop_on=None):
    """Runs one deck in the corner's folder and returns its log. Any error line fails the run, and a
    line matching stop_on stops it at once."""
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    path.write_text(text)
    command = ["ngspice", "-b", path.name]
    stopped = None
    try:
        with open(log, "w") as handle:
            if stop_on is None:
                result = subprocess.run(command, cwd=corner.folder, stdout=handle, stderr=subprocess.STDOUT,
                                        timeout=timeout_s)
            else:
                result = subprocess.Popen(command, cwd=corner.folder, stdout=handle, stderr=subprocess.STDOUT)
                stopped = watch(result, log, stop_on, timeout_s)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice took more than {timeout_s} s") from None
    if stopped:
        raise SimulationError(f"{name}: stopped at '{stopped}' (see {log})")
    output = log.read_text()
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    bad = ERROR_LINE.search(output)
    if bad:
        line = output[output.rfind("\n", 0, bad.start()) + 1:].split("\n", 1)[0]
        raise SimulationError(f"{name}: {line.strip()} (see {log})")
    return output


PRINTED = re.compile(r"^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def printed(output):
    """Every 'name = value' line of a log, in order."""
    values = []
    for line in output.splitlines():
        match = PRINTED.match(line)
        if match:
            try:
                values.append((match.group(1), float(match.group(2))))
            except ValueError:
                raise SimulationError(f"not a number in: {line!r}") from None
    return values


def value(output, name):
    """The last value printed under name."""
    found = [number for printed_name, number in printed(output) if printed_name == name]
    if not found:
        raise SimulationError(f"{name} was not printed")
    return found[-1]


def records(output, first, names):
    """The printed values grouped into one dict a record, each record opened by the name first."""
    rows = []
    for name, value in printed(output):
        if name == first:
            rows.append({first: value})
        elif name in names and rows:
            if name in rows[-1]:
                raise SimulationError(f"{name} printed twice for {first} {rows[-1][first]:g}")
            rows[-1][name] = value
    for row in rows:
        missing = [name for name in names if name not in row]
        if missing:
            raise SimulationError(f"{first} {row[first]:g}: {' '.join(missing)} not printed")
    return rows
