import math

import pytest

from bench_runner import run_bench

TOGGLE_OFF_NS = 50.1
RAMP_NS = 2000.0


def step_ns(tau):
    return tau * math.log(20)


def toggle_ns(tau):
    return tau * math.log(20 * (1 - math.exp(-TOGGLE_OFF_NS / tau)))


def ramp_ns(tau):
    lag = tau / RAMP_NS * (1 - math.exp(-RAMP_NS / tau))
    return max(0.0, tau * math.log(20 * lag))


def params(core, source, sink, start_stuck=0):
    return dict(tau_core=f"{core}n", tau_source=f"{source}n", tau_sink=f"{sink}n", start_stuck=start_stuck)


@pytest.mark.parametrize("taus", [(30, 10, 5), (5, 30, 10), (10, 5, 30)])
def test_start_is_the_slowest_line(tmp_path, taus):
    figures = run_bench("startup.sp", "startup_network.spice", params(*taus), tmp_path)
    slowest = max(taus)
    assert figures["start_step_ns"] == pytest.approx(step_ns(slowest), abs=2)
    assert figures["start_toggle_ns"] == pytest.approx(toggle_ns(slowest), abs=2)
    assert figures["start_ramp_ns"] == pytest.approx(0, abs=1)
    assert figures["start_ns"] == pytest.approx(step_ns(slowest), abs=2)


def test_slow_ramp_is_counted_from_its_end(tmp_path):
    figures = run_bench("startup.sp", "startup_network.spice", params(10, 250, 10), tmp_path)
    assert figures["start_ramp_ns"] == pytest.approx(ramp_ns(250), abs=3)
    assert figures["start_ns"] == pytest.approx(step_ns(250), abs=3)


def test_settled_currents_and_a_start_up_that_never_releases(tmp_path):
    released = run_bench("startup.sp", "startup_network.spice", params(20, 20, 20), tmp_path)
    assert released["istartup_ua"] < 1e-3
    assert released["isource_unit_ua"] == pytest.approx(150 * 0.5 * 1.8 / 15, rel=0.03)
    assert released["isink_unit_ua"] == pytest.approx(10 * 0.5 * 1.8, rel=0.03)
    stuck = run_bench("startup.sp", "startup_network.spice", params(20, 20, 20, start_stuck=1), tmp_path)
    assert stuck["istartup_ua"] > 1
