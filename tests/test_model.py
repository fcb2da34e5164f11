import copy
import json
import math

import numpy as np
import pytest

from lipzero import model


def base():
    return {
        "corner": "test",
        "opamp": {"gm1": 137e-6, "go1": 0.74e-6, "tau1": 8e-9, "c1": 0.3e-12, "gm6": 1.7e-3, "g2": 20e-6,
                  "c2": 0.5e-12, "cc": 2e-12, "rz": 5.9e3, "i5": 20e-6, "i7": 120e-6, "vout_q": 0.8,
                  "gbp": 105e-6, "cbp": 4e-12, "cbo": 0.0, "gm7": 1.5e-3,
                  "gm6_slope": 0.0, "gm6_curve": 0.0, "rz_slope": 0.0, "rz_curve": 0.0},
        "output_stage": [
            {"window": [0.27, 1.33], "center": 0.8, "half_span": 0.53,
             "coefficients": [0.0, -6.4e-5], "order": 1, "residual_v": 1e-10},
            {"window": [0.17, 1.43], "center": 0.8, "half_span": 0.63,
             "coefficients": [0.0, -7.6e-5], "order": 1, "residual_v": 1e-10},
        ],
        "network": {"rin": 24.8e3, "rf": 49.6e3, "cf": 0.2e-12, "c_inn": 0.3e-12, "c_out": 0.05e-12,
                    "res_vc1": 0.0, "res_vc2": 0.0, "units_rf": 2, "rs": 100.0, "cload": 10e-12, "vin_q": 0.35,
                    "vref": 0.5},
        "noise": {"white": 0.0, "flicker": 0.0},
        "measured": {},
    }


def single_pole():
    """A Miller integrator with a fast second stage: one closed-loop pole at gm1 beta / Cc."""
    params = base()
    params["opamp"].update(gm1=100e-6, go1=1e-6, tau1=1e-13, c1=1e-15, gm6=1.0, g2=1e-6, rz=1.0, i5=1.0, i7=1.0)
    params["network"].update(cf=0.0, c_inn=1e-15, c_out=0.0)
    return params


# Settling

def test_single_pole_settles_in_the_analytic_time():
    params = single_pole()
    n = params["network"]
    beta = (n["rin"] + n["rs"]) / (n["rin"] + n["rs"] + n["rf"])
    tau = params["opamp"]["cc"] / (params["opamp"]["gm1"] * beta)
    ramp = model.EDGE
    step = 0.25 * n["rf"] / (n["rin"] + n["rs"])
    # error left after a linear ramp into one pole, then its decay into the band
    left = step * tau / ramp * (1 - math.exp(-ramp / tau))
    expected = ramp + tau * math.log(left / model.SETTLE_BAND)

    settled = model.settling(params)
    assert settled["rise_ns"] == pytest.approx(expected * 1e9, rel=0.01)
    assert settled["fall_ns"] == pytest.approx(expected * 1e9, rel=0.01)


def test_slower_first_stage_settles_later():
    fast = single_pole()
    slow = single_pole()
    slow["opamp"]["gm1"] /= 2
    assert model.settling(slow)["rise_ns"] > 1.8 * model.settling(fast)["rise_ns"]


# THD

def with_cubic(params, a3):
    for fit in params["output_stage"]:
        fit["coefficients"] = [0.0, -6.4e-5, 0.0, a3]
    params["opamp"].update(i5=1.0, i7=1.0)
    return params


def analytic_hd3(params, a3, amplitude):
    """HD3 in dBc of a cubic output current inside a static loop.

    The current K a3 x^3 (K = gm1 gm6 / go1) leaves the output node, whose
    resistance is 1/(g2 + gL) with the loop open and (1 + T0) times lower with
    it closed; sin^3 holds a quarter of its amplitude at the third harmonic.
    """
    o, n = params["opamp"], params["network"]
    rin, rf = n["rin"] + n["rs"], n["rf"]
    load = o["g2"] + 1 / (rin + rf)
    loop = o["gm1"] * o["gm6"] / (o["go1"] * load) * rin / (rin + rf)
    gain = rf / rin * loop / (1 + loop)
    fundamental = gain * amplitude
    half_span = params["output_stage"][0]["half_span"]
    current = o["gm1"] * o["gm6"] / o["go1"] * a3 * (fundamental / half_span) ** 3 / 4
    return 20 * math.log10(current / (load * (1 + loop)) / fundamental)


