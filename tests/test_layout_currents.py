"""The core's drawing script must stop when a contact, via or wire carries more than the kit's limit.

The script sizes via stacks, spines and tracks from layout/tia_core_currents.csv, but a device's
own strips are set by its fingers. The test copies the script, the netlist and a table with the
third stage's nfet at 1.4 times its current into a temporary tree and draws it there: the strips of
xn3 then carry more than met1 allows, and the script must stop and name them.
"""

import csv
import io
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def copy_tree(tmp_path):
    for folder in ("layout", "spice"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def draw(tree):
    return subprocess.run([sys.executable, str(tree / "layout" / "tia_core.py")],
                          capture_output=True, text=True, timeout=900, cwd=tree)


def scale_device(table, device, factor):
    lines = table.read_text().splitlines()
    header = [line for line in lines if line.startswith("#")]
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    assert any(row["device"] == device for row in rows)
    for row in rows:
        if row["device"] == device:
            for key in [name for name in row if name.endswith("_ma")]:
                row[key] = f"{float(row[key]) * factor:.4f}"
    out = io.StringIO()
    writer = csv.DictWriter(out, fieldnames=list(rows[0]), lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    table.write_text("\n".join(header) + "\n" + out.getvalue())


@pytest.fixture(scope="module")
def clean_run(tmp_path_factory):
    tree = copy_tree(tmp_path_factory.mktemp("clean"))
    return draw(tree)


def test_real_table_draws(clean_run):
    assert clean_run.returncode == 0, clean_run.stdout + clean_run.stderr
    assert "current density at ff_hot" in clean_run.stdout


def test_fixed_strip_over_its_limit_fails(tmp_path):
    # xn3's strips carry 2.55 mA/um of met1 at ff_hot with 100 uA in (limit 2.8), so 1.4 times
    # its current overloads them whatever the script adds above them
    tree = copy_tree(tmp_path)
    scale_device(tree / "layout" / "tia_core_currents.csv", "xn3", 1.4)
    run = draw(tree)
    assert run.returncode != 0
    assert "above the kit's current limit" in run.stdout + run.stderr
    assert "xn3" in run.stdout + run.stderr
