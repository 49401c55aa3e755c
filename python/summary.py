"""Table of the figures of some rows at each point of a signoff sim run, from its values.csv."""

import argparse
import csv
import math
import pathlib
import sys

HEADER = ["row", "where", "value", "unit", "netlist"]


def read_values(path, rows):
    """Points in the file's order, {row: {point: value}}, {row: unit} and the netlists named."""
    with open(path, newline="") as stream:
        table = list(csv.reader(stream))
    if not table or table[0] != HEADER:
        raise ValueError(f"{path} does not begin with the header {','.join(HEADER)}")
    values = {row: {} for row in rows}
    units, netlists = {}, set()
    for number, line in enumerate(table[1:], 2):
        if len(line) != len(HEADER):
            raise ValueError(f"{path}:{number}: expected {len(HEADER)} fields, got {line!r}")
        row, point, text, unit, netlist = line
        if row not in values:
            continue
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {row} at {point} is {text!r}, not a finite number")
        if point in values[row]:
            raise ValueError(f"{path}:{number}: {row} has a second value at {point}")
        values[row][point] = value
        units[row] = unit
        netlists.add(netlist)

    for row in rows:
        if not values[row]:
            raise ValueError(f"{path} holds no value of row {row}, so it was not measured")
    points = list(values[rows[0]])
    for row in rows[1:]:
        if set(values[row]) != set(points):
            raise ValueError(f"{path}: rows {rows[0]} and {row} were measured at different points")
    return points, values, units, netlists


def worst(values):
    """The point of the largest value, and that value. Every figure here is bounded above."""
    if not values:
        raise ValueError("no values to judge")
    point = max(values, key=values.get)
    return point, values[point]


def table(title, rows, points, values, units, netlists):
    lines = [title, ""]
    lines.append("| Point | " + " | ".join(f"{row} ({units[row]})" for row in rows) + " |")
    lines.append("|---" * (len(rows) + 1) + "|")
    for point in points:
        lines.append(f"| {point} | " + " | ".join(f"{values[row][point]:.4g}" for row in rows) + " |")
    lines.append("")
    for row in rows:
        point, value = worst(values[row])
        lines.append(f"Worst {row}: {value:.4g} {units[row]} at {point}")
    lines.append(f"Netlists: {', '.join(sorted(netlists))}")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path, help="the --out folder of signoff sim")
    parser.add_argument("rows", nargs="+")
    parser.add_argument("--title", default="")
    parser.add_argument("--points", type=int, help="how many points each row must have")
    parser.add_argument("--write", type=pathlib.Path, help="file for the table")
    options = parser.parse_args(arguments)
    try:
        points, values, units, netlists = read_values(options.folder / "spec" / "values.csv", options.rows)
        if options.points is not None and len(points) != options.points:
            raise ValueError(f"the rows have {len(points)} points, expected {options.points}")
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = table(options.title or str(options.folder), options.rows, points, values, units, netlists)
    if options.write:
        options.write.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
