#!/usr/bin/env python3
import argparse
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks, search, spice  # noqa: E402

DECK = ROOT / "benches" / "search.sp"
LOGIC = ROOT / "build" / "rtl" / "bank_search_cosim.vvp"
COSIM = re.compile(r"^acosim .*?^\.model bank_search_logic d_cosim .*?$", re.MULTILINE | re.DOTALL)
SIM_ARGS = re.compile(r'sim_args=\["([^"]*)"\]')
# vvp's own message can be the only line before ngspice hangs, so it stops the run as well.
COSIM_FAILURE = re.compile(r"^.*(mismatched XSPICE/co-simulator (input|output) counts|Unable to open input file).*$",
                           re.MULTILINE)
PREFLIGHT_TIMEOUT_S = 60

# The logic alone, on the co-simulation model of search.sp. The first trial sets b4 three
# reference cycles after en, about 79 ns in.
PREFLIGHT = """numqlo search logic preflight
vrst rst_n 0 pwl(0 0 0.5n 0 0.6n 1.2)
ven en 0 pwl(0 0 1n 0 1.1n 1.2)
vref ref_clk 0 pulse(0 1.2 3n 100p 100p 7.476n 15.1515n)
vdiv div_out 0 0
aadc [ref_clk div_out rst_n en] [ref_d div_d rst_d en_d] to_logic
.model to_logic adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
adac [done_d c4_d c3_d c2_d c1_d c0_d] [done c4 c3 c2 c1 c0] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=50p t_fall=50p)
{cosim}
.control
tran 100p 120n
meas tran first_trial when v(c4)=0.6 rise=1
.endc
.end
"""


# CO-SIMULATOR

def logic_file(text):
    """The .vvp that a deck's d_cosim model names. It must be a bare lowercase name, because
    ngspice lowercases the line and the run starts in the run folder."""
    names = SIM_ARGS.findall(text)
    if len(names) != 1:
        raise ValueError(f"expected one d_cosim sim_args in the deck, found {len(names)}")
    name = names[0]
    if name != name.lower() or "/" in name or "$" in name:
        raise ValueError(f"d_cosim sim_args {name!r} is not a bare lowercase file name")
    return name


def check_cosim(log_text, log):
    mismatch = COSIM_FAILURE.search(log_text)
    if mismatch:
        raise spice.SimulationError(f"{mismatch.group(0).strip()} (see {log})")


def stage_logic(folder, text, source=LOGIC):
    """Copies the compiled logic into the run folder under the name that the deck gives."""
    if not source.is_file():
        raise spice.SimulationError(f"{source} is missing, run make rtl")
    target = Path(folder) / logic_file(text)
    shutil.copyfile(source, target)
    return target


def preflight(corner, text, timeout_s=PREFLIGHT_TIMEOUT_S):
    """Runs the logic alone for 120 ns on the deck's own d_cosim model, so that a co-simulator that
    does not come up stops the bench before the hour-long transient."""
    cosim = COSIM.search(text)
    if not cosim:
        raise ValueError("no acosim instance with the bank_search_logic model in the deck")
    try:
        output = spice.run(corner, "search_preflight", PREFLIGHT.format(cosim=cosim.group(0)),
                           timeout_s=timeout_s, stop_on=COSIM_FAILURE)
        check_cosim(output, corner.folder / "search_preflight.log")
        first_trial = spice.value(output, "first_trial")
    except spice.SimulationError as error:
        raise spice.SimulationError(f"the co-simulator did not come up: {error}") from None
    print(f"preflight_first_trial_ns = {first_trial * 1e9:.4g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", action="store_true",
                        help="print the model's reachable codes in place of failing when there are several")
    options = parser.parse_args()
    corner = spice.Corner.from_environment()

    # SEARCH LOGIC
    text = spice.deck(corner, DECK)
    stage_logic(corner.folder, text)
    preflight(corner, text)

    # MODEL CODE FROM THIS BENCH'S OWN BLOCK RUNS
    model = blocks.build(corner)
    codes = search.reachable_codes(model.frequencies)
    print(f"model_code_low = {codes[0]}")
    print(f"model_code_high = {codes[-1]}")
    if len(codes) != 1 and not options.record:
        raise ValueError(f"the model's code depends on the window phases here: {codes}")

    # CO-SIMULATED SEARCH
    output = spice.run(corner, "search", text, timeout_s=None, stop_on=COSIM_FAILURE)
    check_cosim(output, corner.folder / "search.log")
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
