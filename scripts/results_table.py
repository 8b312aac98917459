"""Results table from a sign-off run"""

import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt_1v80_27C", "ss_1v62_m40C", "ss_1v62_125C", "ff_1v98_125C"]


def table(values_csv, limits):
    """Markdown rows of every row's figure at every corner, the worst sample where samples ran."""
    figures = {}
    with open(values_csv) as handle:
        records = list(csv.DictReader(handle))
    for record in records:
        corner = record["where"].split(" sample")[0]
        value = float(record["value"])
        kept = figures.setdefault(record["row"], {}).get(corner)
        worse = limits.get(record["row"], "max") == "max"
        if kept is None or (value > kept if worse else value < kept):
            figures[record["row"]][corner] = value
    lines = ["| Row | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for row, by_corner in figures.items():
        cells = [f"{by_corner[c]:.4g}" if c in by_corner else "" for c in CORNERS]
        lines.append(f"| {row} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def bounds(config):
    """Whether each row of a configuration and its includes is held from above or below."""
    data = tomllib.loads(Path(config).read_text())
    kinds = bounds(data["include"]) if "include" in data else {}
    for spec in data.get("spec", []):
        kinds[spec["name"]] = "max" if "max" in spec else "min"
    return kinds


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: results_table.py VALUES.csv CONFIG.toml")
    print(table(sys.argv[1], bounds(sys.argv[2])))


if __name__ == "__main__":
    main()
