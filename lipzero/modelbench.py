"""Model bench: block runs and fits at one corner, then the error model against the transistors."""
import json
import os
import re
import resource
import subprocess
import sys
import time
import warnings
from pathlib import Path

import numpy as np

from . import blockfit, model, post
from .spicedata import MeasureError, read_table

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
LEVELS = ("spice/core.spice", "spice/ota.spice", "spice/driver.spice")
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n"
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
                        r"singular matrix|no such vector|measure .* failed", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*) = ([-+0-9.eE]+)\s*$")

# bench conditions, as in every driver bench
BENCH = {"rs": 100.0, "cload": 10e-12, "vin_q": 0.35, "vref": 0.5}
UNITS_RF = 2

SWING = (0.3, 1.3)
WIDE_SWING = (0.2, 1.4)
WINDOW_MARGIN = 0.03
LOOP_LEVEL = "0v8"
LOOP_LEVELS = ["0v3", "0v8", "1v3"]
NETWORK_FREQUENCY = 1e6


def level_subcircuits():
    """The ota and driver levels with their includes dropped, so the extracted core stays."""
    lines = []
    for name in LEVELS[1:]:
        lines += [line for line in (ROOT / name).read_text().splitlines()
                  if not line.lower().startswith(".include")]
    return lines


class Simulator:
    """ngspice in batch, one deck at a time, in the run folder."""

    def __init__(self, folder, header, netlist, journal):
        self.folder = Path(folder)
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.journal = journal
        (self.folder / ".spiceinit").write_text(SPICEINIT)

    def deck(self, template, name, extra_control=()):
        """Copy a deck with its include of a driver level swapped for the corner's cells."""
        out, cells = [], False
        for line in Path(template).read_text().splitlines():
            fields = line.split()
            if fields and fields[0].lower() == ".include":
                target = fields[1].strip("'\"")
                if target in LEVELS:
                    if not cells:
                        out += [f".include {self.header}", f".include {self.netlist}"]
                        out += level_subcircuits()
                        cells = True
                    continue
                out.append(f".include {(ROOT / target).resolve()}")
            elif extra_control and line.strip().lower() == ".endc":
                out += list(extra_control) + [line]
            else:
                out.append(line)
        if not cells:
            raise MeasureError(f"{template}: the deck includes no level of the driver")
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(out) + "\n")
        return path

    def run(self, template, name, extra_control=()):
        """Run one deck and return the figures that it echoed."""
        deck = self.deck(template, name, extra_control)
        log = self.folder / f"{name}.log"
        start = time.monotonic()
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                    stdout=handle, stderr=subprocess.STDOUT)
        self.journal(f"{name}: ngspice took {time.monotonic() - start:.1f} s")
        text = log.read_text(errors="replace")
        if result.returncode != 0:
            raise MeasureError(f"{name}: ngspice exited with {result.returncode} (see {log})")
        bad = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
        if bad:
            raise MeasureError(f"{name}: {bad[0]} (see {log})")
        figures = {}
        for line in text.splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
        return figures


def echoed(figures, name, bench):
    if name not in figures:
        raise MeasureError(f"{bench}: the deck printed no {name}")
    return figures[name]


def row_at(table, frequency):
    found = np.nonzero(np.isclose(table["frequency"], frequency, rtol=1e-9))[0]
    if found.size != 1:
        raise MeasureError(f"the AC table holds no row at {frequency:.4g} Hz")
    return {name: values[found[0]] for name, values in table.items()}


def port_currents(path):
    """Currents into the resistor network at each port, from its holding sources."""
    table = row_at(read_table(path, ["i(vvin)", "i(vvinn)", "i(vvout)"], complex_values=True),
                   NETWORK_FREQUENCY)
    return {"inn": -table["i(vvinn)"], "vout": -table["i(vvout)"]}


def swept_resistance(path, source):
    table = read_table(path, [f"i({source})"])
    return blockfit.slope_resistance(table["v-sweep"], -table[f"i({source})"])