def test_cubic_inside_known_loop_gives_analytic_hd3():
    a3 = 2e-6
    params = with_cubic(base(), a3)
    assert model.thd_dbc(params, 1.0, 20.0) == pytest.approx(analytic_hd3(params, a3, 0.25), abs=0.05)


def test_level_dependence_keeps_the_static_curve():
    a3 = 2e-6
    params = with_cubic(base(), a3)
    params["opamp"].update(gm6_slope=-0.14, gm6_curve=-0.02, rz_slope=-0.24, rz_curve=0.05)
    assert model.thd_dbc(params, 1.0, 20.0) == pytest.approx(analytic_hd3(params, a3, 0.25), abs=0.05)


def test_level_dependence_distorts_at_high_frequency():
    flat = base()
    bent = base()
    bent["opamp"].update(gm6_slope=-0.14, gm6_curve=-0.02, rz_slope=-0.24, rz_curve=0.05)
    assert model.thd_dbc(bent, 1.0, 100e3) > model.thd_dbc(flat, 1.0, 100e3) + 20


def test_hd3_rises_9_db_for_double_cubic():
    low = model.thd_dbc(with_cubic(base(), 1e-6), 1.0, 20.0)
    high = model.thd_dbc(with_cubic(base(), 2e-6), 1.0, 20.0)
    assert high - low == pytest.approx(20 * math.log10(2), abs=0.05)


def test_linear_model_floor():
    params = base()
    assert model.thd_dbc(params, 1.0, 10e3) < -140


def test_first_order_resistor_coefficient_gives_hd2():
    clean = base()
    bent = base()
    bent["network"]["res_vc1"] = 1e-3
    assert model.thd_dbc(bent) > model.thd_dbc(clean) + 40


def test_even_resistor_coefficient_cancels_between_equal_units():
    """Rin and each Rf unit carry the same voltage, so their ratio does not bend."""
    bent = base()
    bent["network"]["res_vc2"] = 1e-2
    one_unit = copy.deepcopy(bent)
    one_unit["network"]["units_rf"] = 1
    assert model.thd_dbc(one_unit) > model.thd_dbc(bent) + 20


def test_no_fit_for_wider_swing():
    with pytest.raises(model.ModelError, match="no output-stage fit"):
        model.thd_dbc(base(), 1.5, 10e3)


# Small signal

def test_open_loop_dc_gain():
    params = base()
    o, n = params["opamp"], params["network"]
    load = o["g2"] + 1 / (n["rf"] + n["rin"] + n["rs"])
    expected = 20 * math.log10(o["gm1"] / o["go1"] * o["gm6"] / load)
    assert model.dc_gain_db(params) == pytest.approx(expected, abs=1e-3)


def test_first_stage_fit_recovers_gm1_and_go1():
    params = base()
    frequency = np.logspace(0, 5, 2001)
    gain = np.abs(model.open_loop(params, frequency))
    a0 = gain[0]
    pole = float(np.interp(math.log(math.sqrt(2)), -np.log(gain / a0), frequency))
    fitted = model.fit_first_stage(params, a0, pole)
    assert fitted["opamp"]["gm1"] == pytest.approx(params["opamp"]["gm1"], rel=2e-3)
    assert fitted["opamp"]["go1"] == pytest.approx(params["opamp"]["go1"], rel=2e-3)


def test_phase_margin_of_single_pole_loop():
    margin, crossing = model.phase_margin(single_pole())
    assert margin > 85
    params = single_pole()
    n = params["network"]
    beta = (n["rin"] + n["rs"]) / (n["rin"] + n["rs"] + n["rf"])
    assert crossing == pytest.approx(params["opamp"]["gm1"] * beta / (2 * math.pi * params["opamp"]["cc"]),
                                     rel=0.01)


