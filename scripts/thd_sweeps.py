#!/usr/bin/env python3
"""THD sweeps of the error model over amplitude and frequency, with transistor spot checks."""
import argparse
import csv
import importlib
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from lipzero.modelbench import ERROR_LINE, level_subcircuits
from lipzero.post import DRIVER_GAIN
from lipzero.spicedata import MeasureError, read_table
from lipzero.thd import thd_dbc, uniform_window

CORNERS = ["tt", "ff_hot"]
COLOURS = {"tt": "black", "ff_hot": "tab:red"}

AMPLITUDE_FREQUENCY = 10e3
FREQUENCY_AMPLITUDE = 1.0
AMPLITUDES = np.geomspace(0.1, 1.2, 12)
FREQUENCIES = np.geomspace(1e3, 100e3, 12)
SPOT_AMPLITUDES = [0.2, 1.0, 1.2]
SPOT_FREQUENCIES = [1e3, 10e3, 100e3]
MISS_DB = 3.0

# The THD bench settles two periods. One is plenty because the loop settles in well under a
# microsecond, and it keeps the 1 kHz runs short.
SETTLE_CYCLES = 1
CYCLES = 2
POINTS_PER_CYCLE = 10000
# spot checks whose output amplitude is this far off were not driven as asked
AMPLITUDE_ERROR = 0.1

MODEL_FILES = ["parameters.json", "header.spice", "cells.spice"]
COLUMNS = ["sweep", "corner", "amplitude_vpp", "frequency_hz", "source", "thd_dbc",
           "model_thd_dbc", "difference_db", "miss"]

# as the sweeps in doc/ were run; the model bench also sets numdgt for its own tables
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"

DECK = """\
* thd spot check: {amplitude:g} Vpp out at {frequency:g} Hz, corner {corner}
.include header.spice
.include cells.spice
{levels}
vdd vdd 0 {{vdd}}
ibias vdd ibias dc 10u
vpd pd 0 dc 0

vsig sig 0 dc 0.35 sin(0.35 {input_amplitude:.10g} {frequency:.10g})
rsig sig vin 100
vrefsrc refsrc 0 dc 0.5
rref refsrc vref 1k

* code 01, gain -2: g1 on vss, g0 on vdd
xdut vdd 0 vin vref ibias pd 0 vdd vout driver
cload vout 0 10p

* the THD bench's tolerances
.options reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
set wr_singlescale
set wr_vecnames
save v(vout)
tran {step:.10g} {stop:.10g} 0 {step:.10g}
linearize v(vout)
wrdata thd.txt v(vout)
.endc
.end
"""



def deck(corner, amplitude, frequency):
    # The maximum step is the THD bench's 10 ns at 10 kHz, scaled with the period, so every
    # run takes the same number of steps a period and a 1 kHz run costs no more than 10 kHz.
    period = 1 / frequency
    step = period / POINTS_PER_CYCLE
    return DECK.format(amplitude=amplitude, frequency=frequency, corner=corner,
                       levels="\n".join(level_subcircuits()) + "\n",
                       input_amplitude=amplitude / 2 / abs(DRIVER_GAIN),
                       step=step, stop=(SETTLE_CYCLES + CYCLES) * period)


def spot_thd(folder, amplitude, frequency):
    """THD of a finished spot check, after checking that it was driven as asked."""
    period = 1 / frequency
    table = read_table(folder / "thd.txt", ["v(vout)"])
    samples = uniform_window(table["time"], table["v(vout)"], SETTLE_CYCLES * period, period,
                             CYCLES, POINTS_PER_CYCLE)
    fundamental = 2 * np.abs(np.fft.rfft(samples))[CYCLES] / samples.size
    wanted = amplitude / 2
    if abs(fundamental - wanted) > AMPLITUDE_ERROR * wanted:
        raise MeasureError(f"{folder}: output amplitude {fundamental:.4f} V where {wanted:.4f} V was asked")
    return thd_dbc(samples, CYCLES)


