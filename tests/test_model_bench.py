import importlib.util
import math
import pathlib
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# the folder model/ holds the Verilog-A, so the bench is loaded by its path
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

FREQUENCY = np.logspace(5, math.log10(20e9), 300)
CARD = dict(a0=14.9, fp1=2.2e9, fp2=4e9, fp3=9e9, rf1=2900.0, cf=40e-15, gin=34e-6, cin=590e-15,
            cmiller=820e-15, fmiller=100e6, gbuf=1.035, fbuf=2.4e9, vsat=0.56, gclamp=7e-3, dac_step_mv=6.2,
            vx0=0.82, vo0=0.82, vout0=0.84)
# the card's cin split between the amplifier's input and the summing node's own capacitance
GATE_CIN, NODE_C = 400e-15, 190e-15
STAND_IN = dict(a0=15.0, fp1=1.5e9, fp2=4e9, rf1=2925.0, cf=36e-15, gin=34e-6, cin=420e-15, cmiller=800e-15,
                fmiller=150e6, gbuf=1.0, fbuf=5.305e9)


def summing_node(p):
    """vx for 1 A into the summing node, from the node equation with the APD outside."""
    s = 2j * math.pi * FREQUENCY
    amplifier = bench.pole_response(FREQUENCY, p["a0"], [p["fp1"], p["fp2"], p["fp3"]])
    node = p["gin"] + s * (p["cin"] + bench.APD + p["cmiller"] / (1 + s / (2 * math.pi * p["fmiller"])))
    return 1 / ((1 + amplifier) * (1 / p["rf1"] + s * p["cf"]) + node), amplifier


def open_loop(p):
    """vx, vin, vo and the source's current for 1 V between x and the first-stage gate."""
    s = 2j * math.pi * FREQUENCY
    amplifier = bench.pole_response(FREQUENCY, p["a0"], [p["fp1"], p["fp2"], p["fp3"]])
    gate = p["gin"] + s * (GATE_CIN + p["cmiller"] / (1 + s / (2 * math.pi * p["fmiller"])))
    feedback = 1 / p["rf1"] + s * p["cf"]
    node = s * (NODE_C + bench.APD)
    vx = -(amplifier * feedback + gate) / ((1 + amplifier) * feedback + node + gate)
    vin = vx + 1
    return vx, vin, -amplifier * vin, -gate * vin


# fits

def test_pole_fit_finds_gain_and_poles():
    response = bench.pole_response(FREQUENCY, 12.0, [1.5e9, 4e9, 9e9])
    gain, poles = bench.pole_fit(FREQUENCY, response, 3, band=(1e6, 20e9))
    assert gain == pytest.approx(12.0, abs=0, rel=1e-3)
    assert poles == pytest.approx([1.5e9, 4e9, 9e9], abs=0, rel=0.02)


def test_pole_fit_of_one_pole_buffer():
    gain, (pole,) = bench.pole_fit(FREQUENCY, bench.pole_response(FREQUENCY, 1.04, [2.4e9]), 1)
    assert gain == pytest.approx(1.04, abs=0, rel=1e-3)
    assert pole == pytest.approx(2.4e9, abs=0, rel=0.01)


def test_input_fit_recovers_the_amplifier_input():
    s = 2j * math.pi * FREQUENCY
    admittance = 34e-6 + s * (400e-15 + 820e-15 / (1 + s / (2 * math.pi * 100e6)))
    found = bench.input_fit(FREQUENCY, admittance)
    assert found["gin"] == pytest.approx(34e-6, abs=0, rel=0.02)
    assert found["cin"] == pytest.approx(400e-15, abs=0, rel=0.02)
    assert found["cmiller"] == pytest.approx(820e-15, abs=0, rel=0.02)
    assert found["fmiller"] == pytest.approx(100e6, abs=0, rel=0.03)


def test_node_fit_recovers_cf_and_the_node():
    vx, vin, vo, source_current = open_loop(CARD)
    node = bench.node_fit(FREQUENCY, vx, vo, -source_current, CARD["rf1"])
    assert node["cf"] == pytest.approx(CARD["cf"], abs=0, rel=0.01)
    assert node["cx"] == pytest.approx(NODE_C + bench.APD, abs=0, rel=0.01)


def test_node_fit_sees_rf1_at_twice_its_value():
    vx, vin, vo, source_current = open_loop(CARD)
    node = bench.node_fit(FREQUENCY, vx, vo, -source_current, 2 * CARD["rf1"])
    assert node["cx"] != pytest.approx(NODE_C + bench.APD, abs=0, rel=0.1)


