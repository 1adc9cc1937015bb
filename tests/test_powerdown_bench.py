import pytest

from bench_runner import CASES, DeckError, run_bench


@pytest.mark.parametrize("current_0, current_31", [(0.02, 0.5), (0.5, 0.02)])
def test_current_of_each_code_and_the_worst(tmp_path, current_0, current_31):
    params = dict(current_0=current_0, current_31=current_31)
    figures = run_bench("powerdown.sp", "powerdown_network.spice", params, tmp_path)
    assert figures["pd_current_0_ua"] == pytest.approx(current_0, rel=0.01)
    assert figures["pd_current_31_ua"] == pytest.approx(current_31, rel=0.01)
    assert figures["pd_current_ua"] == pytest.approx(max(current_0, current_31), rel=0.01)
    assert figures["pd_drift_ua"] < 1e-3


def test_inputs_that_do_not_hold_the_codes_fail(tmp_path):
    network = (CASES / "powerdown_network.spice").read_text()
    stuck = network.replace("bout out vgnd v = v(a) > v(vpwr) / 2 ? v(vpwr) : 0\n.ends sky130_fd_sc_hd__buf_2",
                            "bout out vgnd v = 0\n.ends sky130_fd_sc_hd__buf_2")
    assert stuck != network
    (tmp_path / "stuck.spice").write_text(stuck)
    with pytest.raises(DeckError):
        run_bench("powerdown.sp", str(tmp_path / "stuck.spice"), dict(current_0=0.1, current_31=0.1), tmp_path)


def test_missing_network_fails(tmp_path):
    (tmp_path / "empty.spice").write_text("* no tia_analog here\n")
    with pytest.raises(DeckError):
        run_bench("powerdown.sp", str(tmp_path / "empty.spice"), dict(current_0=0.1, current_31=0.1), tmp_path)
