import numpy as np
import pytest

from lipzero import blockfit, modelbench
from lipzero.modelbench import Simulator
from lipzero.spicedata import MeasureError
from smallsignal import solve

FREQUENCY = np.logspace(1, 9, 321)


def nets(run):
    return {"vout": run["vx"], "v1": run["v1"], "vc": run["vc"], "vinn": run["vn"]}


# Miller stage

def miller(values=None, cc=1.94e-12, load_sign=1):
    values = values or {}
    runs = solve(FREQUENCY, **values)
    load = -load_sign * runs["i"]["i(vinj)"]
    return blockfit.miller_stage(FREQUENCY, nets(runs["i"]), nets(runs["n"]), nets(runs["s"]),
                                 load, cc, 3.7e6)


def test_miller_stage_elements_recovered():
    stage = miller()
    assert stage["gm6"] == pytest.approx(2.55e-3, rel=1e-6, abs=0)
    assert stage["rz"] == pytest.approx(3.3e3, rel=1e-6, abs=0)
    assert stage["c1"] == pytest.approx(0.7e-12, rel=1e-6, abs=0)
    assert stage["cc"] == 1.94e-12
    # the load (10 pF, Rf and Rin) is taken off the output node
    assert stage["c2"] == pytest.approx(0.3e-12, rel=1e-6, abs=0)
    assert stage["g2"] == pytest.approx(20e-6, rel=1e-6, abs=0)
    assert stage["go1"] == pytest.approx(3e-6, rel=1e-4, abs=0)
    assert stage["gm1"] == pytest.approx(160e-6, rel=1e-4, abs=0)


def test_first_stage_delay_from_the_mirror_doublet():
    # the fixture's mirror: pole at 30 MHz, zero at 60 MHz; the delay is read as one pole
    omega = 2 * np.pi * 3.7e6
    lag = np.arctan(3.7e6 / 30e6) - np.arctan(3.7e6 / 60e6)
    assert miller()["tau1"] == pytest.approx(np.tan(lag) / omega, rel=1e-3, abs=0)
    slower = miller({"mirror_pole": 15e6})
    assert slower["tau1"] > 1.8 * miller()["tau1"]


def test_miller_stage_follows_its_elements():
    stage = miller({"g2": 40e-6, "c2": 0.6e-12, "g1": 1.5e-6})
    assert stage["g2"] == pytest.approx(40e-6, rel=1e-6, abs=0)
    assert stage["c2"] == pytest.approx(0.6e-12, rel=1e-6, abs=0)
    assert stage["go1"] == pytest.approx(1.5e-6, rel=1e-4, abs=0)


def test_load_of_the_wrong_sign_is_refused_or_seen():
    try:
        stage = miller(load_sign=-1)
    except MeasureError:
        return
    assert stage["c2"] != pytest.approx(0.3e-12, rel=0.1, abs=0)


@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_garbled_loop_run_fails():
    runs = solve(FREQUENCY)
    broken = nets(runs["n"])
    broken["v1"] = broken["v1"].copy()
    broken["v1"][:40] = np.nan
    with pytest.raises(MeasureError):
        blockfit.miller_stage(FREQUENCY, nets(runs["i"]), broken, nets(runs["s"]),
                              -runs["i"]["i(vinj)"], 1.94e-12, 3.7e6)


def test_low_frequency_value_must_be_flat():
    frequency = np.logspace(1, 4, 31)
    assert blockfit.low_frequency_value(frequency, np.full(31, 2e-6)) == pytest.approx(2e-6, rel=1e-12, abs=0)
    with pytest.raises(MeasureError, match="not flat"):
        blockfit.low_frequency_value(frequency, 2e-6 * (1 + frequency / 1e3))


# Open loop

def two_pole(frequency, a0=7760.0, p1=1481.0, p2=20e6):
    s = 1j * frequency
    return -a0 / ((1 + s / p1) * (1 + s / p2))


def test_open_loop_gain_and_pole():
    frequency = np.logspace(0, 9, 361)
    a0, pole = blockfit.open_loop(frequency, two_pole(frequency))
    assert a0 == pytest.approx(7760, rel=1e-5, abs=0)
    assert pole == pytest.approx(1481, rel=2e-3, abs=0)


def test_open_loop_sweep_starting_past_the_pole_fails():
    frequency = np.logspace(3.5, 9, 221)
    with pytest.raises(MeasureError, match="not flat"):
        blockfit.open_loop(frequency, two_pole(frequency))


