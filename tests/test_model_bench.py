import importlib.util
import math
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# the folder model/ holds the Verilog-A, so the bench is loaded by its path
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

FREQUENCY = np.logspace(5, math.log10(20e9), 300)
CARD = dict(high=0, a0=14.9, fp1=1.3e9, fdz=200e6, fdp=170e6, fp2=3.3e9, qp2=1.3, rf1a=2900.0, rf1b=3000.0,
            ron=70.0, roff=1e9, cmid=330e-15, cf=34e-15, cb=60e-15, gin=34e-6, cin=590e-15, cmiller=820e-15, fmiller=100e6,
            gbuf=1.035, fbuf=2.6e9, qbuf=0.93, elim=0.06, vsat=0.6, gclamp=9.5e-3, eclamp=0.2, wclamp=0.12,
            tactive=3e-9, eactive=0.09, esource=0.04, dclamp=0.22, dac_step_mv=6.2,
            vx0=0.82, vo0=0.82, vout0=0.84, rout=10.0, vlogic=0.02)
CARD_HIGH = dict(CARD, high=1, a0=14.6, gin=1.7e-3, cmiller=-330e-15, fmiller=160e6, cmid=115e-15, dac_step_mv=1.8, vo0=1.18,
                 vout0=0.47)
# the card's cin split between the amplifier's input and the summing node's own capacitance
GATE_CIN, NODE_C = 400e-15, 190e-15
STAND_IN = dict(a0=15.0, rf1a=2875.0, rf1b=3000.0, ron=70.0, roff=50e6, cmid=115e-15, cf=36e-15, cb=60e-15, gin=34e-6,
                cin=420e-15, cmiller=800e-15, fmiller=150e6, gbuf=1.0)


def amplifier(p, frequency=FREQUENCY):
    return bench.amplifier_response(frequency, p["a0"], p["fp1"], p["fdz"], p["fdp"], p["fp2"], p["qp2"])


def open_loop(p):
    """vx, vin, vo, vout and the source's current for 1 V between x and the first-stage gate, x left free."""
    s = 2j * math.pi * FREQUENCY
    gain = amplifier(p)
    gate = p["gin"] + s * (GATE_CIN + p["cmiller"] / (1 + s / (2 * math.pi * p["fmiller"])))
    switch = bench.switch_conductance(p, bench.RANGES[p["high"]])
    from_vo = bench.network_current(s, 1.0, 0.0, p, switch)
    from_x = bench.network_current(s, 0.0, 1.0, p, switch)
    vx = (gate + from_vo * gain) / (from_x - from_vo * gain - gate - s * (NODE_C + bench.APD))
    vin = vx + 1
    vo = -gain * vin
    vout = -bench.section_response(FREQUENCY, p["gbuf"], p["fbuf"], p["qbuf"]) * vo
    return vx, vin, vo, vout, -gate * vin


# small enough that the drive is not yet fully limited, as at ff_cold_rhigh
LIMITED_EXCURSION = 0.06
# the active inverter's gate and the clamp's source at rest, the gate's gain and the driver's resistance
GATE_REST, SOURCE_REST, GATE_SCALE, DRIVER = 0.88, 0.44, 4.0, 30.0


def active_drive(excursion, p, time=None):
    """The active path's drive, held (no time) or along a transient."""
    drive = p["eactive"] * np.tanh(excursion / p["eactive"])
    return drive if time is None else bench.lowpass(time, drive, [p["tactive"]])[0]


def held_source(excursion, p, current):
    """The clamp's source with x held: its fall with the drive, less what the clamp's current raises it by."""
    return SOURCE_REST - p["dclamp"] * np.tanh(active_drive(excursion, p) / p["esource"]) + DRIVER * current


def static_sweep(p, name):
    """x held from 0.1 V below rest to 0.3 V above it, with vo and the holding source's current as the model gives them."""
    excursion = np.arange(-0.1, 0.3001, 0.005)
    swing = p["vsat"]
    vo = p["vo0"] - swing * np.tanh(p["a0"] * p["elim"] * np.tanh(excursion / p["elim"]) / swing)
    rf1 = bench.feedback_resistance(p, name)
    clamp = p["gclamp"] * bench.knee(bench.clamp_drive(excursion, p), p["eclamp"], p["wclamp"])
    into_x = (p["vx0"] + excursion - vo) / rf1 + p["gin"] * excursion + (p["vo0"] - p["vx0"]) / rf1 + clamp
    gate = GATE_REST + GATE_SCALE * active_drive(excursion, p)
    return p["vx0"] + excursion, (p["vx0"] + excursion, vo, -into_x, gate, held_source(excursion, p, clamp))


