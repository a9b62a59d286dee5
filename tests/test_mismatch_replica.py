import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:0] = [str(ROOT), str(HERE / "cases")]

from replica_logs import write_samples  # noqa: E402
from wisrep_bench import mismatch_replica  # noqa: E402
from wisrep_bench.waves import BenchError  # noqa: E402

# twenty draws with a mean of exactly 0 and a sample sigma of exactly 1
DRAWS = np.linspace(-1, 1, 20)
DRAWS = (DRAWS - DRAWS.mean()) / DRAWS.std(ddof=1)


def known_rows():
    return [(120 + 10 * z, 140 + 4 * z, 100 + 20 * z, 90 - 6 * z) for z in DRAWS]


def by_name(results):
    return {spread.name: spread for spread in results}


# statistics

def test_known_mean_and_sigma_of_each_read(tmp_path):
    results = by_name(mismatch_replica.spreads(write_samples(tmp_path, known_rows())))
    expected = {"read 0 after a write": (120, 10), "read 1 after a write": (140, 4),
                "read 0 after a read": (100, 20), "read 1 after a read": (90, 6)}
    for name, (mean, sigma) in expected.items():
        assert results[name].mean == pytest.approx(mean, abs=0.01), name
        assert results[name].sigma == pytest.approx(sigma, rel=0.001), name


def test_factor_of_two_in_the_spread_shows(tmp_path):
    single = write_samples(tmp_path / "single", [(100 + 5 * z, 100, 100, 100) for z in DRAWS])
    double = write_samples(tmp_path / "double", [(100 + 10 * z, 100, 100, 100) for z in DRAWS])
    ratio = mismatch_replica.spreads(double)[0].sigma / mismatch_replica.spreads(single)[0].sigma
    assert ratio == pytest.approx(2, rel=0.001)


def test_sign_of_a_misread_is_kept(tmp_path):
    rows = [(-30 if k == 0 else 30, 50, 50, 50) for k in range(20)]
    spread = mismatch_replica.spreads(write_samples(tmp_path, rows))[0]
    assert spread.lowest == -30
    assert spread.mean == pytest.approx((19 * 30 - 30) / 20)


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_and_highest_in_either_order(tmp_path, order):
    rows = [(value, 80, 80, 80) for value in np.arange(60, 80)[::order]]
    spread = mismatch_replica.spreads(write_samples(tmp_path, rows))[0]
    assert (spread.lowest, spread.highest) == (60, 79)


def test_report_lists_every_read(tmp_path):
    lines = mismatch_replica.report(mismatch_replica.spreads(write_samples(tmp_path, known_rows())))
    assert lines[1].split()[:6] == ["read", "0", "after", "a", "write", "120.0"]
    assert lines[4].split()[:6] == ["read", "1", "after", "a", "read", "90.0"]
    assert lines[-1] == "20 samples at code 4"


# missing and garbled input

def test_missing_folder_fails(tmp_path):
    assert mismatch_replica.main([str(tmp_path / "nothing")]) == 1


def test_missing_sample_fails(tmp_path):
    folder = write_samples(tmp_path, known_rows())
    for path in (folder / "tt_sample_7").iterdir():
        path.unlink()
    (folder / "tt_sample_7").rmdir()
    with pytest.raises(BenchError, match="not 1 to 20"):
        mismatch_replica.spreads(folder)


def test_fewer_samples_than_asked_fails(tmp_path):
    folder = write_samples(tmp_path, known_rows()[:19])
    with pytest.raises(BenchError, match="not 1 to 20"):
        mismatch_replica.spreads(folder)


def test_missing_log_fails(tmp_path):
    folder = write_samples(tmp_path, known_rows())
    (folder / "tt_sample_3" / "run.log").unlink()
    with pytest.raises(BenchError, match="no run.log"):
        mismatch_replica.spreads(folder)


@pytest.mark.parametrize("old, new, message", [
    ("dv_after_read_code4_mv = ", "dv_after_read_code3_mv = ", "0 lines"),
    ("dv_after_write_code4_mv = 120.0", "dv_after_write_code4_mv = 12O.0", "not two numbers"),
    ("dv_after_write_code4_mv = 120.0 140.0", "dv_after_write_code4_mv = 120.0", "not two finite"),
    ("dv_after_write_code4_mv = 120.0", "dv_after_write_code4_mv = nan", "not two finite"),
    ("reads_right_code4 = 4", "dv_after_read_code4_mv = 100.0 90.0", "2 lines"),
    ("Note: Simulation executed from .control section", "", "did not reach the end"),
    ("Using KLU", "Error: no such vector sae\nUsing KLU", "ngspice reports"),
])
def test_garbled_log_fails(tmp_path, old, new, message):
    rows = [(120.0, 140.0, 100.0, 90.0)] * 20
    folder = write_samples(tmp_path, rows)
    log = folder / "tt_sample_5" / "run.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))
    with pytest.raises(BenchError, match=message):
        mismatch_replica.spreads(folder)


def test_run_without_mismatch_fails(tmp_path):
    folder = write_samples(tmp_path, known_rows(), switch=0)
    with pytest.raises(BenchError, match="mismatch switch"):
        mismatch_replica.spreads(folder)


def test_repeated_seed_fails(tmp_path):
    folder = write_samples(tmp_path, known_rows(), seeds=[1] * 20)
    with pytest.raises(BenchError, match="share a seed"):
        mismatch_replica.spreads(folder)
