#!/usr/bin/env python3
# plot_datasheet: the datasheet's curves from the recorded runs in doc/data

import csv
import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DATA = ROOT / "doc/data"
CORNERS = ["tt", "ss_cold", "ff_hot"]
SIZE = (6, 3.6)
DPI = 100


def table(name):
    """Rows of a recorded CSV as dicts, and the generator line above them."""
    path = DATA / name
    if not path.is_file():
        sys.exit(f"missing {path.relative_to(ROOT)}: run the sweep that records it")
    lines = path.read_text().splitlines()
    source = lines[0].lstrip("# ") if lines and lines[0].startswith("#") else "unknown run"
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    if not rows:
        sys.exit(f"{path.relative_to(ROOT)} holds no rows")
    return rows, source


def column(rows, name):
    try:
        return [float(row[name]) for row in rows]
    except (KeyError, ValueError) as error:
        sys.exit(f"bad column {name}: {error}")


def save(figure, name):
    path = ROOT / "doc" / name
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)}")


# Plot code against 1/I_D, transistors and model, and each one's distance from its best-fit line
def code_against_current():
    transistors, _ = table("linearity_tt.csv")
    model, _ = table("model_tt.csv")
    figure, (axes, residual) = plt.subplots(2, 1, figsize=(6, 5.4), sharex=True,
                                            gridspec_kw={"height_ratios": [2, 1]})
    for rows, style, colour, label in [(model, "x", "tab:blue", "model"),
                                       (transistors, "o", "tab:red", "transistors, extracted core")]:
        inverse = numpy.array([1 / value for value in column(rows, "id_na")])
        codes = numpy.array(column(rows, "code"))
        line = numpy.polyval(numpy.polyfit(inverse, codes, 1), inverse)
        axes.plot(inverse, codes, style, color=colour, markersize=4, label=label)
        residual.plot(inverse, codes - line, style, color=colour, markersize=4)
    axes.set_ylabel("code")
    axes.set_title("Code against 1/I_D at tt, trim code 16")
    axes.grid(alpha=0.3)
    axes.legend()
    residual.set_xlabel("1 / I_D (1/nA)")
    residual.set_ylabel("code less best fit")
    residual.grid(alpha=0.3)
    save(figure, "code_against_current.png")


# Plot the trip point against the trim code at each corner
def trip_against_trim():
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        rows, _ = table(f"trim_steps_{corner}.csv")
        axes.plot(column(rows, "code"), column(rows, "vtrip_mv"), ".-", label=corner)
    axes.set_xlabel("trim code")
    axes.set_ylabel("trip point (mV)")
    axes.set_title("Trip point against trim code, extracted core, no mismatch")
    axes.grid(alpha=0.3)
    axes.legend()
    save(figure, "trip_against_trim.png")


# Plot the trip points of the mismatch samples before and after trim
def trip_histogram():
    rows, _ = table("trim_samples_tt.csv")
    untrimmed = column(rows, "vtrip_untrimmed_mv")
    trimmed = column(rows, "vtrip_trimmed_mv")
    low, high = min(untrimmed + trimmed), max(untrimmed + trimmed)
    bins = [low + (high - low) * index / 24 for index in range(25)]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.hist(untrimmed, bins=bins, alpha=0.6, label="code 16, untrimmed")
    axes.hist(trimmed, bins=bins, alpha=0.6, label="trimmed")
    axes.set_xlabel("trip point (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Trip point of {len(rows)} mismatch samples at tt, extracted core")
    axes.legend()
    save(figure, "trip_histogram.png")


def main():
    trip_against_trim()
    trip_histogram()
    code_against_current()


if __name__ == "__main__":
    main()