def synthetic_run(p, swing=0.58):
    """The runs of one range of a front end that follows the model's equations."""
    gain = amplifier(p)
    time = np.linspace(0, 16e-9, 1601)
    on = (time > bench.LIMIT_START + 1e-9) & (time < bench.LIMIT_START + 6e-9)
    x = p["vx0"] + LIMITED_EXCURSION * on
    gate = GATE_REST + GATE_SCALE * active_drive(x - p["vx0"], p, time)
    step = p["dac_step_mv"] * 1e-3
    op = dict(op_x=p["vx0"], op_vo=p["vo0"], op_vout=p["vout0"], code0_vo=p["vo0"] + 16 * step,
              code31_vo=p["vo0"] - 15 * step)
    return dict(op=op, open=(FREQUENCY, open_loop(p)), gain=(FREQUENCY, (np.ones_like(gain), -gain, gain)),
                limit=(time, (x, x, p["vout0"] + swing * on, gate)), static=static_sweep(p, bench.RANGES[p["high"]]))


# fits

def test_amplifier_fit_finds_the_pole_doublet_and_complex_pair():
    found = bench.amplifier_fit(FREQUENCY, amplifier(CARD))
    assert found["a0"] == pytest.approx(CARD["a0"], abs=0, rel=1e-3)
    for name in ("fp1", "fdz", "fdp", "fp2", "qp2"):
        assert found[name] == pytest.approx(CARD[name], abs=0, rel=0.02), name


def test_amplifier_fit_of_three_real_poles_gives_their_section():
    response = bench.pole_response(FREQUENCY, 12.0, [1.5e9, 4e9, 9e9])
    found = bench.amplifier_fit(FREQUENCY, response, band=(1e6, 20e9))
    assert found["fp1"] == pytest.approx(1.5e9, abs=0, rel=0.02)
    assert found["fp2"] == pytest.approx(6e9, abs=0, rel=0.02)
    assert found["qp2"] == pytest.approx(6 / 13, abs=0, rel=0.02)
    assert found["fdz"] == pytest.approx(found["fdp"], abs=0, rel=0.02)


def test_buffer_fit_finds_a_peaked_section():
    found = bench.buffer_fit(FREQUENCY, bench.section_response(FREQUENCY, 1.04, 2.6e9, 0.93))
    assert found["gbuf"] == pytest.approx(1.04, abs=0, rel=1e-3)
    assert found["fbuf"] == pytest.approx(2.6e9, abs=0, rel=0.01)
    assert found["qbuf"] == pytest.approx(0.93, abs=0, rel=0.01)


def test_input_fit_recovers_the_amplifier_input():
    s = 2j * math.pi * FREQUENCY
    admittance = 34e-6 + s * (400e-15 + 820e-15 / (1 + s / (2 * math.pi * 100e6)))
    found = bench.input_fit(FREQUENCY, admittance)
    assert found["gin"] == pytest.approx(34e-6, abs=0, rel=0.02)
    assert found["cin"] == pytest.approx(400e-15, abs=0, rel=0.02)
    assert found["cmiller"] == pytest.approx(820e-15, abs=0, rel=0.02)
    assert found["fmiller"] == pytest.approx(100e6, abs=0, rel=0.03)


@pytest.mark.parametrize("p", [CARD, CARD_HIGH], ids=["low", "high"])
def test_node_fit_recovers_cf_the_midpoint_and_the_node(p):
    vx, vin, vo, vout, source_current = open_loop(p)
    name = bench.RANGES[p["high"]]
    # the high range takes cf from the low range and finds cb, which the closed switch hides in the low range
    given = dict(cf=p["cf"]) if name == "high" else dict(cb=p["cb"])
    node = bench.node_fit(FREQUENCY, vx, vo, -source_current, p, name, **given)
    assert node["cf"] == pytest.approx(p["cf"], abs=0, rel=0.01)
    assert node["cx"] == pytest.approx(NODE_C + bench.APD, abs=0, rel=0.01)
    assert node["cmid"] == pytest.approx(p["cmid"], abs=0, rel=0.02)
    if name == "high":
        assert node["cb"] == pytest.approx(p["cb"], abs=0, rel=0.02)


