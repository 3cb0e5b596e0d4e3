#!/usr/bin/env python3
"""Figures of the flow bench from the timing reports of both corners and the route metrics."""
import argparse
import json
import math
import sys


class ReportError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text!r} is not finite")
    return value


def read_timing(path, corner):
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None

    if not lines or lines[0].split() != ["corner", corner]:
        raise ReportError(f"{path}: does not begin with 'corner {corner}'")
    if lines[-1] != "end":
        raise ReportError(f"{path}: does not end with 'end'")

    values = {"setup": [], "hold": [], "clock_to_output": []}
    for number_of_line, line in enumerate(lines[1:-1], start=2):
        where = f"{path}:{number_of_line}"
        fields = line.split()
        if not fields or fields[0] not in values:
            raise ReportError(f"{where}: unknown line {line!r}")
        expected = 3 if fields[0] == "clock_to_output" else 4
        if len(fields) != expected:
            raise ReportError(f"{where}: expected {expected} fields in {line!r}")
        values[fields[0]].append(number(fields[1], where))

    for kind, found in values.items():
        if not found:
            raise ReportError(f"{path}: no {kind} line")
    return {
        "setup": min(values["setup"]),
        "hold": min(values["hold"]),
        "clock_to_output": max(values["clock_to_output"]),
    }


def read_route_violations(path):
    key = "detailedroute__route__drc_errors"
    try:
        with open(path) as file:
            metrics = json.load(file)
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg})") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise ReportError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{path}: {key} is {value!r}, not a count")
    return value


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slow", required=True, help="timing report of the slow corner")
    parser.add_argument("--fast", required=True, help="timing report of the fast corner")
    parser.add_argument("--route", required=True, help="metrics JSON of detailed routing")
    arguments = parser.parse_args()

    try:
        timing = {corner: read_timing(getattr(arguments, corner), corner) for corner in ("slow", "fast")}
        violations = read_route_violations(arguments.route)
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ps = {timing[corner]['setup']:.2f}")
        print(f"hold_slack_{corner}_ps = {timing[corner]['hold']:.2f}")
    print(f"route_violations = {violations}")
    for corner in ("slow", "fast"):
        print(f"sel_data_clock_to_output_{corner}_ps = {timing[corner]['clock_to_output']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