def test_open_loop_that_never_falls_fails():
    frequency = np.logspace(0, 2, 81)
    with pytest.raises(MeasureError, match="never falls"):
        blockfit.open_loop(frequency, two_pole(frequency))


# Slewing

def slew_record(rise=9e6, fall=11e6, high=1.3, low=0.3):
    """0.3 -> 1.3 -> 0.3 V as ramps at the given rates, on a simulator-like time grid."""
    time = np.unique(np.concatenate([np.arange(0, 6e-6, 0.37e-9),
                                     [2e-6 + 1e-15, 2.005e-6, 4e-6 + 1e-15, 4.005e-6]]))
    output = np.full(time.size, low)
    up = (time >= 2.01e-6) & (time < 4e-6)
    output[up] = np.minimum(low + rise * (time[up] - 2.01e-6), high)
    down = time >= 4.01e-6
    output[down] = np.maximum(high - fall * (time[down] - 4.01e-6), low)
    output[(time >= 4e-6) & (time < 4.01e-6)] = high
    stimulus = np.interp(time, [0, 2e-6, 2.005e-6, 4e-6, 4.005e-6, 6e-6], [0.6, 0.6, 0.1, 0.1, 0.6, 0.6])
    return time, output, stimulus


def test_slew_rates_of_each_edge():
    rise, fall = blockfit.slew_rates(*slew_record(rise=9e6, fall=11e6), 0.3, 1.3)
    assert rise == pytest.approx(9e6, rel=0.01, abs=0)
    assert fall == pytest.approx(11e6, rel=0.01, abs=0)


def test_slew_of_a_short_swing_fails():
    with pytest.raises(MeasureError, match="not from"):
        blockfit.slew_rates(*slew_record(high=1.2), 0.3, 1.3)


# DC transfer

WINDOW = (0.27, 1.33)
TRUE = [1.7e-4, -8.3e-5, 1.5e-6, -2.7e-6, 1.1e-6, 0.4e-6]


def transfer(noise=1e-12, seed=3):
    vout = np.linspace(1.46, 0.14, 331)
    x = (vout - 0.8) / 0.53
    vid = np.polynomial.polynomial.polyval(x, TRUE)
    return vout, vid + noise * np.random.default_rng(seed).standard_normal(vout.size)


def test_polynomial_fit_recovers_a_known_transfer():
    fit = blockfit.polynomial_fit(*transfer(), WINDOW)
    assert fit["center"] == pytest.approx(0.8)
    assert fit["half_span"] == pytest.approx(0.53)
    assert fit["order"] == 5
    np.testing.assert_allclose(fit["coefficients"], TRUE, rtol=0, atol=1e-10)
    assert fit["residual_v"] < 3e-9


def test_polynomial_fit_picks_the_lowest_order_that_reaches_the_target():
    vout, vid = transfer()
    fit = blockfit.polynomial_fit(vout, vid, WINDOW, target=1e-7)
    assert fit["order"] < 5
    assert fit["residual_v"] <= 1e-7
    assert fit["residuals_v"][fit["order"] - 2] > 1e-7


def test_polynomial_fit_follows_the_window():
    vout, vid = transfer()
    fit = blockfit.polynomial_fit(vout, vid, (0.17, 1.43))
    x = (np.array([0.3, 0.8, 1.3]) - fit["center"]) / fit["half_span"]
    expected = np.polynomial.polynomial.polyval((np.array([0.3, 0.8, 1.3]) - 0.8) / 0.53, TRUE)
    np.testing.assert_allclose(np.polynomial.polynomial.polyval(x, fit["coefficients"]), expected,
                               rtol=0, atol=3e-9)


def test_polynomial_fit_stops_at_the_scatter():
    # 2.5 nV of scatter passes the 3 nV check, and no order may chase it below twice that
    vout, vid = transfer(noise=2.5e-9)
    fit = blockfit.polynomial_fit(vout, vid, WINDOW)
    assert fit["order"] == 5
    assert fit["residual_v"] == pytest.approx(2.5e-9, rel=0.15, abs=0)


def test_scatter_floor_reads_the_noise():
    vout, vid = transfer(noise=1e-9)
    assert blockfit.scatter_floor(vid) == pytest.approx(1e-9, rel=0.1, abs=0)


