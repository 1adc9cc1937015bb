import math

import numpy as np
import pytest

from bench_runner import DeckError, figures_of, listed_of, run_bench, run_log

APD = 470e-15
BASE = dict(gm1=10e-3, r1=1e3, f1=2e9, gm2=10e-3, r2=1e3, f2=3e9, gm3=0.05e-3, rx=2.6e3,
            ga=1e-3, ra=1e3, fa=300e6, gx=0.0, rc=100e3,
            gb=4e-3, rb=1e3, fb=1e9, gf=1e-3, rf=1e3, cf=200e-15)


def pole(frequency, corner):
    return 1 / (1 + 1j * frequency / corner)


def loops(p, frequency):
    s = 2j * math.pi * frequency
    forward = p["gm1"] * p["r1"] * pole(frequency, p["f1"]) * p["gm2"] * p["r2"] * pole(frequency, p["f2"]) * p["gm3"]
    active = p["ga"] * p["ra"] * pole(frequency, p["fa"]) * p["gx"]
    node = 1 / (1 / p["rx"] + 1 / p["rc"] + s * APD)
    buffer_node = 1 / (1 / p["rf"] + s * p["cf"])
    return {
        "main": forward * node / (1 + active * node),
        "active": active * node / (1 + forward * node),
        "buffer": p["gb"] * p["rb"] * pole(frequency, p["fb"]) * p["gf"] * buffer_node,
    }


def margin(gain, frequency):
    """Worst phase margin over unity crossings and the crossover of that worst one."""
    level = 20 * np.log10(np.abs(gain) + 1e-300)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    worst = None
    for k in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        share = level[k] / (level[k] - level[k + 1])
        here = 180 + phase[k] + share * (phase[k + 1] - phase[k])
        crossing = frequency[k] * (frequency[k + 1] / frequency[k]) ** share
        if worst is None or here < worst[0]:
            worst = (here, crossing)
    return worst


def expected(params):
    p = dict(BASE, **params)
    frequency = np.logspace(6, math.log10(20e9), 20000)
    return {name: (margin(gain, frequency), 20 * np.log10(abs(gain[0]) + 1e-300))
            for name, gain in loops(p, frequency).items()}


COARSE_UA = [50 * k for k in range(31)]
BUMPS = dict(main_a=0, main_a_ua=130, main_b=0, main_b_ua=830, buffer_a=0, buffer_a_ua=730, width_ua=20)


def solved_points(log):
    points = listed_of(log, "inputs_solved_ua")
    assert set(COARSE_UA) <= set(points)
    assert points == sorted(points) and all(abs(ua / 3.125 - round(ua / 3.125)) < 0.01 for ua in points)
    return points


@pytest.mark.parametrize("gm3", [0.05e-3, 0.2e-3])
def test_main_margin_and_crossover(tmp_path, gm3):
    figures = run_bench("loop.sp", "loop_network.spice", dict(BASE, gm3=gm3), tmp_path)
    (pm, crossing), gain_db = expected({"gm3": gm3})["main"]
    assert figures["pm_off_deg"] == pytest.approx(pm, abs=1.0)
    assert figures["pm_on_deg"] == pytest.approx(pm, abs=1.0)
    assert figures["crossover_off_mhz"] == pytest.approx(crossing / 1e6, rel=0.03)
    assert figures["gain_off_1mhz_db"] == pytest.approx(gain_db, abs=0.05)


def test_margins_of_the_two_cases_differ():
    low = expected({"gm3": 0.05e-3})["main"][0][0]
    high = expected({"gm3": 0.2e-3})["main"][0][0]
    assert low - high > 10


def test_buffer_margin(tmp_path):
    log = run_log("loop.sp", "loop_network.spice", BASE, tmp_path)
    figures = figures_of(log)
    (pm, crossing), _ = expected({})["buffer"]
    assert figures["pm_buffer_deg"] == pytest.approx(pm, abs=1.0)
    assert figures["crossover_buffer_mhz"] == pytest.approx(crossing / 1e6, rel=0.03)
    assert figures["buffer_points_crossing"] == len(solved_points(log)) == figures["points_solved"]


def test_positive_loop_at_1mhz_fails(tmp_path):
    figures = run_bench("loop.sp", "loop_network.spice", dict(BASE, gm3=-0.05e-3, gf=-1e-3), tmp_path)
    assert figures["pm_off_deg"] < 0
    assert figures["pm_on_deg"] < 0
    assert figures["pm_buffer_deg"] < 0


