"""Model bench: block runs and fits at one corner and gain code, then the error model against the transistors."""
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
from .codes import code_settings
from .spicedata import MeasureError, read_table

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
LEVELS = ("spice/core.spice", "spice/ota.spice", "spice/driver.spice")
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n"
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
                        r"singular matrix|no such vector|measure .* failed", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*) = ([-+0-9.eE]+)\s*$")

# bench conditions, as in every driver bench
BENCH = {"rs": 100.0, "r_vref": 1000.0, "cload": 10e-12}
# units of each segment of the string, from vin
STRING_UNITS = [5, 4, 6, 7.5, 22.5]
# the reference, held at every code
VREF = 0.5
# the comparisons with the whole driver's benches, whose decks are at code 01
FULL_CODE = 1
# the model's own figures alone hold the THD against the transistors at the code with the least loop gain
AGREEMENT_CODE = 3
INCLUDE_LINE = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)", re.IGNORECASE)

SWING = (0.3, 1.3)
WIDE_SWING = (0.2, 1.4)
WINDOW_MARGIN = 0.03
LOOP_LEVEL = "0v8"
NETWORK_FREQUENCY = 1e6
# the network run's ports and the sources that hold them
NETWORK_SOURCES = {"vin": "vvin", "inn": "vvinn", "vout": "vvout"}
COUPLING_FREQUENCY = 100e3
THD_100K_PERIOD = 10e-6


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

    def deck(self, template, name, extra_control=(), parameters=None):
        """Copy a deck with its include of a driver level swapped for the corner's cells.

        parameters become .param lines under the title.
        """
        out, cells = [], False
        lines = Path(template).read_text().splitlines()
        out.append(lines[0])
        out += [f".param {key}={value:.12g}" for key, value in (parameters or {}).items()]
        for line in lines[1:]:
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

    def run(self, template, name, extra_control=(), parameters=None):
        """Run one deck and return the figures that it echoed."""
        deck = self.deck(template, name, extra_control, parameters)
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


def header_settings(header):
    """The gain code's settings in the file that signoff's header includes.

    A header that includes no settings, or two, is refused: the decks take the
    code from it, so a bench without one would not run at a known code.
    """
    found = []
    for line in Path(header).read_text().splitlines():
        match = INCLUDE_LINE.match(line)
        if match:
            path = Path(match.group(1))
            if path.is_file() and re.search(r"^\.param\s.*\bcode\s*=", path.read_text(), re.MULTILINE):
                found.append(path)
    if len(found) != 1:
        raise MeasureError(f"{header}: the header names {len(found)} gain-code files, not one "
                           "(the configuration's spice.include)")
    settings = code_settings(found[0])
    code = int(settings["code"])
    if settings["code"] != code or not 0 <= code <= 3:
        raise MeasureError(f"{found[0]}: code {settings['code']} is not a gain code")
    gain = 2 ** code
    expected = {"gain": gain, "g1_on": code >> 1, "g0_on": code & 1, "vref_code": VREF,
                "vin_centre": VREF - (settings["vout_centre"] - VREF) / gain}
    for name, value in expected.items():
        if abs(settings[name] - value) > 1e-9:
            raise MeasureError(f"{found[0]}: {name} is {settings[name]:g}, not {value:g} for code {code:02b}")
    return settings


def network_run(path, complex_values=False):
    """A network table as records of every port's and tap's voltage and the currents into the ports."""
    names = ([f"v({port})" for port in NETWORK_SOURCES] + [f"i({source})" for source in NETWORK_SOURCES.values()]
             + [f"v(xnet.{tap})" for tap in model.TAPS])
    table = read_table(path, names, complex_values=complex_values)
    if complex_values:
        table = row_at(table, NETWORK_FREQUENCY)
    record = {port: table[f"v({port})"] for port in NETWORK_SOURCES}
    record.update({f"i_{port}": -table[f"i({source})"] for port, source in NETWORK_SOURCES.items()})
    record.update({tap: table[f"v(xnet.{tap})"] for tap in model.TAPS})
    return record


def miller_elements(folder, level, cc, cgd, cdg):
    """The loop bench's Miller-stage elements at one output level, with the capacitances in place."""
    run = post.loop_level(folder, level)
    nets = run["nets"]
    return blockfit.miller_stage(run["frequency"], nets["out"], nets["v1"], nets["sig"], run["load"],
                                 cc, run["crossover"], cgd, cdg), run