def test_closed_loop_follows_the_network_when_the_amplifier_is_fast():
    params = single_pole()
    params["opamp"]["gm1"] = 10.0
    params["network"]["cf"] = 0.2e-12
    n = params["network"]
    frequency = np.array([1e3, 1 / (2 * math.pi * n["rf"] * n["cf"]), 30e6])
    ideal = -(1 / (n["rin"] + n["rs"])) / (1 / n["rf"] + 2j * math.pi * frequency * n["cf"])
    assert np.allclose(model.closed_loop(params, frequency), ideal, rtol=1e-3)


def test_bias_line_is_a_high_pass_of_the_output():
    params = base()
    params["opamp"]["cbo"] = 50e-15
    o = params["opamp"]
    frequency = np.array([1e5, 1e6, 1e7])
    s = 2j * math.pi * frequency
    expected = s * o["cbo"] / (o["gbp"] + s * (o["cbp"] + o["cbo"]))
    assert np.allclose(model.bias_line(params, frequency), expected, rtol=1e-9)


def typical():
    """Rounded parameters of the driver at tt, with the 1 Vpp fit left linear."""
    params = base()
    params["opamp"].update(gm1=145e-6, go1=1.63e-6, tau1=8.1e-9, c1=1.32e-12, gm6=2.82e-3, g2=18.9e-6,
                           c2=0.87e-12, cc=1.96e-12, rz=3.93e3, i5=22e-6, i7=116e-6,
                           gbp=105e-6, cbp=4.0e-12, cbo=0.0, gm7=1.57e-3)
    params["network"].update(cf=0.205e-12, c_inn=0.633e-12, c_out=4e-15)
    return params


def test_bias_line_kick_slows_both_edges():
    quiet = model.settling(typical())
    kicked = typical()
    kicked["opamp"]["cbo"] = 52e-15
    kicked = model.settling(kicked)
    assert kicked["rise_ns"] > 1.1 * quiet["rise_ns"]
    assert kicked["fall_ns"] > 1.1 * quiet["fall_ns"]


def test_slew_fit_recovers_limits():
    params = base()
    params["opamp"].update(i5=15e-6, i7=60e-6)
    rise, fall = model.slew_rates(params)
    start = copy.deepcopy(params)
    start["opamp"].update(i5=40e-6, i7=1.0)
    fitted = model.fit_slew_limits(start, rise, fall)
    assert fitted["opamp"]["i5"] == pytest.approx(15e-6, rel=0.01)
    assert fitted["opamp"]["i7"] == pytest.approx(60e-6, rel=0.01)


# Noise

def test_white_noise_integrates_to_analytic_figure():
    params = base()
    params["noise"]["white"] = (40e-9) ** 2
    expected = 40e-9 * math.sqrt(1e6 - 10) * 1e6
    assert model.input_noise_uvrms(params) == pytest.approx(expected, rel=1e-9)


def test_flicker_noise_integrates_per_decade():
    params = base()
    params["noise"]["flicker"] = 1e-12
    expected = math.sqrt(1e-12 * math.log(1e5)) * 1e6
    assert model.input_noise_uvrms(params) == pytest.approx(expected, rel=1e-9)


# Parameter files

def test_missing_parameter_file(tmp_path):
    with pytest.raises(model.ModelError, match="no parameter file"):
        model.load_parameters(tmp_path / "parameters.json")


def test_garbled_parameter_file(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"opamp": {"gm1": 1e-4,')
    with pytest.raises(model.ModelError, match="not readable"):
        model.load_parameters(path)


def nan_cc(params):
    params["opamp"]["cc"] = float("nan")


def no_rf(params):
    del params["network"]["rf"]


def text_gm6(params):
    params["opamp"]["gm6"] = "1.7m"


@pytest.mark.parametrize("spoil, message", [
    (nan_cc, "opamp.cc is not finite"),
    (no_rf, "network.rf is missing"),
    (text_gm6, "opamp.gm6 is not a number"),
])
def test_bad_parameter(tmp_path, spoil, message):
    params = base()
    spoil(params)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(params))
    with pytest.raises(model.ModelError, match=message):
        model.load_parameters(path)


def test_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    model.save_parameters(base(), path)
    assert model.load_parameters(path) == base()


def test_weak_pull_up_slows_the_rising_edge_only():
    params = base()
    params["opamp"].update(i5=20e-6, i7=40e-6)
    settled = model.settling(params)
    assert settled["rise_ns"] > 1.3 * settled["fall_ns"]
