import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import gmid  # noqa: E402

THERMAL = 0.02585
SLOPE = 1.4


def wrdata(vgs, drain, gm, gds, cgg):
    return "\n".join(f" {v:.6e} {i:.6e} {v:.6e} {g:.6e} {v:.6e} {o:.6e} {v:.6e} {c:.6e}" for v, i, g, o, c in zip(vgs, drain, gm, gds, cgg))


def exponential(sign=1.0):
    vgs = np.linspace(0.1, 0.4, 31)
    drain = 1e-9 * np.exp(vgs / (SLOPE * THERMAL))
    gm = drain / (SLOPE * THERMAL)
    return sign * vgs, sign * drain, gm, gm / 20, np.full_like(vgs, 2e-15)


def test_weak_inversion_gm_id_is_one_over_n_vt():
    table = gmid.parse(wrdata(*exponential()), 2.0, "nfet_01v8")
    assert table["gm_id"] == pytest.approx(np.full(31, 1 / (SLOPE * THERMAL)), rel=1e-4)
    assert table["gm_gds"] == pytest.approx(np.full(31, 20.0), rel=1e-4)


def test_current_density_divides_by_width():
    vgs, drain, gm, gds, cgg = exponential()
    table = gmid.parse(wrdata(vgs, drain, gm, gds, cgg), 2.0, "nfet_01v8")
    assert table["id_ua_um"][-1] == pytest.approx(drain[-1] / 2.0 * 1e6, rel=1e-4)
    assert table["ft_ghz"][0] == pytest.approx(gm[0] / (2 * math.pi * 2e-15) / 1e9, rel=1e-4)


def test_pfet_signs_give_positive_figures_and_vgs():
    table = gmid.parse(wrdata(*exponential(-1.0)), 2.0, "pfet_01v8")
    assert np.all(table["vgs"] > 0)
    assert table["gm_id"][5] == pytest.approx(1 / (SLOPE * THERMAL), rel=1e-4)


def test_lookup_interpolates_in_either_order():
    table = {"gm_id": np.array([20.0, 15.0, 10.0, 5.0]), "vgs": np.array([0.5, 0.6, 0.7, 0.9])}
    assert gmid.lookup(table, "gm_id", 12.5, "vgs") == pytest.approx(0.65)
    reverse = {name: column[::-1] for name, column in table.items()}
    assert gmid.lookup(reverse, "gm_id", 12.5, "vgs") == pytest.approx(0.65)
    with pytest.raises(ValueError, match="outside"):
        gmid.lookup(table, "gm_id", 25.0, "vgs")


def test_above_peak_keeps_the_falling_side():
    table = {"gm_id": np.array([20.0, 25.0, 15.0, 5.0]), "vgs": np.array([0.2, 0.4, 0.6, 0.8])}
    assert list(gmid.above_peak(table)["vgs"]) == [0.4, 0.6, 0.8]


@pytest.mark.parametrize("text, message", [
    ("", "only 0 rows"),
    ("0.1 1e-9 0.1 1e-8 0.1 1e-9\n" * 4, "8 columns"),
    ("0.1 1e-9 0.1 abc 0.1 1e-9 0.1 2e-15\n" * 4, "not a number"),
    ("0.1 0 0.1 1e-8 0.1 1e-9 0.1 2e-15\n" * 4, "zero"),
    ("0.1 nan 0.1 1e-8 0.1 1e-9 0.1 2e-15\n" * 4, "not finite"),
])
def test_garbled_sweeps_fail(text, message):
    with pytest.raises(ValueError, match=message):
        gmid.parse(text, 2.0, "nfet_01v8")


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.read(tmp_path / "absent.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("vgs,gm_id\n0.5,10\n")
    with pytest.raises(ValueError, match="header"):
        gmid.read(bad)


def test_round_trip(tmp_path):
    table = gmid.parse(wrdata(*exponential()), 2.0, "nfet_01v8")
    path = tmp_path / "t.csv"
    gmid.write(table, path)
    again = gmid.read(path)
    assert again["gm_id"] == pytest.approx(table["gm_id"], rel=1e-5)


def test_real_sweep_of_the_kit(tmp_path):
    path = gmid.sweep("nfet_01v8", 0.15, "tt", tmp_path)
    table = gmid.read(path)
    assert 20 < table["gm_id"].max() < 35
    strong = gmid.lookup(table, "vgs", 1.8, "gm_id")
    assert 0.5 < strong < 3
    assert 300 < gmid.lookup(table, "vgs", 1.8, "id_ua_um") < 700