def test_polynomial_fit_refuses_a_noisy_sweep():
    with pytest.raises(MeasureError, match="scatters"):
        blockfit.polynomial_fit(*transfer(noise=20e-9), WINDOW)


def test_polynomial_fit_refuses_a_sweep_short_of_the_window():
    vout, vid = transfer()
    keep = vout < 1.3
    with pytest.raises(MeasureError, match="short of the window"):
        blockfit.polynomial_fit(vout[keep], vid[keep], WINDOW)


def test_polynomial_fit_refuses_garbled_data():
    vout, vid = transfer()
    vid[100] = np.nan
    with pytest.raises(MeasureError):
        blockfit.polynomial_fit(vout, vid, WINDOW)


def test_polynomial_fit_refuses_a_jump():
    # a solver that lands on another branch for part of the sweep
    vout, vid = transfer()
    vid = vid + 1e-6 * (vout > 0.9)
    with pytest.raises(MeasureError):
        blockfit.polynomial_fit(vout, vid, WINDOW)


# Gain resistors and input capacitance

def test_slope_resistance():
    voltage = np.array([0.49, 0.5, 0.51])
    assert blockfit.slope_resistance(voltage, (voltage - 0.5) / 24.8e3 + 1e-12) == pytest.approx(24.8e3)
    with pytest.raises(MeasureError):
        blockfit.slope_resistance(voltage, -(voltage - 0.5) / 24.8e3)


def pi_network(frequency, gf=1 / 49.6e3, cf=205e-15, c_inn=26e-15, c_out=4e-15, g_inn=1 / 24.8e3):
    s = 2j * np.pi * frequency
    yf = gf + s * cf
    driven_out = {"vout": yf + s * c_out, "inn": -yf}
    driven_inn = {"inn": yf + g_inn + s * c_inn, "vout": -yf}
    return driven_out, driven_inn


def test_network_capacitances():
    found = blockfit.network_capacitances(1e6, *pi_network(1e6))
    assert found["cf"] == pytest.approx(205e-15, rel=1e-9, abs=0)
    assert found["c_inn"] == pytest.approx(26e-15, rel=1e-9, abs=0)
    assert found["c_out"] == pytest.approx(4e-15, rel=1e-9, abs=0)


def test_network_capacitances_with_swapped_signs_fail():
    driven_out, driven_inn = pi_network(1e6)
    flipped = {name: -value for name, value in driven_out.items()}
    with pytest.raises(MeasureError):
        blockfit.network_capacitances(1e6, flipped, driven_inn)


def test_input_capacitance():
    s = 2j * np.pi * 1e6
    assert blockfit.input_capacitance(1e6, (s * 0.6e-12 - 1e-8) * 0.5, 0.5) == pytest.approx(
        0.6e-12, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        blockfit.input_capacitance(1e6, -s * 0.6e-12, 1.0)


# Noise

def test_noise_fit_recovers_white_and_flicker():
    frequency = np.logspace(1, 6, 251)
    white, flicker, misfit = blockfit.noise_fit(frequency, np.sqrt(2.6e-15 + 2.5e-11 / frequency))
    assert white == pytest.approx(2.6e-15, rel=1e-6, abs=0)
    assert flicker == pytest.approx(2.5e-11, rel=1e-6, abs=0)
    assert misfit < 1e-6


def test_noise_fit_weighs_decades_alike():
    # four times the points in the top decade must not move the fit
    frequency = np.unique(np.concatenate([np.logspace(1, 6, 251), np.logspace(5, 6, 1001)]))
    white, flicker, _ = blockfit.noise_fit(frequency, np.sqrt(2.6e-15 + 2.5e-11 / frequency))
    assert white == pytest.approx(2.6e-15, rel=1e-6, abs=0)
    assert flicker == pytest.approx(2.5e-11, rel=1e-6, abs=0)


def test_noise_fit_refuses_a_dead_density():
    frequency = np.logspace(1, 6, 251)
    density = np.sqrt(2.6e-15 + 2.5e-11 / frequency)
    density[10] = 0
    with pytest.raises(MeasureError):
        blockfit.noise_fit(frequency, density)


# Decks

def test_bench_deck_keeps_the_extracted_core(tmp_path, monkeypatch):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "ota.spice").write_text(
        "* ota\n.include core.spice\n.subckt ota vdd vss inp inn ibias pd vout\n.ends ota\n")
    (tmp_path / "spice" / "driver.spice").write_text(
        "* driver\n.include ota.spice\n.subckt driver vdd vss vin vref ibias pd vout\n.ends driver\n")
    monkeypatch.setattr(modelbench, "ROOT", tmp_path)
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    template = tmp_path / "bench.sp"
    template.write_text("* bench: title\n.include spice/driver.spice\n.include build/spice/shadows.spice\n"
                        "xdut vdd 0 vin vref ibias pd vout driver\n.control\nop\n.endc\n.end\n")

    deck = Simulator(tmp_path, header, netlist, print).deck(template, "bench", ["echo done"])
    lines = deck.read_text().splitlines()
    assert lines[0] == "* bench: title"
    assert lines[1:3] == [f".include {header.resolve()}", f".include {netlist.resolve()}"]
    assert not any("core.spice" in line or "ota.spice" in line or "driver.spice" in line for line in lines)
    assert ".subckt ota vdd vss inp inn ibias pd vout" in lines
    assert ".subckt driver vdd vss vin vref ibias pd vout" in lines
    assert f".include {tmp_path / 'build' / 'spice' / 'shadows.spice'}" in lines
    assert lines[lines.index(".endc") - 1] == "echo done"
    assert (tmp_path / ".spiceinit").read_text().startswith("set num_threads=1")


