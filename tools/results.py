#!/usr/bin/env python3
"""Print the results table from signoff's values files: one line a row, one column a corner."""
import argparse
import csv
import pathlib
import re
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ff_hot")


def limits(config):
    """Rows of a configuration and of the files that it includes, in their order."""
    rows, path, seen = {}, config, set()
    chain = []
    while path:
        if path in seen:
            sys.exit(f"results: include loop at {path}")
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            sys.exit(f"results: {path}: {error}")
        chain.append(data)
        path = pathlib.Path(data["include"]) if "include" in data else None
    for data in reversed(chain):
        for spec in data.get("spec", []):
            bound = []
            if "min" in spec:
                bound.append(f">= {spec['min']:g}")
            if "max" in spec:
                bound.append(f"<= {spec['max']:g}")
            if spec.get("stretch"):
                bound.append("(stretch)")
            rows[spec["name"]] = (" ".join(bound), spec.get("unit", ""), spec.get("min"), spec.get("max"))
    return rows


def read_values(paths):
    values = {}
    for path in paths:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                try:
                    number = float(record["value"])
                except (KeyError, TypeError, ValueError):
                    sys.exit(f"results: {path}: unreadable record {record}")
                # "tt sample 3" for a sample, "tt, sigma of 50 samples" for a statistic
                corner = re.split(r"[,\s]+", record["where"].strip())[0]
                values.setdefault(record["row"], {}).setdefault(corner, []).append(number)
    return values


def cell(numbers, low, high):
    if not numbers:
        return "-"
    text = f"{numbers[0]:.4g}" if len(numbers) == 1 else f"{min(numbers):.4g} to {max(numbers):.4g}"
    missed = any((low is not None and n < low) or (high is not None and n > high) for n in numbers)
    return f"**{text}**" if missed else text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/preamp.toml", type=pathlib.Path)
    parser.add_argument("--sim", type=pathlib.Path, help="folder of 'signoff sim' runs")
    parser.add_argument("--run", type=pathlib.Path, help="folder of a whole 'signoff run'")
    parser.add_argument("--label", default="", help="where the figures come from, for a last column")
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
    extra = " Source |" if args.label else ""
    print("| Row | Limit | Unit | " + " | ".join(CORNERS) + " |" + extra)
    print("|---|---|---|" + "---|" * len(CORNERS) + ("---|" if args.label else ""))
    for name, (bound, unit, low, high) in bounds.items():
        if name in values:
            cells = " | ".join(cell(values[name].get(corner, []), low, high) for corner in CORNERS)
            print(f"| {name} | {bound} | {unit} | {cells} |" + (f" {args.label} |" if args.label else ""))


if __name__ == "__main__":
    main()