def test_node_fit_sees_rf1b_at_twice_its_value():
    vx, vin, vo, vout, source_current = open_loop(CARD_HIGH)
    node = bench.node_fit(FREQUENCY, vx, vo, -source_current, dict(CARD_HIGH, rf1b=2 * CARD_HIGH["rf1b"]), "high")
    assert node["cx"] != pytest.approx(NODE_C + bench.APD, abs=0, rel=0.1)


def test_fits_need_points_in_the_band():
    few = np.array([1e5, 2e5, 5e5])
    with pytest.raises(bench.BenchError):
        bench.input_fit(few, np.ones(3, dtype=complex))
    with pytest.raises(bench.BenchError):
        bench.node_fit(few, np.ones(3), np.ones(3), np.ones(3), CARD, "low")
    with pytest.raises(bench.BenchError):
        bench.amplifier_fit(few, np.ones(3, dtype=complex))


@pytest.mark.parametrize("p", [CARD, CARD_HIGH], ids=["low", "high"])
def test_closed_loop_at_low_frequency(p):
    zt = bench.closed_loop(np.array([1e5, 1e6]), p)
    rf1 = bench.feedback_resistance(p, bench.RANGES[p["high"]])
    expected = p["gbuf"] * rf1 * p["a0"] / (1 + p["a0"] + p["gin"] * rf1)
    assert abs(zt[0]) == pytest.approx(expected, abs=0, rel=1e-4)
    assert zt[0].real > 0


def test_feedback_resistance_in_each_range():
    assert bench.feedback_resistance(CARD, "low") == pytest.approx(2900 + 1 / (1 / 3000 + 1 / 70), abs=1e-6)
    assert bench.feedback_resistance(CARD, "high") == pytest.approx(5900, abs=0.01)


@pytest.mark.parametrize("p", [CARD, CARD_HIGH], ids=["low", "high"])
def test_card_from_a_known_front_end(p):
    name = bench.RANGES[p["high"]]
    devices = {key: p[key] for key in ("rf1a", "rf1b", "ron", "roff")}
    given = dict(cf=p["cf"]) if name == "high" else dict(cb=p["cb"])
    card = dict(bench.range_card(synthetic_run(p), devices, name, **given), cb=p["cb"])
    bench.check_card(card, bench.module_parameters())
    assert card["high"] == p["high"]
    assert card["a0"] == pytest.approx(p["a0"], abs=0, rel=1e-3)
    assert card["gbuf"] == pytest.approx(p["gbuf"], abs=0, rel=1e-3)
    for key in ("cf", "cmid", "gin", "cin", "fbuf", "qbuf", "fp2", "qp2"):
        assert card[key] == pytest.approx(p[key], abs=0, rel=0.03), key
    drive = card["a0"] * card["elim"] * math.tanh(LIMITED_EXCURSION / card["elim"])
    assert math.tanh(LIMITED_EXCURSION / card["elim"]) < 0.9
    assert card["vsat"] * math.tanh(drive / card["vsat"]) == pytest.approx(0.58 / p["gbuf"], abs=0, rel=1e-6)
    excursion, (_, vo, _, _, _) = static_sweep(p, name)
    assert card["elim"] == pytest.approx(bench.limit_fit(excursion - p["vx0"], vo), abs=0, rel=1e-9)
    assert card["gclamp"] == pytest.approx(p["gclamp"], abs=0, rel=0.03)
    assert card["eclamp"] == pytest.approx(p["eclamp"], abs=0.003)
    assert card["wclamp"] == pytest.approx(p["wclamp"], abs=0, rel=0.06)
    for key in ("tactive", "eactive", "esource", "dclamp"):
        assert card[key] == pytest.approx(p[key], abs=0, rel=0.1), key
    assert card["dac_step_mv"] == pytest.approx(p["dac_step_mv"], abs=0, rel=1e-3)
    closed = bench.closed_loop(FREQUENCY, p)
    assert bench.db(bench.closed_loop(FREQUENCY, card)) == pytest.approx(bench.db(closed), abs=0.05)