def test_fits_need_points_in_the_band():
    few = np.array([1e5, 2e5, 5e5])
    with pytest.raises(bench.BenchError):
        bench.input_fit(few, np.ones(3, dtype=complex))
    with pytest.raises(bench.BenchError):
        bench.node_fit(few, np.ones(3), np.ones(3), np.ones(3), 2900.0)


def test_closed_loop_at_low_frequency():
    zt = bench.closed_loop(np.array([1e5, 1e6]), CARD)
    expected = CARD["gbuf"] * CARD["rf1"] * CARD["a0"] / (1 + CARD["a0"] + CARD["gin"] * CARD["rf1"])
    assert abs(zt[0]) == pytest.approx(expected, abs=0, rel=1e-4)
    assert zt[0].real > 0


def test_fit_parameters_from_a_known_front_end():
    vx, amplifier = summing_node(CARD)
    vo = -amplifier * vx
    vout = -bench.pole_response(FREQUENCY, CARD["gbuf"], [CARD["fbuf"]]) * vo
    open_vx, open_vin, open_vo, source_current = open_loop(CARD)
    time = np.linspace(0, 16e-9, 1601)
    on = (time > bench.LIMIT_START + 1e-9) & (time < bench.LIMIT_START + 6e-9)
    excursion, swing = 0.21, 0.58
    x = CARD["vx0"] + excursion * on
    out = CARD["vout0"] + swing * on
    op = dict(op_x=CARD["vx0"], op_vo=CARD["vo0"], op_vout=CARD["vout0"],
              code0_vo=CARD["vo0"] + 16 * 6.2e-3, code31_vo=CARD["vo0"] - 15 * 6.2e-3)
    params = bench.fit_parameters(op, (FREQUENCY, (vx, vo, vout)),
                                  (FREQUENCY, (open_vx, open_vin, open_vo, source_current)), CARD["rf1"],
                                  (time, (x, x, out)))
    assert params["a0"] == pytest.approx(CARD["a0"], abs=0, rel=1e-3)
    assert params["rf1"] == CARD["rf1"]
    assert params["gbuf"] == pytest.approx(CARD["gbuf"], abs=0, rel=1e-3)
    assert params["cf"] == pytest.approx(CARD["cf"], abs=0, rel=0.01)
    assert params["gin"] == pytest.approx(CARD["gin"], abs=0, rel=0.02)
    assert params["cin"] == pytest.approx(CARD["cin"], abs=0, rel=0.03)
    assert params["vsat"] == pytest.approx(swing / CARD["gbuf"], abs=0, rel=1e-3)
    assert params["dac_step_mv"] == pytest.approx(6.2, abs=0, rel=1e-3)
    zt = bench.db(bench.closed_loop(FREQUENCY, params))
    assert zt == pytest.approx(bench.db(vout), abs=0.05)


def test_model_is_not_fed_by_the_closed_loop_it_is_judged_on():
    vx, amplifier = summing_node(CARD)
    vo = -amplifier * vx
    vout = -bench.pole_response(FREQUENCY, CARD["gbuf"], [CARD["fbuf"]]) * vo
    lower = dict(CARD, rf1=0.9 * CARD["rf1"])
    open_data = (FREQUENCY, open_loop(lower))
    op = dict(op_x=0.82, op_vo=0.82, op_vout=0.84, code0_vo=0.92, code31_vo=0.72)
    time = np.linspace(0, 16e-9, 1601)
    on = (time > bench.LIMIT_START + 1e-9) & (time < bench.LIMIT_START + 6e-9)
    limit = (time, (0.82 + 0.21 * on, 0.82 + 0.21 * on, 0.84 + 0.58 * on))
    params = bench.fit_parameters(op, (FREQUENCY, (vx, vo, vout)), open_data, lower["rf1"], limit)
    model = bench.at_frequency(FREQUENCY, bench.db(bench.closed_loop(FREQUENCY, params)), 1e6)
    transistors = bench.at_frequency(FREQUENCY, bench.db(vout), 1e6)
    assert model - transistors == pytest.approx(20 * math.log10(0.9), abs=0.05)


# stand-in network

