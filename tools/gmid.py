#!/usr/bin/env python3
"""gm/ID tables of the SKY130 core devices, from ngspice DC sweeps.

Each table holds, against the gate-source voltage, the drain current density,
gm/ID, intrinsic gain gm/gds and transit frequency of one device and length at
one corner, with the drain at half the supply and the source on the bulk.
"""

import argparse
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

LIBRARY = "libs.tech/combined/sky130.lib.spice"
DEVICES = ("nfet_01v8", "pfet_01v8")
CORNERS = {"tt": (1.8, 27.0), "ss": (1.62, -40.0), "ff": (1.98, 85.0)}
COLUMNS = ("vgs", "id_a", "gm_s", "gds_s", "cgg_f")
HEADER = ("vgs", "id_ua_um", "gm_id", "gm_gds", "ft_ghz", "id_a", "gm_s", "gds_s", "cgg_f")


def deck(device, length, width, corner, vdd, temp, pdk_root, output):
    """An ngspice deck that sweeps vgs at vds = vdd/2 and writes the small-signal columns."""
    sign = -1.0 if device.startswith("pfet") else 1.0
    probe = f"@m.xm1.msky130_fd_pr__{device}"
    columns = " ".join(f"{probe}[{name}]" for name in ("id", "gm", "gds", "cgg"))
    return f"""gm/id sweep of {device} l={length} w={width} at {corner}
.lib {pdk_root}/sky130A/{LIBRARY} {corner}
.temp {temp}
xm1 d g 0 0 sky130_fd_pr__{device} w={width} l={length} ad={0.29 * width} as={0.29 * width} pd={2 * width + 0.58} ps={2 * width + 0.58}
vd d 0 {sign * vdd / 2}
vg g 0 0
.control
set num_threads=1
save {columns}
dc vg 0 {sign * vdd} {sign * 0.01}
wrdata {output} {columns}
.endc
.end
"""


def parse(text, width, device):
    """Rows of ngspice wrdata output (pairs of sweep and value columns) as a table."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 8:
            raise ValueError(f"line {number}: expected 8 columns of sweep and value, found {len(words)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"line {number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"line {number}: a value is not finite")
        rows.append(values)
    if len(rows) < 3:
        raise ValueError(f"only {len(rows)} rows in the sweep")
    data = np.array(rows)
    sign = -1.0 if device.startswith("pfet") else 1.0
    return derive(sign * data[:, 0], sign * data[:, 1], data[:, 3], data[:, 5], data[:, 7], width)


def derive(vgs, drain, gm, gds, cgg, width):
    """Densities and ratios from the raw columns; currents of either sign count by magnitude."""
    if width <= 0:
        raise ValueError("width must be positive")
    current = np.abs(drain)
    if np.any(current <= 0):
        raise ValueError("the drain current is zero at some point")
    gm = np.abs(gm)
    return {
        "vgs": vgs,
        "id_ua_um": current / width * 1e6,
        "gm_id": gm / current,
        "gm_gds": gm / np.abs(gds),
        "ft_ghz": gm / (2 * math.pi * np.abs(cgg)) / 1e9,
        "id_a": current,
        "gm_s": gm,
        "gds_s": np.abs(gds),
        "cgg_f": np.abs(cgg) * 1e15,
    }


def write(table, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [",".join(HEADER)]
    lines += [",".join(f"{table[name][row]:.6g}" for name in HEADER) for row in range(len(table["vgs"]))]
    path.write_text("\n".join(lines) + "\n")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no gm/id table at {path}: run tools/gmid.py first")
    lines = path.read_text().split("\n")
    if lines[0].strip() != ",".join(HEADER):
        raise ValueError(f"{path}: the header is not {','.join(HEADER)}")
    rows = [[float(word) for word in line.split(",")] for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(HEADER) for row in rows):
        raise ValueError(f"{path}: rows with missing columns")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(HEADER)}


def lookup(table, given, value, wanted):
    """The value of column wanted where column given equals value, by linear interpolation."""
    x, y = np.asarray(table[given]), np.asarray(table[wanted])
    order = np.argsort(x)
    x, y = x[order], y[order]
    if not x[0] <= value <= x[-1]:
        raise ValueError(f"{given} = {value} lies outside the table ({x[0]:.4g} to {x[-1]:.4g})")
    return float(np.interp(value, x, y))


def above_peak(table):
    """The sweep from the gm/id peak upwards, where gm/id falls with vgs, so a lookup by gm/id has one answer."""
    peak = int(np.argmax(table["gm_id"]))
    return {name: column[peak:] for name, column in table.items()}


def sweep(device, length, corner, out, width=5.0, pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root or not Path(pdk_root, "sky130A", LIBRARY).is_file():
        raise FileNotFoundError(f"no SKY130 model library under PDK_ROOT ({pdk_root})")
    vdd, temp = CORNERS[corner]
    with tempfile.TemporaryDirectory() as folder:
        data = Path(folder, "sweep.txt")
        source = Path(folder, "sweep.sp")
        source.write_text(deck(device, length, width, corner, vdd, temp, pdk_root, data))
        done = subprocess.run(["ngspice", "-b", str(source)], capture_output=True, text=True, timeout=300, cwd=folder)
        if done.returncode != 0 or not data.is_file():
            raise RuntimeError(f"ngspice failed on {device} l={length} at {corner}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        table = parse(data.read_text(), width, device)
    path = Path(out, corner, f"{device}_l{length:g}.csv")
    write(table, path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", choices=sorted(CORNERS), action="append", help="process corner (default tt, ss and ff)")
    parser.add_argument("--device", choices=DEVICES, action="append")
    parser.add_argument("--length", type=float, action="append", help="channel length in um (default 0.15, 0.3, 0.5, 1)")
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--show", nargs=2, metavar=("TABLE", "GM_ID"), help="print one row of a table at a gm/id")
    arguments = parser.parse_args(argv)
    if arguments.show:
        table = above_peak(read(arguments.show[0]))
        target = float(arguments.show[1])
        for name in HEADER:
            print(f"{name} = {lookup(table, 'gm_id', target, name):.4g}")
        return 0
    for corner in arguments.corner or ["tt", "ss", "ff"]:
        for device in arguments.device or DEVICES:
            for length in arguments.length or [0.15, 0.3, 0.5, 1.0]:
                print(sweep(device, length, corner, arguments.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