def test_card_follows_the_feedback_devices_not_the_closed_loop():
    devices = dict(rf1a=0.9 * CARD["rf1a"], rf1b=0.9 * CARD["rf1b"], ron=0.9 * CARD["ron"], roff=CARD["roff"])
    card = bench.range_card(synthetic_run(dict(CARD, **devices)), devices, "low")
    model = bench.at_frequency(FREQUENCY, bench.db(bench.closed_loop(FREQUENCY, card)), 1e6)
    transistors = bench.at_frequency(FREQUENCY, bench.db(bench.closed_loop(FREQUENCY, CARD)), 1e6)
    assert model - transistors == pytest.approx(20 * math.log10(0.9), abs=0.05)


# the card against the module

def test_module_declares_the_range_and_the_sections():
    declared = bench.module_parameters()
    for name in ("high", "rf1a", "rf1b", "ron", "roff", "cmid", "fp2", "qp2", "fbuf", "qbuf", "rout", "vlogic"):
        assert name in declared
    assert "fp3" not in declared and "rf1" not in declared


def test_module_without_parameters_fails():
    with pytest.raises(bench.BenchError):
        bench.module_parameters(CASES / "model_module_empty.va")
    with pytest.raises(bench.BenchError):
        bench.module_parameters(CASES / "no_such_module.va")


@pytest.mark.parametrize("name", ["cmid", "qp2", "high", "vlogic"])
def test_card_missing_a_parameter_fails(name):
    card = {key: value for key, value in CARD.items() if key != name}
    with pytest.raises(bench.BenchError, match=name):
        bench.check_card(card, bench.module_parameters())
    with pytest.raises(bench.BenchError):
        bench.model_card({"low": card, "high": CARD_HIGH}, bench.module_parameters())


def test_card_with_an_undeclared_or_infinite_parameter_fails():
    with pytest.raises(bench.BenchError, match="fp3"):
        bench.check_card(dict(CARD, fp3=9e9), bench.module_parameters())
    with pytest.raises(bench.BenchError):
        bench.check_card(dict(CARD, cf=math.inf), bench.module_parameters())


def test_model_card_names_each_range():
    text = bench.model_card({"low": CARD, "high": CARD_HIGH}, bench.module_parameters())
    low, high = text.splitlines()
    assert low.startswith(".model frontend tia_frontend high=0 ")
    assert high.startswith(".model frontend_high tia_frontend high=1 ")


# stand-in network

def test_stand_in_front_end(tmp_path):
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    runs, devices = bench.transistor_runs(tmp_path, CASES / "model_header.spice", CASES / "model_core.spice", 1.8,
                                          CASES / "model_network.spice")
    for name in bench.RANGES:
        assert runs[name]["op"]["op_x"] == pytest.approx(0.9, abs=1e-6)
    for key in ("rf1a", "rf1b", "ron", "roff"):
        assert devices[key] == pytest.approx(STAND_IN[key], abs=0, rel=1e-4), key

    # the stand-in's clamp is the 34 uS that gin takes, so its static sweep leaves the clamp nothing
    for name in bench.RANGES:
        op = runs[name]["op"]
        _, (x, vo, source_current, _, _) = runs[name]["static"]
        excursion = x - op["op_x"]
        assert excursion[0] == pytest.approx(-0.1, abs=1e-5) and excursion[-1] == pytest.approx(0.3, abs=1e-5)
        assert vo[0] - vo[-1] == pytest.approx(0.4 * STAND_IN["a0"], abs=0, rel=0.01)
        clamp = bench.clamp_current(excursion, vo, source_current, op["op_x"], op["op_vo"],
                                    bench.feedback_resistance(devices, name), STAND_IN["gin"])
        assert np.max(np.abs(clamp)) < 0.02 * STAND_IN["gin"] * 0.3

    buffer_pair = 1 / (2 * math.pi * math.sqrt(9.382e-9 * 300e-15))
    buffer_quality = math.sqrt(9.382e-9 / 300e-15) / 196.5
    cards = bench.fit_cards(runs, devices, bench.small_signal_card)
    for name in bench.RANGES:
        card = cards[name]
        rf1 = bench.feedback_resistance(devices, name)
        # the 10 ohm behind vo lowers the gain that the network's load sees
        assert card["a0"] == pytest.approx(STAND_IN["a0"] * (1 - 10 / rf1), abs=0, rel=2e-3)
        gain_frequency, (gate, loaded_vo, _) = runs[name]["gain"]
        inside = gain_frequency < 3e9
        fitted = amplifier(card, gain_frequency)
        assert bench.db(fitted[inside]) == pytest.approx(bench.db(-loaded_vo / gate)[inside], abs=0.05)
        assert card["gbuf"] == pytest.approx(STAND_IN["gbuf"], abs=0, rel=1e-3)
        assert card["fbuf"] == pytest.approx(buffer_pair, abs=0, rel=0.01)
        assert card["qbuf"] == pytest.approx(buffer_quality, abs=0, rel=0.01)
        for key in ("cf", "gin", "cin", "cmiller", "fmiller"):
            assert card[key] == pytest.approx(STAND_IN[key], abs=0, rel=0.02), (name, key)
        if name == "high":
            assert card["cmid"] == pytest.approx(STAND_IN["cmid"], abs=0, rel=0.02)
            assert card["cb"] == pytest.approx(STAND_IN["cb"], abs=0, rel=0.02)
        frequency, (_, _, vout) = runs[name]["closed"]
        below = frequency < 3e9
        model = bench.db(bench.closed_loop(frequency, card))
        assert model[below] == pytest.approx(bench.db(vout[below]), abs=0.03)


