#!/usr/bin/env python3
"""Write the benches' shadow devices from the netlisted leaf cells."""
# A shadow is a copy of one device with the same model and sizes. The headroom
# bench biases a transistor's copy from the real one's labelled nets and reads
# VDSAT from it, and the loop bench measures the Miller capacitor's copy, so
# neither reads a device inside the amplifier, which extraction renames.
import sys
from pathlib import Path

DEVICES = {
    "pair": ["XM5", "XM1", "XM2"],
    "stage2": ["XM6", "XM7"],
    "comp": ["XM12", "XCC"],
}


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def device_line(netlist, name):
    found = [line for line in logical_lines(netlist.read_text())
             if line.split() and line.split()[0].upper() == name]
    if len(found) != 1:
        raise SystemExit(f"{netlist}: expected one device {name}, found {len(found)}")
    return found[0]


def main(folder, output):
    folder = Path(folder)
    out = ["* Shadow devices for the headroom bench, written by scripts/shadows.py",
           "* from the netlisted leaf cells; do not edit."]
    for cell, names in DEVICES.items():
        netlist = folder / f"{cell}.spice"
        if not netlist.is_file():
            raise SystemExit(f"missing netlist {netlist}")
        for name in names:
            fields = device_line(netlist, name).split()
            model_at = next((index for index, field in enumerate(fields)
                             if field.startswith("sky130_fd_pr__")), None)
            if model_at is None:
                raise SystemExit(f"{netlist}: {name} is not a kit device")
            terminals = "d g s b" if model_at == 5 else "c0 c1" if model_at == 3 else None
            if terminals is None:
                raise SystemExit(f"{netlist}: {name} has {model_at - 1} terminals")
            label = name[1:].lower()
            out.append(f".subckt shadow_{label} {terminals}")
            out.append(f"{name} {terminals} " + " ".join(fields[model_at:]))
            out.append(f".ends shadow_{label}")
    Path(output).write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: shadows.py NETLIST_FOLDER OUTPUT")
    main(*sys.argv[1:])