def block_runs(simulator, folder, journal, settings, full):
    """Every block run at this corner and code: the parameters and the transistor figures.

    Without `full` only what the model's own figures need is run.
    """
    opamp, first, network, noise, measured, transistors = {}, {}, dict(BENCH), {}, {}, {}
    code = int(settings["code"])
    tap = model.selected_tap({"code": code})
    network.update(code=code, gain=settings["gain"], vref=settings["vref_code"], units=STRING_UNITS,
                   vin_q=settings["vin_centre"], vout_q=settings["vout_centre"],
                   **{name: settings[name] for name in ("vout_low", "vout_high", "vout_step")})

    # the gain network alone: the string's segments, the code's switch and the capacitors
    simulator.run(BENCHES / "model" / "network.sp", "network")
    swept = [network_run(folder / f"network_dc_{port}.txt") for port in NETWORK_SOURCES]
    segments, ron = blockfit.string_resistances(swept, tap)
    driven = [network_run(folder / f"network_ac_{port}.txt", complex_values=True) for port in NETWORK_SOURCES]
    capacitances = blockfit.gain_network(NETWORK_FREQUENCY, driven, segments, ron, tap, STRING_UNITS)
    network.update(segments=segments, ron=ron, lead=[capacitances[f"lead_{name}"] for name in model.TAPS],
                   c_tap=[capacitances[f"c_{name}"] for name in model.TAPS], c_inn=capacitances["c_inn"],
                   c_out=capacitances["c_out"], c_unit=capacitances["c_unit"], res_vc1=0.0, res_vc2=0.0)
    measured.update(network_misfit=capacitances["misfit"], c_vin=capacitances["c_vin"])
    journal(f"network: segments (kOhm) {' '.join(f'{value / 1e3:.4g}' for value in segments)}, string "
            f"{capacitances['c_unit'] * 1e15:.4g} fF a unit, switch "
            f"{ron:.4g} Ohm, leads (fF) {' '.join(f'{value * 1e15:.4g}' for value in network['lead'])}, "
            f"taps (fF) {' '.join(f'{value * 1e15:.4g}' for value in network['c_tap'])}, inn "
            f"{network['c_inn'] * 1e15:.4g} fF, vout {network['c_out'] * 1e15:.4g} fF, misfit "
            f"{capacitances['misfit']:.2g}")

    # operating point of the driver's loop, and the pair's input capacitance
    operating = simulator.run(BENCHES / "model" / "inputcap.sp", "inputcap")
    reference = {name: echoed(operating, name, "inputcap") for name in ("v1_ref", "inn_ref", "vout_ref")}
    opamp.update(v1_ref=reference["v1_ref"], inn_ref=reference["inn_ref"])
    table = row_at(read_table(folder / "inputcap.txt", ["i(vdrive)", "v(amp_inn)", "i(lbreak)"],
                              complex_values=True), NETWORK_FREQUENCY)
    into_input = -table["i(vdrive)"] + table["i(lbreak)"]
    network["c_inn_pair"] = blockfit.input_capacitance(NETWORK_FREQUENCY, into_input, table["v(amp_inn)"])

    # Miller capacitor and M6's gate to drain, in place
    miller = simulator.run(BENCHES / "model" / "miller.sp", "miller", parameters=reference)
    runs = {}
    for node in ("vc", "v1", "vout"):
        table = read_table(folder / f"miller_{node}.txt", ["i(vv1)", "i(vvc)", "i(vvout)"], complex_values=True)
        runs[node] = {name[1:]: table[f"i({name})"] for name in ("vv1", "vvc", "vvout")}
    frequency = table["frequency"]
    coupling = blockfit.miller_capacitances(frequency, runs["vc"], runs["v1"], runs["vout"])
    opamp.update(cc=coupling["cc"], cdg=coupling["cdg"])
    levels, currents = [], []
    for number in range(int(echoed(miller, "levels", "miller"))):
        table = read_table(folder / f"miller_level_{number}.txt", ["i(vv1)"], complex_values=True)
        levels.append(echoed(miller, f"level_{number}_v", "miller"))
        currents.append(row_at(table, COUPLING_FREQUENCY)["i(vv1)"])
    gate_drain = blockfit.gate_drain(levels, currents, COUPLING_FREQUENCY)
    journal(f"gate-drain coupling: {len(gate_drain['coefficients']) - 1}th order, residual "
            f"{gate_drain['residual_f'] * 1e18:.3g} aF")
    runs = []
    for number in range(int(echoed(miller, "mz_runs", "miller"))):
        table = read_table(folder / f"miller_mz_{number}.txt", ["i(vvc)"])
        v1 = np.full(table["v-sweep"].size, echoed(miller, f"mz_{number}_v", "miller"))
        runs.append((v1, table["v-sweep"], table["i(vvc)"]))
    nulling = blockfit.nulling(runs)
    journal(f"nulling resistor: order {nulling['order']}, residual {nulling['residual_a'] * 1e9:.3g} nA")
    measured.update(cgd_at_ref=coupling["cgd"], rz_dc=nulling["rz"], nulling_residual_a=nulling["residual_a"])

    # Miller stage at 0.8 V from the loop bench's runs at the code
    levels = simulator.run(BENCHES / "model" / "loop.sp", "loop")
    stage, loop = miller_elements(folder, LOOP_LEVEL, opamp["cc"], coupling["cgd"], opamp["cdg"])
    opamp.update({name: stage[name] for name in ("gm1", "go1", "tau1", "c1", "c2")})
    tracking = loop["tracking"]
    measured.update(loop_vout_v=echoed(levels, f"vout_{LOOP_LEVEL}_v", "loop"), loop_crossover_hz=loop["crossover"],
                    cc_copy=loop["cc"], gm6_ac=stage["gm6"], g2_ac=stage["g2"], rz_ac=stage["rz"],
                    p2_hz=tracking["pole"] / (2 * np.pi), zero_hz=tracking["zero"] / (2 * np.pi))
    transistors["pm_deg"] = loop["pm_deg"]

    # the vbp line, which the output's steps kick through M7
    simulator.run(BENCHES / "model" / "biasline.sp", "biasline")
    held = read_table(folder / "biasline_held.txt", ["v(vbp)", "i(vhold)"], complex_values=True)
    closed = read_table(folder / "biasline_loop.txt", ["v(vbp)", "v(vout)"], complex_values=True)
    if not np.array_equal(held["frequency"], closed["frequency"]):
        raise MeasureError("biasline: the two runs were swept differently")
    opamp.update(blockfit.bias_line(held["frequency"], held["v(vbp)"], held["i(vhold)"],
                                    closed["v(vbp)"], closed["v(vout)"]))

    # DC laws of the pair and of the second stage, v1 held
    figures = simulator.run(BENCHES / "model" / "stages.sp", "stages", parameters=reference)
    near = read_table(folder / "stages_pair_near.txt", ["i(vu)"])
    wide = read_table(folder / "stages_pair_wide.txt", ["i(vu)"])
    pair = blockfit.first_stage(near["v-sweep"], near["i(vu)"], wide["v-sweep"], wide["i(vu)"])
    journal(f"first stage: near residual {pair['near_residual_a'] * 1e12:.3g} pA, wide residual by "
            "higher terms (nA) " + " ".join(f"{value * 1e9:.3g}" for value in pair["wide_residuals_a"]))
    against_v1 = read_table(folder / "stages_pair_v1.txt", ["i(vu)"])
    conductance = blockfit.pair_conductance(against_v1["v-sweep"], against_v1["i(vu)"])
    first.update(i5=pair["i5"], offset=pair["offset"], shape=pair["shape"],
                 input_range=[float(wide["v-sweep"][0]), float(wide["v-sweep"][-1])],
                 v1_terms=conductance["v1_terms"], v1_range=conductance["v1_range"])
    measured.update(gm1_dc=pair["gm1"], go1_dc=conductance["go1"], pair_near_residual_a=pair["near_residual_a"],
                    pair_wide_residual_a=pair["wide_residual_a"], pair_v1_residual_a=conductance["v1_residual_a"])

    runs = []
    for number in range(int(echoed(figures, "output_runs", "stages"))):
        table = read_table(folder / f"stages_out_{number}.txt", ["v(vout)", "i(vprobe)"])
        # the stage takes from vout what the probe sends into the load
        runs.append((table["v-sweep"], table["v(vout)"], -table["i(vprobe)"]))
    pulled = read_table(folder / "stages_pull_up.txt", ["v(vout)", "i(vprobe)"])
    laws = []
    for name, (low, high) in (("swing", SWING), ("wide", WIDE_SWING)):
        window = (low - WINDOW_MARGIN, high + WINDOW_MARGIN)
        try:
            law = blockfit.output_stage(runs, window)
            law["pull_up"], pull_residual = blockfit.pull_up(pulled["v(vout)"], pulled["i(vprobe)"], window)
        except MeasureError as error:
            # the wide law serves only the THD sweeps beyond 1 Vpp
            if name == "swing":
                raise
            journal(f"output stage {list(window)}: no wide law ({error})")
            continue
        by_order = {}
        for (a, b), value in law["residuals_a"].items():
            by_order.setdefault(a, []).append(f"{value * 1e9:.3g}")
        journal(f"output stage {law['window']}: order {law['order']}, residual {law['residual_a'] * 1e9:.3g} nA; "
                "rms residual (nA) by order in v1, then vout: " +
                "; ".join(f"{a}: {' '.join(values)}" for a, values in sorted(by_order.items())))
        measured.update({f"law_{name}_residual_a": law["residual_a"], f"law_{name}_scatter_a": law["scatter_a"],
                         f"pull_up_{name}_residual_a": pull_residual})
        laws.append({key: law[key] for key in ("window", "center", "half_span", "line", "delta_range",
                                               "delta_scale", "coefficients", "order", "residual_a", "pull_up")})

    # the op-amp's own noise, and 4kT from a plain resistor
    figures = simulator.run(BENCHES / "model" / "opamp_noise.sp", "opamp_noise",
                            parameters={"string_g": 1 / (BENCH["rs"] + sum(segments))})
    # a dead op-amp still has a noise spectrum
    level = echoed(figures, "opamp_vout_v", "opamp_noise")
    if abs(level - settings["vout_centre"]) > 0.05:
        raise MeasureError(f"opamp_noise: vout sits at {level:.3f} V instead of {settings['vout_centre']} V")
    table = read_table(folder / "opamp_noise.txt", ["inoise_spectrum"])
    fitted = blockfit.noise_fit(table["frequency"], table["inoise_spectrum"])
    table = read_table(folder / "resistor_noise.txt", ["onoise_spectrum"])
    noise.update(white=fitted["white"], flicker=fitted["flicker"], slope=fitted["slope"],
                 kt=blockfit.thermal_energy(table["onoise_spectrum"], 1e3))
    measured["noise_fit_rms_db"] = fitted["misfit_db"]

    params = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "units": model.UNITS, "opamp": opamp,
              "first_stage": first, "gate_drain": {key: gate_drain[key] for key in
                                                   ("window", "center", "half_span", "coefficients")},
              "nulling": {key: nulling[key] for key in ("s_span", "d_span", "coefficients")},
              "output_stage": laws, "network": network, "noise": noise, "measured": measured}
    model.validate(params)
    if not full:
        return params, transistors

    # the transistors' own figures
    figures = simulator.run(BENCHES / "openloop.sp", "openloop")
    transistors["gain_db"] = echoed(figures, "gain_db", "openloop")
    transistors["ugb_mhz"] = echoed(figures, "ugb_mhz", "openloop")
    figures = simulator.run(BENCHES / "noise.sp", "noise")
    transistors["noise_uvrms"] = echoed(figures, "in_uvrms", "noise")
    simulator.run(BENCHES / "model" / "slew.sp", "slew")
    table = read_table(folder / "slew.txt", ["v(vout)", "v(sig)"])
    transistors["slew_rise_v_per_s"], transistors["slew_fall_v_per_s"] = blockfit.slew_rates(
        table["time"], table["v(vout)"], table["v(sig)"], *SWING)
    simulator.run(BENCHES / "thd.sp", "thd")
    transistors["thd_dbc"] = post.thd_figure(folder)
    simulator.run(BENCHES / "model" / "thd100k.sp", "thd100k")
    transistors["thd_100k_dbc"] = post.thd_figure(folder, "thd100k.txt", THD_100K_PERIOD)
    simulator.run(BENCHES / "settle.sp", "settle")
    rise_time, fall_time = post.settle_times(folder)
    transistors.update(rise_ns=rise_time * 1e9, fall_ns=fall_time * 1e9)
    return params, transistors