# the feedback network of the core

@pytest.mark.parametrize("case, rf1a, rf1b", [("model_core_extracted.spice", "l=11.5", "l=12"),
                                              ("model_core_neutralised.spice", "l=11.5", "l=12"),
                                              ("model_core_continued.spice", "l=5.75", "l=6")])
def test_feedback_network_of_the_core(case, rf1a, rf1b):
    network = bench.feedback_network((CASES / case).read_text())
    assert network["rf1a"] == ("sky130_fd_pr__res_high_po_1p41", rf1a)
    assert network["rf1b"] == ("sky130_fd_pr__res_high_po_1p41", rf1b)
    kinds = sorted((kind, " ".join(values.split()[:3])) for kind, _, _, values in network["switch"])
    assert kinds == [("nfet", "w=110 l=0.15 nf=22"), ("pfet", "w=220 l=0.35 nf=44")]


@pytest.mark.parametrize("case", ["model_core_single.spice", "model_core_no_switch.spice",
                                  "model_core_missing.spice"])
def test_feedback_network_must_be_two_segments_and_a_gate(case):
    with pytest.raises(bench.BenchError):
        bench.feedback_network((CASES / case).read_text())


def test_device_deck_copies_the_devices():
    network = bench.feedback_network((CASES / "model_core_extracted.spice").read_text())
    deck = bench.device_deck("header.spice", "cells.spice", network, 0.82, 0.81, 1.77)
    assert "xrf1a rf1a_top rf1a_bottom 0 sky130_fd_pr__res_high_po_1p41 l=11.5" in deck
    assert "xrf1b rf1b_top rf1b_bottom 0 sky130_fd_pr__res_high_po_1p41 l=12" in deck
    assert "vrf1a_top rf1a_top 0 0.830000" in deck and "vrf1a_bottom rf1a_bottom 0 0.800000" in deck
    assert "xswitch0 switch_top gate_n switch_bottom 0 sky130_fd_pr__nfet_01v8_lvt w=110" in deck
    assert "xswitch1 switch_bottom gate_p switch_top well sky130_fd_pr__pfet_01v8_lvt w=220" in deck


def test_resistance_from_the_source_current():
    assert bench.resistance(0.83, 0.81, -6.834e-6) == pytest.approx(2926.5, abs=0, rel=1e-4)


@pytest.mark.parametrize("current", [6.834e-6, 0.0])
def test_resistance_of_the_wrong_sign_fails(current):
    with pytest.raises(bench.BenchError):
        bench.resistance(0.83, 0.81, current)


def test_open_resistance_cancels_leakage_and_has_a_floor():
    # 0.4 nA through the channel, 0.1 nA more leaking from the upper end into the bulk
    assert bench.open_resistance(0.02, -0.5e-9, 0.3e-9) == pytest.approx(50e6, abs=0, rel=1e-9)
    assert bench.open_resistance(0.02, 8e-14, 1.2e-13) == bench.OPEN_RESISTANCE
    assert bench.open_resistance(0.02, 1e-12, -1e-12) == bench.OPEN_RESISTANCE


# limiting

