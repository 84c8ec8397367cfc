import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)
search = logic.search

HZ_PER_COUNT = 16.5e6
PLACED = [(301.5 - 4 * code) * HZ_PER_COUNT for code in range(32)]     # code 15 at any phase
UNPLACED = [(336.5 - 4.7 * code) * HZ_PER_COUNT for code in range(32)]  # code 20 at 242.5, 21 at 237.8


# HELPERS

def trials(table, phases):
    """Window codes and counts that the search rule takes at these phases."""
    code = search.START_CODE
    windows = []
    for bit in range(4, -1, -1):
        code |= 1 << bit
        windows.append((code, search.window_count(table[code], phases[len(windows)])))
        if windows[-1][1] <= search.TARGET_COUNT:
            code &= ~(1 << bit)
    return windows


def output(table, phases, code, done="1", count=None, starts=1):
    lines = ["RUN 0"] + ["START 0"] * starts
    windows = trials(table, phases)
    for index, ((trial, edges), phase) in enumerate(zip(windows, phases)):
        lines.append(f"WINDOW 0 {index} {trial} {204.545455 + 272.727273 * index:.6f} {phase:.12f} {edges}")
    count = windows[-1][1] if count is None else count
    lines += [f"RESULT 0 {code:05b} {done} {count:09b} {starts}", "END 1",
              "benches/logic_tb.sv:265: $finish called at 1614636364 (1fs)"]
    return "\n".join(lines) + "\n"


def normal_run(table):
    return logic.Run("case", logic.NORMAL, 0.0, 0.0, table)


def judged(table, phases, code, **changes):
    run = normal_run(table)
    result = logic.parse_search(output(table, phases, code, **changes), [run])[0]
    return logic.judge(run, result)


# KNOWN ANSWER

def test_placed_search_passes():
    # 238 cleared, 270, 254, 246 and 242 kept, then 242 + 238 is a tie that stays on 15
    assert [count for _, count in trials(PLACED, [0.25] * 5)] == [238, 270, 254, 246, 242]
    run = normal_run(PLACED)
    result = logic.parse_search(output(PLACED, [0.25] * 5, 15), [run])[0]
    assert (result.code, result.done, result.count, result.starts) == (15, 1, 242, 1)
    assert [window.code for window in result.windows] == [16, 8, 12, 14, 15]
    assert logic.judge(run, result) == ([], 15)


def test_failing_result_is_counted():
    runs = [normal_run(PLACED), normal_run(PLACED)]
    good = logic.parse_search(output(PLACED, [0.25] * 5, 15), runs[:1])[0]
    bad = logic.parse_search(output(PLACED, [0.25] * 5, 16), runs[:1])[0]
    failures, lines = logic.tally(runs, [good, bad])
    assert failures == 1
    assert sum(line.startswith("miss case") for line in lines) == 1
    assert "case case: 2 searches, 1 failed, codes 15, 16 (model reaches 15)" in lines


@pytest.mark.parametrize("changes, problem", [
    ({"done": "0"}, "no done"),
    ({"done": "x"}, "no done"),
    ({"count": 241}, "count 241"),
    ({"starts": 2}, "2 searches started"),
])
def test_other_faults_fail(changes, problem):
    problems, _ = judged(PLACED, [0.25] * 5, 15, **changes)
    assert any(problem in text for text in problems)


def test_unknown_code_fails():
    text = output(PLACED, [0.25] * 5, 15).replace("RESULT 0 01111", "RESULT 0 01x11")
    run = normal_run(PLACED)
    problems, _ = logic.judge(run, logic.parse_search(text, [run])[0])
    assert "unknown code" in problems


# EITHER COUNT NEAR A WINDOW EDGE
# Code 20 reads 243 at phase 0.3. Code 21 reads 237 or 238, and 243 + 238 goes to 21 while
# 243 + 237 stays on 20.

def unplaced_phases(last_phase):
    return [0.5, 0.5, 0.3, 0.5, last_phase]


@pytest.mark.parametrize("code", [20, 21])
def test_last_edge_at_the_closing_takes_either_code(code):
    # x - phase is 237 + 1e-7, within the slack of a whole count
    phases = unplaced_phases(0.8 - 1e-7)
    assert judged(UNPLACED, phases, code)[0] == []


@pytest.mark.parametrize("code, passes", [(20, False), (21, True)])
def test_clear_phase_takes_one_code(code, passes):
    assert (judged(UNPLACED, unplaced_phases(0.7), code)[0] == []) == passes


@pytest.mark.parametrize("phase, codes", [(1.0 - 1e-7, [20, 21]), (1e-7, [20, 21]), (0.5, [21])])
def test_edge_at_the_opening_takes_either_count(phase, codes):
    # At code 21, 237.8 - phase reads 237 at a phase near 1 and 238 near 0
    for code in (20, 21):
        assert (judged(UNPLACED, unplaced_phases(phase), code)[0] == []) == (code in codes)