def test_stand_in_front_end(tmp_path):
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    op, ac, open_ac, rf1, _ = bench.transistor_runs(tmp_path, CASES / "model_header.spice",
                                                    CASES / "model_core.spice", 1.8, CASES / "model_network.spice")
    assert op["op_x"] == pytest.approx(0.9, abs=1e-6)
    assert rf1 == pytest.approx(STAND_IN["rf1"], abs=0, rel=1e-5)
    params = bench.small_signal_parameters(open_ac, rf1)
    assert params["a0"] == pytest.approx(STAND_IN["a0"], abs=0, rel=1e-3)
    assert params["fp1"] == pytest.approx(STAND_IN["fp1"], abs=0, rel=0.03)
    assert params["fp2"] == pytest.approx(STAND_IN["fp2"], abs=0, rel=0.03)
    assert params["fp3"] > 20e9
    for name in ("cf", "gin", "cin", "cmiller", "fmiller"):
        assert params[name] == pytest.approx(STAND_IN[name], abs=0, rel=0.02), name

    frequency, (_, vo, vout) = ac
    params["gbuf"], (params["fbuf"],) = bench.pole_fit(frequency, -vout / vo, 1)
    assert params["gbuf"] == pytest.approx(STAND_IN["gbuf"], abs=0, rel=1e-3)
    assert params["fbuf"] == pytest.approx(STAND_IN["fbuf"], abs=0, rel=0.01)
    below = frequency < 3e9
    model = bench.db(bench.closed_loop(frequency, params))
    assert model[below] == pytest.approx(bench.db(vout[below]), abs=0.03)


# rf1 alone

@pytest.mark.parametrize("case, values", [("model_rf1_extracted.spice", "l=11.5"),
                                          ("model_rf1_continued.spice", "l=5.75")])
def test_feedback_resistor_of_the_core(case, values):
    model, found = bench.feedback_resistor((CASES / case).read_text())
    assert model == "sky130_fd_pr__res_high_po_1p41"
    assert found == values


@pytest.mark.parametrize("case", ["model_rf1_two.spice", "model_rf1_missing.spice"])
def test_feedback_resistor_must_be_one(case):
    with pytest.raises(bench.BenchError):
        bench.feedback_resistor((CASES / case).read_text())


def test_resistor_deck_copies_the_device():
    deck = bench.resistor_deck("header.spice", "cells.spice", ("sky130_fd_pr__res_high_po_1p41", "l=11.5"),
                               0.83, 0.81)
    assert "xrf1 top bottom 0 sky130_fd_pr__res_high_po_1p41 l=11.5" in deck
    assert "vtop top 0 0.830000" in deck and "vbottom bottom 0 0.810000" in deck


def test_resistance_from_the_source_current():
    assert bench.resistance(0.83, 0.81, -6.834e-6) == pytest.approx(2926.5, abs=0, rel=1e-4)


@pytest.mark.parametrize("current", [6.834e-6, 0.0])
def test_resistance_of_the_wrong_sign_fails(current):
    with pytest.raises(bench.BenchError):
        bench.resistance(0.83, 0.81, current)


# limiting

def test_knee_is_continuous_and_zero_below_its_corner():
    corner = 0.04
    assert bench.knee(0.0, corner) == 0
    assert bench.knee(corner * 0.999, corner) == 0
    assert bench.knee(2 * corner - 1e-9, corner) == pytest.approx(bench.knee(2 * corner + 1e-9, corner), abs=1e-8)
    assert bench.knee(0.2, corner) == pytest.approx(0.2 - 0.06)


def test_clamp_conductance_takes_what_rf1_leaves():
    vsat, a0, rf1 = 0.56, 14.0, 2900.0
    feedback = (0.82 + 0.2 - (0.82 - vsat)) / rf1
    expected = (1.5e-3 - feedback) / (0.2 - 1.5 * vsat / a0)
    assert bench.clamp_conductance(0.2, vsat, a0, rf1, 0.82, 0.82) == pytest.approx(expected, abs=0, rel=1e-9)


def test_clamp_conductance_fails_below_the_knee():
    with pytest.raises(bench.BenchError):
        bench.clamp_conductance(0.01, 0.56, 14.0, 2900.0, 0.82, 0.82)


# levels and bandwidth

@pytest.mark.parametrize("model, transistors", [(69.4, 68.9), (68.9, 69.4)])
def test_error_in_both_orders(model, transistors):
    assert bench.error_db(model, transistors) == pytest.approx(0.5)


def test_bandwidth_of_one_pole():
    level = bench.db(bench.pole_response(FREQUENCY, 2800.0, [500e6]))
    assert bench.bandwidth(FREQUENCY, level) == pytest.approx(500e6, abs=0, rel=0.01)
    assert bench.at_frequency(FREQUENCY, level, 1e6) == pytest.approx(20 * math.log10(2800.0), abs=1e-3)


def test_bandwidth_fails_when_the_response_never_falls():
    with pytest.raises(bench.BenchError):
        bench.bandwidth(FREQUENCY, np.full(len(FREQUENCY), 69.0))