def test_knee_is_continuous_and_zero_below_its_corner():
    corner, width = 0.02, 0.1
    assert bench.knee(0.0, corner, width) == 0
    assert bench.knee(corner * 0.999, corner, width) == 0
    assert bench.knee(0.07, corner, width) == pytest.approx(0.05 ** 2 / 0.2)
    edge = corner + width
    assert bench.knee(edge - 1e-9, corner, width) == pytest.approx(bench.knee(edge + 1e-9, corner, width), abs=1e-8)
    assert bench.knee(0.2, corner, width) == pytest.approx(0.2 - 0.02 - 0.05)


def test_clamp_current_takes_out_rf1_gin_and_the_rest_term():
    # 0.1 V above a rest of 0.8 V with vo at 0.3 V: 120 uA through 5 kohm, 5 uA through 50 uS, 4 uA of rest term
    into_x = 120e-6 + 5e-6 + 4e-6 + 300e-6
    found = bench.clamp_current(0.1, 0.3, -into_x, 0.8, 0.82, 5000.0, 50e-6)
    assert found == pytest.approx(300e-6, abs=1e-12)
    assert bench.clamp_current(0.1, 0.3, into_x, 0.8, 0.82, 5000.0, 50e-6) < 0


ACTIVE = dict(tactive=3e-9, eactive=0.09, esource=0.04, dclamp=0.22)
STILL = dict(ACTIVE, dclamp=0.0)


def test_clamp_drive_adds_the_source_fall():
    assert bench.clamp_drive(0.0, ACTIVE) == 0
    assert bench.clamp_drive(0.3, ACTIVE) == pytest.approx(0.3 + 0.22 * math.tanh(0.09 * math.tanh(0.3 / 0.09) / 0.04))
    assert bench.clamp_drive(-0.3, ACTIVE) < -0.3
    assert bench.clamp_drive(0.1, STILL) == pytest.approx(0.1)


@pytest.mark.parametrize("corner, width, active", [(0.0, 0.15, STILL), (0.04, 0.02, STILL), (0.2, 0.1, ACTIVE),
                                                   (0.25, 0.02, ACTIVE)])
def test_clamp_fit_recovers_its_knee(corner, width, active):
    excursion = np.arange(-0.1, 0.3001, 0.005)
    current = 9e-3 * bench.knee(bench.clamp_drive(excursion, active), corner, width)
    found = bench.clamp_fit(excursion, current, active)
    assert found["gclamp"] == pytest.approx(9e-3, abs=0, rel=0.02)
    assert found["eclamp"] == pytest.approx(corner, abs=0.003)
    assert found["wclamp"] == pytest.approx(width, abs=0, rel=0.06)


def test_clamp_fit_fails_without_current_or_points():
    excursion = np.arange(-0.1, 0.3001, 0.005)
    with pytest.raises(bench.BenchError):
        bench.clamp_fit(excursion, np.zeros_like(excursion), ACTIVE)
    with pytest.raises(bench.BenchError):
        bench.clamp_fit(excursion[:22], np.ones(22), ACTIVE)


# the active path

def test_lowpass_of_a_step_and_a_ramp():
    time = np.concatenate([[0.0], np.linspace(1e-12, 10e-9, 333)])
    step = np.concatenate([[0.0], np.ones(333)])
    found = bench.lowpass(time, step, [1e-9, 2e-9])
    # the first interval ramps up over 1 ps, so the step lands that much later
    assert found[0][-1] == pytest.approx(1 - math.exp(-(10e-9 - 0.5e-12) / 1e-9), abs=1e-6)
    assert found[1][150] == pytest.approx(1 - math.exp(-(time[150] - 0.5e-12) / 2e-9), abs=1e-6)
    ramp = bench.lowpass(time, time / 1e-9, [1e-9])[0]
    assert ramp[-1] == pytest.approx(10 - 1 + math.exp(-10), abs=1e-6)
    with pytest.raises(bench.BenchError):
        bench.lowpass(time[::-1], step, [1e-9])


def active_runs(p):
    """The pulse's excursion and the gate along it, then the static sweep's excursion, gate, source and clamp current."""
    time = np.linspace(0, bench.LIMIT_STOP, 1301)
    excursion = np.interp(time, [0, bench.LIMIT_START, bench.LIMIT_START + 0.5e-9, bench.LIMIT_START + 5e-9,
                                 bench.LIMIT_START + 6e-9, 1], [0, 0, 0.25, 0.08, -0.03, 0])
    held = np.arange(-0.1, 0.3001, 0.005)
    current = 0.02 * np.maximum(held - 0.03, 0)
    return (time, excursion, GATE_REST + GATE_SCALE * active_drive(excursion, p, time), held,
            GATE_REST + GATE_SCALE * active_drive(held, p), held_source(held, p, current), current)


