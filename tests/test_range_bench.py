import math

import numpy as np
import pytest

from bench_runner import DeckError, run_bench

BASE = dict(step_up=0.05, tau_up=10e-9, step_down=-0.04, tau_down=20e-9, done_at=0.9e-6, spike_up=0.0, spike_down=0.0)


def settle_ns(step, tau):
    return tau * math.log(abs(step) / 0.01) * 1e9


@pytest.mark.parametrize("tau_up, tau_down", [(10e-9, 20e-9), (30e-9, 5e-9)])
def test_settling_is_the_later_of_the_two_edges(tmp_path, tau_up, tau_down):
    figures = run_bench("range.sp", "range_network.spice", dict(BASE, tau_up=tau_up, tau_down=tau_down), tmp_path)
    up = settle_ns(BASE["step_up"], tau_up)
    down = settle_ns(BASE["step_down"], tau_down)
    assert figures["settle_up_ns"] == pytest.approx(up, abs=0.3)
    assert figures["settle_down_ns"] == pytest.approx(down, abs=0.3)
    assert figures["settle_ns"] == pytest.approx(max(up, down), abs=0.3)
    assert figures["step_mv"] == pytest.approx(1e3 * abs(BASE["step_down"]), rel=0.01)


def test_a_change_inside_the_band_settles_at_once(tmp_path):
    figures = run_bench("range.sp", "range_network.spice", dict(BASE, step_up=0.005, step_down=-0.005), tmp_path)
    assert figures["settle_ns"] == 0


def test_late_done_is_an_error(tmp_path):
    with pytest.raises(DeckError):
        run_bench("range.sp", "range_network.spice", dict(BASE, done_at=1.2e-6), tmp_path)


def excursion_mv(step, tau, spike):
    """Largest distance from the settled level after a change, with its spike, on a fine grid."""
    time = np.linspace(0, 400e-9, 400001)
    away = -step * np.exp(-time / tau) + spike * np.exp(-(((time - 5e-9) / 2e-9) ** 2))
    return 1e3 * np.abs(away).max()


@pytest.mark.parametrize("spike_up, spike_down", [(0.12, -0.03), (0.03, -0.12), (-0.09, 0.0)])
def test_excursion_of_each_change_and_the_worst(tmp_path, spike_up, spike_down):
    params = dict(BASE, spike_up=spike_up, spike_down=spike_down)
    figures = run_bench("range.sp", "range_network.spice", params, tmp_path)
    up = excursion_mv(BASE["step_up"], BASE["tau_up"], spike_up)
    down = excursion_mv(BASE["step_down"], BASE["tau_down"], spike_down)
    assert figures["range_glitch_up_mv"] == pytest.approx(up, rel=0.02)
    assert figures["range_glitch_down_mv"] == pytest.approx(down, rel=0.02)
    assert figures["range_glitch_mv"] == pytest.approx(max(up, down), rel=0.02)


def test_excursion_without_spike_is_the_level_change(tmp_path):
    figures = run_bench("range.sp", "range_network.spice", BASE, tmp_path)
    assert figures["range_glitch_up_mv"] == pytest.approx(1e3 * abs(BASE["step_up"]), rel=0.02)
    assert figures["range_glitch_down_mv"] == pytest.approx(1e3 * abs(BASE["step_down"]), rel=0.02)
