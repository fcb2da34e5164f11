"""Symbols against their subcircuits, and the driver testbench netlist; these tests need `make netlists`."""
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = {cell: ROOT / "build" / "xschem" / f"{cell}.spice"
           for cell in ("bias", "pair", "stage2", "comp", "gain_net")}
SOURCES["driver"] = ROOT / "spice" / "driver.spice"
INCLUDES = ["build/xschem/bias.spice", "build/xschem/pair.spice", "build/xschem/stage2.spice",
            "build/xschem/comp.spice", "build/xschem/gain_net.spice", "spice/driver.spice"]


def subckt_ports(path, cell):
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    assert match, f"no .subckt {cell} in {path}"
    return [port for port in match.group(1).split() if "=" not in port]


def symbol_pins(path):
    return re.findall(r"^B 5 [^{]*\{[^}]*\bname=([^\s}]+)", path.read_text(), re.MULTILINE)


@pytest.mark.parametrize("cell", SOURCES)
def test_symbol_pins_follow_subckt_ports(cell):
    source = SOURCES[cell]
    assert source.is_file(), f"{source} missing: run make netlists"
    assert symbol_pins(ROOT / "xschem" / f"{cell}.sym") == subckt_ports(source, cell)


def test_testbench_netlists_one_driver(tmp_path):
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    # xschem can exit 1 without a netlist where HOME has no .xschem folder
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
                    "--tcl", "set undo_type memory", "-o", str(tmp_path), "xschem/driver_tb.sch"],
                   cwd=ROOT, check=True, capture_output=True)
    netlist = (tmp_path / "driver_tb.spice").read_text()
    lines = [line.strip() for line in netlist.splitlines()]

    nets = ["0" if port == "vss" else port for port in subckt_ports(SOURCES["driver"], "driver")]
    instances = [line.split() for line in lines
                 if line.lower().startswith("x") and line.split()[-1] == "driver"]
    assert [instance[1:-1] for instance in instances] == [nets]
    assert not re.search(r"^\.subckt\s+driver\b", netlist, re.MULTILINE | re.IGNORECASE)

    includes = [Path(line.split(None, 1)[1]).resolve() for line in lines
                if line.lower().startswith(".include")]
    assert includes == [(ROOT / name).resolve() for name in INCLUDES]
    assert re.search(r"^\.lib \S+/libs\.tech/combined/sky130\.lib\.spice tt$", netlist, re.MULTILINE)