@pytest.mark.parametrize("p", [ACTIVE, dict(tactive=1.2e-9, eactive=0.05, esource=0.03, dclamp=0.12)],
                         ids=["slow", "fast"])
def test_active_fit_recovers_the_lag_and_the_limits(p):
    found = bench.active_fit(*active_runs(p))
    assert found["tactive"] == pytest.approx(p["tactive"], abs=0, rel=0.05)
    assert found["eactive"] == pytest.approx(p["eactive"], abs=0, rel=0.07)
    assert found["esource"] == pytest.approx(p["esource"], abs=0, rel=0.05)
    assert found["dclamp"] == pytest.approx(p["dclamp"], abs=0, rel=0.05)


def test_active_fit_tells_a_lag_from_twice_it():
    slow = bench.active_fit(*active_runs(dict(ACTIVE, tactive=6e-9)))
    assert slow["tactive"] == pytest.approx(6e-9, abs=0, rel=0.05)


def test_active_fit_takes_out_the_driver():
    time, excursion, gate, held, held_gate, source, current = active_runs(ACTIVE)
    found = bench.active_fit(time, excursion, gate, held, held_gate, source + 40 * current, current)
    assert found["dclamp"] == pytest.approx(ACTIVE["dclamp"], abs=0, rel=0.05)
    assert found["esource"] == pytest.approx(ACTIVE["esource"], abs=0, rel=0.05)


def test_active_fit_fails_on_a_falling_gate_a_rising_source_or_too_few_points():
    time, excursion, gate, held, held_gate, source, current = active_runs(ACTIVE)
    with pytest.raises(bench.BenchError, match="gate"):
        bench.active_fit(time, excursion, 2 * GATE_REST - gate, held, 2 * GATE_REST - held_gate, source, current)
    with pytest.raises(bench.BenchError, match="source"):
        bench.active_fit(time, excursion, gate, held, held_gate, 2 * SOURCE_REST - source, -current)
    with pytest.raises(bench.BenchError):
        bench.active_fit(time, excursion, gate, held[:20], held_gate[:20], source[:20], current[:20])
    with pytest.raises(bench.BenchError):
        bench.active_fit(time[:15], excursion[:15], gate[:15], held, held_gate, source, current)


def test_limit_fit_of_a_single_tanh():
    excursion = np.arange(-0.1, 0.3001, 0.001)
    vo = 0.8 - 0.5 * np.tanh(15 * excursion / 0.5)
    expected = 0.5 / 15 * math.atanh(0.9 * math.tanh(15 * 0.3 / 0.5))
    assert bench.limit_fit(excursion, vo) == pytest.approx(expected, abs=0.0005)
    # twice the gain limits at half the excursion
    assert bench.limit_fit(excursion, 0.8 - 0.5 * np.tanh(30 * excursion / 0.5)) == pytest.approx(
        0.5 / 30 * math.atanh(0.9), abs=0.0005)


def test_limit_fit_fails_on_a_rising_or_short_sweep():
    excursion = np.arange(-0.1, 0.3001, 0.005)
    with pytest.raises(bench.BenchError):
        bench.limit_fit(excursion, 0.8 + 0.5 * np.tanh(15 * excursion / 0.5))
    with pytest.raises(bench.BenchError):
        bench.limit_fit(excursion[:22], np.linspace(1, 0, 22))


def test_output_limit_gives_the_swing():
    vsat = bench.output_limit(0.5, 15.0, 0.06)
    assert vsat * math.tanh(15.0 * 0.06 / vsat) == pytest.approx(0.5, abs=0, rel=1e-9)
    assert vsat > 0.5
    # a larger internal limit leaves the output's limit nearer the swing
    assert bench.output_limit(0.5, 15.0, 0.2) < vsat


@pytest.mark.parametrize("swing", [0.9, 1.2, 0.0])
def test_output_limit_fails_beyond_the_amplifier(swing):
    with pytest.raises(bench.BenchError):
        bench.output_limit(swing, 15.0, 0.06)


@pytest.mark.parametrize("model, transistors", [(69.4, 68.9), (68.9, 69.4)])
def test_error_in_both_orders(model, transistors):
    assert bench.error_db(model, transistors) == pytest.approx(0.5)


