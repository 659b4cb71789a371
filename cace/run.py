"""Runs CACE on the bandgap's datasheet and prints each parameter's figures."""

import argparse
import csv
import os
import subprocess
import sys

import yaml

# display units of the datasheet, against the SI values that the testbenches write
UNITS = {"uA": 1e-6, "V": 1.0, "dB": 1.0, "us": 1e-6, "s": 1.0, "°C": 1.0}


class DatasheetError(Exception):
    pass


def load_datasheet(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"the datasheet '{path}' cannot be read")
    with open(path) as stream:
        try:
            datasheet = yaml.safe_load(stream)
        except yaml.YAMLError as error:
            raise DatasheetError(f"the datasheet '{path}' is not YAML: {error}")
    if not isinstance(datasheet, dict):
        raise DatasheetError(f"the datasheet '{path}' holds no mapping")
    for key in ("name", "paths", "parameters"):
        if key not in datasheet:
            raise DatasheetError(f"the datasheet '{path}' has no '{key}'")
    if not isinstance(datasheet["parameters"], dict) or not datasheet["parameters"]:
        raise DatasheetError(f"the datasheet '{path}' names no parameter")
    for name, parameter in datasheet["parameters"].items():
        tool = parameter.get("tool", {}) if isinstance(parameter, dict) else {}
        if not isinstance(tool, dict) or "ngspice" not in tool:
            raise DatasheetError(f"parameter '{name}' of '{path}' runs no ngspice testbench")
        if not tool["ngspice"].get("variables"):
            raise DatasheetError(f"parameter '{name}' of '{path}' lists no variables")
    return datasheet


def limited_results(parameter):
    """(result, kind, limit, unit) for each limit of a parameter that is not 'any'"""
    limits = []
    for result, spec in parameter.get("spec", {}).items():
        unit = spec.get("unit", parameter.get("unit", ""))
        for kind in ("minimum", "maximum"):
            if kind in spec and spec[kind].get("value", "any") != "any":
                if unit not in UNITS:
                    raise DatasheetError(f"result '{result}' has the unit '{unit}', which is not one of {sorted(UNITS)}")
                limits.append((result, kind, float(spec[kind]["value"]), unit))
    return limits


def subset(datasheet, root, parameters, corner, temperature):
    """The datasheet narrowed to some parameters, one corner and one temperature"""
    narrowed = dict(datasheet)
    narrowed["paths"] = dict(datasheet["paths"], root=root)
    chosen = {}
    for name in parameters:
        if name not in datasheet["parameters"]:
            raise DatasheetError(f"the datasheet has no parameter '{name}'")
        parameter = dict(datasheet["parameters"][name])
        conditions = dict(parameter.get("conditions", {}))
        if corner is not None:
            conditions["corner"] = {"enumerate": [corner]}
        if temperature is not None:
            conditions["temperature"] = {"enumerate": [temperature]}
        parameter["conditions"] = conditions
        chosen[name] = parameter
    narrowed["parameters"] = chosen
    return narrowed


def read_conditions(path):
    with open(path) as stream:
        conditions = yaml.safe_load(stream)
    if not isinstance(conditions, dict):
        raise DatasheetError(f"'{path}' holds no conditions")
    return conditions


def read_data(path, variables):
    """The columns of one run's data file, by variable name"""
    if not os.path.isfile(path):
        raise DatasheetError(f"the testbench wrote no '{path}'")
    columns = {name: [] for name in variables if name is not None}
    with open(path, newline="") as stream:
        for number, row in enumerate(csv.reader(stream, delimiter=" ", skipinitialspace=True), 1):
            entries = [entry for entry in row if entry != ""]
            if not entries:
                continue
            if len(entries) != len(variables):
                raise DatasheetError(f"line {number} of '{path}' has {len(entries)} values where {len(variables)} belong")
            for name, entry in zip(variables, entries):
                if name is None:
                    continue
                try:
                    columns[name].append(float(entry))
                except ValueError:
                    raise DatasheetError(f"line {number} of '{path}' gives '{entry}' for {name}")
    if not any(columns.values()):
        raise DatasheetError(f"the testbench wrote no figure into '{path}'")
    return columns


def parameter_runs(folder, name, parameter):
    """(conditions, columns) of every run of one parameter in a CACE run folder"""
    tool = parameter["tool"]["ngspice"]
    template = os.path.splitext(tool["template"])[0]
    variables = tool["variables"]
    runs = []
    parameter_folder = os.path.join(folder, "parameters", name)
    if not os.path.isdir(parameter_folder):
        raise DatasheetError(f"CACE left no folder for parameter '{name}' in '{folder}'")
    for entry in sorted(os.listdir(parameter_folder)):
        if not entry.startswith("run_"):
            continue
        run = os.path.join(parameter_folder, entry)
        index = int(entry[4:])
        conditions = read_conditions(os.path.join(run, "conditions.yaml"))
        columns = read_data(os.path.join(run, f"{template}_{index}{tool.get('suffix', '.data')}"), variables)
        runs.append((conditions, columns))
    if not runs:
        raise DatasheetError(f"CACE ran no simulation for parameter '{name}' in '{folder}'")
    return runs