def test_loop_below_unity_prints_failure(tmp_path):
    figures = run_bench("loop.sp", "loop_network.spice", dict(BASE, gm3=1e-6, gb=1e-6), tmp_path)
    assert figures["pm_off_deg"] == -1000
    assert figures["pm_on_deg"] == -1000
    assert figures["on_points_crossing"] == 0
    assert figures["pm_buffer_deg"] == -1000


def test_active_margin_counts_only_conducting_points(tmp_path):
    params = dict(BASE, gm3=1e-6, gx=10e-3)
    log = run_log("loop.sp", "loop_network.spice", params, tmp_path)
    figures = figures_of(log)
    (pm, crossing), _ = expected(params)["active"]
    assert figures["pm_active_deg"] == pytest.approx(pm, abs=1.0)
    assert figures["crossover_active_mhz"] == pytest.approx(crossing / 1e6, rel=0.03)

    p = dict(BASE, **params)
    forward = p["gm1"] * p["r1"] * p["gm2"] * p["r2"] * p["gm3"]
    active = p["ga"] * p["ra"] * p["gx"]
    points = solved_points(log)
    conducting = [ua for ua in points
                  if ua * 1e-6 / (1 / p["rx"] + 1 / p["rc"] + forward + active) / p["rc"] > 1e-6]
    assert 0 < len(conducting) < len(points)
    assert figures["active_points_conducting"] == len(conducting)
    assert figures["active_points_crossing"] == len(conducting)


def test_active_loop_below_unity_prints_180_with_its_gain(tmp_path):
    params = dict(BASE, gx=0.1e-3)
    figures = run_bench("loop.sp", "loop_network.spice", params, tmp_path)
    frequency = np.logspace(6, math.log10(20e9), 20000)
    peak = 20 * np.log10(np.abs(loops(dict(BASE, **params), frequency)["active"]).max())
    assert peak < 0
    assert figures["pm_active_deg"] == 180
    assert figures["active_gain_max_db"] == pytest.approx(peak, abs=0.2)


def test_broken_network_fails(tmp_path):
    (tmp_path / "empty.spice").write_text("* no tia_analog here\n")
    with pytest.raises(DeckError):
        run_bench("loop.sp", str(tmp_path / "empty.spice"), BASE, tmp_path)


def bumped(params, ua, loop):
    """Loop gain of the bump network at a dc input, with its ac coupling."""
    p = dict(BASE, **dict(BUMPS, **params))
    scale = 1.0
    names = ["main_a", "main_b"] if loop == "main" else ["buffer_a"]
    for name in names:
        scale += p[name] / (1 + ((ua - p[name + "_ua"]) / p["width_ua"]) ** 2)
    frequency = np.logspace(6, math.log10(20e9), 20000)
    if loop == "main":
        s = 2j * math.pi * frequency
        coupling = s * 1e-3 / (1 + s * 1e-3)
        gain = loops(dict(p, gm3=p["gm3"] * scale), frequency)["main"] * coupling
    else:
        gain = loops(dict(p, gf=p["gf"] * scale), frequency)["buffer"]
    return margin(gain, frequency)[0]


@pytest.mark.parametrize("deep, shallow", [("main_a", "main_b"), ("main_b", "main_a")])
def test_refinement_finds_the_worst_main_margin_between_coarse_points(tmp_path, deep, shallow):
    params = {deep: 1, shallow: 0.5}
    centre = dict(BUMPS)[deep + "_ua"]
    log = run_log("loop.sp", "loop_bump_network.spice", dict(BASE, **dict(BUMPS, **params)), tmp_path)
    figures = figures_of(log)
    worst = bumped(params, centre, "main")
    coarse = min(bumped(params, ua, "main") for ua in COARSE_UA)
    assert coarse - worst > 2
    assert figures["pm_on_deg"] == pytest.approx(worst, abs=0.3)
    assert abs(figures["pm_on_input_ua"] - centre) <= 3.125
    assert figures["pm_on_input_ua"] not in COARSE_UA
    assert figures["pm_off_deg"] == pytest.approx(bumped(params, 0, "main"), abs=1.0)
    assert figures["points_solved"] < 60


def test_refinement_finds_the_worst_buffer_margin_between_coarse_points(tmp_path):
    params = dict(buffer_a=2)
    log = run_log("loop.sp", "loop_bump_network.spice", dict(BASE, **dict(BUMPS, **params)), tmp_path)
    figures = figures_of(log)
    worst = bumped(params, 730, "buffer")
    coarse = min(bumped(params, ua, "buffer") for ua in COARSE_UA)
    assert coarse - worst > 2
    assert figures["pm_buffer_deg"] == pytest.approx(worst, abs=0.3)
    assert abs(figures["pm_buffer_input_ua"] - 730) <= 3.125