def test_deck_without_a_driver_level_fails(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("* bench\nr1 a 0 1k\n.end\n")
    with pytest.raises(MeasureError, match="no level"):
        Simulator(tmp_path, tmp_path / "h", tmp_path / "n", print).deck(template, "bench")


# Bias line

def bias_runs(frequency, gbp=105e-6, cbp=4.0e-12, cbo=52e-15, gm7=1.57e-3, held_extra=0.66e-12):
    s = 2j * np.pi * frequency
    vbp_held = 1 / (gbp + s * (cbp + cbo + held_extra))
    out_held = -(gm7 - s * cbo) * vbp_held
    vout_loop = np.full(frequency.size, 0.5 + 0.1j)
    vbp_loop = vout_loop * s * cbo / (gbp + s * (cbp + cbo))
    return vbp_held, out_held, vbp_loop, vout_loop


def test_bias_line_elements_recovered():
    frequency = np.logspace(5, 7, 21)
    line = blockfit.bias_line(frequency, *bias_runs(frequency))
    assert line["gbp"] == pytest.approx(105e-6, rel=1e-9, abs=0)
    assert line["gm7"] == pytest.approx(1.57e-3, rel=1e-9, abs=0)
    assert line["cbo"] == pytest.approx(52e-15, rel=1e-6, abs=0)
    assert line["cbp"] == pytest.approx(4.0e-12, rel=1e-6, abs=0)


def test_bias_line_of_the_wrong_sign_fails():
    frequency = np.logspace(5, 7, 21)
    vbp_held, out_held, vbp_loop, vout_loop = bias_runs(frequency)
    with pytest.raises(MeasureError, match="gm7"):
        blockfit.bias_line(frequency, vbp_held, -out_held, vbp_loop, vout_loop)
    with pytest.raises(MeasureError, match="1/k"):
        blockfit.bias_line(frequency, vbp_held, out_held, -vbp_loop, vout_loop)


# Level dependence

def test_level_dependence_of_a_known_quadratic():
    levels = [0.3, 0.8, 1.3]
    values = [3e-3 * (1 + 0.2 * (v - 0.8) - 0.05 * (v - 0.8) ** 2) for v in levels]
    slope, curve = blockfit.level_dependence(levels, values, 0.8)
    assert slope == pytest.approx(0.2, rel=1e-9, abs=0)
    assert curve == pytest.approx(-0.05, rel=1e-9, abs=0)
    # the order of the levels does not matter
    assert blockfit.level_dependence(levels[::-1], values[::-1], 0.8) == pytest.approx((slope, curve))


def test_level_dependence_needs_both_sides():
    with pytest.raises(MeasureError, match="each side"):
        blockfit.level_dependence([0.8, 1.0, 1.3], [1.0, 1.1, 1.2], 0.8)
    with pytest.raises(MeasureError, match="three positive"):
        blockfit.level_dependence([0.3, 0.8, 1.3], [1.0, float("nan"), 1.2], 0.8)