@pytest.mark.parametrize("model, transistors, expected", [(6.58, 6.35, 0.23), (6.35, 6.58, -0.23)])
def test_width_error_is_the_model_less_the_transistors(model, transistors, expected):
    assert bench.signed_error(model, transistors) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("model, expected", [(440.0, 10.0), (360.0, -10.0), (200.0, -50.0)])
def test_bandwidth_error_is_signed(model, expected):
    assert bench.error_pct(model, 400.0) == pytest.approx(expected)


def test_bandwidth_error_needs_a_bandwidth():
    with pytest.raises(bench.BenchError):
        bench.error_pct(400.0, 0.0)


def test_bandwidth_of_one_pole():
    level = bench.db(bench.pole_response(FREQUENCY, 2800.0, [500e6]))
    assert bench.bandwidth(FREQUENCY, level) == pytest.approx(500e6, abs=0, rel=0.01)
    assert bench.at_frequency(FREQUENCY, level, 1e6) == pytest.approx(20 * math.log10(2800.0), abs=1e-3)


def test_bandwidth_of_a_peaked_section():
    # a quality factor of 1 has its -3 dB point at 1.272 times the pair's frequency
    level = bench.db(bench.section_response(FREQUENCY, 1.0, 300e6, 1.0))
    assert bench.bandwidth(FREQUENCY, level) == pytest.approx(1.272 * 300e6, abs=0, rel=0.01)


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


# the compiled model on known cards

def test_model_agrees_with_its_equations(tmp_path):
    assert bench.OSDI.is_file(), "make model first"
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    cards = {"low": CARD, "high": CARD_HIGH}
    (tmp_path / "model_card.spice").write_text(bench.model_card(cards, bench.module_parameters()))
    log = bench.run_decks(tmp_path, {"model.sp": bench.model_deck(1.8)})["model.sp"]
    levels = [f"model_{level}{bench.SUFFIX[name]}" for name in bench.RANGES
              for level in ("op_vout", "code0_vo", "code31_vo")]
    op = bench.echoed(log, levels + ["model_off_vout"])
    assert op["model_off_vout"] == pytest.approx(0, abs=1e-6)

    frequency, outputs = bench.read_wrdata(tmp_path / "model_ac.txt", 2, complex_values=True)
    time, walkers = bench.read_wrdata(tmp_path / "model_walk.txt", 2 * len(bench.PEAKS_UA))
    below = frequency < 2e9
    for k, name in enumerate(bench.RANGES):
        card, suffix = cards[name], bench.SUFFIX[name]
        assert op[f"model_op_vout{suffix}"] == pytest.approx(card["vout0"], abs=1e-6)
        step = 1000 * (op[f"model_code0_vo{suffix}"] - op[f"model_code31_vo{suffix}"]) / 31
        assert step == pytest.approx(card["dac_step_mv"], abs=0, rel=0.01)

        expected = bench.closed_loop(frequency, card)
        assert bench.db(outputs[k][below]) == pytest.approx(bench.db(expected[below]), abs=0.01)
        assert np.angle(outputs[k][0]) == pytest.approx(np.angle(expected[0]), abs=1e-3)

        first = walkers[k * len(bench.PEAKS_UA)]
        small = bench.window_mean(time, first, bench.PULSE_START + 3e-9, bench.PULSE_START + 5e-9) - card["vout0"]
        assert small == pytest.approx(1e-6 * abs(expected[0]), abs=0, rel=0.02)

    last = walkers[len(bench.PEAKS_UA) - 1]
    swing = bench.limited_level(time, last, bench.PULSE_START) - CARD["vout0"]
    limit = CARD["vsat"] * math.tanh(CARD["a0"] * CARD["elim"] / CARD["vsat"])
    assert swing == pytest.approx(limit * CARD["gbuf"], abs=0, rel=0.01)


def test_switch_figures():
    devices = dict(rf1a=2900.0, rf1b=3000.0, ron=70.0, roff=2e9)
    figures = bench.switch_figures(devices)
    closed = 3000.0 * 70.0 / 3070.0
    assert figures["switch_on_ohm"] == 70.0
    assert figures["switch_off_mohm"] == pytest.approx(2000.0, abs=0, rel=1e-9)
    assert figures["switch_share_pct"] == pytest.approx(100 * closed / (2900.0 + closed), abs=0, rel=1e-9)
