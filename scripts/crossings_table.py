#!/usr/bin/env python3
"""Write doc/crossings.md from a crossings run of signoff."""
import csv
import subprocess
import sys
import tomllib
from datetime import date
from pathlib import Path


def crossing_corners(config):
    corners = tomllib.loads(Path(config).read_text()).get("corner", [])
    if not corners:
        raise SystemExit(f"{config}: no corners of its own")
    return corners


def netlists(config):
    """Which listed cells run extracted from a layout and which as schematics."""
    settings = tomllib.loads(Path(config).read_text())
    included = settings.get("include")
    if included:
        settings = tomllib.loads(Path(included).read_text())
    cells = settings.get("library", {}).get("cells", [])
    drawn = {cell["name"] for cell in settings.get("cell", []) if cell.get("layout")}
    if settings.get("library", {}).get("layout"):
        drawn = set(cells)
    if not cells:
        raise SystemExit(f"{config}: no cells listed")
    parts = []
    if drawn:
        parts.append(" and ".join(sorted(drawn)) + " extracted from the layout")
    if set(cells) - drawn:
        parts.append(" and ".join(sorted(set(cells) - drawn)) + " as schematics")
    return ", ".join(parts)


def values_by_row(values_csv, names):
    rows = {}
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["where"] not in names:
                continue
            entry = rows.setdefault(record["row"], {"unit": record["unit"], "netlist": record["netlist"]})
            entry.setdefault(record["where"], []).append(float(record["value"]))
    if not rows:
        raise SystemExit(f"{values_csv}: no figures at the crossing corners")
    return rows


def span(values):
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def main(config, run_folder, output):
    run_folder = Path(run_folder)
    corners = crossing_corners(config)
    names = [corner["name"] for corner in corners]
    table = (run_folder / "table.md").read_text().strip()
    rows = values_by_row(run_folder / "values.csv", set(names))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, check=True).stdout.strip()
    version = subprocess.run(["signoff", "--version"], capture_output=True, text=True,
                             check=True).stdout.strip()

    lines = [
        "# Crossings",
        "",
        "Each bench of the driver was run once at the crossings of the specification's ranges that the",
        "five sign-off corners leave out. The run is `make crossings` of "
        f"{date.today().isoformat()} on commit {commit}, {version}, with {netlists(config)}.",
        "This file is written by scripts/crossings_table.py from that run; do not edit it by hand.",
        "",
        "| Corner | Process | Supply | Temperature | Passives |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C "
                     f"| {corner.get('res', 'nominal')} |")
    lines += ["", "## Figures at the crossings", "",
              "| Row | Unit | " + " | ".join(names) + " |",
              "|---|---|" + "---|" * len(names)]
    for row, entry in rows.items():
        cells = [span(entry[name]) if name in entry else "" for name in names]
        lines.append(f"| {row} | {entry['unit']} | " + " | ".join(cells) + " |")
    lines += ["", "## Verdict of the run", "",
              "signoff judged every row over the five sign-off corners and the crossings together:", "",
              table, ""]
    Path(output).write_text("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: crossings_table.py CONFIG RUN_FOLDER OUTPUT")
    main(*sys.argv[1:])