def compare(params, transistors):
    """Model and transistor figures side by side, with the error of each as a magnitude."""
    measured = params["measured"]
    law = params["output_stage"][0]
    margin, _ = model.phase_margin(params)
    settling = model.settling(params)
    noise = model.input_noise_uvrms(params, 10, 1e6)
    thd = model.thd_dbc(params, 1.0, 10e3)
    thd_100k = model.thd_dbc(params, 1.0, 100e3)
    gain = model.dc_gain_db(params)
    ugb = model.ugb_hz(params) / 1e6
    rise, fall = model.slew_rates(params, *SWING)
    return {
        "model_thd_dbc": thd,
        "tran_thd_dbc": transistors["thd_dbc"],
        "thd_error_db": abs(thd - transistors["thd_dbc"]),
        "model_thd_100k_dbc": thd_100k,
        "tran_thd_100k_dbc": transistors["thd_100k_dbc"],
        "thd_100k_error_db": abs(thd_100k - transistors["thd_100k_dbc"]),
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
        "model_slew_rise_v_us": rise / 1e6,
        "model_slew_fall_v_us": fall / 1e6,
        "tran_slew_rise_v_us": transistors["slew_rise_v_per_s"] / 1e6,
        "tran_slew_fall_v_us": transistors["slew_fall_v_per_s"] / 1e6,
        "fit_residual_na": law["residual_a"] * 1e9,
        "fit_order_v1": law["order"][0],
        "fit_order_vout": law["order"][1],
        "pair_residual_pa": measured["pair_near_residual_a"] * 1e12,
        "tail_ua": params["first_stage"]["i5"] * 1e6,
        "model_p2_mhz": measured["p2_hz"] / 1e6,
        "model_zero_mhz": measured["zero_hz"] / 1e6,
    }