def run_spot_check(model_folder, work, corner, amplitude, frequency):
    """Simulate one spot check in its own folder; returns (THD in dBc, CPU seconds)."""
    folder = work / f"{corner}_{amplitude:g}vpp_{frequency / 1e3:g}khz"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in ["header.spice", "cells.spice"]:
        shutil.copy(model_folder / name, folder / name)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "thd.sp").write_text(deck(corner, amplitude, frequency))

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "thd.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    log_text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0 or any(ERROR_LINE.search(line) for line in log_text.splitlines()):
        raise MeasureError(f"{folder}: ngspice failed, see run.log")
    return spot_thd(folder, amplitude, frequency), cpu


def sweep_points():
    """Model points and spot checks of both sweeps, as (sweep, amplitude, frequency)."""
    model = [("amplitude", amplitude, AMPLITUDE_FREQUENCY) for amplitude in AMPLITUDES]
    model += [("frequency", FREQUENCY_AMPLITUDE, frequency) for frequency in FREQUENCIES]
    spots = [("amplitude", amplitude, AMPLITUDE_FREQUENCY) for amplitude in SPOT_AMPLITUDES]
    spots += [("frequency", FREQUENCY_AMPLITUDE, frequency) for frequency in SPOT_FREQUENCIES]
    return model, spots


def model_row(sweep, corner, amplitude, frequency, model_thd):
    return {"sweep": sweep, "corner": corner, "amplitude_vpp": amplitude, "frequency_hz": frequency,
            "source": "model", "thd_dbc": model_thd, "model_thd_dbc": None, "difference_db": None,
            "miss": None}


def spot_row(sweep, corner, amplitude, frequency, transistor_thd, model_thd):
    difference = transistor_thd - model_thd
    return {"sweep": sweep, "corner": corner, "amplitude_vpp": amplitude, "frequency_hz": frequency,
            "source": "transistors", "thd_dbc": transistor_thd, "model_thd_dbc": model_thd,
            "difference_db": difference, "miss": "yes" if abs(difference) > MISS_DB else "no"}


def write_csv(path, rows, label):
    formats = {"amplitude_vpp": "{:.4g}", "frequency_hz": "{:.6g}", "thd_dbc": "{:.2f}",
               "model_thd_dbc": "{:.2f}", "difference_db": "{:.2f}"}
    with open(path, "w", newline="") as handle:
        handle.write(f"# THD sweeps of {label}, generated by scripts/thd_sweeps.py\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: "" if row[name] is None else formats.get(name, "{}").format(row[name])
                             for name in COLUMNS})


def plot(path, rows, label):
    figure, panels = plt.subplots(1, 2, figsize=(7, 3.5), dpi=100, sharey=True)
    axes_of = {"amplitude": panels[0], "frequency": panels[1]}
    scale = {"amplitude": ("amplitude_vpp", 1.0), "frequency": ("frequency_hz", 1e-3)}
    missed = False
    for sweep, axes in axes_of.items():
        column, factor = scale[sweep]
        for corner in CORNERS:
            picked = [row for row in rows if row["sweep"] == sweep and row["corner"] == corner]
            model = [row for row in picked if row["source"] == "model"]
            spots = [row for row in picked if row["source"] == "transistors"]
            colour = COLOURS[corner]
            axes.semilogx([row[column] * factor for row in model], [row["thd_dbc"] for row in model],
                          color=colour, label=f"model, {corner}")
            hits = [row for row in spots if row["miss"] == "no"]
            misses = [row for row in spots if row["miss"] == "yes"]
            axes.plot([row[column] * factor for row in hits], [row["thd_dbc"] for row in hits], "o",
                      color=colour, label=f"transistors, {corner}")
            if misses:
                missed = True
                axes.plot([row[column] * factor for row in misses], [row["thd_dbc"] for row in misses],
                          "X", color=colour, markersize=9, markeredgecolor="tab:orange",
                          label=f"miss > {MISS_DB:g} dB, {corner}")
        axes.grid(True, which="both", lw=0.3)
    panels[0].set_xlabel(f"output amplitude (Vpp) at {AMPLITUDE_FREQUENCY / 1e3:g} kHz")
    panels[1].set_xlabel(f"frequency (kHz) at {FREQUENCY_AMPLITUDE:g} Vpp")
    panels[0].set_ylabel("THD (dBc)")
    legend = {}
    for axes in panels:
        for handle, name in zip(*axes.get_legend_handles_labels()):
            legend.setdefault(name, handle)
    panels[1].legend(legend.values(), legend.keys(), fontsize=6, loc="best")
    title = "THD of the driver, error model against transistors"
    if missed:
        title += f" (X: spot check misses the model by more than {MISS_DB:g} dB)"
    figure.suptitle(f"{title}\n{label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def model_folders(spec, bench):
    folders = {}
    for corner in CORNERS:
        folder = spec / bench / corner
        missing = [name for name in MODEL_FILES if not (folder / name).is_file()]
        if missing:
            raise MeasureError(f"{folder}: no {', '.join(missing)} from the {bench} bench")
        folders[corner] = folder
    return folders


def arguments(argv):
    parser = argparse.ArgumentParser(
        description="Sweep the error model's THD over amplitude and frequency at tt and ff_hot, "
                    "check it against transistor-level runs, and write thd_sweeps.csv and "
                    "thd_sweeps.png.",
        epilog="SPEC holds the model bench's run folders as BENCH/CORNER, each with parameters.json, "
               "header.spice and cells.spice (build/signoff/driver/spec after 'signoff run'). "
               "Spot checks run one at a time with ngspice in their own folders under WORK.")
    parser.add_argument("spec", type=Path, help="spec folder of the run")
    parser.add_argument("label", help='run named in the outputs, e.g. "signoff run on commit abc1234"')
    parser.add_argument("output", type=Path, help="folder for thd_sweeps.csv and thd_sweeps.png")
    parser.add_argument("--bench", default="model", help="name of the model bench (default: model)")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "sweeps",
                        help="folder for the spot checks' runs (default: build/sweeps)")
    return parser.parse_args(argv)


