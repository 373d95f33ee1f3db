#!/usr/bin/env python3
"""Print the results table from signoff's values files: one line a row, one column a corner."""
import argparse
import csv
import json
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


# RUN TIMES
# signoff records each check's wall time in report.json and nothing per bench. A bench run's folder
# under spec/ is written from its start (the deck and its command line) to its end (the log and the
# post's output), so the run's wall time is read from the files' modification times.

def run_seconds(folder):
    """Wall time of one bench run, from its first command line to the last file that it wrote."""
    files = [path for path in folder.rglob("*") if path.is_file()]
    starts = [path.stat().st_mtime for path in files if path.name.endswith(".cmd")]
    if not starts:
        raise ValueError(f"{folder}: no command line, so no start time")
    return max(path.stat().st_mtime for path in files) - min(starts)


def corner_of(name):
    """The corner that a run folder's name starts with ("tt", or "tt_sample3" for a sample)."""
    for corner in sorted(CORNERS, key=len, reverse=True):
        if name == corner or re.match(rf"{corner}\b|{corner}_", name):
            return corner
    raise ValueError(f"run folder {name} names no corner of {', '.join(CORNERS)}")


def bench_times(spec):
    """Seconds of each bench at each corner, samples added up, from the run folders under spec/."""
    if not spec.is_dir():
        raise ValueError(f"{spec}: no such folder")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            corner = corner_of(run.name)
            times.setdefault(bench.name, {}).setdefault(corner, 0.0)
            times[bench.name][corner] += run_seconds(run)
    if not times:
        raise ValueError(f"{spec}: no bench runs")
    return times


def check_times(report):
    """Seconds of each check of a whole run, as report.json gives them."""
    try:
        checks = json.loads(report.read_text())["checks"]
        return {name: float(check["seconds"]) for name, check in checks.items()}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{report}: no check times ({error})") from None


def print_times(run):
    times = bench_times(run / "spec")
    print("| Bench | " + " | ".join(CORNERS) + " | Total |")
    print("|---|" + "---|" * (len(CORNERS) + 1))
    for bench, corners in times.items():
        cells = " | ".join(f"{corners[corner] / 60:.1f}" if corner in corners else "-" for corner in CORNERS)
        print(f"| {bench} | {cells} | {sum(corners.values()) / 60:.1f} |")
    total = sum(sum(corners.values()) for corners in times.values())
    print(f"| all benches | {' | '.join('' for _ in CORNERS)} | {total / 60:.1f} |")
    report = run / "report.json"
    if report.is_file():
        print()
        print("| Check | Minutes |")
        print("|---|---|")
        for name, seconds in check_times(report).items():
            print(f"| {name} | {seconds / 60:.1f} |")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/preamp.toml", type=pathlib.Path)
    parser.add_argument("--sim", type=pathlib.Path, help="folder of 'signoff sim' runs")
    parser.add_argument("--run", type=pathlib.Path, help="folder of a whole 'signoff run'")
    parser.add_argument("--label", default="", help="where the figures come from, for a last column")
    parser.add_argument("--times", action="store_true",
                        help="with --run: each bench's wall minutes at each corner, and each check's")
    parser.add_argument("benches", nargs="*")
    args = parser.parse_args()
    if args.times:
        if not args.run:
            parser.error("--times needs --run")
        try:
            print_times(args.run)
        except (OSError, ValueError) as error:
            sys.exit(f"results: {error}")
        return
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