def test_level_outside_the_sweep_fails():
    with pytest.raises(bench.BenchError):
        bench.at_frequency(FREQUENCY, np.zeros(len(FREQUENCY)), 50e9)


# crossings and walk

def test_crossing_of_a_ramp():
    time = np.linspace(0, 10e-9, 1001)
    voltage = 0.1 * time / 1e-9
    assert bench.crossing_time(time, voltage, 0.35) == pytest.approx(3.5e-9, abs=1e-15)


def test_crossing_takes_the_rising_edge_after_a_falling_one():
    time = np.linspace(0, 10e-9, 1001)
    voltage = np.abs(time - 4e-9) / 1e-9
    assert bench.crossing_time(time, voltage, 1.0) == pytest.approx(5e-9, abs=1e-13)
    assert bench.crossing_time(time, voltage, 1.0, rising=False) == pytest.approx(3e-9, abs=1e-13)


def test_no_crossing_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(bench.BenchError):
        bench.crossing_time(time, np.zeros(len(time)), 1e-3)


def test_pulse_width_at_half_swing():
    time = np.linspace(0, 20e-9, 20001)
    start = 4e-9
    voltage = 0.84 + 0.58 * np.clip(np.minimum(time - start, start + 7e-9 - time) / 1e-9, 0, 1)
    assert bench.pulse_width(time, voltage, 0.84, start) == pytest.approx(6e-9, abs=1e-12)


@pytest.mark.parametrize("crossings", [[0.75e-9, 0.1e-9, 0.3e-9], [0.1e-9, 0.3e-9, 0.75e-9]])
def test_walk_is_the_spread_in_both_orders(crossings):
    assert bench.walk(crossings) == pytest.approx(0.65e-9)


def test_walk_needs_two_crossings():
    with pytest.raises(bench.BenchError):
        bench.walk([0.3e-9])


# ngspice output

def test_echoed_values():
    text = "op_x = 0.818562\nop_vo = 0.81919\n"
    assert bench.echoed(text, ["op_x", "op_vo"]) == {"op_x": 0.818562, "op_vo": 0.81919}


@pytest.mark.parametrize("case", ["model_garbled.log", "model_missing.log"])
def test_garbled_or_missing_values_fail(case):
    text = (CASES / case).read_text()
    with pytest.raises(bench.BenchError):
        bench.echoed(text, ["op_x", "op_vo", "op_vout", "code31_vo", "code0_vo"])


@pytest.mark.parametrize("case", ["model_ac_garbled.txt", "model_ac_short.txt", "no_such_file.txt"])
def test_garbled_sweeps_fail(case):
    with pytest.raises(bench.BenchError):
        bench.read_wrdata(CASES / case, 3, complex_values=True)


# the compiled model on a known card

def test_model_agrees_with_its_equations(tmp_path):
    assert bench.OSDI.is_file(), "make model first"
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (tmp_path / "model_card.spice").write_text(bench.model_card(CARD))
    deck = tmp_path / "model.sp"
    deck.write_text(bench.model_deck(1.8))
    log = bench.run_ngspice(deck, tmp_path)
    op = bench.echoed(log, ["model_op_vout", "model_code0_vo", "model_code31_vo", "model_off_vout"])
    assert op["model_op_vout"] == pytest.approx(CARD["vout0"], abs=1e-6)
    assert 1000 * (op["model_code0_vo"] - op["model_code31_vo"]) / 31 == pytest.approx(6.2, abs=0, rel=0.01)
    assert op["model_code0_vo"] > op["model_code31_vo"]
    assert op["model_off_vout"] == pytest.approx(0, abs=1e-6)

    frequency, (out,) = bench.read_wrdata(tmp_path / "model_ac.txt", 1, complex_values=True)
    expected = bench.closed_loop(frequency, CARD)
    below = frequency < 2e9
    assert bench.db(out[below]) == pytest.approx(bench.db(expected[below]), abs=0.01)

    time, outputs = bench.read_wrdata(tmp_path / "model_walk.txt", len(bench.PEAKS_UA))
    swing = bench.window_mean(time, outputs[-1], bench.PULSE_START + 2e-9, bench.PULSE_START + 5e-9) - CARD["vout0"]
    assert swing == pytest.approx(CARD["vsat"] * CARD["gbuf"], abs=0, rel=0.01)
    small = bench.window_mean(time, outputs[0], bench.PULSE_START + 3e-9, bench.PULSE_START + 5e-9) - CARD["vout0"]
    assert small == pytest.approx(1e-6 * abs(expected[0]), abs=0, rel=0.02)
