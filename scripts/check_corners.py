#!/usr/bin/env python3
"""Check that every bench of the last sign-off run ran at every corner, on its models and netlists.

Kind models leaves this to the project: each run deck must include the corner's
transistor and passive model files and set its temperature and supply, and each
drawn cell must run as its extraction.
"""
import re
import sys
import tomllib
from pathlib import Path


def drawn_cells(config):
    settings = tomllib.loads(Path(config).read_text())
    return [cell["name"] for cell in settings.get("cell", []) if cell.get("layout")]


def main(config, limits, runs, include=None):
    corners = {corner["name"]: corner for corner in tomllib.loads(Path(limits).read_text())["corner"]}
    drawn = drawn_cells(config)
    runs = Path(runs)
    benches = sorted(path for path in runs.iterdir() if path.is_dir()) if runs.is_dir() else []
    if not benches:
        print(f"no bench runs under {runs}")
        return 1
    problems = []
    for bench in benches:
        folders = [path for path in bench.iterdir() if path.is_dir()]
        for name in corners:
            if not (bench / name).is_dir():
                problems.append(f"{bench.name}: no run at {name}")
        for folder in folders:
            name = re.sub(r"_sample_\d+$", "", folder.name)
            if name not in corners:
                problems.append(f"{bench.name}/{folder.name}: unknown corner")
                continue
            corner = corners[name]
            deck = folder / "run.sp"
            header = folder / "header.spice"
            if deck.is_file():
                text = deck.read_text()
            elif header.is_file():
                # A command bench: its own decks must each take signoff's header, and signoff's
                # cells or a rewrite of them in the run folder that still holds every drawn cell
                # as extracted (the stress bench adds SA and SB to the core's fingers).
                text = header.read_text()
                decks = sorted(folder.glob("*.sp"))
                if not decks:
                    problems.append(f"{bench.name}/{folder.name}: the command wrote no deck")
                for own in decks:
                    where = f"{bench.name}/{folder.name}/{own.name}"
                    lines = own.read_text().splitlines()
                    if f".include {header.resolve()}" not in lines:
                        problems.append(f"{where}: does not include {header.name}")
                    included = [Path(line.split(None, 1)[1]) for line in lines if line.startswith(".include ")]
                    netlists = [path for path in included
                                if path.parent == folder.resolve() and path != header.resolve()]
                    if not netlists:
                        problems.append(f"{where}: includes neither cells.spice nor a rewrite of it")
                    for netlist in netlists:
                        if netlist == (folder / "cells.spice").resolve():
                            continue
                        rewrite = netlist.read_text() if netlist.is_file() else ""
                        problems += [f"{where}: {netlist.name} holds {cell} not as the extracted layout"
                                     for cell in drawn
                                     if f"* {cell}, extracted by Magic\n.subckt {cell} " not in rewrite]
            else:
                problems.append(f"{bench.name}/{folder.name}: no run deck")
                continue
            passives = f"res_{corner.get('res', 'typical')}__cap_{corner.get('cap', 'typical')}.spice"
            wanted = [f"/corners/{corner['process']}.spice", f"/rescap/{passives}",
                      f"\n.temp {corner['temp']}\n", f"\n.param vdd={corner['vdd']}\n"]
            if include:
                wanted.append(f'\n.include "{Path(include).resolve()}"\n')
            problems += [f"{bench.name}/{folder.name}: deck lacks {item.strip()}" for item in wanted
                         if item not in text]

            # a drawn cell must run as its extraction, never as its schematic
            cells = folder / "cells.spice"
            netlist = cells.read_text() if cells.is_file() else ""
            problems += [f"{bench.name}/{folder.name}: {cell} is not the extracted layout" for cell in drawn
                         if f"* {cell}, extracted by Magic\n.subckt {cell} " not in netlist]
    for problem in problems:
        print(problem)
    print(f"{len(benches)} benches checked at {len(corners)} corners, {', '.join(drawn) or 'no cell'} extracted: "
          f"{'all on their corners' if not problems else f'{len(problems)} problems'}")
    return 1 if problems else 0


if __name__ == "__main__":
    # the runs of a configuration that takes a code must also include its settings file (code_NN.spice)
    if len(sys.argv) not in (4, 5):
        raise SystemExit("usage: check_corners.py CONFIG_TOML LIMITS_TOML RUN_FOLDER [INCLUDED_FILE]")
    sys.exit(main(*sys.argv[1:]))
