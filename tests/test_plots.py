import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plots.py"
CASES = ROOT / "tests" / "cases" / "plots"

spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


# READERS

def test_phase_error_from_post_log():
    assert plots.read_figure(CASES / "quad_post.log", "phase_error_deg") == -0.965907


def test_model_frequencies():
    frequencies = plots.code_table(CASES / "model_frequencies.csv", plots.MODEL_COLUMNS)[:, 1]
    assert frequencies.shape == (32,)
    assert frequencies[0] == 4.3e9
    assert frequencies[31] == pytest.approx(4.3e9 - 31 * 25e6)


def test_transistor_frequencies():
    transistors = plots.code_table(CASES / "agreement.csv", plots.AGREEMENT_COLUMNS)[:, 2]
    assert transistors.shape == (32,)
    assert transistors[1] == 4270725000.0


def test_tuning_curve_in_rising_vtune():
    curve = plots.tuning_curve(CASES / "tune_post.log", 1.2)
    assert curve[:, 0].tolist() == [0.0, 0.15, 0.6, 1.05, 1.2]
    assert curve[:, 1].tolist() == pytest.approx([3.79e9, 3.8016e9, 3.96e9, 4.1382e9, 4.142e9], rel=1e-12)


def test_tuning_curve_needs_every_point(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("\n".join(line for line in (CASES / "tune_post.log").read_text().splitlines()
                             if not line.startswith("f_full_ghz")) + "\n")
    with pytest.raises(plots.RunError, match="f_full_ghz was not printed"):
        plots.tuning_curve(log, 1.2)


def test_mismatch_samples(tmp_path):
    quad = tmp_path / "spec" / "quad"
    (quad / "tt").mkdir(parents=True)
    shutil.copy(CASES / "quad_post.log", quad / "tt" / "post.log")
    for number, error in ((1, 0.5), (2, -1.25), (3, 2.0)):
        sample = quad / f"tt_sample_{number:05d}"
        sample.mkdir()
        (sample / "post.log").write_text(f"phase_error_deg = {error}\nfreq_ghz = 3.96\n")

    nominal, samples = plots.mismatch(tmp_path)
    assert nominal == -0.965907
    assert np.array_equal(samples, [0.5, -1.25, 2.0])


# FAILURES

def test_garbled_post_log():
    with pytest.raises(plots.RunError, match=r"quad_post_garbled.log:2: not a number"):
        plots.read_figure(CASES / "quad_post_garbled.log", "phase_error_deg")


def test_missing_file():
    with pytest.raises(plots.RunError, match="missing"):
        plots.read_figure(CASES / "no_such_post.log", "phase_error_deg")


def test_missing_code():
    with pytest.raises(plots.RunError, match="codes are not 0 to 31"):
        plots.code_table(CASES / "agreement_code_missing.csv", plots.AGREEMENT_COLUMNS)


def test_missing_corner(tmp_path):
    (tmp_path / "spec" / "model" / "tt").mkdir(parents=True)
    shutil.copy(CASES / "model_frequencies.csv", tmp_path / "spec" / "model" / "tt")
    with pytest.raises(plots.RunError, match="no model bench at ss_cold"):
        plots.model_frequencies(tmp_path)


def test_bad_run_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), "--out", str(tmp_path / "png"),
                             "--config", "signoff/numqlo.toml", "--commit", "3280ac0"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.startswith("plots: ")
    assert not (tmp_path / "png").exists()


# RUN LABEL

def test_label_names_config_and_commit():
    assert plots.run_label("signoff/numqlo.toml", "3280ac0") == "signoff/numqlo.toml on 3280ac0"


@pytest.mark.parametrize("config, commit", [
    ("/work/numqlo/signoff/numqlo.toml", "3280ac0"),
    ("../numqlo/signoff/numqlo.toml", "3280ac0"),
    ("build/signoff/numqlo", "3280ac0"),
    ("signoff/numqlo.toml", "HEAD"),
    ("signoff/numqlo.toml", "/work/numqlo"),
])
def test_label_refuses_machine_paths(config, commit):
    with pytest.raises(plots.RunError, match="--co"):
        plots.run_label(config, commit)


@pytest.mark.parametrize("missing", ["--config", "--commit"])
def test_label_options_are_required(tmp_path, missing):
    given = {"--config": "signoff/numqlo.toml", "--commit": "3280ac0"}
    del given[missing]
    command = [sys.executable, str(SCRIPT), str(tmp_path), "--out", str(tmp_path / "png")]
    for option, value in given.items():
        command += [option, value]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0
    assert missing in result.stderr
    assert not (tmp_path / "png").exists()
