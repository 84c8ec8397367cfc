import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("search_bench", ROOT / "benches" / "search.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
spice = bench.spice

MISMATCH_LOG = """Using SPARSE 1.3 as Direct Linear Solver

Instance: acosim   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0.

Instance: acosim   Message: Warning: mismatched XSPICE/co-simulator output counts: 15/0.
"""


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


@pytest.fixture
def corner(tmp_path, monkeypatch):
    # HOME points at the scratch folder to keep a personal .spiceinit out of the run
    monkeypatch.setenv("HOME", str(tmp_path))
    folder = tmp_path / "Run With Capitals" / "tt"
    folder.mkdir(parents=True)
    return spice.Corner(folder / "header.spice", folder / "netlist.spice", folder, 1.2, 27)


@pytest.fixture
def compiled_logic(tmp_path):
    output = tmp_path / "bank_search_cosim.vvp"
    result = subprocess.run([tool("iverilog"), "-g2012", "-o", str(output), str(ROOT / "rtl" / "bank_search_cosim.sv"),
                             str(ROOT / "rtl" / "bank_search.sv")], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return output


# DECK

def test_deck_names_a_bare_logic_file(corner):
    text = spice.deck(corner, bench.DECK)
    assert bench.logic_file(text) == "bank_search_cosim.vvp"
    assert bench.logic_file(text.lower()) == "bank_search_cosim.vvp"
    assert "$ROOT" not in text


@pytest.mark.parametrize("name", ["/Work/numqlo/build/rtl/bank_search_cosim.vvp", "rtl/bank_search_cosim.vvp",
                                  "Bank_search_cosim.vvp", "$ROOT/build/rtl/bank_search_cosim.vvp"])
def test_logic_file_refuses_paths(name):
    with pytest.raises(ValueError, match="bare lowercase"):
        bench.logic_file(f'.model bank_search_logic d_cosim simulation="ivlng" sim_args=["{name}"]')


def test_logic_is_copied_into_the_run_folder(corner, compiled_logic):
    text = spice.deck(corner, bench.DECK)
    target = bench.stage_logic(corner.folder, text, source=compiled_logic)
    assert target == corner.folder / "bank_search_cosim.vvp"
    assert target.read_bytes() == compiled_logic.read_bytes()


def test_missing_logic_fails(corner, tmp_path):
    with pytest.raises(spice.SimulationError, match="make rtl"):
        bench.stage_logic(corner.folder, spice.deck(corner, bench.DECK), source=tmp_path / "none.vvp")


# CO-SIMULATOR CHECK

def test_mismatch_warning_raises(tmp_path):
    with pytest.raises(spice.SimulationError, match="mismatched XSPICE/co-simulator input counts: 4/0"):
        bench.check_cosim(MISMATCH_LOG, tmp_path / "search.log")


def test_lowercased_path_raises(tmp_path):
    log = "/tmp/numqlocaps/numqlo/build/rtl/bank_search_cosim.vvp: Unable to open input file.\n"
    with pytest.raises(spice.SimulationError, match="Unable to open input file"):
        bench.check_cosim(log, tmp_path / "search.log")


def test_preflight_passes_in_a_folder_with_capitals(corner, compiled_logic, capsys):
    text = spice.deck(corner, bench.DECK)
    bench.stage_logic(corner.folder, text, source=compiled_logic)
    bench.preflight(corner, text)
    printed = capsys.readouterr().out
    assert "preflight_first_trial_ns = " in printed
    assert "mismatched" not in (corner.folder / "search_preflight.log").read_text()


def test_preflight_stops_without_logic(corner):
    # With no .vvp, ngspice sometimes hangs, so the run must stop on vvp's message or the warning.
    text = spice.deck(corner, bench.DECK)
    assert not (corner.folder / "bank_search_cosim.vvp").exists()
    with pytest.raises(spice.SimulationError, match="the co-simulator did not come up"):
        bench.preflight(corner, text, timeout_s=30)

