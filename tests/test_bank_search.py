import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "bank_search.sv"
COSIM_RTL = ROOT / "rtl" / "bank_search_cosim.sv"
TESTBENCH = ROOT / "tests" / "cases" / "bank_search_tb.sv"
COSIM_DECK = ROOT / "tests" / "cases" / "cosim_order.sp"

TESTBENCH_CASES = [
    "upper_nearer",
    "lower_nearer",
    "tie",
    "threshold",
    "code0_below",
    "slow_divider",
    "code0_upper",
    "code0_lower",
    "code31_end",
    "code31_lower",
    "realistic",
    "reset_before_en",
    "restart",
    "hold_after_done",
    "no_x",
    "step_timing",
]

RESULT_LINE = re.compile(r"^RESULT code=(\d+) done=(\d+) count=(\d+)\s*$", re.MULTILINE)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(command, cwd=None, env=None, timeout=600):
    result = subprocess.run(
        [str(part) for part in command],
        cwd=cwd,
        env=env,
        capture_output=True,
        text=True,
        timeout=timeout,
    )
    return result


def compile_design(output, *sources):
    result = run([tool("iverilog"), "-g2012", "-o", output, *sources])
    assert result.returncode == 0, result.stdout + result.stderr
    return output


# ICARUS TESTBENCH
@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    build = tmp_path_factory.mktemp("bank_search_tb")
    # The testbench goes first so that the design inherits its timescale
    return compile_design(build / "bank_search_tb.vvp", TESTBENCH, RTL)


@pytest.mark.parametrize("case", TESTBENCH_CASES)
def test_testbench_case(testbench, case):
    result = run([tool("vvp"), "-n", testbench, f"+case={case}"], timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "FAIL" not in output, output
    assert re.search(rf"^PASS {case}$", result.stdout, re.MULTILINE), output


def test_testbench_rejects_unknown_case(testbench):
    result = run([tool("vvp"), "-n", testbench, "+case=no_such_case"], timeout=60)
    assert "FAIL no_such_case" in result.stdout
    assert "PASS" not in result.stdout


# NGSPICE CO-SIMULATION
# The deck is purely digital, so it runs without the PDK setup. It needs the
# XSPICE code models from the standard spinit and ivlng.so, ivlng.vpi and
# libvvp.so from the ngspice library directory. HOME points at the scratch
# directory to keep a personal .spiceinit out of the run.
def test_cosim_bit_order(tmp_path):
    compile_design(tmp_path / "bank_search_cosim.vvp", COSIM_RTL, RTL)
    shutil.copy(COSIM_DECK, tmp_path / COSIM_DECK.name)
    environment = dict(os.environ, HOME=str(tmp_path))

    result = run([tool("ngspice"), "-b", COSIM_DECK.name], cwd=tmp_path, env=environment, timeout=600)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output

    results = RESULT_LINE.findall(result.stdout)
    assert len(results) == 1, output
    code, done, count = (int(value) for value in results[0])
    assert done == 1, output
    assert code == 15, output
    # 16 cycles of 66 MHz hold 242.4 cycles of 1 GHz
    assert count in (242, 243), output


# SYNTHESIS
def test_synthesis_has_no_latch(tmp_path):
    # read_slang keeps quotes as part of the name, so a path with a space is
    # read through a copy in the scratch folder
    shutil.copy(RTL, tmp_path / RTL.name)
    result = run(
        [tool("yosys"), "-p", f"read_slang {RTL.name}; synth -top bank_search; stat"],
        cwd=tmp_path,
        timeout=300,
    )
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    statistics = output[output.rindex("Printing statistics") :]
    assert re.search(r"^\s+\d+\s+cells$", statistics, re.MULTILINE), output
    assert not re.search(r"latch", statistics, re.IGNORECASE), statistics
    assert re.search(r"\$_DFF", statistics), statistics
