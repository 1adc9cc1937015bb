import math

import numpy as np
import pytest

from bench_runner import DeckError, run_bench

BASE = dict(amp=0.6, tau=1e-9, slow=0.0, tau_slow=8e-9, under=0.0, tau_under=4e-9,
            bump=0.0, bump_at=340e-9, bump_width=2e-9)


def waveform(time, p):
    s = time - 325e-9
    after = ((p["amp"] - p["slow"]) * np.exp(-s / p["tau"]) + p["slow"] * np.exp(-s / p["tau_slow"])
             + p["under"] * (np.exp(-s / p["tau_under"]) - np.exp(-s / p["tau"])))
    return 0.9 + np.where(s < 0, p["amp"], after) + p["bump"] * np.exp(-((time - p["bump_at"]) / p["bump_width"]) ** 2)


def expected(p):
    """The rebound and recovery of the stand-in's output, on a dense grid."""
    time = np.arange(325e-9, 372e-9, 1e-12)
    out = waveform(time, p)
    half = 0.9 + p["amp"] / 2
    trailing = time[np.argmax(out < half)]
    window = (time >= trailing) & (time <= trailing + 40e-9)
    lowest = np.minimum.accumulate(out[window])
    rebound = max(0.0, float(np.max(out[window] - np.maximum(lowest, 0.9))))
    outside = time[np.abs(out - 0.9) > 5e-3]
    return 1e3 * rebound, 1e9 * (outside[-1] - trailing)


def run(tmp_path, **changes):
    return run_bench("pulse.sp", "pulse_network.spice", dict(BASE, **changes), tmp_path)


def test_plain_decay_has_no_rebound(tmp_path):
    figures = run(tmp_path)
    assert figures["rebound_mv"] == pytest.approx(0, abs=0.05)
    assert figures["recovery_ns"] == pytest.approx(math.log(0.3 / 0.005), abs=0.05)
    assert figures["width_ns"] == pytest.approx(4.3 + math.log(2), abs=0.05)
    assert figures["swing_mv"] == pytest.approx(600, rel=0.01)


def test_rebound_after_an_undershoot_counts_from_the_base(tmp_path):
    changes = dict(under=-0.06, bump=0.02, bump_at=345e-9)
    figures = run(tmp_path, **changes)
    rebound, recovery = expected(dict(BASE, **changes))
    assert rebound == pytest.approx(20, abs=0.5)
    assert figures["rebound_mv"] == pytest.approx(rebound, abs=0.3)
    assert figures["recovery_ns"] == pytest.approx(recovery, abs=0.1)


def test_rebound_without_undershoot_counts_from_the_lowest_level(tmp_path):
    # the output is still a few mV above its base when the bump comes, so a rise taken from the
    # base reads more than the rise from the lowest level
    changes = dict(slow=0.03, tau_slow=8e-9, bump=0.02, bump_at=338e-9)
    p = dict(BASE, **changes)
    figures = run(tmp_path, **changes)
    rebound, recovery = expected(p)
    time = np.arange(330e-9, 372e-9, 1e-12)
    from_base = 1e3 * float(np.max(waveform(time, p) - 0.9))
    assert rebound > 10 and from_base - rebound > 3
    assert figures["rebound_mv"] == pytest.approx(rebound, abs=0.3)
    assert figures["recovery_ns"] == pytest.approx(recovery, abs=0.1)


def test_return_from_an_undershoot_alone_reads_zero(tmp_path):
    figures = run(tmp_path, under=-0.06)
    assert figures["rebound_mv"] == pytest.approx(0, abs=0.05)


def test_output_that_never_settles_prints_no_recovery(tmp_path):
    # signoff fails a row whose figure is missing, so the recovery row fails while the width stands
    figures = run(tmp_path, slow=0.03, tau_slow=1e-6)
    assert "recovery_ns" not in figures
    assert figures["width_ns"] == pytest.approx(4.3 + math.log(0.57 / 0.27), abs=0.05)


def test_pulse_ending_after_the_window_prints_no_rebound(tmp_path):
    # the trailing crossing comes 20 ns after the input's, so the 40 ns window passes the run's end
    figures = run(tmp_path, tau=20e-9 / math.log(2))
    assert "rebound_mv" not in figures and "recovery_ns" not in figures
    assert figures["width_ns"] == pytest.approx(4.3 + 20, abs=0.1)


def test_pulse_that_never_ends_fails(tmp_path):
    with pytest.raises(DeckError):
        run(tmp_path, tau=1e-6)
