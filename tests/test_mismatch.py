import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import mismatch  # noqa: E402

RUNS = ROOT / "tests" / "cases" / "mismatch_runs"


def test_samples_read_in_seed_order():
    samples = mismatch.samples_of(RUNS)
    assert samples == [(pytest.approx(-12.1), pytest.approx(2.0), 14),
                       (pytest.approx(-6.1), pytest.approx(-4.0), 15),
                       (pytest.approx(-18.1), pytest.approx(3.0), 12)]


@pytest.mark.parametrize("values, worst", [([-12.1, -6.1, -18.1], -18.1), ([2.0, -4.0, 3.0], -4.0),
                                           ([-4.0, 2.0, 5.0], 5.0)])
def test_summary_picks_the_largest_magnitude(values, worst):
    mean, sigma, picked = mismatch.summary(values)
    assert picked == worst
    assert mean == pytest.approx(sum(values) / 3)
    assert sigma > 0


def test_known_mean_and_sigma():
    mean, sigma, _ = mismatch.summary([-12.1, -6.1, -18.1])
    assert mean == pytest.approx(-12.1)
    assert sigma == pytest.approx(6.0)


def test_garbled_log_fails(tmp_path):
    shutil.copytree(RUNS, tmp_path / "runs")
    log = tmp_path / "runs" / "ff_hot_sample_2" / "run.log"
    log.write_text(log.read_text().replace("offset              =", "offset:"))
    with pytest.raises(mismatch.RunError):
        mismatch.samples_of(tmp_path / "runs")


def test_missing_log_fails(tmp_path):
    shutil.copytree(RUNS, tmp_path / "runs")
    (tmp_path / "runs" / "ff_hot_sample_3" / "run.log").unlink()
    with pytest.raises(FileNotFoundError):
        mismatch.samples_of(tmp_path / "runs")


class Finished:
    def __init__(self, stdout, returncode=0):
        self.stdout, self.returncode, self.stderr = stdout, returncode, ""


def test_offset_parts_read_from_the_bench_line(monkeypatch):
    line = ("offset ff_hot: raw_offset_mv=-12.606, rf1_drop_mv=0.00030743, input_shift_mv=-12.606, "
            "v1_shift_mv=109.02, first_stage_gain=8.6481, clamp_na=0.11984\n")
    monkeypatch.setattr(mismatch.subprocess, "run", lambda *args, **kwargs: Finished(line))
    parts = mismatch.offset_parts("ff_hot", "signoff/tia.toml")
    assert parts["input_shift_mv"] == pytest.approx(-12.606)
    assert parts["v1_shift_mv"] == pytest.approx(109.02)


@pytest.mark.parametrize("stdout, code", [("offset ff_hot: raw_offset_mv=-12.606\n", 0),
                                          ("", 0),
                                          ("offset ff_hot: raw_offset_mv=-1, rf1_drop_mv=0, input_shift_mv=-1, "
                                           "v1_shift_mv=9, first_stage_gain=9, clamp_na=0\n", 1)])
def test_offset_parts_missing_or_failed_fail(monkeypatch, stdout, code):
    monkeypatch.setattr(mismatch.subprocess, "run", lambda *args, **kwargs: Finished(stdout, code))
    with pytest.raises(mismatch.RunError):
        mismatch.offset_parts("ff_hot", "signoff/tia.toml")