def own_figures(params, simulator, folder):
    """The model's own figures at the code, and its THD against the transistors' at code 11."""
    n = params["network"]
    source, _ = model.string_resistances(params)
    # The source asks for the code's swing and steps at the pin, so it makes up the drop in its
    # rs (1.2 % at code 11, where a step would otherwise fall short of the settling measure's 2 %).
    scale = source / (source - n["rs"])
    swing = (n["vout_high"] - n["vout_low"]) * scale
    margin, crossing = model.phase_margin(params)
    settled = model.settling(params, scale=scale)
    thd = model.thd_dbc(params, swing, 10e3)
    figures = {"code": n["code"], "model_thd_dbc": thd, "model_rise_ns": settled["rise_ns"],
               "model_fall_ns": settled["fall_ns"], "model_pm_deg": margin, "model_crossover_mhz": crossing / 1e6,
               "network_misfit": params["measured"]["network_misfit"]}
    if n["code"] == AGREEMENT_CODE:
        simulator.run(BENCHES / "model" / "thd.sp", "thd", parameters={"amplitude": swing / (2 * n["gain"])})
        transistors = post.thd_figure(folder)
        figures.update(tran_thd_dbc=transistors, thd_error_db=abs(thd - transistors))
    return figures


def relative_error(value, reference):
    return abs(value - reference) / abs(reference) * 100


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments not in ([], ["own"]):
        print("usage: python3 -m lipzero.modelbench [own]", file=sys.stderr)
        return 2
    full = not arguments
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
        settings = header_settings(header)
        if full and settings["code"] != FULL_CODE:
            raise MeasureError(f"the comparisons run at code {FULL_CODE:02b} only, where their benches are; "
                               f"the header names code {int(settings['code']):02b}")
        journal(f"code {int(settings['code']):02b}, gain -{settings['gain']:g}")
        simulator = Simulator(folder, header, netlist, journal)
        params, transistors = block_runs(simulator, folder, journal, settings, full)
        model.save_parameters(params, folder / "parameters.json")
        journal("parameters written")
        if full:
            (folder / "transistors.json").write_text(json.dumps(transistors, indent=2) + "\n")
            figures = compare(params, transistors)
        else:
            figures = own_figures(params, simulator, folder)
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
