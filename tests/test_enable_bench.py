import math

import pytest

from bench_runner import CASES, DeckError, run_bench

BASE = dict(final_low=0.9, step_low=0.3, tau_low=20e-9, final_high=0.8, step_high=-0.2, tau_high=30e-9,
            active_current=5e-3, down_current=1.5e-6,
            vbn_low=3e-3, vbn_high=-2e-3, vbp_low=-1e-3, vbp_high=4e-3, light_vbn=0.0, light_vbp=0.0)


def settle_ns(step, tau):
    return tau * math.log(abs(step) / 0.01) * 1e9


@pytest.mark.parametrize("tau_low, tau_high", [(20e-9, 30e-9), (40e-9, 15e-9)])
def test_settling_is_the_later_of_the_two_enables(tmp_path, tau_low, tau_high):
    params = dict(BASE, tau_low=tau_low, tau_high=tau_high)
    figures = run_bench("enable.sp", "enable_network.spice", params, tmp_path)
    low = settle_ns(BASE["step_low"], tau_low)
    high = settle_ns(BASE["step_high"], tau_high)
    assert figures["settle_low_ns"] == pytest.approx(low, abs=0.5)
    assert figures["settle_high_ns"] == pytest.approx(high, abs=0.5)
    assert figures["settle_ns"] == pytest.approx(max(low, high), abs=0.5)


def test_power(tmp_path):
    figures = run_bench("enable.sp", "enable_network.spice", BASE, tmp_path)
    assert figures["power_mw"] == pytest.approx(1.8 * 5e-3 * 1e3, rel=0.01)
    assert "pd_current_ua" not in figures


@pytest.mark.parametrize("light", [0.0, 0.2])
def test_bias_line_reference_is_taken_dark(tmp_path, light):
    params = dict(BASE, light_vbn=light, light_vbp=-light)
    figures = run_bench("enable.sp", "enable_network.spice", params, tmp_path)
    assert figures["start_vbn_mv"] == pytest.approx(1e3 * max(abs(BASE["vbn_low"]), abs(BASE["vbn_high"])), rel=0.01)
    assert figures["start_vbp_mv"] == pytest.approx(1e3 * max(abs(BASE["vbp_low"]), abs(BASE["vbp_high"])), rel=0.01)


@pytest.mark.parametrize("low, high", [(3e-3, -2e-3), (-1e-3, 4e-3)])
def test_bias_line_start_is_the_larger_departure(tmp_path, low, high):
    params = dict(BASE, vbn_low=low, vbn_high=high, vbp_low=high, vbp_high=low)
    figures = run_bench("enable.sp", "enable_network.spice", params, tmp_path)
    assert figures["start_vbn_mv"] == pytest.approx(1e3 * max(abs(low), abs(high)), rel=0.01)
    assert figures["start_vbp_mv"] == pytest.approx(1e3 * max(abs(low), abs(high)), rel=0.01)


def test_wrong_code_is_reported(tmp_path):
    network = (CASES / "enable_network.spice").read_text()
    (tmp_path / "stuck.spice").write_text(network.replace("time > 2.84e-6 ? v(vdd) : 0", "0"))
    with pytest.raises(DeckError):
        run_bench("enable.sp", str(tmp_path / "stuck.spice"), BASE, tmp_path)
