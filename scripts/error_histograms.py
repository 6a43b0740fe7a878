#!/usr/bin/python3
# Error histograms of the unseen points
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
from matplotlib.ticker import MaxNLocator
import numpy

COLUMNS = ["cell", "arc", "table", "class", "place", "index_1", "index_2", "scaled_ns", "direct_ns"]
NUMBERS = ["index_1", "index_2", "scaled_ns", "direct_ns"]
TIMING_TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
CONSTRAINT_TABLES = [
    "setup_falling/rise_constraint",
    "setup_falling/fall_constraint",
    "hold_falling/rise_constraint",
    "hold_falling/fall_constraint",
    "min_pulse_width/rise_constraint",
]
CLASSES = TIMING_TABLES + ["latch_data_arc", "latch_enable_arc", "constraint"]
PLACES = ["grid", "off_grid", "last_interval"]
NUMBER_PATTERN = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
ACCURACY = Path(__file__).resolve().parent.parent / "spec" / "accuracy.toml"


class InputError(Exception):
    pass


def read_bound(path):
    try:
        with open(path, "rb") as file:
            table = tomllib.load(file)
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})")
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}")

    bound = {}
    for key in ("relative_pct", "absolute_ps"):
        value = table.get("unseen_points", {}).get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise InputError(f"{path}: [unseen_points] {key} is missing or not a positive number")
        bound[key] = float(value)
    return bound


def belongs(table, name):
    if name == "constraint":
        return table in CONSTRAINT_TABLES
    if name in ("latch_data_arc", "latch_enable_arc"):
        return table in TIMING_TABLES
    return table == name


def parse_number(text, path, line, column):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{path}:{line}: column {column} is not a number: '{text}'")
    if not math.isfinite(value):
        raise InputError(f"{path}:{line}: column {column} is not finite: '{text}'")
    # float() also takes spaces and underscores, which the writer never emits
    if not NUMBER_PATTERN.fullmatch(text):
        raise InputError(f"{path}:{line}: column {column} is not a number: '{text}'")
    return value


def read_errors(path, bound):
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})")
    except UnicodeDecodeError:
        raise InputError(f"{path}: not a text file")

    # Skip the comment lines
    start = 0
    while start < len(lines) and lines[start].startswith("#"):
        start += 1
    if start == len(lines):
        raise InputError(f"{path}: no header line")

    # Locate the columns
    header = next(csv.reader([lines[start]]))
    for column in COLUMNS:
        if header.count(column) != 1:
            state = "missing" if column not in header else "repeated"
            raise InputError(f"{path}:{start + 1}: column {column} is {state}")
    index = {column: header.index(column) for column in COLUMNS}

    # Read every row before any drawing
    errors = {name: [] for name in CLASSES}
    shares = []
    for offset, fields in enumerate(csv.reader(lines[start + 1 :])):
        line = start + 2 + offset
        if len(fields) != len(header):
            raise InputError(f"{path}:{line}: {len(fields)} fields, the header has {len(header)}")
        table = fields[index["table"]]
        if table not in TIMING_TABLES and table not in CONSTRAINT_TABLES:
            raise InputError(f"{path}:{line}: unknown table '{table}'")
        name = fields[index["class"]]
        if name not in CLASSES:
            raise InputError(f"{path}:{line}: unknown class '{name}'")
        if not belongs(table, name):
            raise InputError(f"{path}:{line}: table '{table}' does not belong to class '{name}'")
        place = fields[index["place"]]
        if place not in PLACES:
            raise InputError(f"{path}:{line}: unknown place '{place}'")
        values = {column: parse_number(fields[index[column]], path, line, column) for column in NUMBERS}
        difference = values["scaled_ns"] - values["direct_ns"]

        # Give constraints in ps, because one near zero has no meaningful relative error, and draw them as
        # a share of the bound, whose relative term decides above 40 ps
        if name == "constraint":
            allowed = max(bound["relative_pct"] / 100.0 * abs(values["direct_ns"]), bound["absolute_ps"] / 1000.0)
            errors[name].append(1000.0 * difference)
            shares.append(difference / allowed)
            continue
        if values["direct_ns"] <= 0:
            raise InputError(f"{path}:{line}: direct_ns is not positive: {fields[index['direct_ns']]}")
        errors[name].append(100.0 * difference / values["direct_ns"])

    if not any(errors.values()):
        raise InputError(f"{path}: no data row")
    return errors, shares


def unit(name):
    return " ps" if name == "constraint" else "%"


def draw(errors, bound, corner, name, output, terms=None):
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0))
    axes.hist(errors, bins="auto", color="tab:blue", edgecolor="black")
    for edge in (-bound, bound):
        axes.axvline(edge, color="tab:red", linestyle="--")
    reach = 1.1 * max(bound, max(abs(error) for error in errors))
    axes.set_xlim(-reach, reach)
    if name == "constraint":
        axes.set_title(f"{corner} {name}: scaled against direct, as a share of the bound")
        axes.set_xlabel(f"scaled minus direct over the larger of {terms[0]:g}% and {terms[1]:g} ps")
    else:
        axes.set_title(f"{corner} {name}: scaled against direct, relative bound ±{bound:g}%")
        axes.set_xlabel("error of the scaled table (%)")
    axes.set_ylabel("points")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    figure.tight_layout()
    figure.savefig(output, format="png")
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Draw one error histogram per arc class from a verify CSV.")
    parser.add_argument("csv", type=Path, help="build/verify/CORNER.csv")
    parser.add_argument("--out", type=Path, help="folder of the PNG files (default: the CSV's folder)")
    arguments = parser.parse_args()

    # Read the bound and the rows
    try:
        bound = read_bound(ACCURACY)
        errors, shares = read_errors(arguments.csv, bound)
    except InputError as error:
        print(f"error_histograms: {error}", file=sys.stderr)
        return 1

    corner = arguments.csv.stem
    folder = arguments.out if arguments.out is not None else arguments.csv.parent
    written = []

    # Draw each class that has rows
    try:
        folder.mkdir(parents=True, exist_ok=True)
        for name in CLASSES:
            if not errors[name]:
                continue
            output = folder / f"{corner}_{name}.png"
            if name == "constraint":
                draw(shares, 1.0, corner, name, output, (bound["relative_pct"], bound["absolute_ps"]))
            else:
                draw(errors[name], bound["relative_pct"], corner, name, output)
            written.append(output)
            magnitudes = numpy.abs(numpy.array(errors[name]))
            print(f"{name}: {len(magnitudes)} points, worst {magnitudes.max():.3f}{unit(name)}, "
                  f"median {numpy.median(magnitudes):.3f}{unit(name)}, {output}")
    except OSError as error:
        # Remove the histograms already drawn so that no partial set is left behind
        for output in written:
            output.unlink(missing_ok=True)
        print(f"error_histograms: {error.filename or folder}: cannot write ({error.strerror})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
