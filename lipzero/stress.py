"""Stress bench: offset, transfer and loop of the driver with SA and SB from the layout on the extracted core."""
import os
import sys
from pathlib import Path

import numpy as np

from . import post
from .layoutstress import StressError, place, read_fingers, read_gates, stressed_netlist
from .modelbench import BENCHES, Simulator, cpu_seconds, echoed
from .spicedata import MeasureError

LAYOUT = Path("build/layout/core.gds")

# Set only to check that the rewritten netlist without SA and SB gives signoff's own figures.
NO_STRESS = "LIPZERO_STRESS_OFF"


def placement_table(fingers, placed, path):
    with open(path, "w") as table:
        table.write("finger,model,w_um,l_um,drain,gate,source,bulk,sa_um,sb_um\n")
        for finger in fingers:
            sa, sb = placed[finger.name]
            table.write(f"{finger.name},{finger.model},{finger.width / 1000:g},{finger.length / 1000:g},"
                        f"{finger.drain},{finger.gate},{finger.source},{finger.bulk},"
                        f"{sa / 1000:g},{sb / 1000:g}\n")


def measure(simulator, folder):
    figures = {}

    offset = simulator.run(BENCHES / "offset.sp", "offset")
    figures["stress_vos_mv"] = [echoed(offset, "vos_mv", "offset")]

    function = simulator.run(BENCHES / "function.sp", "function")
    figures["stress_error_mv"] = [echoed(function, "error_mv", "function")]
    figures["stress_swing_v"] = [echoed(function, "swing_v", "function")]

    simulator.run(BENCHES / "loop.sp", "loop")
    for level in post.LOOP_LEVELS:
        loop = post.loop_level(folder, level)
        tracking = loop["tracking"]
        values = {"stress_pm_deg": loop["pm_deg"],
                  "stress_zero_error_deg": abs(tracking["error_deg"]),
                  "stress_crossover_mhz": loop["crossover"] / 1e6,
                  "stress_rz_gm6": tracking["rz"] * tracking["gm6"]}
        for name, value in values.items():
            if not np.isfinite(value):
                raise MeasureError(f"loop {level}: {name} is not a number")
            figures.setdefault(name, []).append(value)
    return figures


def main():
    try:
        folder, header, netlist = (Path(os.environ[name]) for name in
                                   ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        print(f"stress bench: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    stress = os.environ.get(NO_STRESS, "") == ""
    log = open(folder / "stress.log", "w")

    def journal(text):
        log.write(f"{cpu_seconds():7.1f} s cpu  {text}\n")
        log.flush()

    try:
        text = netlist.read_text()
        fingers = read_fingers(text)
        gates = read_gates(LAYOUT)
        placed = place(gates, fingers)
        placement_table(fingers, placed, folder / "placement.csv")
        journal(f"{len(placed)} gates of {LAYOUT} placed on the extracted core")

        if not stress:
            journal(f"{NO_STRESS} is set: the netlist goes without SA and SB")
        rewritten = folder / "stressed.spice"
        rewritten.write_text(stressed_netlist(text, placed, stress))
        figures = measure(Simulator(folder, header, rewritten, journal), folder)
    except (OSError, RuntimeError, StressError, MeasureError) as error:
        journal(f"failed: {error}")
        print(f"stress bench: {error}", file=sys.stderr)
        return 1
    finally:
        log.close()

    print(f"stress_gates = {len(placed)}")
    print(f"stress_applied = {int(stress)}")
    for name, values in figures.items():
        for value in values:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
