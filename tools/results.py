#!/usr/bin/env python3
"""Print the results table from signoff's values files: one line a row, one column a corner."""
import argparse
import csv
import pathlib
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ff_hot")


def limits(config):
    rows = {}
    for path in (config, config.with_name(config.stem + ".limits.toml")):
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            bound = []
            if "min" in spec:
                bound.append(f">= {spec['min']:g}")
            if "max" in spec:
                bound.append(f"<= {spec['max']:g}")
            if spec.get("stretch"):
                bound.append("(stretch)")
            rows[spec["name"]] = (" ".join(bound), spec.get("unit", ""))
    return rows


def read_values(paths):
    values = {}
    for path in paths:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                try:
                    number = float(record["value"])
                except (KeyError, ValueError):
                    raise SystemExit(f"results: {path}: unreadable record {record}")
                corner = record["where"].split(",")[0].strip()
                values.setdefault(record["row"], {}).setdefault(corner, []).append(number)
    return values


def cell(numbers):
    if not numbers:
        return "-"
    if len(numbers) == 1:
        return f"{numbers[0]:.4g}"
    return f"{min(numbers):.4g} to {max(numbers):.4g}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/preamp.toml", type=pathlib.Path)
    parser.add_argument("--sim", type=pathlib.Path, help="folder of 'signoff sim' runs")
    parser.add_argument("--run", type=pathlib.Path, help="folder of a whole 'signoff run'")
    parser.add_argument("benches", nargs="*")
    args = parser.parse_args()
    if args.sim:
        paths = [args.sim / f"preamp.sim.{bench}" / "spec" / "values.csv" for bench in args.benches]
    elif args.run:
        paths = [args.run / "spec" / "values.csv"]
    else:
        parser.error("give --sim with bench names, or --run")
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        sys.exit("results: no values in " + ", ".join(missing))
    bounds = limits(args.config)
    values = read_values(paths)
    print("| row | limit | unit | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|" + "---|" * len(CORNERS))
    for name, (bound, unit) in bounds.items():
        if name in values:
            print(f"| {name} | {bound} | {unit} | " + " | ".join(cell(values[name].get(corner, [])) for corner in CORNERS) + " |")


if __name__ == "__main__":
    main()
