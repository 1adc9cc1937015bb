import pathlib
import subprocess
import sys

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "tia_core.gds"


def run_check(gds):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "antenna.py"), str(gds)],
                          capture_output=True, text=True, timeout=900)


def test_core_is_clean():
    assert GDS.is_file(), "run make layout first"
    run = run_check(GDS)
    assert run.returncode == 0, run.stdout + run.stderr


def plant(tmp_path, met3_plate):
    """A large plate on the range input's track, left of the core: on met2, or a met3 comb."""
    library = gdstk.read_gds(str(GDS))
    top = next(cell for cell in library.top_level() if cell.name == "tia_core")
    x, y = next(label.origin for label in top.labels if label.text == "high")
    top.add(gdstk.rectangle((-300, y - 0.2), (x, y + 0.2), layer=69, datatype=20))
    if met3_plate:
        top.add(gdstk.rectangle((-250.1, y - 0.1), (-249.9, y + 0.1), layer=69, datatype=44))
        top.add(gdstk.rectangle((-250.2, y - 0.2), (-249.8, y + 0.2), layer=70, datatype=20))
        top.add(gdstk.rectangle((-255, y - 100), (-249.8, y + 100), layer=70, datatype=20))
        for strip in range(20):
            low = y - 100 + 10 * strip
            top.add(gdstk.rectangle((-700, low), (-255, low + 1), layer=70, datatype=20))
    else:
        top.add(gdstk.rectangle((-300, y - 100), (-100, y + 100), layer=69, datatype=20))
    planted = tmp_path / "tia_core.gds"
    library.write_gds(str(planted))
    return planted


def test_met3_plate_on_range_input_fails(tmp_path):
    # the comb joins the range input's gates (6 um2) through met3 spines, so at the met3 etch its
    # sidewall is about 2,500 times their gate area, against the kit's partial ratio of 400
    assert GDS.is_file(), "run make layout first"
    run = run_check(plant(tmp_path, met3_plate=True))
    assert run.returncode != 0 and "violations" in run.stdout + run.stderr


def test_met2_plate_reached_only_through_met3_passes(tmp_path):
    # the kit's rule is a partial ratio a layer, and the gates are reached from the met2 track only
    # through met3 spines, so at the met2 etch this plate is not yet joined to any gate
    assert GDS.is_file(), "run make layout first"
    run = run_check(plant(tmp_path, met3_plate=False))
    assert run.returncode == 0, run.stdout + run.stderr
