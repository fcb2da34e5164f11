"""Leaf cells hold kit devices and wire loads only; these tests need `make netlists`."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PORTS = {
    "bias": "vdd vss ibias pd vbp",
    "pair": "vdd vss inp inn vbp v1 tail mirror",
    "stage2": "vdd vss v1 vbp pd vout",
    "comp": "vdd vss v1 vout vbp vc vz vr",
    "gain_net": "vin inn vout g1 g0 vdd vss",
}
WIRE_LOAD_LIMIT = 100e-15
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9}


def statements(path):
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw.strip())
    return lines


@pytest.mark.parametrize("cell", PORTS)
def test_leaf_cell_holds_kit_devices_only(cell):
    netlist = ROOT / "build" / "xschem" / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} missing: run make netlists"
    lines = statements(netlist)
    assert lines[0] == f".subckt {cell} {PORTS[cell]}"
    devices = [line for line in lines[1:] if not line.startswith(".")]
    assert devices
    for device in devices:
        name = device.split()[0].upper()
        if name.startswith("X"):
            assert re.search(r"\ssky130_fd_pr__\w+\s", device), device
            # only the Miller capacitor's equal MIM units carry a multiplier, on the kit's cell
            units = 4 if name == "XCC" else 1
            assert re.search(rf"\sm={units}(\s|$)", device), device
        elif name.startswith("C"):
            value = device.split()[3]
            number = float(value[:-1]) * UNITS[value[-1]] if value[-1] in UNITS else float(value)
            assert number <= WIRE_LOAD_LIMIT, f"{device}: more than a wire load"
        else:
            pytest.fail(f"{cell}: {device} is neither a kit device nor a wire load")


@pytest.mark.parametrize("level", ["core", "ota", "driver"])
def test_levels_instantiate_without_m(level):
    for line in statements(ROOT / "spice" / f"{level}.spice"):
        if line.lower().startswith("x"):
            assert not re.search(r"\bm\s*=", line, re.IGNORECASE), line

