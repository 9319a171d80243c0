"""Writes the datasheet's table of electrical characteristics from a signoff run's values:
python3 doc/datasheet_table.py RUN_FOLDER "RUN NAME" [doc/datasheet.md]"""

import csv
import math
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "avelane.toml"
CORNERS = ("tt", "slow", "fast")
START = "<!-- table start -->"
END = "<!-- table end -->"

# where a row's figure comes from, by its bench
SOURCES = {
    "model": "model",
    "logic": "RTL in Icarus",
    "flow": "routed logic",
    "phases": "schematic",
    "driver": "schematic, extracted array",
}
TRANSISTORS = "schematic, extracted array"

# where a figure comes from, where that differs from its bench's other figures
FIGURE_SOURCES = {
    "clock_out_pulse_ps": "logic co-simulated in Icarus (ideal output edges), clk_out unloaded",
}


def rows(config=CONFIG):
    """The configuration's rows with those of the files it includes, in the order written."""
    data = tomllib.loads(config.read_text())
    found = []
    for name in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        found += rows(ROOT / name)
    return found + data.get("spec", [])


def read_values(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    values = defaultdict(list)
    with path.open() as stream:
        for record in csv.DictReader(stream):
            value = float(record["value"])
            if not math.isfinite(value):
                raise SystemExit(f"{path}: {record['row']} at {record['where']} is not a number")
            values[record["row"]].append((record["where"], value))
    if not values:
        raise SystemExit(f"{path} holds no values")
    return values


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "max" in row:
        return f"at most {row['max']}{unit}"
    return f"at least {row['min']}{unit}"


def number(value):
    return f"{value:.4g}" if abs(value) < 10000 else f"{value:.0f}"


def corner_cells(row, found):
    """One cell per corner: the value, or for a mismatch row the least, mean and greatest of its samples."""
    cells = []
    for corner in CORNERS:
        here = [value for where, value in found if where.split()[0] == corner]
        if not here:
            cells.append("")
        elif row.get("samples"):
            mean = sum(here) / len(here)
            cells.append(f"{number(min(here))} / {number(mean)} / {number(max(here))} ({len(here)} samples)")
        else:
            cells.append(", ".join(number(value) for value in here))
    return cells


def met(row, found):
    if not found:
        return "not measured"
    values = [value for _, value in found]
    ok = all(("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"]) for value in values)
    return "met" if ok else "unmet"


def table(folder, run):
    values = read_values(folder)
    lines = [f"Figures from {run}. A mismatch row gives least / mean / greatest of its samples at typical. "
             "'schematic, extracted array' means every block as its schematic with the cell array as its drawn "
             "layout's extraction.", "",
             "| Parameter | Limit | tt | slow | fast | Status | Source |", "|---" * 7 + "|"]
    for row in rows():
        found = values.get(row["name"], [])
        bench = row["figure"].split(".")[0]
        figure = row["figure"].split(".")[1]
        if figure.startswith("model"):
            source = "model against " + TRANSISTORS
        else:
            source = FIGURE_SOURCES.get(figure, SOURCES.get(bench, TRANSISTORS))
        status = met(row, found) + (" (stretch)" if row.get("stretch") else "")
        about = row.get("about", row["name"]).replace("|", "\\|")
        lines.append("| " + " | ".join([about, limit_text(row), *corner_cells(row, found), status, source]) + " |")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) not in (2, 3):
        raise SystemExit(__doc__)
    folder, run = arguments[:2]
    sheet = Path(arguments[2]) if len(arguments) == 3 else ROOT / "doc" / "datasheet.md"
    text = sheet.read_text()
    if text.count(START) != 1 or text.count(END) != 1:
        raise SystemExit(f"{sheet} needs one '{START}' and one '{END}'")
    head, rest = text.split(START)
    _, tail = rest.split(END)
    sheet.write_text(f"{head}{START}\n{table(folder, run)}\n{END}{tail}")


if __name__ == "__main__":
    main(sys.argv[1:])
