#!/usr/bin/env python3
import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import FuncFormatter  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
from anolevel import measure  # noqa: E402
from datasheet import (CORNERS, RELEASE_COLUMNS, SNR_COLUMNS, TRANSFER_COLUMNS,  # noqa: E402
                       SheetError, read_record)

COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.4, 4.0)
DPI = 100


# READING

def read_sweep(path):
    try:
        lines = [line for line in path.read_text().split("\n") if line.strip()]
    except OSError as error:
        raise SheetError(f"no gain sweep: {error}") from None
    if not lines or lines[0].split() != ["volume", "gain_db"]:
        raise SheetError(f"{path}: expected the header volume gain_db")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise SheetError(f"{path}: unreadable number") from None
    if rows.ndim != 2 or rows.shape[0] < 3 or rows.shape[1] != 2 or not np.all(np.isfinite(rows)):
        raise SheetError(f"{path}: expected three or more rows of two numbers")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise SheetError(f"{path}: volume must rise")
    return rows[:, 0], rows[:, 1]


def read_noise(path):
    try:
        table = measure.read_table(path, ["frequency", "inoise_spectrum"])
    except measure.MeasureError as error:
        raise SheetError(str(error)) from None
    if np.any(table["frequency"] <= 0) or np.any(table["inoise_spectrum"] <= 0):
        raise SheetError(f"{path}: frequency and density must be positive")
    return table["frequency"], table["inoise_spectrum"]


def bench_file(run, bench, corner, name):
    return run / "spec" / bench / corner / name


# PLOTS

def new_axes():
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, which="both", alpha=0.3)
    return figure, axes


def finish(figure, axes, note):
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, note, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return figure


def gain_plot(run, note):
    figure, axes = new_axes()
    for corner in CORNERS:
        volume, gain = read_sweep(bench_file(run, "vc_sweep", corner, "sweep.txt"))
        axes.plot(volume, gain, marker="o", markersize=3, color=COLOURS[corner], label=corner)
    axes.set_xlabel("volume v, VC = VDD (1/2 + v/6)")
    axes.set_ylabel("gain at 1 kHz (dB)")
    return finish(figure, axes, note + ", vc_sweep bench")


def noise_plot(run, note):
    figure, axes = new_axes()
    for corner in CORNERS:
        frequency, density = read_noise(bench_file(run, "noise", corner, "noise.dat"))
        axes.loglog(frequency, density * 1e9, color=COLOURS[corner], label=corner)
    plain = FuncFormatter(lambda value, _: f"{value:g}")
    axes.yaxis.set_major_formatter(plain)
    axes.yaxis.set_minor_formatter(plain)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise density (nV/rtHz)")
    return finish(figure, axes, note + ", noise bench, maximum volume")


def transfer_plot(records, note):
    figure, axes = new_axes()
    for corner in CORNERS:
        record = read_record(records / f"transfer_{corner}.csv", TRANSFER_COLUMNS)
        axes.plot(record["input_dbv"], record["output_dbv"], color=COLOURS[corner], label=corner)
    axes.set_xlabel("differential input (dBV rms)")
    axes.set_ylabel("differential output (dBV rms)")
    return finish(figure, axes, note + ", maximum volume, VTH = 0.25 V")


def release_plot(records, note):
    figure, axes = new_axes()
    for corner in CORNERS:
        record = read_record(records / f"release_{corner}.csv", RELEASE_COLUMNS)
        axes.semilogy(np.array(record["time_s"]) * 1e3, record["output_peak_v"], color=COLOURS[corner], label=corner)
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("differential output peak (V)")
    return finish(figure, axes, note + ", 35 dB step up and down")


def snr_plot(records, note):
    figure, axes = new_axes()
    for corner in CORNERS:
        record = read_record(records / f"snr_{corner}.csv", SNR_COLUMNS)
        axes.plot(record["input_dbv"], record["snr_db"], color=COLOURS[corner], label=corner)
    axes.set_xlabel("differential input (dBV rms)")
    axes.set_ylabel("SNR, 100 Hz to 8 kHz (dB)")
    return finish(figure, axes, note + ", maximum volume, VTH = 0.25 V")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Small datasheet plots from a sign-off run and the model records.")
    parser.add_argument("--preamp", type=pathlib.Path, required=True, help="folder of signoff run signoff/preamp.toml")
    parser.add_argument("--records", type=pathlib.Path, default=ROOT / "doc" / "records")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--run", required=True, help="name of the run, e.g. 'CI run'")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc")
    args = parser.parse_args(argv)
    if not re.fullmatch(r"[0-9a-f]{7,40}", args.commit):
        parser.error(f"--commit {args.commit!r} is not a commit hash")
    note = f"{args.run} at commit {args.commit}"
    record_note = "model records of tools/records.py"
    # Every input is read before any picture is written, so a bad input leaves the old set whole.
    try:
        figures = {"datasheet_gain.png": gain_plot(args.preamp, note),
                   "datasheet_noise.png": noise_plot(args.preamp, note),
                   "datasheet_transfer.png": transfer_plot(args.records, record_note),
                   "datasheet_release.png": release_plot(args.records, record_note),
                   "datasheet_snr.png": snr_plot(args.records, record_note)}
    except SheetError as error:
        plt.close("all")
        sys.exit(f"plots: {error}")
    for name, figure in figures.items():
        figure.savefig(args.out / name, dpi=DPI)
        plt.close(figure)
        print(f"plots: wrote {args.out / name}")


if __name__ == "__main__":
    main()
