import math

import pytest

from bench_runner import DeckError, run_bench

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
BAND = 200e6 - 1e6


def rms_na(rx, gk, rn):
    density = 4 * BOLTZMANN * KELVIN * (1 / rx + gk * gk * rn)
    return math.sqrt(density * BAND) * 1e9


@pytest.mark.parametrize("rn0, rn16, rn31", [(1500, 10, 700), (700, 10, 1500), (10, 1500, 700)])
def test_worst_of_three_codes(tmp_path, rn0, rn16, rn31):
    params = dict(rx=2e3, gk=1e-3, rn0=rn0, rn16=rn16, rn31=rn31)
    figures = run_bench("noise.sp", "noise_network.spice", params, tmp_path)
    expected = {code: rms_na(2e3, 1e-3, rn) for code, rn in ((0, rn0), (16, rn16), (31, rn31))}
    for code, value in expected.items():
        assert figures[f"in_rms_code{code}_na"] == pytest.approx(value, rel=0.02)
    assert figures["in_rms_na"] == pytest.approx(max(expected.values()), rel=0.02)


def test_broken_network_fails(tmp_path):
    (tmp_path / "empty.spice").write_text("* no tia_analog here\n")
    with pytest.raises(DeckError):
        run_bench("noise.sp", str(tmp_path / "empty.spice"), dict(rx=2e3), tmp_path)
