#!/usr/bin/env python3
"""Electrical-characteristics table of doc/datasheet.md, from the values that `signoff run`
writes (its values.csv) and the rows' limits in the configurations.

    datasheet_table.py VALUES.csv [VALUES.csv ...] --config signoff/ldo.toml [--config ...]

Prints a markdown table: for each row, the least value, the value at the typical corner (its
range where the row has several points there) and the greatest value over every corner, point
and sample in the files, beside the row's limit.
"""

import argparse
import csv
import os
import sys
import tomllib


class TableError(Exception):
    pass


def read_values(path):
    """{row: [(where, value, unit, netlist)]} from one values.csv."""
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values.csv (row, where, value, unit)")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: row {record['row']} at {record['where']}: "
                                 f"value {record['value']!r} is not a number")
            rows.setdefault(record["row"], []).append(
                (record["where"], value, record["unit"], record.get("netlist", "")))
    if not rows:
        raise TableError(f"{path}: no values")
    return rows


def read_specs(path, seen=None):
    """{row: spec} from a configuration and the files it includes (relative to the project)."""
    seen = seen or set()
    if path in seen:
        return {}
    seen.add(path)
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    specs = {}
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        specs.update(read_specs(name, seen))
    for spec in config.get("spec", []):
        specs[spec["name"]] = spec
    return specs


def summary(points):
    """(least, typical, greatest) of [(where, value, ...)]; typical is (low, high) or None."""
    values = [point[1] for point in points]
    typical = [point[1] for point in points if point[0].split()[0] == "typical"]
    return min(values), (min(typical), max(typical)) if typical else None, max(values)


def number(value):
    return f"{value:.4g}"


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"≥ {number(spec['min'])}")
    if "max" in spec:
        parts.append(f"≤ {number(spec['max'])}")
    return " and ".join(parts) or "none"


def table(values, specs):
    lines = ["| row | what | min | typical | max | limit | unit | points |",
             "|---|---|---|---|---|---|---|---|"]
    for row in sorted(values, key=lambda name: list(specs).index(name) if name in specs else 1e9):
        if row not in specs:
            raise TableError(f"row {row} has values but no spec in the configurations")
        spec = specs[row]
        least, typical, greatest = summary(values[row])
        if typical is None:
            typical_text = "not run"
        elif typical[0] == typical[1]:
            typical_text = number(typical[0])
        else:
            typical_text = f"{number(typical[0])} to {number(typical[1])}"
        about = spec.get("about", "").replace("|", "/")
        if spec.get("stretch"):
            about += " (stretch)"
        lines.append(f"| {row} | {about} | {number(least)} | {typical_text} | {number(greatest)} | "
                     f"{limit_text(spec)} | {values[row][0][2]} | {len(values[row])} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values", nargs="+")
    parser.add_argument("--config", action="append", required=True)
    args = parser.parse_args(argv)
    try:
        values = {}
        for path in args.values:
            for row, points in read_values(path).items():
                values.setdefault(row, []).extend(points)
        specs = {}
        for path in args.config:
            specs.update(read_specs(path))
        print(table(values, specs))
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet table failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
