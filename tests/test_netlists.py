"""Leaf cells hold kit devices and wire loads only, and the gain network its taps; these tests need `make netlists`."""
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
PORTS = {
    "bias": "vdd vss ibias pd vbp",
    "pair": "vdd vss inp inn vbp vbpa vbpb v1 tail mirror",
    "stage2": "vdd vss v1 vbp pd vout",
    "comp": "vdd vss v1 vout vbp vc vz vr",
    "gain_net": "vin inn vout g1 g0 vdd vss vbp vbpa vbpb",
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



def test_gain_net_taps_and_switches():
    netlist = ROOT / "build" / "xschem" / "gain_net.spice"
    assert netlist.is_file(), f"{netlist} missing: run make netlists"
    devices = [line.split() for line in statements(netlist)[1:] if not line.startswith(".")]
    units = [fields for fields in devices if "sky130_fd_pr__res_high_po_5p73" in fields]
    assert {fields[5] for fields in units} == {"L=27.86"}

    # every unit a unit conductance, vin at 0 V and vout at 1 V
    nodes = sorted({node for fields in units for node in fields[1:3]})
    index = {node: number for number, node in enumerate(nodes)}
    laplacian = np.zeros((len(nodes), len(nodes)))
    for fields in units:
        a, b = index[fields[1]], index[fields[2]]
        laplacian[a, a] += 1
        laplacian[b, b] += 1
        laplacian[a, b] -= 1
        laplacian[b, a] -= 1
    fixed = {index["vin"]: 0.0, index["vout"]: 1.0}
    free = [number for number in range(len(nodes)) if number not in fixed]
    voltage = np.zeros(len(nodes))
    for number, value in fixed.items():
        voltage[number] = value
    rhs = -laplacian[np.ix_(free, list(fixed))] @ np.array(list(fixed.values()))
    voltage[free] = np.linalg.solve(laplacian[np.ix_(free, free)], rhs)
    total = 1 / (laplacian[index["vout"]] @ voltage)
    assert total == pytest.approx(45, rel=1e-9)
    for tap, position in {"t11": 5, "t10": 9, "t01": 15, "t00": 22.5}.items():
        assert voltage[index[tap]] * total == pytest.approx(position, rel=1e-9), tap

    switches = {fields[0].upper(): fields[1:5] for fields in devices if fields[0].upper().startswith("XMS")}
    assert switches == {f"XMS{code}": [f"t{code}", f"s{code}", "inn", "vss"] for code in ("11", "10", "01", "00")}