def test_count_choices():
    frequency = 250 * HZ_PER_COUNT
    assert logic.count_choices(frequency, 0.5) == [250]
    assert logic.count_choices(frequency, 1.0 - 1e-7) == [249, 250, 251]
    assert logic.count_choices(frequency, 1e-7) == [249, 250, 251]
    assert logic.count_choices(241.5 * HZ_PER_COUNT, 0.5 + 1e-7) == [241, 242]
    assert logic.count_choices(241.5 * HZ_PER_COUNT, 0.5 - 1e-7) == [241, 242]


# SPECIAL CASES

def test_stopped_divider_counts():
    windows = [logic.Window(0, 16, 0.0, 0.5, 238), logic.Window(1, 8, 300.0, 0.5, 270),
               logic.Window(2, 12, 600.0, 0.25, 0), logic.Window(3, 10, 900.0, -1.0, 0)]
    period = logic.period_ns(PLACED[12])
    stop = 600.0 + 100.5 * period    # edges at 0.25, 1.25 ... 100.25 periods come before it
    assert logic.stopped_counts(PLACED, windows, stop) == [238, 270, 101, 0]


def test_never_started_divider_expects_code_0():
    run = logic.Run("divider_never_starts", logic.NEVER_STARTS, 0.0, 0.0, PLACED, 0, 1)
    lines = ["RUN 0", "START 0"]
    lines += [f"WINDOW 0 {index} {code} {300.0 * index:.6f} -1.000000000000 0"
              for index, code in enumerate([16, 8, 4, 2, 1, 0])]
    good = lines + ["RESULT 0 00000 1 000000000 1", "END 1"]
    bad = lines + ["RESULT 0 00001 1 000000000 1", "END 1"]
    assert logic.judge(run, logic.parse_search("\n".join(good), [run])[0]) == ([], 0)
    assert logic.judge(run, logic.parse_search("\n".join(bad), [run])[0])[0]


def test_windows_before_a_restart_are_dropped():
    text = output(PLACED, [0.25] * 5, 15, starts=2)
    text = text.replace("START 0\nSTART 0", "START 0\nWINDOW 0 0 16 0.000000 0.100000000000 237\nSTART 0")
    run = logic.Run("en_pulse", logic.EN_PULSE, 0.0, 0.0, PLACED, 15, 2)
    result = logic.parse_search(text, [run])[0]
    assert len(result.windows) == 5
    assert logic.judge(run, result) == ([], 15)


# MISSING OR GARBLED OUTPUT

@pytest.mark.parametrize("change", [
    lambda text: "",
    lambda text: text.replace("END 1\n", ""),
    lambda text: text.replace("RESULT 0 01111 1 011110010 1\n", ""),
    lambda text: text.replace("WINDOW 0 2", "WINDOW 0 3"),
    lambda text: text.replace("0.250000000000 254", "0.2500O0000000 254"),
    lambda text: text.replace("RUN 0", "RUN 0\nERROR run 0 has no frequency for code 3"),
    lambda text: text + "Segmentation fault\n",
    lambda text: text.replace("END 1", "END 2"),
    lambda text: text.replace("0.250000000000 254", "0.500000000000 250"),  # edges against the phase
])
def test_garbled_search_output_raises(change):
    run = normal_run(PLACED)
    text = output(PLACED, [0.25] * 5, 15)
    assert change(text) != text
    with pytest.raises(logic.BenchError):
        result = logic.parse_search(change(text), [run])
        logic.judge(run, result[0])


def test_too_few_results_raise():
    runs = [normal_run(PLACED), normal_run(PLACED)]
    with pytest.raises(logic.BenchError):
        logic.parse_search(output(PLACED, [0.25] * 5, 15), runs)


RESET_OUTPUT = "POWERUP 15 15\nRESET 72 0\nbenches/logic_reset_tb.sv:117: $finish called at 798454590 (1fs)\n"


def test_reset_output():
    assert logic.parse_reset(RESET_OUTPUT) == 0
    unknown = "POWERUP 15 15\nUNKNOWN stopped count[3] x asserted\nUNKNOWN running done z held\nRESET 72 2\n"
    assert logic.parse_reset(unknown) == 2


@pytest.mark.parametrize("text", [
    "",
    "POWERUP 15 15\n",
    "RESET 72 0\n",
    "POWERUP 15 14\nRESET 72 0\n",
    "POWERUP 15 15\nUNKNOWN stopped count[3] x asserted\nRESET 72 0\n",
    "POWERUP 15 15\nRESET 72 0\nRESET 72 0\n",
    "POWERUP 15 15\nRESET 0 0\n",
    RESET_OUTPUT + "Segmentation fault\n",
])
def test_garbled_reset_output_raises(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text)


def test_compile_error_raises(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb; initial begin $display(\"RESET 1 0\") end endmodule\n")
    with pytest.raises(logic.BenchError):
        logic.simulate(tmp_path, broken, "broken_tb")


def test_missing_tool_raises():
    with pytest.raises(logic.BenchError):
        logic.tool("no_such_simulator")


def test_committed_cases_load():
    cases = logic.load_cases()
    assert {"placed", "exact_tie", "unplaced", "model_tt", "model_ss_bcs_hot"} <= set(cases)
    assert logic.CASES.read_text().startswith("# Generated by make logic-cases")