def main(argv):
    options = arguments(argv)
    try:
        model = importlib.import_module("lipzero.model")
    except ImportError as error:
        print(f"thd_sweeps: the error model cannot be imported ({error})", file=sys.stderr)
        return 1

    failures = (MeasureError, getattr(model, "ModelError", MeasureError))
    try:
        folders = model_folders(options.spec, options.bench)
        model_points, spot_points = sweep_points()
        rows = []
        for corner, folder in folders.items():
            parameters = model.load_parameters(folder / "parameters.json")
            cache = {}

            def model_thd(amplitude, frequency):
                if (amplitude, frequency) not in cache:
                    cache[amplitude, frequency] = float(model.thd_dbc(
                        parameters, amplitude_vpp=amplitude, frequency_hz=frequency))
                return cache[amplitude, frequency]

            rows += [model_row(sweep, corner, amplitude, frequency, model_thd(amplitude, frequency))
                     for sweep, amplitude, frequency in model_points]

            # 1 Vpp at 10 kHz is on both sweeps and runs once
            simulated = {}
            for sweep, amplitude, frequency in spot_points:
                if (amplitude, frequency) not in simulated:
                    transistor_thd, cpu = run_spot_check(folder, options.work, corner, amplitude, frequency)
                    simulated[amplitude, frequency] = transistor_thd
                    print(f"spot check {corner} {amplitude:g} Vpp {frequency / 1e3:g} kHz: "
                          f"{transistor_thd:.2f} dBc, {cpu:.1f} s CPU", flush=True)
                rows.append(spot_row(sweep, corner, amplitude, frequency, simulated[amplitude, frequency],
                                     model_thd(amplitude, frequency)))
    except failures as error:
        print(f"thd_sweeps: {error}", file=sys.stderr)
        return 1

    options.output.mkdir(parents=True, exist_ok=True)
    write_csv(options.output / "thd_sweeps.csv", rows, options.label)
    plot(options.output / "thd_sweeps.png", rows, options.label)
    misses = [row for row in rows if row["miss"] == "yes"]
    for row in misses:
        print(f"miss: {row['sweep']} sweep, {row['corner']} {row['amplitude_vpp']:g} Vpp {row['frequency_hz'] / 1e3:g} kHz, "
              f"transistors {row['thd_dbc']:.2f} dBc, model {row['model_thd_dbc']:.2f} dBc")
    print(f"wrote {options.output / 'thd_sweeps.csv'} and {options.output / 'thd_sweeps.png'}, "
          f"{len(misses)} spot checks miss the model by more than {MISS_DB:g} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
