#!/usr/bin/env python3
import argparse
import csv
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = {
    "model": "Verilog-A model, parameters from the transistors at that corner",
    "logic": "RTL in Icarus and Verilator",
    "smoke": "RTL in Icarus",
    "flow": "routed logic, OpenSTA",
    "logic.reset_unknown": "RTL in Icarus",
}
CORNERS = ["tt", "ss_cold", "ss_cold_rlow", "ff_cold_rhigh", "ff_hot"]


def specs(config):
    rows, files = [], [ROOT / config]
    while files:
        data = tomllib.loads(files.pop(0).read_text())
        if "include" in data:
            files.append(ROOT / data["include"])
        rows += data.get("spec", [])
    return {row["name"]: row for row in rows}


def limit_of(row):
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}"
    if "min" in row:
        return f"≥ {row['min']}"
    if "max" in row:
        return f"≤ {row['max']}"
    return "reported"


def worst(row, values):
    """The least value against a lone minimum, the greatest against a maximum, else the largest magnitude."""
    if "min" in row and "max" not in row:
        return min(values)
    return max(values, key=abs) if "max" not in row else max(values)


def table(values_csv, config):
    rows = specs(config)
    figures = {}
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            if record["row"] not in rows or corner not in CORNERS:
                raise SystemExit(f"results: unexpected record {record}")
            figures.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    lines = ["| Row | Limit | Unit | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 3) + "|"]
    for name, row in rows.items():
        if name not in figures:
            continue
        cells = []
        for corner in CORNERS:
            values = figures[name].get(corner)
            cells.append(f"{worst(row, values):.4g}" if values else "–")
        lines.append(f"| {name} | {limit_of(row)} | {row.get('unit', '')} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def source_of(row):
    bench = row["figure"].split(".")[0]
    return SOURCES.get(row["figure"], SOURCES.get(bench, "transistors, tia_core extracted, other blocks on the schematic"))


def summary(values_csv, config):
    """One line a row: the figure nearest its limit over every corner and seed, where it fell, and its source."""
    rows = specs(config)
    figures = {}
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] not in rows:
                raise SystemExit(f"results: unexpected record {record}")
            figures.setdefault(record["row"], []).append((float(record["value"]), record["where"]))
    lines = ["| Row | Limit | Unit | Worst | At | Source |", "|---|---|---|---|---|---|"]
    for name, row in rows.items():
        if name not in figures:
            continue
        value = worst(row, [figure[0] for figure in figures[name]])
        where = next(figure[1] for figure in figures[name] if figure[0] == value)
        lines.append(f"| {name} | {limit_of(row)} | {row.get('unit', '')} | {value:.4g} | {where} | {source_of(row)} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--values", default="build/signoff/tia/spec/values.csv")
    parser.add_argument("--config", default="signoff/tia.toml")
    parser.add_argument("--summary", action="store_true", help="one line a row with its worst corner and source")
    args = parser.parse_args()
    print((summary if args.summary else table)(ROOT / args.values, args.config))
    return 0


if __name__ == "__main__":
    sys.exit(main())