def block_runs(simulator, folder, journal):
    """Every block run at this corner: the parameters and the transistor figures."""
    opamp, network, measured, transistors = {}, dict(BENCH), {}, {}

    # Miller stage at 0.8 V
    levels_printed = simulator.run(BENCHES / "loop.sp", "loop")
    loop = post.loop_level(folder, LOOP_LEVEL)
    nets = loop["nets"]
    stage = blockfit.miller_stage(loop["frequency"], nets["out"], nets["v1"], nets["sig"],
                                  loop["load"], loop["cc"], loop["crossover"])
    opamp.update({name: stage[name] for name in ("tau1", "gm6", "c1", "c2", "rz", "cc", "g2")})
    tracking = loop["tracking"]
    measured.update(loop_vout_v=echoed(levels_printed, f"vout_{LOOP_LEVEL}_v", "loop"),
                    loop_crossover_hz=loop["crossover"], go1_ac=stage["go1"], gm1_ac=stage["gm1"],
                    p2_hz=tracking["pole"] / (2 * np.pi), zero_hz=tracking["zero"] / (2 * np.pi))
    transistors["pm_deg"] = loop["pm_deg"]

    # gm6 and Mz at every output level of the loop bench
    levels, gm6, rz = [], [], []
    for level in LOOP_LEVELS:
        run = post.loop_level(folder, level)
        elements = blockfit.miller_stage(run["frequency"], run["nets"]["out"], run["nets"]["v1"],
                                         run["nets"]["sig"], run["load"], run["cc"], run["crossover"])
        levels.append(echoed(levels_printed, f"vout_{level}_v", "loop"))
        gm6.append(elements["gm6"])
        rz.append(elements["rz"])
    opamp["gm6_slope"], opamp["gm6_curve"] = blockfit.level_dependence(levels, gm6, levels[1])
    opamp["rz_slope"], opamp["rz_curve"] = blockfit.level_dependence(levels, rz, levels[1])
    measured.update({f"gm6_{level}": value for level, value in zip(LOOP_LEVELS, gm6)})
    measured.update({f"rz_{level}": value for level, value in zip(LOOP_LEVELS, rz)})

    # open loop
    figures = simulator.run(BENCHES / "openloop.sp", "openloop", [
        "set wr_singlescale", "set wr_vecnames", "wrdata openloop.txt v(vout) v(amp_inn)"])
    table = read_table(folder / "openloop.txt", ["v(vout)", "v(amp_inn)"], complex_values=True)
    a0, pole = blockfit.open_loop(table["frequency"], table["v(vout)"] / table["v(amp_inn)"])
    measured.update(a0=a0, pole_hz=pole)
    transistors["gain_db"] = echoed(figures, "gain_db", "openloop")
    transistors["ugb_mhz"] = echoed(figures, "ugb_mhz", "openloop")

    # the vbp line, which the output's steps kick through M7
    simulator.run(BENCHES / "model" / "biasline.sp", "biasline")
    held = read_table(folder / "biasline_held.txt", ["v(xota.vbp)", "i(vhold)"], complex_values=True)
    closed = read_table(folder / "biasline_loop.txt", ["v(xota.vbp)", "v(vout)"], complex_values=True)
    if not np.array_equal(held["frequency"], closed["frequency"]):
        raise MeasureError("biasline: the two runs were swept differently")
    opamp.update(blockfit.bias_line(held["frequency"], held["v(xota.vbp)"], held["i(vhold)"],
                                    closed["v(xota.vbp)"], closed["v(vout)"]))

    # slewing
    simulator.run(BENCHES / "model" / "slew.sp", "slew")
    table = read_table(folder / "slew.txt", ["v(vout)", "v(sig)"])
    rise, fall = blockfit.slew_rates(table["time"], table["v(vout)"], table["v(sig)"], *SWING)
    measured.update(slew_rise_v_per_s=rise, slew_fall_v_per_s=fall)

    # DC transfer of the op-amp inside the loop
    simulator.run(BENCHES / "model" / "transfer.sp", "transfer")
    table = read_table(folder / "transfer.txt", ["v(vout)", "v(inn)", "v(vref)"])
    vout, vid = table["v(vout)"], table["v(inn)"] - table["v(vref)"]
    sweep = table["v-sweep"]
    if not sweep[0] <= BENCH["vin_q"] <= sweep[-1]:
        raise MeasureError("transfer: the sweep misses the input centre")
    opamp["vout_q"] = float(np.interp(BENCH["vin_q"], sweep, vout))
    fits = []
    for name, (low, high) in (("swing", SWING), ("wide", WIDE_SWING)):
        fit = blockfit.polynomial_fit(vout, vid, (low - WINDOW_MARGIN, high + WINDOW_MARGIN))
        journal(f"transfer {fit['window']}: rms residual by order (nV) " +
                " ".join(f"{value * 1e9:.3g}" for value in fit["residuals_v"]))
        measured[f"fit_{name}_scatter_v"] = fit["scatter_v"]
        fits.append({key: fit[key] for key in
                     ("window", "center", "half_span", "coefficients", "order", "residual_v")})

    # gain resistors alone
    simulator.run(BENCHES / "model" / "network.sp", "network")
    network["rin"] = swept_resistance(folder / "network_rin.txt", "vvin")
    network["rf"] = swept_resistance(folder / "network_rf.txt", "vvout")
    capacitances = blockfit.network_capacitances(
        NETWORK_FREQUENCY, port_currents(folder / "network_out.txt"),
        port_currents(folder / "network_inn.txt"))
    network.update(cf=capacitances["cf"], c_out=capacitances["c_out"], res_vc1=0.0, res_vc2=0.0,
                   units_rf=UNITS_RF)

    # inverting input of the pair
    simulator.run(BENCHES / "model" / "inputcap.sp", "inputcap")
    table = row_at(read_table(folder / "inputcap.txt", ["i(vdrive)", "v(amp_inn)", "i(lbreak)"],
                              complex_values=True), NETWORK_FREQUENCY)
    into_input = -table["i(vdrive)"] + table["i(lbreak)"]
    pair = blockfit.input_capacitance(NETWORK_FREQUENCY, into_input, table["v(amp_inn)"])
    network["c_inn"] = pair + capacitances["c_inn"]
    measured.update(c_inn_pair=pair, c_inn_network=capacitances["c_inn"])

    # noise
    figures = simulator.run(BENCHES / "noise.sp", "noise")
    table = read_table(folder / "noise_density.txt", ["inoise_spectrum"])
    white, flicker, misfit = blockfit.noise_fit(table["frequency"], table["inoise_spectrum"])
    measured["noise_fit_rms_db"] = misfit
    transistors["noise_uvrms"] = echoed(figures, "in_uvrms", "noise")

    # transistor references
    simulator.run(BENCHES / "thd.sp", "thd")
    transistors["thd_dbc"] = post.thd_figure(folder)
    simulator.run(BENCHES / "settle.sp", "settle")
    rise_time, fall_time = post.settle_times(folder)
    transistors.update(rise_ns=rise_time * 1e9, fall_ns=fall_time * 1e9)

    params = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "opamp": opamp, "output_stage": fits,
              "network": network, "noise": {"white": white, "flicker": flicker}, "measured": measured}
    return params, transistors


