#!/usr/bin/python3
# writes the eye against boost code table that plot_eye_vs_code.py draws, from the datasheet's
# table and frontend_eye run folders
import argparse
import glob
import os
import re
import sys

BENCH = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(BENCH))
SECTION = "Eye against boost code"
COLUMNS = ["Corner", "wscale"] + [f"Code {code}" for code in range(8)] + ["Best code", "CPU time"]
NUMBER = r"-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?"


def fail(message):
    sys.exit(f"eye_code_table: {message}")


def wire_scale(text):
    try:
        value = float(text)
    except ValueError:
        fail(f"wire scale '{text}' is not a number")
    return f"{value:g}"


def datasheet_cells(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error}")

    try:
        start = lines.index(SECTION)
    except ValueError:
        fail(f"{path} has no section '{SECTION}'")
    rows = []
    inside = False
    for line in lines[start + 2:]:
        if line.startswith(".. list-table::"):
            inside = True
        elif not inside:
            if len(line) > 3 and set(line) <= set("~-=^"):
                break
        elif line.startswith("   * - "):
            rows.append([line[7:].strip()])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[7:].strip())
        elif line and not line.startswith("   :"):
            break
    if not rows:
        fail(f"{path} has no table under '{SECTION}'")
    if rows[0] != COLUMNS:
        fail(f"the table under '{SECTION}' has the columns {rows[0]}, not {COLUMNS}")

    # one cell a corner, wire scale and code, "not run" left out
    cells = {}
    for row in rows[1:]:
        if len(row) != len(COLUMNS):
            fail(f"datasheet row {row} has {len(row)} cells, not {len(COLUMNS)}")
        corner, scale = row[0], wire_scale(row[1])
        for code in range(8):
            text = row[2 + code]
            if text == "not run":
                continue
            match = re.fullmatch(rf"({NUMBER}) / ({NUMBER})", text)
            if not match:
                fail(f"datasheet cell '{text}' of {corner}, wscale {scale}, code {code} is not 'height / width'")
            cells[(corner, scale, code)] = (float(match.group(1)), float(match.group(2)), "datasheet")
    return cells, [(row[0], wire_scale(row[1])) for row in rows[1:]]


def run_cells(folder):
    logs = sorted(glob.glob(os.path.join(folder, "spec", "frontend_eye", "*", "command.log")))
    if not logs:
        fail(f"no frontend_eye run in {folder}")
    name = os.path.basename(os.path.normpath(folder))

    cells = {}
    runs = []
    for log in logs:
        try:
            with open(log) as handle:
                lines = handle.read().splitlines()
        except OSError as error:
            fail(f"cannot read {log}: {error}")
        corner = scale = cpu = None
        codes = []
        finished = False
        table = False
        for line in lines:
            match = re.match(r"corner (\S+), wscale (\S+), ", line)
            if match:
                corner, scale = match.group(1), wire_scale(match.group(2))
                continue
            if line.split() == ["code", "eye_height_mv", "eye_width_ui"]:
                table = True
                continue
            if line.startswith("best_code = "):
                finished = True
                table = False
                continue
            match = re.fullmatch(rf"cpu_s = ({NUMBER})", line)
            if match:
                cpu = float(match.group(1))
                continue
            if table:
                match = re.fullmatch(rf"([0-7])\s+({NUMBER})\s+({NUMBER})", line.strip())
                if not match:
                    fail(f"{log}: line '{line}' of the eye table is not 'code height width'")
                codes.append((int(match.group(1)), float(match.group(2)), float(match.group(3))))

        # the table is printed code by code, so only best_code shows that every code passed
        if corner is None:
            fail(f"{log} names no corner and wire scale")
        if not finished:
            fail(f"{log} has no best_code, so the run did not finish")
        if not codes:
            fail(f"{log} has no eye table")
        if cpu is None:
            fail(f"{log} has no CPU time")
        for code, height, width in codes:
            key = (corner, scale, code)
            if key in cells:
                fail(f"{name} gives {corner}, wscale {scale}, code {code} twice")
            cells[key] = (height, width, name)
        runs.append((name, corner, scale, [code for code, _, _ in codes], cpu))
    return cells, runs


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="*", help="frontend_eye run folders of signoff sim")
    parser.add_argument("--datasheet", default=os.path.join(ROOT, "doc", "datasheet.rst"))
    parser.add_argument("--output", default=os.path.join(BENCH, "eye_vs_code.txt"))
    arguments = parser.parse_args()

    cells, order = datasheet_cells(arguments.datasheet)
    runs = []
    from_runs = {}
    for folder in arguments.runs:
        found, described = run_cells(folder)
        for key, value in found.items():
            if key in from_runs:
                fail(f"{key[0]}, wscale {key[1]}, code {key[2]} is in both {from_runs[key][2]} and {value[2]}")
            from_runs[key] = value
        runs += described

    # a run replaces the datasheet's cell, and the change is printed
    for key, (height, width, name) in sorted(from_runs.items()):
        if key in cells:
            old_height, old_width, _ = cells[key]
            if abs(height - old_height) > 0.5 or abs(width - old_width) > 0.005:
                print(f"eye_code_table: {key[0]}, wscale {key[1]}, code {key[2]}: {name} gives "
                      f"{height:g} / {width:g}, the datasheet {old_height:g} / {old_width:g}")
        cells[key] = (height, width, name)
        if (key[0], key[1]) not in order:
            order.append((key[0], key[1]))

    corners = [corner for corner, _ in order]
    order.sort(key=lambda series: (corners.index(series[0]), float(series[1])))

    # every line of the plot needs all eight codes
    for corner, scale in order:
        missing = [code for code in range(8) if (corner, scale, code) not in cells]
        if missing:
            fail(f"{corner}, wscale {scale} has no eye for codes {' '.join(map(str, missing))}")

    with open(arguments.output, "w") as out:
        out.write("# eye at the CTLE output against boost code, written by benches/ctle/eye_code_table.py\n")
        out.write(f"# from the table under '{SECTION}' of the datasheet and these frontend_eye runs\n")
        for name, corner, scale, codes, cpu in sorted(runs):
            out.write(f"# run {name}: {corner}, wscale {scale}, codes {' '.join(map(str, codes))}, "
                      f"cpu_s {cpu:g}\n")
        out.write("# corner wscale code eye_height_mv eye_width_ui source\n")
        for corner, scale in order:
            for code in range(8):
                height, width, source = cells[(corner, scale, code)]
                out.write(f"{corner} {scale} {code} {height:g} {width:g} {source}\n")
    print(f"eye_code_table: wrote {arguments.output}")


if __name__ == "__main__":
    main()
