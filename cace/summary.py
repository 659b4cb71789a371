"""Writes the bandgap's datasheet summary from CACE's figures and signoff's values."""

import argparse
import csv
import os
import sys
import tomllib

# rows whose figure CACE drives; signoff's scripts drive every other row
CACE_ROWS = {"current": ("current", "idd"), "psrr": ("psrr", "psrr"), "ibranch": ("ibranch", "ibranch")}


class SummaryError(Exception):
    pass


def read_toml(path):
    if not os.path.isfile(path):
        raise SummaryError(f"'{path}' cannot be read")
    with open(path, "rb") as stream:
        try:
            return tomllib.load(stream)
        except tomllib.TOMLDecodeError as error:
            raise SummaryError(f"'{path}' is not TOML: {error}")


def rows(limits_path, configuration_path):
    """The specification's rows, then our own, each as a dict"""
    found = []
    for path in (limits_path, configuration_path):
        for row in read_toml(path).get("spec", []):
            if "name" not in row or ("min" not in row and "max" not in row):
                raise SummaryError(f"a row of '{path}' has no name or no limit: {row}")
            found.append(dict(row, source=path))
    if not found:
        raise SummaryError(f"'{limits_path}' and '{configuration_path}' hold no row")
    return found


def margin(row, value):
    """How far a figure is inside its limits; below zero is a miss"""
    margins = []
    if "max" in row:
        margins.append(row["max"] - value)
    if "min" in row:
        margins.append(value - row["min"])
    return min(margins)


def worst(row, figures):
    """The (value, where) of the figures with the least margin"""
    if not figures:
        raise SummaryError(f"row '{row['name']}' has no figure")
    return min(figures, key=lambda figure: margin(row, figure[0]))


def read_signoff(path):
    """Figures by row from signoff's values.csv"""
    if not os.path.isfile(path):
        raise SummaryError(f"'{path}' cannot be read")
    figures = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise SummaryError(f"'{path}' has no row, where and value columns")
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise SummaryError(f"line {number} of '{path}' gives '{record['value']}' as its value")
            figures.setdefault(record["row"], []).append((value, record["where"]))
    return figures


def read_cace(path):
    """Figures by (parameter, result) from the figures.tsv of cace/run.py"""
    if not os.path.isfile(path):
        raise SummaryError(f"'{path}' cannot be read")
    figures = {}
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            fields = line.rstrip("\n").split("\t")
            if len(fields) != 7:
                raise SummaryError(f"line {number} of '{path}' has {len(fields)} fields where 7 belong")
            name, result, value, unit, limit, place, status = fields
            if result == "rows":
                continue
            try:
                figures[(name, result)] = (float(value), place, unit)
            except ValueError:
                raise SummaryError(f"line {number} of '{path}' gives '{value}' as its value")
    return figures


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def table(limits_path, configuration_path, signoff_path, cace_path):
    signoff = read_signoff(signoff_path)
    cace = read_cace(cace_path)
    lines = []
    for row in rows(limits_path, configuration_path):
        name = row["name"]
        unit = row.get("unit", "")
        if row.get("stretch"):
            if name in signoff:
                value, place = worst(row, signoff[name])
                lines.append((name, limit_text(row), f"{value:.5g}", place, f"{margin(row, value):.4g}", unit,
                              "stretch row, printed only"))
            else:
                lines.append((name, limit_text(row), "not measured", "", "", unit, "stretch row, no figure in this run"))
            continue
        if name in CACE_ROWS:
            key = CACE_ROWS[name]
            if key not in cace:
                raise SummaryError(f"CACE gave no figure for row '{name}' ({key[0]}.{key[1]})")
            value, place, cace_unit = cace[key]
            if cace_unit != unit:
                raise SummaryError(f"row '{name}' is in {unit} and CACE's figure in {cace_unit}")
            driver = "CACE"
            if name in signoff:
                check, _ = worst(row, signoff[name])
                driver += f" (signoff's scripts: {check:.5g})"
        else:
            if name not in signoff:
                raise SummaryError(f"signoff gave no figure for row '{name}'")
            value, place = worst(row, signoff[name])
            driver = "plain scripts through signoff"
        lines.append((name, limit_text(row), f"{value:.5g}", place, f"{margin(row, value):.4g}", unit, driver))
    return lines


def write(lines, path, command, date):
    with open(path, "w") as stream:
        stream.write(".. Written by cace/summary.py from the run below; do not edit\n\n")
        stream.write("Bandgap datasheet summary\n")
        stream.write("=========================\n\n")
        stream.write(f"Made by ``{command}`` on {date}. CACE runs the xschem testbenches\n")
        stream.write("on the schematic, and signoff runs its rows on the extracted netlist of\n")
        stream.write("the layout. The worst figure of each row is the one with the least\n")
        stream.write("margin over every corner and temperature that the row names.\n\n")
        stream.write(".. list-table::\n   :header-rows: 1\n\n")
        stream.write("   * - Row\n     - Limit\n     - Worst\n     - Unit\n     - Where\n     - Margin\n     - Driven by\n")
        for name, limit, value, place, room, unit, driver in lines:
            stream.write(f"   * - {name}\n     - {limit}\n     - {value}\n     - {unit}\n     - {place}\n     - {room}\n     - {driver}\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("limits")
    parser.add_argument("configuration")
    parser.add_argument("signoff_values")
    parser.add_argument("cace_figures")
    parser.add_argument("output")
    parser.add_argument("--command", required=True)
    parser.add_argument("--date", required=True)
    arguments = parser.parse_args()
    try:
        lines = table(arguments.limits, arguments.configuration, arguments.signoff_values, arguments.cace_figures)
        write(lines, arguments.output, arguments.command, arguments.date)
    except SummaryError as error:
        print(f"summary: {error}", file=sys.stderr)
        return 1
    for name, limit, value, place, room, unit, driver in lines:
        print(f"{name}: {value} {unit} at {place}, margin {room}, {driver}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
