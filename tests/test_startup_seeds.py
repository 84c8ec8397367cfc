import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("startup_seeds", ROOT / "benches" / "startup_seeds.py")
seeds = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seeds)


@pytest.mark.parametrize("first, second, expected", [(12.5, 9.0, (12.5, 1, 6)), (9.0, 12.5, (12.5, 2, 6))])
def test_worst_enable_over_seeds(first, second, expected):
    # Enable 1 is at code 0 and slower than any code 31 enable, so it must not be picked.
    table = {1: [30.0, 4.0, 4.0, 8.0, 8.0, first], 2: [4.0, 4.0, 4.0, 8.0, 8.0, second]}
    assert seeds.worst_enable(table) == expected


def test_worst_enable_within_a_seed():
    assert seeds.worst_enable({5: [4.0, 4.0, 4.0, 11.0, 13.0, 9.0]}) == (13.0, 5, 5)


def test_missing_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        seeds.measure(str(ROOT / "signoff" / "numqlo.toml"), tmp_path)