def fit_model(params):
    """The first stage and the slew limits, fitted through the model itself."""
    measured = params["measured"]
    params = model.fit_first_stage(params, measured["a0"], measured["pole_hz"])
    params = model.fit_slew_limits(params, measured["slew_rise_v_per_s"],
                                   measured["slew_fall_v_per_s"], *SWING)
    order = ["gm1", "go1", "tau1", "c1", "gm6", "g2", "c2", "cc", "rz", "i5", "i7", "vout_q",
             "gbp", "cbp", "cbo", "gm7", "gm6_slope", "gm6_curve", "rz_slope", "rz_curve"]
    params["opamp"] = {name: params["opamp"][name] for name in order}
    model.validate(params)
    return params


def compare(params, transistors):
    """Model and transistor figures side by side, with the error of each as a magnitude."""
    measured = params["measured"]
    fit = params["output_stage"][0]
    margin, _ = model.phase_margin(params)
    settling = model.settling(params)
    noise = model.input_noise_uvrms(params, 10, 1e6)
    thd = model.thd_dbc(params, 1.0, 10e3)
    gain = model.dc_gain_db(params)
    ugb = model.ugb_hz(params) / 1e6
    return {
        "model_thd_dbc": thd,
        "tran_thd_dbc": transistors["thd_dbc"],
        "thd_error_db": abs(thd - transistors["thd_dbc"]),
        "model_gain_db": gain,
        "tran_gain_db": transistors["gain_db"],
        "gain_error_db": abs(gain - transistors["gain_db"]),
        "model_ugb_mhz": ugb,
        "tran_ugb_mhz": transistors["ugb_mhz"],
        "ugb_error_pct": relative_error(ugb, transistors["ugb_mhz"]),
        "model_pm_deg": margin,
        "tran_pm_deg": transistors["pm_deg"],
        "pm_error_deg": abs(margin - transistors["pm_deg"]),
        "model_rise_ns": settling["rise_ns"],
        "model_fall_ns": settling["fall_ns"],
        "tran_rise_ns": transistors["rise_ns"],
        "tran_fall_ns": transistors["fall_ns"],
        "settle_error_pct": max(relative_error(settling["rise_ns"], transistors["rise_ns"]),
                                relative_error(settling["fall_ns"], transistors["fall_ns"])),
        "model_noise_uvrms": noise,
        "tran_noise_uvrms": transistors["noise_uvrms"],
        "noise_error_pct": relative_error(noise, transistors["noise_uvrms"]),
        "fit_residual_nv": fit["residual_v"] * 1e9,
        "fit_order": fit["order"],
        "model_p2_mhz": measured["p2_hz"] / 1e6,
        "model_zero_mhz": measured["zero_hz"] / 1e6,
        "slew_rise_v_us": measured["slew_rise_v_per_s"] / 1e6,
        "slew_fall_v_us": measured["slew_fall_v_per_s"] / 1e6,
    }


def relative_error(value, reference):
    return abs(value - reference) / abs(reference) * 100


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    try:
        folder, header, netlist = (Path(os.environ[name]) for name in
                                   ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        print(f"model bench: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    log = open(folder / "modelbench.log", "w")

    def journal(text):
        log.write(f"{cpu_seconds():7.1f} s cpu  {text}\n")
        log.flush()

    # A warning quotes its source line, which can read as a figure on stderr.
    def note_warning(message, category, filename, lineno, file=None, line=None):
        journal(f"{category.__name__} at {Path(filename).name}:{lineno}: {message}")

    warnings.showwarning = note_warning

    try:
        simulator = Simulator(folder, header, netlist, journal)
        params, transistors = block_runs(simulator, folder, journal)
        (folder / "transistors.json").write_text(json.dumps(transistors, indent=2) + "\n")
        model.save_parameters(params, folder / "blocks.json")
        params = fit_model(params)
        model.save_parameters(params, folder / "parameters.json")
        journal("parameters written")
        figures = compare(params, transistors)
        journal("model run")
    except (MeasureError, model.ModelError) as error:
        journal(f"failed: {error}")
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    finally:
        log.close()

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