def worst(figures, kind):
    """The figure furthest on the failing side: the greatest against a
    maximum, the least against a minimum"""
    if not figures:
        raise DatasheetError("no figure to judge")
    if kind == "maximum":
        return max(figures, key=lambda figure: figure[0])
    if kind == "minimum":
        return min(figures, key=lambda figure: figure[0])
    raise DatasheetError(f"'{kind}' is not a kind of limit")


def where(conditions):
    parts = [str(conditions[key]) for key in ("corner",) if key in conditions]
    parts += [f"{key}={conditions[key]}" for key in ("temperature", "ramp_us") if key in conditions]
    return " ".join(parts)


def figures(folder, datasheet):
    """Lines of name, worst value in the display unit, limit, where and status"""
    lines = []
    for name, parameter in datasheet["parameters"].items():
        runs = parameter_runs(folder, name, parameter)
        limits = limited_results(parameter)
        if not limits:
            rows = sum(len(next(iter(columns.values()))) for _, columns in runs)
            lines.append((name, "rows", rows, "", "", f"{len(runs)} runs", "curve"))
            continue
        for result, kind, limit, unit in limits:
            values = []
            for conditions, columns in runs:
                if result not in columns:
                    raise DatasheetError(f"parameter '{name}' has no column '{result}'")
                for value in columns[result]:
                    values.append((value / UNITS[unit], where(conditions)))
            value, place = worst(values, kind)
            met = value <= limit if kind == "maximum" else value >= limit
            lines.append((name, result, value, unit, f"{kind} {limit:g}", place, "met" if met else "missed"))
    return lines


def newest_run(folder):
    runs = sorted(entry for entry in os.listdir(folder) if entry.startswith("RUN_"))
    if not runs:
        raise DatasheetError(f"CACE left no run in '{folder}'")
    return os.path.join(folder, runs[-1])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("datasheet")
    parser.add_argument("folder", help="where the narrowed datasheet, CACE's runs and the figures go")
    parser.add_argument("--parameter", action="append", default=[])
    parser.add_argument("--corner")
    parser.add_argument("--temperature", type=float)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--judge", metavar="RUN", help="judge this CACE run folder instead of running CACE")
    arguments = parser.parse_args()

    root = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
    try:
        datasheet = load_datasheet(arguments.datasheet)
        parameters = arguments.parameter or list(datasheet["parameters"])
        temperature = arguments.temperature
        if temperature is not None and temperature == int(temperature):
            temperature = int(temperature)
        narrowed = subset(datasheet, root, parameters, arguments.corner, temperature)
        for parameter in narrowed["parameters"].values():
            limited_results(parameter)

        folder = os.path.abspath(arguments.folder)
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, "bandgap.yaml")
        with open(path, "w") as stream:
            yaml.safe_dump(narrowed, stream, sort_keys=False, allow_unicode=True)

        if arguments.judge:
            lines = figures(arguments.judge, narrowed)
        else:
            lines = figures(newest_run(run_cace(folder, path, root, parameters, arguments.jobs)), narrowed)
    except (DatasheetError, OSError) as error:
        print(f"cace: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(folder, "figures.tsv"), "w") as stream:
        for line in lines:
            stream.write("\t".join(str(item) for item in line) + "\n")
    for name, result, value, unit, limit, place, status in lines:
        if result == "rows":
            print(f"{name}: {value} rows of curves in {place}")
        else:
            print(f"{name}.{result} = {value:.6g} {unit} ({limit}) at {place}, {status}")
    return 0


def run_cace(folder, path, root, parameters, jobs):
    """Runs CACE on the datasheet at path, and returns its runs folder. CACE
    exits with 2 where a limit is missed, which the figures then show."""
    runs = os.path.join(folder, "runs")
    environment = dict(os.environ, POHAKU_ROOT=root)
    command = [os.path.join(os.path.dirname(sys.executable), "cace"), path, "--source", "schematic",
               "--jobs", str(jobs), "--run-path", runs, "--no-progress-bar", "--parameter", *parameters]
    with open(os.path.join(folder, "cace.log"), "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment).returncode
    if status not in (0, 2):
        with open(os.path.join(folder, "cace.log")) as log:
            errors = [" ".join(line.split()) for line in log if " ERROR " in line]
        reason = f": {errors[0]}" if errors else ""
        raise DatasheetError(f"CACE exited with {status}{reason}; see {os.path.join(folder, 'cace.log')}")
    return runs


if __name__ == "__main__":
    sys.exit(main())
